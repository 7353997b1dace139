import numpy as np
import pytest

from benches import carry
from model import calibration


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


def steps_by_code():
    # code 1 holds the smallest step, code 3 the largest
    return {1: np.array([0.49, 0.9]), 2: np.array([0.7, 1.1]), 3: np.array([0.95, 1.6])}


@pytest.mark.parametrize("picks", [[1, 2, 3], [3, 2, 1], [[2, 3], [1, 2]]])
def test_worst_steps_over_the_picked_codes_in_any_order(picks):
    assert carry.worst_steps(steps_by_code(), picks) == (0.49, 1.6)


def test_worst_steps_see_only_the_codes_picked():
    assert carry.worst_steps(steps_by_code(), [2, 2]) == (0.7, 1.1)
    assert carry.worst_steps(steps_by_code(), [3]) == (0.95, 1.6)


def test_no_pick_fails():
    with pytest.raises(ValueError):
        carry.worst_steps(steps_by_code(), [])


def test_failing_codes():
    assert carry.failing_codes(steps_by_code()) == {1, 3}


def test_noise_is_seeded_and_of_its_size():
    first, second = carry.Noise(0.2, (1, 4), block=1000), carry.Noise(0.2, (1, 4), block=1000)
    ones = [first.decide(0.1) for _ in range(20000)]
    assert ones == [second.decide(0.1) for _ in range(20000)]
    # P(0.1 + 0.2 n >= 0) = P(n >= -0.5) = 0.691
    assert np.mean(ones) == pytest.approx(0.691, abs=0.012)
    # a draw twice the size, or the sign swapped, lands far from it
    wide, swapped = carry.Noise(0.4, 3), carry.Noise(0.2, 3)
    assert np.mean([wide.decide(0.1) for _ in range(20000)]) == pytest.approx(0.599, abs=0.012)
    assert np.mean([swapped.decide(-0.1) for _ in range(20000)]) == pytest.approx(0.309, abs=0.012)


@pytest.mark.parametrize("sigma", [0.0, -0.1, float("nan")])
def test_noise_must_be_positive(sigma):
    with pytest.raises(ValueError):
        carry.Noise(sigma, 1)


class FlatComparator:
    def __init__(self, common, noise):
        self.common, self.noise = np.array(common), np.array(noise)

    def noise_at(self, common):
        return np.interp(common, self.common, self.noise)


def test_calibration_noise_at_the_trial_common_mode():
    # plate weights in volts, plate 8 first: main LSB 0.08 V on P, sub plates 0.04 to 0.0025 V on N
    weights_p = np.zeros((8, 9))
    weights_n = np.zeros((8, 9))
    weights_p[4][3] = 0.08
    weights_n[4][4:] = [0.04, 0.02, 0.01, 0.005, 0.0025]
    comparator = FlatComparator([0.1, 0.8], [0.001, 0.0008])
    sigma, common = carry.calibration_noise(comparator, weights_p, weights_n, 0.75, 0.002)
    assert common == pytest.approx(0.75 - (0.08 + 0.0775) / 2)
    noise = 0.001 + (0.0008 - 0.001) * (common - 0.1) / 0.7
    assert sigma == pytest.approx(noise / 0.002)


def test_noisy_picks_and_their_exact_expectation_agree():
    array = calibration.Array.ideal([0.2 * (n - 3.4) for n in range(8)])
    picks, longest = carry.noisy_picks(array, 0.35, offsets=[0.25], calibrations=2000)
    assert picks.shape == (1, 2000) and longest in (9, 15)
    found = calibration.trim_probabilities(array, 0.25, 0.35)
    for code in (2, 3, 4):
        share = float(np.mean(picks == code))
        spread = np.sqrt(found[code] * (1 - found[code]) / 2000)
        assert abs(share - found[code]) < 5 * spread
    expected = carry.expected_failures(array, 0.35, {0, 1, 2}, offsets=[0.25], calibrations=2000)
    assert expected == pytest.approx(2000 * (found.get(0, 0) + found.get(1, 0) + found[2] + found.get(None, 0)))
