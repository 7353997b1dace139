import pytest

from benches import carry


def test_pwl_keeps_a_nanosecond_edge_after_ten_microseconds():
    text = carry.pwl([(20e-6, 0.0), (20e-6 + 1e-9, 1.8)])
    times = [float(token) for token in text[4:-1].split()[0::2]]
    assert times[1] - times[0] == pytest.approx(1e-9, rel=1e-6)


def test_a_collapsed_pwl_warning_voids_the_run():
    log = "Doing analysis\nWarning: vtrim2: has non-increasing PWL time points.\n"
    with pytest.raises(RuntimeError):
        carry.check_log(log)


def test_a_clean_log_passes():
    carry.check_log("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 8001\n")
