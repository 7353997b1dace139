import pathlib

import pytest

from benches import netlist

CASES = pathlib.Path(__file__).parent / "cases"

NETLIST = """* two levels
.subckt unit top bottom
X1 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends unit
.subckt array top sub b1 b0 vss
xhigh top b1 unit
xlow sub b0
+ unit  $ continued
XN1 tnode g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C7 top vss 2f
.ends array
"""


def test_nets_are_named_in_the_callers_scope():
    subcircuits = netlist.read_subcircuits(NETLIST)
    leaves = netlist.flatten(subcircuits, "array", "xadc.xdac", ["topp", "subp", "bp1", "bp0", "0"])
    by_name = {leaf.name: leaf for leaf in leaves}
    assert by_name["c.xadc.xdac.xhigh.x1.c1"].nodes == ["topp", "bp1"]
    assert by_name["c.xadc.xdac.xlow.x1.c1"].nodes == ["subp", "bp0"]
    assert by_name["c.xadc.xdac.c7"].nodes == ["topp", "0"]
    mos = by_name["m.xadc.xdac.xn1.msky130_fd_pr__nfet_01v8"]
    assert mos.kind == "mos"
    assert mos.nodes == ["xadc.xdac.tnode", "xadc.xdac.g", "0", "0"]


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.read_subcircuits(".subckt open a b\nC1 a b 1f\n")


def test_a_continuation_with_nothing_before_fails():
    with pytest.raises(ValueError):
        netlist.read_subcircuits("+ a b\n")


def test_show_tables_give_each_value_by_its_cut_name():
    capacitances = netlist.read_show((CASES / "show_capacitors.txt").read_text())
    leaf = netlist.Leaf("c.xadc.xdac.x2.c1", "mim", ["a", "b"], "mim")
    assert netlist.shown(capacitances, leaf, "capacitance") == pytest.approx(3.44556e-14)
    devices = netlist.read_show((CASES / "show_devices.txt").read_text())
    switch = netlist.Leaf("m.xadc.xswp.xmain.msky130_fd_pr__nfet_01v8", "mos", [], "nfet")
    assert netlist.shown(devices, switch, "capbs") == pytest.approx(1.9e-16)
    assert netlist.shown(devices, switch, "capbd") == pytest.approx(2.1e-16)


def test_two_devices_cut_to_one_name_cannot_be_read():
    capacitances = netlist.read_show((CASES / "show_capacitors.txt").read_text())
    with pytest.raises(KeyError):
        netlist.shown(capacitances, netlist.Leaf("c.xadc.xdac.xunit_11.c1", "mim", [], "mim"), "capacitance")


def test_a_device_missing_from_the_table_fails():
    capacitances = netlist.read_show((CASES / "show_capacitors.txt").read_text())
    with pytest.raises(KeyError):
        netlist.shown(capacitances, netlist.Leaf("c.xadc.xdac.x77.c1", "mim", [], "mim"), "capacitance")


def test_a_garbled_show_table_fails():
    with pytest.raises(ValueError):
        netlist.read_show("     device c.a c.b\ncapacitance 1e-15\n")
    with pytest.raises(ValueError):
        netlist.read_show("nothing here\n")


def test_the_mismatch_switch_is_read_from_the_deck():
    assert not netlist.mismatch_drawn("* run at tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    assert netlist.mismatch_drawn("* run at tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not netlist.mismatch_drawn(".param MC_MM_SWITCH=0\n.end\n.param MC_MM_SWITCH=0\n")
    with pytest.raises(ValueError):
        netlist.mismatch_drawn("* run at tt\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(ValueError):
        netlist.mismatch_drawn(".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n")
