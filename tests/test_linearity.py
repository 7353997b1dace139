import numpy as np
import pytest

from model import linearity

LSB = 2.4 / 1024


def ideal_codes(inputs, gain=1.0, offset=0.0):
    return np.floor(inputs * gain / LSB + offset) + 512


def test_inputs_at_code_centres_lie_on_the_line():
    inputs = (np.round(np.linspace(-1.0, 1.0, 8) / LSB) + 0.5) * LSB
    codes = ideal_codes(inputs)
    assert linearity.worst(linearity.inl(inputs, codes)) < 1e-6
    assert linearity.gain(inputs, codes, LSB) == pytest.approx(1.0, abs=0.002)


def test_a_bowed_transfer_gives_its_bow():
    inputs = np.linspace(-1.0, 1.0, 8)
    bow = 4.0 * (1 - (inputs / 1.0) ** 2)
    codes = inputs / LSB + 512 + bow
    error = linearity.inl(inputs, codes)
    assert linearity.worst(error) == pytest.approx(np.max(np.abs(bow - np.mean(bow))), rel=0.2)
    assert 2.0 < linearity.worst(error) < 3.5


def test_offset_and_gain_keep_their_sign_and_size():
    inputs = np.linspace(-1.0, 1.0, 8) + 0.1 * LSB
    codes = ideal_codes(inputs, gain=1.03, offset=3.0)
    assert linearity.offset_lsb(inputs, codes) == pytest.approx(3.0, abs=0.6)
    assert linearity.gain(inputs, codes, LSB) == pytest.approx(1.03, abs=0.003)
    assert linearity.offset_lsb(inputs, ideal_codes(inputs, offset=-3.0)) == pytest.approx(-3.0, abs=0.6)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert linearity.worst([0.2, -1.4, 0.9]) == 1.4
    assert linearity.worst([-0.9, 1.4, -0.2]) == 1.4


def test_power_of_a_known_current():
    time = np.linspace(0, 1e-6, 101)
    current = np.where(time < 0.5e-6, 10e-6, 0.0)
    power = linearity.average_power(time, [current], [np.full_like(time, 1.8)], 0, 1e-6)
    # the record falls from 10 uA to 0 over its 10 ns step at 0.49 us, so it holds 4.95 pC
    assert power == pytest.approx(1.8 * 4.95e-12 / 1e-6, rel=1e-9)


def uneven_record(pulse_start, width=0.2e-9, peak=10e-3, stop=16e-6):
    """Uneven steps as the simulator takes them: coarse where nothing moves, fine over a
    triangular current pulse of charge peak * width / 2."""
    coarse = np.cumsum(np.tile([0.37e-9, 1.3e-9, 0.91e-9], int(stop / 2.58e-9) + 2))
    coarse = coarse[coarse < stop]
    fine = pulse_start + np.linspace(0, width, 21)
    time = np.unique(np.concatenate([[0.0, stop], coarse[(coarse < pulse_start) | (coarse > pulse_start + width)], fine]))
    current = np.interp(time, [pulse_start, pulse_start + width / 2, pulse_start + width], [0, peak, 0], left=0, right=0)
    return time, current


def test_a_short_spike_is_integrated_on_the_record_points():
    # 1 pC at 1.8 V in 16 us is 0.1125 uW; the pulse sits between two points of a 0.8 ns grid
    time, current = uneven_record(5.00012e-6)
    power = linearity.average_power(time, [current], [np.full_like(time, 1.8)], 0, 16e-6)
    assert power == pytest.approx(1.8 * 1e-12 / 16e-6, rel=1e-6)


def test_a_spike_near_the_window_edge_counts_only_inside():
    # the window cuts the pulse at its peak: half its charge lies inside
    time, current = uneven_record(9.9999e-6)
    power = linearity.average_power(time, [current], [np.full_like(time, 1.2)], 2e-6, 9.9999e-6 + 0.1e-9)
    assert power == pytest.approx(1.2 * 0.5e-12 / (7.9999e-6 + 0.1e-9), rel=1e-6)


def test_each_current_takes_its_own_voltage_in_either_order():
    time, spike = uneven_record(3.00031e-6)
    steady = np.full_like(time, 2e-6)
    vdd, vref = np.full_like(time, 1.8), np.full_like(time, 1.2)
    expected = 1.8 * 2e-6 + 1.2 * 1e-12 / 16e-6
    assert linearity.average_power(time, [steady, spike], [vdd, vref], 0, 16e-6) == pytest.approx(expected, rel=1e-6)
    assert linearity.average_power(time, [spike, steady], [vref, vdd], 0, 16e-6) == pytest.approx(expected, rel=1e-6)
    swapped = linearity.average_power(time, [steady, spike], [vref, vdd], 0, 16e-6)
    assert swapped != pytest.approx(expected, rel=1e-3)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        linearity.inl([0.0, 1.0], [1, 2])
    with pytest.raises(ValueError):
        linearity.inl([0.5] * 4, [1, 2, 3, 4])
    with pytest.raises(ValueError):
        linearity.worst([np.nan, 1.0])
    with pytest.raises(ValueError):
        linearity.average_power([0, 1], [[1, 1]], [[1, 1]], 0.5, 2)
    with pytest.raises(ValueError):
        linearity.average_power([0, 1, 2], [[1, np.nan, 1]], [[1, 1, 1]], 0, 2)
    with pytest.raises(ValueError):
        linearity.average_power([0, 2, 1], [[1, 1, 1]], [[1, 1, 1]], 0, 1)
    with pytest.raises(ValueError):
        linearity.average_power([0, 1, 2], [[1, 1]], [[1, 1, 1]], 0, 2)
    with pytest.raises(ValueError):
        linearity.average_power([0, 1, 2], [[1, 1, 1]], [], 0, 2)


def test_staircase_widths_of_a_known_transfer():
    inputs = np.arange(-12, 13) * 0.25 * LSB
    # code 512 is 1.5 LSB wide and 511 missing; the others are 1 LSB
    edges = np.array([-2.0, -1.0, -1.0, 0.5, 1.5, 2.5]) * LSB
    codes = 509 + np.searchsorted(edges, inputs, side="right")
    widths = linearity.staircase_widths(inputs, codes, LSB)
    assert sorted(widths) == [510, 511, 512, 513, 514]
    assert widths[511] == 0
    assert widths[512] == pytest.approx(1.5)
    assert widths[510] == pytest.approx(1.0)
    # a staircase read in volts of another LSB scales every width
    assert linearity.staircase_widths(inputs, codes, 2 * LSB)[512] == pytest.approx(0.75)


def test_staircase_counts_a_code_that_noise_splits():
    inputs = np.arange(8) * 0.25 * LSB
    codes = np.array([100, 101, 102, 101, 102, 102, 103, 104])
    assert linearity.staircase_widths(inputs, codes, LSB) == {101: 0.5, 102: 0.75, 103: 0.25}


def test_garbled_staircases_fail():
    inputs = np.arange(6) * 0.25 * LSB
    codes = np.arange(6) + 500
    with pytest.raises(ValueError):
        linearity.staircase_widths(inputs[::-1], codes, LSB)
    with pytest.raises(ValueError):
        linearity.staircase_widths(np.array([0, 1, 2, 4, 5, 6]) * 0.25 * LSB, codes, LSB)
    with pytest.raises(ValueError):
        linearity.staircase_widths(inputs[:3], codes[:3], LSB)
    with pytest.raises(ValueError):
        linearity.staircase_widths(inputs, codes[:5], LSB)
    with pytest.raises(ValueError):
        linearity.staircase_widths(inputs, codes, 0.0)
