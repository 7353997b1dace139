import itertools

import numpy as np
import pytest

from model import calibration
from model.calibration import calibrate


def carry_line(ideal_code, slope=0.25):
    return [slope * (n - ideal_code) for n in range(8)]


@pytest.mark.parametrize("ideal_code, expected", [(1.5, 1), (5.5, 5)])
@pytest.mark.parametrize("offset_code", [-2, -1, 0, 1])
def test_offset_just_below_a_unit(ideal_code, expected, offset_code):
    errors = carry_line(ideal_code)
    result = calibrate(errors, offset_code + 0.9)
    assert result.offset_code == offset_code
    assert result.second_pair is not None
    assert result.trim == expected
    assert abs(errors[result.trim]) == 0.125
    assert result.measurements == 15


def test_half_unit_residue_at_code_5():
    result = calibrate(carry_line(5), 0.5)
    assert result.first_pair == (7, 2)
    assert result.second_pair == (3, 6)
    assert result.confirmed_pair == (3, 6)
    assert result.trim == 5


def test_calibration_keeps_the_tighter_first_pair():
    result = calibrate(carry_line(0), -1.0)
    assert result.first_pair == (0, 0)
    # n_A = n_B, so the second pair runs one unit higher
    assert result.second_pair == (0, 3)
    assert result.kept_pair == (0, 0)
    assert result.trim == 0


def test_a_negative_residue_runs_the_second_pair_one_unit_lower():
    # held at -10 the offset step leaves v = -0.9: the first pair comes out B above A
    result = calibrate(carry_line(3.0), -10.9)
    assert result.offset_code == -10
    assert result.first_pair[0] < result.first_pair[1]


@pytest.mark.parametrize("first, second, kept", [
    ((4, 2), None, (4, 2)),
    ((6, 2), (2, 3), (2, 3)),
    ((5, 1), (2, 6), (5, 1)),
    ((7, 3), (0, 4), (7, 3)),
    ((6, 2), (0, 6), (6, 2)),
    ((7, 2), (4, 3), (4, 3)),
    ((4, 0), (0, 3), (0, 3)),
    ((0, 0), (0, 3), (0, 0)),
    ((1, 5), (3, 3), (3, 3)),
])
def test_pair_choice(first, second, kept):
    assert calibration.choose_pair(first, second) == kept


@pytest.mark.parametrize("pair, needed", [
    ((4, 2), False), ((3, 3), False), ((6, 2), True), ((2, 6), True), ((1, 4), False), ((0, 3), True), ((5, 7), True),
])
def test_when_the_second_pair_runs(pair, needed):
    assert calibration.needs_second_pair(pair) is needed


@pytest.mark.parametrize("pair, offset_code, second", [
    ((6, 2), 3, 4), ((2, 6), 3, 2), ((0, 0), -1, 0), ((7, 0), 10, 10), ((0, 7), -10, -10),
])
def test_second_offset_code_follows_the_spread(pair, offset_code, second):
    assert calibration.second_offset_code(pair, offset_code) == second


@pytest.mark.parametrize("result, code, needed, kept, overturned", [
    (0, 1, 6, 1, 0), (1, 2, 6, 2, 1), (2, 2, 4, 2, 1), (3, 4, 6, 4, 3),
    (4, 4, 4, 4, 3), (5, 6, 6, 6, 5), (6, 6, 4, 6, 5), (7, 7, 4, 7, 6),
])
def test_confirmation_retries_the_higher_decision(result, code, needed, kept, overturned):
    assert calibration.confirm_code(result) == code
    assert calibration.keep_votes_needed(result) == needed
    # a search's own decision stands unless six of nine votes go against it
    assert calibration.confirmed(result, True) == kept
    assert calibration.confirmed(result, False) == overturned
    stands = kept if code == result else overturned
    assert stands == result


@pytest.mark.parametrize("offset, expected", [
    (0.0, 0), (-0.05, -1), (0.99, 0), (1.0, 1), (-6.5, -7), (7.5, 7), (-9.0, -9), (9.99, 9),
    (-10.0, -10), (-10.5, -10), (10.5, 10), (12.0, 10), (-14.0, -10),
])
def test_offset_step_returns_floor_within_ten(offset, expected):
    assert calibrate(carry_line(3.0), offset).offset_code == expected


def test_sweep_stays_within_an_eighth_of_an_lsb():
    worst = 0.0
    for half_code, step in itertools.product(range(3, 12), range(-29, 30)):
        errors = carry_line(half_code / 2)
        result = calibrate(errors, step / 20)
        assert result.measurements in (9, 15)
        worst = max(worst, abs(errors[result.trim]))
    assert worst == 0.125


@pytest.mark.parametrize("ideal_code", [2.0, 3.0, 4.0, 5.0])
def test_offsets_to_ten_and_a_half_lsb_either_way(ideal_code):
    errors = carry_line(ideal_code)
    for offset in np.arange(-10.5, 10.51, 0.05):
        result = calibrate(errors, float(offset))
        assert abs(errors[result.trim]) <= 0.125, (offset, result)
        assert result.measurements <= 15


def test_four_wrong_votes_in_nine_are_outvoted():
    calls = itertools.count()

    # the six offset decisions come first and take no vote; then four votes of every nine are wrong
    def noisy(difference):
        call = next(calls)
        wrong = call >= 6 and (call - 6) % 9 in (0, 3, 5, 8)
        return (difference >= 0) != wrong

    errors = carry_line(3.5)
    assert calibrate(errors, -0.7, noisy).trim == calibrate(errors, -0.7).trim == 3


def test_confirmation_overturns_a_wrong_search():
    # every vote of the first A trial (code 4) goes wrong, so A keeps 4 against n_A = 3; six or
    # more votes against at the confirmation take it back down
    calls = itertools.count()

    def upset(difference):
        call = next(calls)
        return (difference >= 0) != (6 <= call < 15)

    errors = carry_line(3.5)
    result = calibrate(errors, 0.0, upset)
    assert result.first_pair[0] == 4
    assert result.confirmed_pair[0] == 3
    assert result.trim == calibrate(errors, 0.0).trim == 3
