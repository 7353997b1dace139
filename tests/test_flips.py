import pathlib

import pytest

from benches import flips, netlist

CASES = pathlib.Path(__file__).parent / "cases"
UNIT = 10e-15


def network():
    subcircuits = netlist.read_subcircuits((CASES / "flip_converter.spice").read_text())
    return flips.converter_network(subcircuits,
                                   netlist.read_show((CASES / "flip_capacitors.txt").read_text()),
                                   netlist.read_show((CASES / "flip_devices.txt").read_text()))


def series(a, b):
    return a * b / (a + b)


def expected_top(step, plate, sub_total):
    # top plate: 15 units, 10 fF of wiring, the comparator and the switch's junction, and the
    # bridge in series with everything on the sub plate
    top_load = 15 * UNIT + 10e-15 + flips.COMPARATOR_INPUT_F + 0.5e-15
    return step * plate / (top_load + series(UNIT, sub_total))


def test_groups_sum_the_capacitors_of_each_bit():
    groups = network().groups
    assert groups["p8"] == pytest.approx(8 * UNIT)
    assert groups["n4"] == pytest.approx(16 * UNIT)
    assert groups["pbridge"] == pytest.approx(UNIT)
    assert groups["ntrim0"] == pytest.approx(0.25 * UNIT)


def test_the_main_lsb_falling_on_p_lowers_topp_through_the_trimmed_array():
    sub_total = 31 * UNIT + 1.75 * UNIT + 5e-15
    step = flips.top_step(network(), 7, {"bp5": -1.2})
    assert step == pytest.approx(expected_top(-1.2, UNIT, sub_total), rel=1e-9)
    assert step < 0


def test_off_trim_bits_load_the_sub_plate_through_their_floating_nodes():
    trims = [UNIT, 0.5 * UNIT, 0.25 * UNIT]
    sub_total = 31 * UNIT + 5e-15 + sum(series(trim, 0.5e-15) for trim in trims)
    step = flips.top_step(network(), 0, {"bp5": -1.2})
    assert step == pytest.approx(expected_top(-1.2, UNIT, sub_total), rel=1e-9)


def test_a_rising_n_plate_counts_against_topp():
    step = flips.top_step(network(), 7, {"bn7": 1.2})
    sub_total = 31 * UNIT + 1.75 * UNIT + 5e-15
    assert step == pytest.approx(-expected_top(1.2, 4 * UNIT, sub_total), rel=1e-9)


def test_a_capacitor_missing_from_the_show_table_fails():
    subcircuits = netlist.read_subcircuits((CASES / "flip_converter.spice").read_text())
    text = (CASES / "flip_capacitors.txt").read_text().replace("c.xadc.xdac.xpm8.c1", "c.xadc.xdac.xqm8.c1")
    with pytest.raises(KeyError):
        flips.converter_network(subcircuits, netlist.read_show(text),
                                netlist.read_show((CASES / "flip_devices.txt").read_text()))
