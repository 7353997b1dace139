"""Expected calibrations for the controller's Verilator bench, from the model's calibration rule.

The bench works in 1/1600 LSB, so every value is written as an exact whole number of that unit;
the model runs on fractions to keep it exact at the thresholds that the sweeps cross.
"""
import os
import pathlib
import sys
from fractions import Fraction

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from model.calibration import Array, calibrate_array, ideal_comparator  # noqa: E402

UNITS_PER_LSB = 1600


def units(value) -> int:
    scaled = Fraction(value) * UNITS_PER_LSB
    if scaled.denominator != 1:
        raise ValueError(f"{value} LSB is not a whole number of 1/{UNITS_PER_LSB} LSB")
    return int(scaled)


def carry_line(ideal_code):
    """E(n) = (n - n*)/4 LSB as the bench's base and slope."""
    return units(-Fraction(ideal_code) / 4), units(Fraction(1, 4))


# (n*, comparator offset in LSB) of every calibration that the bench checks
CASES = (
    [(Fraction(half, 2), Fraction(step, 20)) for half in range(3, 12) for step in range(-29, 30)]
    + [(ideal, r + Fraction("0.9")) for ideal in ("1.5", "5.5") for r in range(-2, 2)]
    + [("5.0", "0.5"), ("2.0", "0.5"), ("3.0", "0.2"), ("3.0", "7.3"), ("2.0", "7.9"),
       ("3.5", "12.0"), ("3.5", "-7.6"), ("3.5", "-0.7"), ("2.0", "0.9"),
       ("3.0", "0.4"), ("4.5", "-1.3"), ("2.5", "0.65")]
    # the offset step's range, both ways, to 10.5 LSB
    + [(Fraction(half, 2), Fraction(step, 4)) for half in (4, 6, 8, 10) for step in range(-42, 43)]
)


def expected(carry_base: int, carry_slope: int, offset: int):
    """The model's calibration of one bench case, with each period's trim and comparator inputs."""
    errors = [Fraction(carry_base + carry_slope * n, UNITS_PER_LSB) for n in range(8)]
    asks = []
    result = calibrate_array(Array.ideal(errors), Fraction(offset, UNITS_PER_LSB), ideal_comparator, asks)
    periods = []
    for ask in asks:
        if ask.period == len(periods):
            periods.append([ask.trim])
        if ask.period != len(periods) - 1 or ask.trim != periods[-1][0]:
            raise RuntimeError(f"the model's measurements are out of order at period {ask.period}")
        periods[-1] += [units(ask.seen + Fraction(offset, UNITS_PER_LSB))] * ask.votes
    if len(periods) != result.measurements:
        raise RuntimeError(f"{len(periods)} periods recorded, the model counts {result.measurements}")
    return result, periods


def case_text(carry_base: int, carry_slope: int, offset: int) -> str:
    result, periods = expected(carry_base, carry_slope, offset)
    second = "none" if result.second_pair is None else "%d %d" % result.second_pair
    lines = [f"case {carry_base} {carry_slope} {offset}",
             f"offset_code {result.offset_code}",
             "first_pair %d %d" % result.first_pair,
             f"second_pair {second}",
             "confirmed_pair %d %d" % result.confirmed_pair,
             f"trim {result.trim}",
             f"measurements {result.measurements}"]
    lines += ["period " + " ".join(str(value) for value in period) for period in periods]
    return "\n".join(lines) + "\n"


def write(path):
    seen = set()
    text = [f"units_per_lsb {UNITS_PER_LSB}\n"]
    for ideal, offset in CASES:
        key = (*carry_line(ideal), units(offset))
        if key not in seen:
            seen.add(key)
            text.append(case_text(*key))
    # whole or not at all, so that make never takes a broken file for a fresh one
    partial = f"{path}.partial"
    with open(partial, "w") as file:
        file.write("".join(text))
    os.replace(partial, path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: expected_calibration.py OUTPUT")
    write(sys.argv[1])
