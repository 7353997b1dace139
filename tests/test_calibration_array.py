import numpy as np
import pytest

from model import calibration
from test_calibration import carry_line


@pytest.mark.parametrize("ideal_code", [2.0, 3.6, 5.0])
def test_ideal_array_matches_the_carry_error_form(ideal_code):
    for offset in np.arange(-1.45, 1.46, 0.1):
        by_error = calibration.calibrate(carry_line(ideal_code), offset)
        by_array = calibration.calibrate_array(calibration.Array.ideal(carry_line(ideal_code)), offset)
        assert by_array.trim == by_error.trim


def test_one_heavy_side_moves_only_its_own_search():
    errors = carry_line(3.5)
    light = calibration.Array.ideal(errors)
    main_heavy = [value + 0.5 for value in light.main_lsb_n]
    heavy_n = calibration.Array(light.main_lsb_p, light.sub_p, main_heavy, light.sub_n)
    heavy_p = calibration.Array(main_heavy, light.sub_p, light.main_lsb_n, light.sub_n)
    plain = calibration.calibrate_array(light, 0.3)
    with_n = calibration.calibrate_array(heavy_n, 0.3)
    with_p = calibration.calibrate_array(heavy_p, 0.3)
    assert with_n.first_pair[0] == plain.first_pair[0] and with_n.first_pair[1] < plain.first_pair[1]
    assert with_p.first_pair[1] == plain.first_pair[1] and with_p.first_pair[0] < plain.first_pair[0]


def test_raised_units_take_the_binary_plates():
    sub = [16.0, 8.0, 4.0, 2.0, 1.1]
    assert calibration.raised_units(5, sub) == pytest.approx(5.1)
    assert calibration.raised_units(-3, sub) == pytest.approx(-3.1)


def test_garbled_arrays_fail():
    ideal = calibration.Array.ideal(carry_line(3.0))
    with pytest.raises(ValueError):
        calibration.Array(ideal.main_lsb_p[:7], ideal.sub_p, ideal.main_lsb_n, ideal.sub_n)
    with pytest.raises(ValueError):
        calibration.Array(ideal.main_lsb_p, [[1.0] * 4] * 8, ideal.main_lsb_n, ideal.sub_n)
    with pytest.raises(ValueError):
        calibration.calibrate_array(ideal, float("nan"))
