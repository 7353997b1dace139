#!/usr/bin/env python3
"""Model bench: this corner's block simulations, then the converter model on a near-Nyquist sine."""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import carry, flips, netlist  # noqa: E402
from model import converter, linearity, spectrum  # noqa: E402

RATE = 500e3
SAMPLES = 4096
DBFS = -0.5
DRAWS = 100
CALIBRATIONS = 100
SEED = 1
# the carry deck's stand-in for the comparator on each top plate
COMPARATOR_LOAD = 8e-15
# the comparator deck's trip-point search spans +-250 mV
TRIP_RANGE = 0.25
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
CURVE_SEED = 2000

# the comparator's offset spread over eight fixed mismatch seeds: the common modes of its trip
# search (V) and the covariance of the offset between them (mV^2), lower triangle row by row.
# Typed in from "python3 benches/model.py --spread" on the logs of
# "signoff sim signoff/raja_bridge.toml comparator --corner CORNER --samples 8" with the
# comparator whose latch has lvt 8/0.15 um input devices (runs of 25 December 2026); a crossing
# takes its corner's row
OFFSET_SPREAD = {
    "tt": ((0.1, 0.15, 0.45, 0.75, 0.8),
           ((41.7911,),
            (41.7617, 41.7324),
            (41.2995, 41.2705, 40.8145),
            (41.0811, 41.0523, 40.5991, 40.3852),
            (41.0728, 41.044, 40.591, 40.3771, 40.3691))),
    "ss_cold": ((0.1, 0.15, 0.45, 0.75, 0.8),
                ((43.8893,),
                 (43.859, 43.8289),
                 (43.5352, 43.5056, 43.1853),
                 (43.2481, 43.2182, 42.8987, 42.6166),
                 (43.1275, 43.0974, 42.7777, 42.4984, 42.3823))),
    "ss_hot": ((0.1, 0.15, 0.45, 0.75, 0.8),
               ((41.1575,),
                (41.0245, 40.8924),
                (40.6063, 40.4764, 40.0668),
                (40.34, 40.2106, 39.8031, 39.5416),
                (40.3155, 40.1861, 39.7788, 39.5176, 39.4936))),
    "ff_hot": ((0.1, 0.15, 0.45, 0.75, 0.8),
               ((39.4614,),
                (39.3116, 39.1648),
                (38.8159, 38.6734, 38.1916),
                (38.5573, 38.4154, 37.9364, 37.6829),
                (38.5243, 38.3826, 37.9039, 37.6506, 37.6185))),
}


def spread_corner(corner, process, temperature):
    """The OFFSET_SPREAD row for a corner: its own, or for a corner of other passives (the
    crossings) the named corner of the same transistors and temperature side."""
    if corner in OFFSET_SPREAD:
        return corner
    named = {("tt", False): "tt", ("ss", False): "ss_cold", ("ss", True): "ss_hot", ("ff", True): "ff_hot"}
    key = (process, temperature > 85) if process != "tt" else ("tt", False)
    if key not in named:
        raise RuntimeError(f"no comparator offset spread for corner {corner} ({process}, {temperature} C)")
    return named[key]


def simulate(folder, name, text):
    """Run one deck in the run folder; its log, or an error when ngspice fails."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    carry.check_log(log)
    return log


def block_deck(name):
    """One of the project's block decks with this corner's models and cells after its title."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", *lines[1:]]) + "\n"


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*{NUMBER}\s*$", log, re.M)
    if len(found) != 1:
        raise RuntimeError(f"expected one line '{name} = number' in the block run, found {len(found)}")
    return float(found[0])


def by_common_mode(pairs):
    """{common mode: mean of the values printed at it}, for a deck that visits a point twice."""
    grouped = {}
    for common, value in pairs:
        grouped.setdefault(float(common), []).append(float(value))
    return {common: float(np.mean(values)) for common, values in grouped.items()}


def comparator_block(log, lsb):
    """Offset against the common mode (volts, added to TOPP - TOPN) and rms input noise (volts)."""
    trips = by_common_mode(re.findall(rf"^trip at cm {NUMBER}: {NUMBER}\s*$", log, re.M))
    noises = by_common_mode(re.findall(rf"^debug noise cm {NUMBER} integration \S+ hold \S+ rms {NUMBER}\s*$", log, re.M))
    if len(trips) < 3 or len(noises) < 3:
        raise RuntimeError(f"comparator run: {len(trips)} trip points and {len(noises)} noise points")
    if max(abs(trip) for trip in trips.values()) > 0.99 * TRIP_RANGE:
        raise RuntimeError("a comparator trip point lies at the end of the search range")
    common = np.array(sorted(trips))
    noise_common = np.array(sorted(noises))
    # the trip is the TOPP - TOPN at which OUTP turns, so the offset that adds to it is its negative
    offset = -np.array([trips[cm] for cm in common])
    noise = np.interp(common, noise_common, [noises[cm] * lsb for cm in noise_common])
    return converter.Comparator(common, offset, noise)


def offset_curves(spread, rng, count):
    """count offset curves (volts, one row a draw) on the spread's common modes, normal with the
    spread's covariance."""
    common, lower = spread
    size = len(common)
    if size < 2 or len(lower) != size:
        raise ValueError("the offset spread needs a covariance row at each of two or more common modes")
    covariance = np.zeros((size, size))
    for row, values in enumerate(lower):
        if len(values) != row + 1:
            raise ValueError(f"covariance row {row + 1} must hold {row + 1} values")
        covariance[row, :row + 1] = values
    if not np.all(np.isfinite(covariance)) or np.any(np.diag(covariance) <= 0):
        raise ValueError("every variance must be positive")
    covariance += np.tril(covariance, -1).T
    values, vectors = np.linalg.eigh(covariance)
    # rounding leaves an eigenvalue a hair below zero at most; more than that is a typing error
    if values.min() < -1e-4 * values.max():
        raise ValueError("the covariance table is not positive semi-definite")
    root = vectors * np.sqrt(np.clip(values, 0, None)) * 1e-3
    return np.asarray(common, dtype=float), rng.standard_normal((count, size)) @ root.T


def spread_of(logs):
    """The OFFSET_SPREAD row that seeded comparator logs give: common modes and the offset's
    covariance (mV^2), rounded as typed in."""
    curves = [comparator_block(log, 2.4 / 1024) for log in logs]
    if len(curves) < 3 or any(list(curve.common) != list(curves[0].common) for curve in curves):
        raise ValueError("need three or more seeded runs over the same common modes")
    covariance = np.cov(np.array([curve.offset for curve in curves]).T * 1e3)
    return (tuple(float(common) for common in curves[0].common),
            tuple(tuple(round(float(value), 4) for value in covariance[row, :row + 1]) for row in range(len(covariance))))


def cell_list(netlist_text):
    names = re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I)
    extracted = "extracted by Magic" in netlist_text
    return ", ".join(f"{name} ({'extracted' if name == 'cdac' and extracted else 'schematic'})" for name in names)


def sine_sndr(model, trim, rng):
    cycles = spectrum.coherent_cycles(SAMPLES)
    amplitude = model.full_scale(trim) * 10 ** (DBFS / 20)
    signal, times = spectrum.sine(amplitude, cycles, SAMPLES, RATE)
    codes = model.convert(model.track_input(signal, times, trim), trim, rng)
    return spectrum.sndr_db(codes, cycles), codes


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd, vref, vcm = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_VCM"))
    temperature = float(os.environ["SIGNOFF_TEMP"])
    spread = spread_corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], temperature)
    seeded = netlist.mismatch_drawn(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text())
    lsb = 2 * vref / 1024
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    print(f"cells: {cell_list(cells)}")
    print("every figure below comes from the model, with parameters from this run's block simulations"
          + (" of one fixed mismatch sample" if seeded else ", without mismatch"))

    # blocks at this corner
    comparator_log = simulate(folder, "comparator", block_deck("comparator"))
    comparator = comparator_block(comparator_log, lsb)
    switch_log = simulate(folder, "switch", block_deck("bootstrap_switch"))
    settle = printed(switch_log, "settle_time_ns") * 1e-9 / np.log(1.2 / (0.1 * lsb))
    droop_log = simulate(folder, "droop", block_deck("droop"))
    droop = printed(droop_log, "droop_lsb") * lsb

    path = carry.deck(folder, vdd, vref, vcm, extra=("show c : capacitance > caps.txt",
                                                     "show m : capbd capbs > devices.txt"))
    simulate(folder, "carry", path.read_text())
    time, columns = carry.read_wave(folder / "weights.dat")
    weights_p, weights_n, _ = carry.weights(time, columns, vref)
    measured = np.stack([weights_p, weights_n], axis=1) / vref

    deck_lines = path.read_text().splitlines()[1:]
    network = flips.converter_network(
        netlist.read_subcircuits("\n".join(deck_lines) + "\n" + cells),
        netlist.read_show((folder / "caps.txt").read_text()), netlist.read_show((folder / "devices.txt").read_text()),
        top="", cell="", comparator_input=COMPARATOR_LOAD)
    branches = flips.branches(network)
    nominal = converter.weight_table(branches)
    print(f"weights_check_lsb = {np.max(np.abs(nominal - measured)) * vref / lsb:.4f}")

    sampled = [converter.BOLTZMANN * (temperature + 273.15) / branches.sampled_capacitance(side)
               for side in converter.SIDES]
    model = converter.Converter(measured, vref, vcm, comparator, sampled_noise=float(np.sqrt(np.mean(sampled))),
                                droop=droop, settle=settle)
    print(f"comparator_noise_lsb = {np.max(comparator.noise) / lsb:.4f}")
    print(f"comparator_offset_lsb = {comparator.offset_at(vcm) / lsb:.4f}")
    print(f"comparator_offset_span_lsb = {np.ptp(comparator.offset) / lsb:.4f}")
    print(f"sampled_noise_lsb = {model.sampled_noise * np.sqrt(2) / lsb:.4f}")
    print(f"settle_tau_ns = {settle * 1e9:.3f}")

    # calibration under noise, and the trim it picks against the ideal code
    rng = np.random.default_rng(SEED)
    ideal, means = converter.ideal_code(model)
    picks = [model.calibrate(rng).trim for _ in range(CALIBRATIONS)]
    errors = np.abs(np.array(picks) - ideal)
    trim = picks[0]
    print(f"ideal_code = {ideal:.3f}")
    print(f"trim_code = {trim}")
    print(f"trim_codes_picked = {' '.join(str(code) for code in sorted(set(picks)))}".replace(" = ", ": ", 1))
    print(f"trim_error_max_codes = {np.max(errors):.3f}")
    print(f"trim_error_mean_codes = {np.mean(errors):.3f}")
    print(f"carry_step_at_trim_lsb = {means[trim]:.4f}")

    sndr, codes = sine_sndr(model, trim, rng)
    np.savetxt(folder / "sine_codes.txt", codes, fmt="%d", header=f"cycles {spectrum.coherent_cycles(SAMPLES)}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"enob = {spectrum.enob(sndr):.3f}")
    print(f"sndr_untrimmed_db = {sine_sndr(model, 0, rng)[0]:.2f}")
    widths = {}
    for label, code in (("", trim), ("_untrimmed", 0)):
        widths[label or "_trimmed"] = model.widths(code)[0]
        inl, dnl = linearity.code_linearity(widths[label or "_trimmed"])
        print(f"inl{label}_full_max_lsb = {linearity.worst(inl):.4f}")
        print(f"dnl{label}_full_max_lsb = {linearity.worst(dnl):.4f}")
    trimmed = widths["_trimmed"]
    print(f"code_width_max_lsb = {np.max(trimmed):.4f}")
    print(f"widest_code = {int(np.argmax(trimmed)) + 1}")
    print(f"code_width_min_lsb = {np.min(trimmed):.4f}")
    print(f"narrowest_code = {int(np.argmin(trimmed)) + 1}")
    print(f"missing_codes = {int(np.count_nonzero(trimmed == 0))}")

    np.savetxt(folder / "code_widths.txt", np.column_stack([np.arange(1, 1023), widths["_untrimmed"], trimmed]),
               fmt=["%d", "%.6f", "%.6f"], header=f"code, width untrimmed, width at trim code {trim} (LSB)")

    if seeded:
        print("draws: none, this run is itself a mismatch sample")
        return

    # unit-capacitor mismatch and a comparator offset curve, each draw calibrated under noise
    curve_common, curves = offset_curves(OFFSET_SPREAD[spread], np.random.default_rng(CURVE_SEED), DRAWS)
    draws, draw_errors, draw_dnl, missing = [], [], [], 0
    for draw in range(DRAWS):
        drawn = converter.weight_table(branches.drawn(np.random.default_rng(1000 + draw)))
        sample = converter.Converter(measured + drawn - nominal, vref, vcm, comparator.plus(curve_common, curves[draw]),
                                     model.sampled_noise, droop, settle)
        picked = sample.calibrate(rng).trim
        code_widths = converter.trim_widths(sample)
        draw_errors.append(abs(picked - converter.ideal_code(sample, code_widths)[0]))
        draws.append(sine_sndr(sample, picked, rng)[0])
        draw_dnl.append(linearity.worst(linearity.code_linearity(code_widths[picked])[1]))
        missing += bool(np.any(code_widths[picked] == 0))
    print(f"sndr_mismatch_min_db = {np.min(draws):.2f}")
    print(f"sndr_mismatch_median_db = {np.median(draws):.2f}")
    print(f"trim_error_mismatch_max_codes = {np.max(draw_errors):.3f}")
    print(f"dnl_mismatch_max_lsb = {np.max(draw_dnl):.4f}")
    print(f"missing_code_draws = {missing}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--spread"]:
        # the table row to type in, from the logs of a comparator run with the seeds
        print(spread_of([pathlib.Path(path).read_text() for path in sys.argv[2:]]))
    else:
        main()
