import numpy as np
import pytest

from benches import model as bench

LSB = 2.4 / 1024
COMPARATOR_LOG = """
trip at cm 0.75: 0.002
trip at cm 0.15: 0.001
trip at cm 0.45: 0.0015
debug noise cm 0.1 integration 4.9E-10 hold 0.40 rms 0.10
debug noise cm 0.45 integration 5.3E-10 hold 0.39 rms 0.20
debug noise cm 0.8 integration 7.6E-10 hold 0.38 rms 0.30
cin_ff = 7.5
"""


def test_comparator_offset_is_the_negative_trip_in_order_of_common_mode():
    comparator = bench.comparator_block(COMPARATOR_LOG, LSB)
    assert list(comparator.common) == [0.15, 0.45, 0.75]
    assert comparator.offset_at(0.75) == pytest.approx(-0.002)
    assert comparator.offset_at(0.3) == pytest.approx(-0.00125)


def test_comparator_noise_is_taken_in_volts_at_each_common_mode():
    comparator = bench.comparator_block(COMPARATOR_LOG, LSB)
    assert comparator.noise_at(0.45) == pytest.approx(0.20 * LSB)
    assert comparator.noise_at(0.75) == pytest.approx((0.20 + (0.30 - 0.20) * 0.3 / 0.35) * LSB)


def test_a_trip_at_the_end_of_the_search_range_fails():
    with pytest.raises(RuntimeError):
        bench.comparator_block(COMPARATOR_LOG.replace("0.002", "0.2499"), LSB)


def test_missing_comparator_lines_fail():
    with pytest.raises(RuntimeError):
        bench.comparator_block("\n".join(COMPARATOR_LOG.splitlines()[:3]), LSB)


def test_a_printed_figure_is_read_once_and_never_guessed():
    assert bench.printed(COMPARATOR_LOG, "cin_ff") == 7.5
    with pytest.raises(RuntimeError):
        bench.printed(COMPARATOR_LOG, "noise_lsb")
    with pytest.raises(RuntimeError):
        bench.printed(COMPARATOR_LOG + "cin_ff = 8\n", "cin_ff")


def test_the_cell_list_says_which_cell_is_extracted():
    text = "* extracted by Magic\n.subckt cdac a b\n.ends\n.subckt comparator a\n.ends\n"
    assert bench.cell_list(text) == "cdac (extracted), comparator (schematic)"
    assert bench.cell_list(text.replace("extracted by Magic", "")) == "cdac (schematic), comparator (schematic)"


def test_a_common_mode_visited_twice_takes_the_mean_in_either_order():
    for first, second in (("0.0015", "0.0025"), ("0.0025", "0.0015")):
        log = COMPARATOR_LOG.replace("trip at cm 0.45: 0.0015", f"trip at cm 0.45: {first}") + f"trip at cm 0.45: {second}\n"
        comparator = bench.comparator_block(log, LSB)
        assert list(comparator.common) == [0.15, 0.45, 0.75]
        assert comparator.offset_at(0.45) == pytest.approx(-0.002)


# 1 mV and 2 mV of sigma, correlation 0.5
SPREAD = ((0.15, 0.75), ((1.0,), (1.0, 4.0)))


def test_offset_curves_have_the_typed_sigma_and_correlation():
    common, curves = bench.offset_curves(SPREAD, np.random.default_rng(5), 40000)
    assert list(common) == [0.15, 0.75]
    assert np.std(curves, axis=0) == pytest.approx([1e-3, 2e-3], rel=0.02)
    assert np.corrcoef(curves.T)[0, 1] == pytest.approx(0.5, abs=0.02)
    _, against = bench.offset_curves(((0.15, 0.75), ((1.0,), (-1.0, 4.0))), np.random.default_rng(5), 40000)
    assert np.corrcoef(against.T)[0, 1] == pytest.approx(-0.5, abs=0.02)


def test_a_change_along_the_common_mode_survives_a_near_total_correlation():
    # 30 mV^2 at both points and 0.045 mV^2 for their difference, as a seeded comparator gives
    spread = ((0.15, 0.75), ((30.0,), (29.9775, 30.0)))
    _, curves = bench.offset_curves(spread, np.random.default_rng(7), 40000)
    assert np.std(curves[:, 1] - curves[:, 0]) == pytest.approx(0.212e-3, rel=0.03)


def test_a_garbled_spread_fails():
    rng = np.random.default_rng(1)
    for spread in [((0.15, 0.75), ((1.0,),)),
                   ((0.15, 0.75), ((1.0,), (0.5,))),
                   ((0.15, 0.75), ((1.0,), (3.0, 4.0))),
                   ((0.15, 0.75), ((0.0,), (0.0, 4.0))),
                   ((0.15, 0.75), ((1.0,), (np.nan, 4.0))),
                   ((0.15,), ((1.0,),)),
                   ((0.1, 0.4, 0.7), ((1.0,), (0.9, 1.0), (0.9, -0.9, 1.0)))]:
        with pytest.raises(ValueError):
            bench.offset_curves(spread, rng, 10)


def test_every_corner_has_a_spread_that_draws():
    for corner, spread in bench.OFFSET_SPREAD.items():
        common, curves = bench.offset_curves(spread, np.random.default_rng(2), 4)
        assert curves.shape == (4, len(common)), corner
        assert np.all(np.isfinite(curves)), corner


def seeded_log(trip_low, trip_mid, trip_high):
    trips = f"trip at cm 0.15: {trip_low}\ntrip at cm 0.45: {trip_mid}\ntrip at cm 0.75: {trip_high}\n"
    return trips + "\n".join(line for line in COMPARATOR_LOG.splitlines() if line.startswith("debug"))


def test_the_spread_of_seeded_logs_in_either_order():
    # low point moves 2 mV a seed, the top one 1 mV against it, the middle one alone
    logs = [seeded_log(0.002 * k, 0.001 * (k % 2), -0.001 * k) for k in (-1, 0, 1, 2)]
    common, lower = bench.spread_of(logs)
    assert common == (0.15, 0.45, 0.75)
    variance = np.var([2.0 * k for k in (-1, 0, 1, 2)], ddof=1)
    # the offset is the negative trip
    assert lower[0][0] == pytest.approx(variance, abs=1e-4)
    assert lower[2][2] == pytest.approx(variance / 4, abs=1e-4)
    assert lower[2][0] == pytest.approx(-variance / 2, abs=1e-4)
    assert lower[1][1] == pytest.approx(np.var([k % 2 for k in (-1, 0, 1, 2)], ddof=1), abs=1e-4)
    assert bench.spread_of(logs[::-1]) == (common, lower)


def test_too_few_seeded_logs_fail():
    with pytest.raises(ValueError):
        bench.spread_of([COMPARATOR_LOG, COMPARATOR_LOG])


def test_a_crossing_of_other_passives_takes_the_named_corner_of_its_transistors():
    assert bench.spread_corner("ss_hot", "ss", 125) == "ss_hot"
    assert bench.spread_corner("ff_hot", "ff", -40) == "ff_hot"
    assert bench.spread_corner("ss_cold_passives_low", "ss", -40) == "ss_cold"
    assert bench.spread_corner("ff_hot_passives_high", "ff", 125) == "ff_hot"
    assert bench.spread_corner("ss_hot_passives_low", "ss", 125) == "ss_hot"
    with pytest.raises(RuntimeError):
        bench.spread_corner("ff_cold_passives_low", "ff", -40)
    with pytest.raises(RuntimeError):
        bench.spread_corner("nokit_corner", "sf", 27)
