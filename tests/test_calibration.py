import itertools

import pytest

from model.calibration import calibrate, choose_trim, measure_offset


def carry_line(ideal_code):
    return [0.25 * (n - ideal_code) for n in range(8)]


@pytest.mark.parametrize("ideal_code, expected", [(1.5, 1), (5.5, 5)])
@pytest.mark.parametrize("offset_code", [-2, -1, 0, 1])
def test_offset_just_below_a_unit(ideal_code, expected, offset_code):
    errors = carry_line(ideal_code)
    result = calibrate(errors, offset_code + 0.9)
    assert result.offset_code == offset_code
    assert result.second_pair is not None
    assert result.trim == expected
    assert abs(errors[result.trim]) == 0.125
    assert result.measurements == 13


def test_half_unit_residue_at_code_5():
    result = calibrate(carry_line(5), 0.5)
    assert result.first_pair == (7, 2)
    assert result.second_pair == (3, 6)
    assert result.trim == 5


def test_calibration_keeps_the_tighter_first_pair():
    result = calibrate(carry_line(0), -1.0)
    assert result.first_pair == (0, 0)
    assert result.second_pair == (0, 3)
    assert result.trim == 0


@pytest.mark.parametrize("pairs, expected", [
    ((4, 2), 3),
    ((6, 2, 2, 3), 3),
    ((5, 1, 2, 6), 3),
    ((7, 3, 0, 4), 5),
    ((6, 2, 0, 6), 4),
    ((7, 2, 4, 3), 4),
    ((4, 0, 0, 3), 2),
    ((0, 0, 0, 3), 0),
])
def test_pair_choice(pairs, expected):
    assert choose_trim(*pairs) == expected


@pytest.mark.parametrize("offset, expected", [
    (0.0, 0), (-0.05, -1), (0.99, 0), (1.0, 1), (-6.5, -7), (7.5, 7), (-9.0, -7), (12.0, 7),
])
def test_offset_step_returns_floor(offset, expected):
    assert measure_offset(offset) == expected


def test_sweep_stays_within_an_eighth_of_an_lsb():
    worst = 0.0
    for half_code, step in itertools.product(range(3, 12), range(-29, 30)):
        errors = carry_line(half_code / 2)
        result = calibrate(errors, step / 20)
        assert result.measurements in (7, 13)
        worst = max(worst, abs(errors[result.trim]))
    assert worst == 0.125


def test_one_wrong_decision_in_three_is_outvoted():
    calls = itertools.count()

    # the six offset decisions come first and take no vote; then one in four is wrong, never two in a trial
    def noisy(difference):
        call = next(calls)
        wrong = call >= 6 and (call - 6) % 4 == 0
        return (difference >= 0) != wrong

    errors = carry_line(3.5)
    assert calibrate(errors, -0.7, noisy).trim == calibrate(errors, -0.7).trim == 3


@pytest.mark.parametrize("arguments, error", [
    ((8, 1), ValueError),
    ((-1, 3), ValueError),
    (("3", 2), TypeError),
    ((3.0, 2), TypeError),
    ((4, 2, 1), ValueError),
    ((4, 2, 1, 5), ValueError),
    ((7, 3, 0, 9), ValueError),
])
def test_garbled_codes_raise(arguments, error):
    with pytest.raises(error):
        choose_trim(*arguments)


def test_garbled_calibration_inputs_raise():
    with pytest.raises(ValueError):
        calibrate([0.0] * 7, 0.3)
    with pytest.raises(ValueError):
        calibrate(carry_line(3), float("nan"))
    with pytest.raises((TypeError, ValueError)):
        calibrate(["x"] * 8, 0.3)
