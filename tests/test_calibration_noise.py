"""The rule's picks under comparator noise, as exact probabilities over every branch."""
import math

import numpy as np
import pytest

from model import calibration
from test_calibration import carry_line

# the carry bench's sweep: 30 offsets, 1000 seeded calibrations at each
OFFSETS = np.round(np.arange(-1.45, 1.451, 0.1), 2)
CALIBRATIONS = 1000


def review_case():
    """Fast, 125 C, first seed: 0.197 LSB a code, ideal code 3.07, 0.22 LSB of noise; code 1
    gives a 0.49 LSB carry step."""
    return calibration.Array.ideal(carry_line(3.07, slope=0.197)), 0.22


def test_probabilities_add_up_and_little_is_dropped():
    array, sigma = review_case()
    for offset in (-1.45, 0.05, 0.55, 1.45):
        found = calibration.trim_probabilities(array, offset, sigma)
        assert sum(found.values()) == pytest.approx(1.0, abs=1e-12)
        assert found.get(None, 0.0) < 1e-9


@pytest.mark.parametrize("offset", [-0.75, 0.3, 1.2])
def test_without_noise_the_noiseless_pick_is_certain(offset):
    array = calibration.Array.ideal(carry_line(3.3))
    found = calibration.trim_probabilities(array, offset, 1e-6)
    assert found[calibration.calibrate_array(array, offset).trim] == pytest.approx(1.0, abs=1e-9)


def test_vote_counts_by_hand():
    assert calibration._at_least(5, 9, 0.5) == pytest.approx(0.5)
    assert calibration._at_least(6, 9, 0.5) == pytest.approx(130 / 512)
    assert calibration._at_least(4, 9, 0.5) == pytest.approx(382 / 512)
    assert calibration._at_least(1, 1, 0.3) == pytest.approx(0.3)
    # nine votes at 0.2 a vote: a majority of them wrong
    assert calibration._at_least(5, 9, 0.2) == pytest.approx(0.0196, abs=1e-4)
    assert calibration._normal_cdf(-1.0) == pytest.approx(0.158655, abs=1e-6)


def test_sampled_calibrations_agree_with_the_exact_figures():
    array, sigma = calibration.Array.ideal(carry_line(3.4, slope=0.2)), 0.3
    offset = 0.35
    exact = calibration.trim_probabilities(array, offset, sigma)
    rng = np.random.default_rng(7)
    draws = 3000
    counts = {}
    for _ in range(draws):
        trim = calibration.calibrate_array(array, offset, lambda x: x + sigma * rng.standard_normal() >= 0).trim
        counts[trim] = counts.get(trim, 0) + 1
    for trim in range(8):
        p = exact.get(trim, 0.0)
        spread = math.sqrt(max(p * (1 - p), 1e-4) / draws)
        assert abs(counts.get(trim, 0) / draws - p) < 5 * spread, (trim, counts, exact)


def expected_failures(array, sigma, failing):
    total = 0.0
    for offset in OFFSETS:
        found = calibration.trim_probabilities(array, float(offset), sigma)
        total += CALIBRATIONS * sum(p for trim, p in found.items() if trim is not None and trim in failing)
        total += CALIBRATIONS * found.get(None, 0.0)
    return total


def test_expected_failures_over_the_carry_sweep():
    # code 1 fails carry_min; with three votes and no confirmation the same sweep expected 50
    # failures, with seven 2.3 (exact figures of that rule)
    array, sigma = review_case()
    failures = expected_failures(array, sigma, {0, 1})
    assert 0.005 < failures < 0.02
    # codes 5 and up lie two codes and more above the ideal one
    assert expected_failures(array, sigma, {5, 6, 7}) < 1e-3


def test_more_noise_fails_more():
    array, sigma = review_case()
    assert expected_failures(array, 1.5 * sigma, {0, 1}) > 10 * expected_failures(array, sigma, {0, 1})


@pytest.mark.parametrize("sigma", [0.0, -0.1, float("nan")])
def test_noise_must_be_positive(sigma):
    array, _ = review_case()
    with pytest.raises(ValueError):
        calibration.trim_probabilities(array, 0.1, sigma)


def test_offset_must_be_a_number():
    array, sigma = review_case()
    with pytest.raises(ValueError):
        calibration.trim_probabilities(array, float("nan"), sigma)
