import numpy as np
import pytest

from model import sar


def test_ideal_codes_follow_the_floor_of_the_input():
    weights = sar.ideal_weights()
    x = np.array([-511.5, -0.5, 0.25, 1.5, 300.7, 511.2])
    assert list(sar.convert(x, weights, weights)) == [0, 511, 512, 513, 812, 1023]


def test_error_of_half_an_lsb_lands_on_the_thirty_carry_codes():
    weights = sar.ideal_weights(0.5)
    widths, lsb = sar.code_widths(weights, weights)
    in_sub_units = widths * lsb
    wide = set(np.flatnonzero(np.abs(in_sub_units - 1) > 0.05) + 1)
    assert wide == set(sar.CARRY_CODES)
    assert np.allclose(sar.carry_steps(widths) * lsb, 1.5, atol=0.01)


def test_negative_error_narrows_the_carry_steps():
    weights = sar.ideal_weights(-0.25)
    widths, lsb = sar.code_widths(weights, weights)
    assert np.allclose(sar.carry_steps(widths) * lsb, 0.75, atol=0.01)


def test_the_offset_moves_codes_but_not_widths():
    weights = sar.ideal_weights(0.25)
    plain, _ = sar.code_widths(weights, weights)
    shifted, _ = sar.code_widths(weights, weights, offset=0.4)
    assert np.allclose(plain, shifted, atol=0.01)
    assert sar.convert([0.1], weights, weights, offset=-0.4)[0] == 511


def test_unequal_sides_in_both_orders():
    light = sar.ideal_weights()
    heavy = light.copy()
    heavy[3] += 0.6
    one, lsb_one = sar.code_widths(light, heavy)
    other, lsb_other = sar.code_widths(heavy, light)
    assert np.max(one * lsb_one) > 1.25 and np.max(other * lsb_other) > 1.25


def test_wrong_weight_count_fails():
    with pytest.raises(ValueError):
        sar.convert([0.0], np.ones(8), np.ones(9))
    with pytest.raises(ValueError):
        sar.carry_steps(np.ones(100))
