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
    assert power == pytest.approx(9e-6, rel=0.01)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        linearity.inl([0.0, 1.0], [1, 2])
    with pytest.raises(ValueError):
        linearity.inl([0.5] * 4, [1, 2, 3, 4])
    with pytest.raises(ValueError):
        linearity.worst([np.nan, 1.0])
    with pytest.raises(ValueError):
        linearity.average_power([0, 1], [[1, 1]], [[1, 1]], 0.5, 2)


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
