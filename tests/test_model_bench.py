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
