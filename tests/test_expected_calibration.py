import subprocess
import sys
from fractions import Fraction

import pytest

from rtl.tb import expected_calibration as expected


def test_units_are_sixteen_hundredths_of_an_lsb():
    assert expected.units("0.05") == 80
    assert expected.units("-1.3") == -2080
    assert expected.carry_line("2.5") == (-1000, 400)


def test_a_value_off_the_unit_grid_fails():
    with pytest.raises(ValueError):
        expected.units(Fraction(1, 3200))


# n* 3, o 0.2 LSB: r 0, A sees -(n - 3)/4 + 0.2 and B sees (n - 3)/4 + 0.2, nine votes a trial;
# the confirmation tries A again at 4 (above its odd 3) and B at 2 (its even result)
def test_one_pair_by_hand():
    nine = lambda value: " ".join([str(value)] * 9)  # noqa: E731
    assert expected.case_text(-1200, 400, 320) == (
        "case -1200 400 320\n"
        "offset_code 0\n"
        "first_pair 3 2\n"
        "second_pair none\n"
        "confirmed_pair 3 2\n"
        "trim 3\n"
        "measurements 9\n"
        "period 4 320 -25280 -12480 -6080 -2880 -1280\n"
        f"period 4 {nine(-80)}\n"
        f"period 2 {nine(720)}\n"
        f"period 3 {nine(320)}\n"
        f"period 4 {nine(720)}\n"
        f"period 2 {nine(-80)}\n"
        f"period 3 {nine(320)}\n"
        f"period 4 {nine(-80)}\n"
        f"period 2 {nine(-80)}\n")


# n* 1.5, o -1.45 LSB: r -2, v 0.55; B never keeps a bit, so the pair runs again with r -1, which
# ends at code 0 as well and is no tighter; the first pair is confirmed with r -2
def test_second_pair_by_hand():
    lines = expected.case_text(-600, 400, -2320).splitlines()
    assert lines[1:7] == ["offset_code -2", "first_pair 3 0", "second_pair 0 3", "confirmed_pair 3 0", "trim 2",
                          "measurements 15"]
    assert lines[7 + 7] == "period 4 " + " ".join(["-1720"] * 9)
    assert lines[7 + 10] == "period 4 " + " ".join(["280"] * 9)
    assert lines[7 + 13] == "period 4 " + " ".join(["-120"] * 9)
    assert lines[7 + 14] == "period 1 " + " ".join(["680"] * 9)


def test_file_holds_every_case_once(tmp_path):
    path = tmp_path / "expected.txt"
    expected.write(path)
    lines = path.read_text().splitlines()
    keys = {(*expected.carry_line(ideal), expected.units(offset)) for ideal, offset in expected.CASES}
    assert lines[0] == "units_per_lsb 1600"
    assert len([line for line in lines if line.startswith("case ")]) == len(keys) > 500


def test_a_broken_case_leaves_no_file(tmp_path, monkeypatch):
    path = tmp_path / "expected.txt"
    monkeypatch.setattr(expected, "CASES", [("3.0", "0.2"), ("3.0", "0.00001")])
    with pytest.raises(ValueError):
        expected.write(path)
    assert not path.exists()


def test_no_output_named_fails():
    run = subprocess.run([sys.executable, expected.__file__], capture_output=True, text=True)
    assert run.returncode != 0
