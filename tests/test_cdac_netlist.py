import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import cdac_netlist  # noqa: E402


def test_the_coupling_deck_subtracts_a_bridge_of_the_drawn_size():
    # cells/cdac_netlist.py writes this line; a stale one shows up as false top-to-sub coupling
    deck = (ROOT / "benches" / "cdac.sp").read_text()
    written = re.search(r"(?m)^\.param bridge_um = (\S+)$", deck)
    assert written is not None
    assert float(written.group(1)) == cdac_netlist.BRIDGE_UM
