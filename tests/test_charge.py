import pytest

from model import charge


def test_a_capacitive_divider_takes_its_share_of_the_step():
    steps = charge.node_steps([("in", "out", 1.0), ("out", "0", 3.0)], ["out"], {"in": 1.0})
    assert steps["out"] == pytest.approx(0.25)


def test_a_falling_plate_pulls_the_node_down():
    steps = charge.node_steps([("in", "out", 1.0), ("out", "0", 3.0)], ["out"], {"in": -2.0})
    assert steps["out"] == pytest.approx(-0.5)


def test_a_bridge_divides_twice():
    # 1 F from the plate, 1 F to ground, and a 1 F bridge to a sub node with 1 F to ground
    capacitors = [("plate", "top", 1.0), ("top", "0", 1.0), ("top", "sub", 1.0), ("sub", "0", 1.0)]
    steps = charge.node_steps(capacitors, ["top", "sub"], {"plate": 1.0})
    assert steps["top"] == pytest.approx(0.4)
    assert steps["sub"] == pytest.approx(0.2)


def test_a_node_with_no_capacitance_fails():
    with pytest.raises(ValueError):
        charge.node_steps([("in", "out", 1.0)], ["out", "lost"], {"in": 1.0})


def test_a_node_both_floating_and_driven_fails():
    with pytest.raises(ValueError):
        charge.node_steps([("in", "out", 1.0)], ["out"], {"out": 1.0})


def test_a_negative_capacitor_fails():
    with pytest.raises(ValueError):
        charge.node_steps([("in", "out", -1.0)], ["out"], {"in": 1.0})
