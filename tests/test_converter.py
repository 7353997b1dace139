import numpy as np
import pytest

from model import converter, linearity, sar

UNIT = 32e-15


def single_ended_bridge(sub_parasitic):
    capacitors, units, plates, trim = converter.bridge_branch(
        "p", (16, 8, 4, 2, 1), (16, 8, 4, 2, 1), 100e-15, 100e-15, 0.0, sub_parasitic)
    return converter.Branches(capacitors, {"p": plates}, trim, tuple(units))


def classical_dnl(branches):
    weights = branches.weights()["p"]
    levels = sar.transition_levels(lambda x: sar.classical(x, weights), 0.0, np.sum(weights))
    widths = np.diff(levels)
    return widths / np.mean(widths) - 1


def test_sub_plate_parasitic_gives_dnl_peaks_every_32_codes():
    # first background paper, section 2.2: 100 fF unit, one-unit bridge, 50 fF on the sub plate
    dnl = classical_dnl(single_ended_bridge(50e-15))
    peaks = np.flatnonzero(dnl > 0.2) + 1
    assert np.all(np.diff(peaks) == 32) and len(peaks) == 31
    assert np.max(dnl) == pytest.approx(0.48, abs=0.005)


def test_no_sub_plate_parasitic_gives_no_dnl():
    assert np.max(np.abs(classical_dnl(single_ended_bridge(0.0)))) < 1e-9


def ideal_product(trim_node=0.0, sub_parasitic=0.0, bridge=UNIT):
    return converter.product_branches(UNIT, bridge, 0.0, sub_parasitic, UNIT / 4, trim_node)


def test_an_ideal_array_weighs_main_units_as_32_sub_units():
    weights = ideal_product().weights(0)
    for side in converter.SIDES:
        assert weights[side][3] / weights[side][8] == pytest.approx(32.0)
        assert weights[side][0] / weights[side][3] == pytest.approx(8.0)


def test_off_trim_capacitors_behind_an_empty_node_weigh_nothing():
    branches = ideal_product(trim_node=0.0)
    weights = converter.weight_table(branches)
    assert weights[0][0][3] / weights[0][0][8] == pytest.approx(32.0)
    # code 7 puts 7 quarter units on the sub plate: each main unit then weighs 33.75 sub units
    assert weights[7][0][3] / weights[7][0][8] == pytest.approx(32 + 7 / 4)


def test_trim_widens_the_carry_steps_code_by_code():
    branches = ideal_product(trim_node=2e-15, bridge=UNIT * 1.02)
    table = converter.weight_table(branches)
    model = converter.Converter(table, 1.2, 0.75, comparator=flat_comparator())
    means = [np.mean(sar.carry_steps(model.widths(code)[0])) for code in range(8)]
    assert np.all(np.diff(means) > 0.15) and np.all(np.diff(means) < 0.3)
    assert means[0] < 1 < means[7]


def flat_comparator(offset=0.0, noise=0.0):
    return converter.Comparator(np.array([0.0, 1.8]), np.array([offset, offset]), np.array([noise, noise]))


def ideal_converter(offset=0.0, noise=0.0):
    table = converter.weight_table(ideal_product())
    return converter.Converter(table, 1.2, 0.75, comparator=flat_comparator(offset, noise))


def test_codes_follow_the_floor_of_the_input_in_lsb():
    model = ideal_converter()
    lsb = model.full_scale(0) / 511
    x = np.array([-511.2, -0.5, 0.25, 1.5, 300.7]) * lsb
    assert list(model.convert(x, 0)) == [0, 511, 512, 513, 812]


def test_an_offset_moves_the_codes_its_own_way():
    lsb = ideal_converter().full_scale(0) / 511
    assert ideal_converter(offset=2.0 * lsb).convert([0.25 * lsb], 0)[0] == 514
    assert ideal_converter(offset=-2.0 * lsb).convert([0.25 * lsb], 0)[0] == 510


def test_an_offset_that_follows_the_common_mode_acts_late_in_the_conversion():
    lsb = ideal_converter().full_scale(0) / 511
    model = ideal_converter()
    # no offset at the sampled common mode, two LSB once the plates have fallen
    model.comparator = converter.Comparator(np.array([0.3, 0.6, 0.75]), np.array([2 * lsb, 2 * lsb, 0.0]),
                                            np.zeros(3))
    assert list(model.convert([0.25 * lsb, -0.25 * lsb], 0)) == [514, 511]


def test_noise_spreads_the_codes_and_a_seed_repeats_them():
    lsb = ideal_converter().full_scale(0) / 511
    model = ideal_converter(noise=0.5 * lsb)
    x = np.full(4000, 0.5 * lsb)
    first = model.convert(x, 0, np.random.default_rng(5))
    again = model.convert(x, 0, np.random.default_rng(5))
    assert np.array_equal(first, again)
    assert 0.35 < np.std(first) < 0.7


def test_sampled_capacitance_counts_the_sub_array_in_series():
    capacitors = [("topp", "bp8", 3.0), ("topp", "0", 1.0), ("topp", "subp", 1.0), ("subp", "bp4", 1.0)]
    branches = converter.Branches(capacitors, {"p": ["bp8", "bp4"]}, {})
    assert branches.sampled_capacitance("p") == pytest.approx(4.5)


def test_a_mismatch_draw_is_seeded_and_of_the_right_size():
    branches = ideal_product()
    one = branches.drawn(np.random.default_rng(1))
    two = branches.drawn(np.random.default_rng(1))
    assert one.capacitors == two.capacitors
    ratios = np.array([one.capacitors[index][2] for index in one.units]) / UNIT
    sigma = converter.MIM_MATCHING / np.sqrt(UNIT / converter.MIM_DENSITY)
    assert np.std(ratios - 1) == pytest.approx(sigma, rel=0.2)


def test_calibration_picks_the_code_nearest_one_lsb():
    branches = ideal_product(trim_node=2e-15, bridge=UNIT * 1.02)
    model = converter.Converter(converter.weight_table(branches), 1.2, 0.75, comparator=flat_comparator())
    ideal, _ = converter.ideal_code(model)
    assert 1 < ideal < 6
    assert abs(model.calibrate().trim - ideal) <= 0.75


def test_offset_bounds_in_both_orders():
    decisions = [(-0.3, True), (-0.1, False), (-0.25, True), (0.2, False)]
    low, high = converter.offset_bounds(decisions)
    assert (low, high) == pytest.approx((0.3, -0.2))
    assert converter.offset_bounds(decisions[::-1]) == pytest.approx((0.3, -0.2))


def test_decisions_on_one_side_fail():
    with pytest.raises(ValueError):
        converter.offset_bounds([(0.1, True), (0.2, True)])
    with pytest.raises(ValueError):
        converter.offset_bounds([])


def test_a_further_offset_curve_adds_on_both_curves_points():
    base = converter.Comparator(np.array([0.1, 0.8]), np.array([0.0, 0.7e-3]), np.array([1e-4, 2e-4]))
    shifted = base.plus(np.array([0.45]), np.array([2e-3]))
    assert list(shifted.common) == pytest.approx([0.1, 0.45, 0.8])
    assert shifted.offset_at(0.45) == pytest.approx(2e-3 + 0.35e-3)
    assert shifted.offset_at(0.1) == pytest.approx(2e-3)
    assert shifted.noise_at(0.45) == pytest.approx(1.5e-4)


def test_an_offset_that_grows_as_the_plates_fall_loses_the_codes_above_mid_scale():
    lsb = ideal_converter().full_scale(0) / 511
    model = ideal_converter()
    model.comparator = converter.Comparator(np.array([0.3, 0.6, 0.75]), np.array([2 * lsb, 2 * lsb, 0.0]),
                                            np.zeros(3))
    widths, _ = model.widths(0)
    # code 511 takes the two that the late decisions skip
    assert widths[510] == pytest.approx(3.0, abs=0.02)
    assert list(np.flatnonzero(widths == 0) + 1) == [512, 513]
    assert linearity.worst(linearity.code_linearity(widths)[1]) == pytest.approx(2.0, abs=0.02)
    # the same offset at every common mode only shifts the transfer
    flat, _ = ideal_converter(offset=2 * lsb).widths(0)
    assert linearity.worst(linearity.code_linearity(flat)[1]) < 0.02
