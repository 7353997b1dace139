#!/usr/bin/env python3
"""Carry bench: bit weights of the cdac at every trim code, then the trim codes that the controller's
calibration rule picks under this corner's comparator noise, and the carry steps they leave."""
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import calibration, converter, sar  # noqa: E402

PERIOD = 2e-6
TRACK = 500e-9
FIRST_SWITCH = 600e-9
BIT_SPACING = 100e-9
SETTLE = 90e-9
CODES = range(8)
WARM_UP = 2
OFFSETS_LSB = np.round(np.arange(-1.45, 1.451, 0.1), 2)
# seeded calibrations under noise at each offset of the sweep
CALIBRATIONS = 1000
SEED = 1


def pwl(points):
    # full precision: four digits collapse a 1 ns edge once the time passes 10 us
    return "pwl(" + " ".join(f"{float(time):.15g} {float(value):.15g}" for time, value in points) + ")"


def check_log(text):
    """A warning of collapsed PWL points voids the run: ngspice goes on with the wrong edges."""
    for line in text.splitlines():
        if "non-increasing PWL" in line:
            raise RuntimeError(f"ngspice: {line.strip()}")


def edge(points, time, low, high, rising):
    before, after = (low, high) if rising else (high, low)
    points += [(time, before), (time + 1e-9, after)]


def deck(folder, vdd, vref, vcm, extra=()):
    end = PERIOD * (len(CODES) + WARM_UP)
    track, track_b = [(0, vdd)], [(0, 0)]
    trim = {bit: [(0, 0)] for bit in range(3)}
    pre_b = {bit: [(0, 0)] for bit in range(3)}
    plate = {bit: [(0, 0)] for bit in range(9)}

    # first periods with no switching: the bootstrap pump needs two clock periods from power-up
    for period in range(WARM_UP):
        if period:
            edge(track, period * PERIOD, 0, vdd, True)
            edge(track_b, period * PERIOD, 0, vdd, False)
        edge(track, period * PERIOD + TRACK, 0, vdd, False)
        edge(track_b, period * PERIOD + TRACK, 0, vdd, True)
    for code in CODES:
        start = (code + WARM_UP) * PERIOD
        edge(track, start, 0, vdd, True)
        edge(track_b, start, 0, vdd, False)
        if code:
            for bit in range(9):
                edge(plate[bit], start, 0, vdd, False)
        for bit in range(3):
            on = (code >> bit) & 1
            previous = trim[bit][-1][1]
            trim[bit] += [(start + 2e-9, previous), (start + 3e-9, vdd * on)]
            pre_b[bit] += [(start + 5e-9, pre_b[bit][-1][1]), (start + 6e-9, vdd if on else 0)]
        edge(track, start + TRACK, 0, vdd, False)
        edge(track_b, start + TRACK, 0, vdd, True)
        for bit in range(3):
            if not (code >> bit) & 1:
                edge(pre_b[bit], start + TRACK, 0, vdd, True)
        for order, bit in enumerate(range(8, -1, -1)):
            edge(plate[bit], start + FIRST_SWITCH + order * BIT_SPACING, 0, vdd, True)
    lines = ["carry bench: cdac weights at every trim code, in conversion order",
             f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             "vsupply vdd_board 0 {vdd}", "rsupply vdd_board vdd 1", "csupply vdd 0 100n",
             "vreference vref_board 0 {vref}", "rreference vref_board vref 1", "creference vref 0 100n",
             "* both top plates start at the top of the input range, so that switching every plate",
             "* down leaves them near vcm - 0.6 V as at the end of a full-scale conversion",
             f"vcommon cm_src 0 {vcm + 0.6}", "rinp cm_src inp 100", "rinn cm_src inn 100",
             f"vtrack track_src 0 {pwl(track)}", "rtrack track_src track 50",
             f"vtrackb track_b_src 0 {pwl(track_b)}", "rtrackb track_b_src track_b 50",
             "xswp inp topp track vdd 0 bootstrap_switch", "xswn inn topn track vdd 0 bootstrap_switch",
             "ccmpp topp 0 8f", "ccmpn topn 0 8f"]
    for bit in range(3):
        lines += [f"vtrim{bit} trim{bit}_src 0 {pwl(trim[bit])}", f"rtrim{bit} trim{bit}_src trim{bit} 50",
                  f"vpre{bit} pre{bit}_src 0 {pwl(pre_b[bit])}", f"rpre{bit} pre{bit}_src pre_b{bit} 50"]
    for bit in range(9):
        lines += [f"vplate{bit} d{bit}_src 0 {pwl(plate[bit])}", f"rplate{bit} d{bit}_src d{bit} 50",
                  f"xdp{bit} d{bit} bp{bit} vref 0 vdd plate_driver", f"xdn{bit} d{bit} bn{bit} vref 0 vdd plate_driver"]
    plates = " ".join(f"bp{bit}" for bit in range(8, -1, -1)) + " " + " ".join(f"bn{bit}" for bit in range(8, -1, -1))
    lines += [f"xdac topp topn subp subn {plates} trim2 trim1 trim0 pre_b2 pre_b1 pre_b0 track_b vref vdd 0 cdac",
              # steps of at most 4 ns: the weights are read 2 ns before and 90 ns after each
              # switch, where the plates have settled; against 0.5 ns steps they moved by at most
              # 4e-4 LSB at tt, and the deck took 13 s instead of 43
              f".tran 0.5n {end:.15g} 0 4n",
              ".control", "run",
              "wrdata weights.dat v(topp) v(topn) v(subp) v(subn) v(xdac.tp0) v(xdac.tp1) v(xdac.tp2)"
              " v(xdac.tn0) v(xdac.tn1) v(xdac.tn2)",
              *extra, ".endc", ".end"]
    path = folder / "carry.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_wave(path):
    data = np.loadtxt(path)
    time = data[:, 0]
    columns = data[:, 1::2]
    if columns.shape[1] != 10 or len(time) < 100:
        raise ValueError(f"{path}: expected ten waveforms")
    return time, columns


def weights(time, columns, vref):
    """Plate weights (V on each top plate, plate 8 first) at each trim code, and trim-node lag."""
    result_p, result_n, lag = [], [], []
    for code in CODES:
        start = (code + WARM_UP) * PERIOD
        w_p, w_n = [], []
        for order in range(9):
            at = start + FIRST_SWITCH + order * BIT_SPACING
            before = np.array([np.interp(at - 2e-9, time, columns[:, k]) for k in range(10)])
            after = np.array([np.interp(at + SETTLE, time, columns[:, k]) for k in range(10)])
            w_p.append(before[0] - after[0])
            w_n.append(before[1] - after[1])
            for bit in range(3):
                if not (code >> bit) & 1:
                    for side, sub in ((4 + bit, 2), (7 + bit, 3)):
                        lag.append(abs((after[side] - before[side]) - (after[sub] - before[sub])))
        result_p.append(w_p)
        result_n.append(w_n)
    return np.array(result_p), np.array(result_n), (max(lag) if lag else 0.0)


def calibration_noise(comparator, weights_p, weights_n, vcm, lsb):
    """The comparator's rms noise in LSB at the common mode of the calibration's trials."""
    common = converter.trial_common(vcm, weights_p[4], weights_n[4])
    return float(comparator.noise_at(common)) / lsb, float(common)


class Noise:
    """Gaussian comparator noise of sigma LSB from a seeded generator, drawn a block at a time."""

    def __init__(self, sigma, seed, block=65536):
        if not sigma > 0:
            raise ValueError(f"comparator noise must be positive, got {sigma}")
        self.sigma, self.block = sigma, block
        self.rng = np.random.default_rng(seed)
        self.draws, self.used = self.rng.standard_normal(block), 0

    def decide(self, difference):
        if self.used == self.block:
            self.draws, self.used = self.rng.standard_normal(self.block), 0
        value = difference + self.sigma * self.draws[self.used]
        self.used += 1
        return value >= 0


def noisy_picks(array, sigma, offsets=OFFSETS_LSB, calibrations=CALIBRATIONS, seed=SEED):
    """Trim code of every seeded calibration under noise, [offset][calibration], and the most
    measurement periods any took."""
    picks, longest = [], 0
    for index, offset in enumerate(offsets):
        noise = Noise(sigma, (seed, index))
        row = []
        for _ in range(calibrations):
            result = calibration.calibrate_array(array, float(offset), noise.decide)
            row.append(result.trim)
            longest = max(longest, result.measurements)
        picks.append(row)
    return np.array(picks), longest


def worst_steps(steps, picks):
    """Smallest and largest carry step over the codes picked; steps[code] holds a code's 30 steps."""
    codes = sorted(set(int(code) for code in np.ravel(picks)))
    if not codes:
        raise ValueError("no calibration picked a code")
    return (min(float(np.min(steps[code])) for code in codes),
            max(float(np.max(steps[code])) for code in codes))


def failing_codes(steps, low=0.5, high=1.5):
    return {code for code in steps if np.min(steps[code]) < low or np.max(steps[code]) > high}


def expected_failures(array, sigma, failing, offsets=OFFSETS_LSB, calibrations=CALIBRATIONS):
    """Calibrations of the sweep expected on a failing code, from the rule's exact probabilities."""
    total = 0.0
    for offset in offsets:
        found = calibration.trim_probabilities(array, float(offset), sigma)
        total += calibrations * (sum(p for code, p in found.items() if code in failing) + found.get(None, 0.0))
    return total


def comparator_run(folder, lsb):
    """The comparator's own bench at this corner and sample, for its noise along the common mode."""
    from benches import model as model_bench  # the model bench imports this file
    log = model_bench.simulate(folder, "comparator", model_bench.block_deck("comparator"))
    return model_bench.comparator_block(log, lsb)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd, vref, vcm = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_VCM"))
    path = deck(folder, vdd, vref, vcm)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "carry.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "weights.dat").exists():
        sys.exit(f"ngspice failed, see {folder / 'carry.log'}")
    check_log(run.stdout + run.stderr)
    time, columns = read_wave(folder / "weights.dat")
    weights_p, weights_n, lag = weights(time, columns, vref)

    steps, lsb = {}, {}
    for code in CODES:
        widths, lsb[code] = sar.code_widths(weights_p[code], weights_n[code])
        steps[code] = sar.carry_steps(widths)
    mean_steps = np.array([np.mean(steps[code]) for code in CODES])
    ideal = float(np.interp(1.0, mean_steps, np.arange(8)))

    comparator = comparator_run(folder, 2 * vref / 1024)
    sigma, common = calibration_noise(comparator, weights_p, weights_n, vcm, lsb[4])
    array = converter.array_in_lsb(np.stack([weights_p, weights_n], axis=1), steps_per_lsb=256)
    picks, longest = noisy_picks(array, sigma)
    worst_min, worst_max = worst_steps(steps, picks)
    errors = np.abs(picks - ideal)
    failing = failing_codes(steps)

    per_code = np.diff(mean_steps)
    for code in CODES:
        print(f"mean_step_code{code}_lsb = {mean_steps[code]:.4f}")
    print(f"trim_step_lsb = {np.mean(per_code):.4f}")
    print(f"ideal_code = {ideal:.3f}")
    print(f"calibration_noise_lsb = {sigma:.4f}")
    print(f"calibration_cm_v = {common:.4f}")
    print(f"calibrations = {picks.size}")
    print(f"step_min_lsb = {worst_min:.4f}")
    print(f"step_max_lsb = {worst_max:.4f}")
    print(f"trim_error_max_codes = {np.max(errors):.3f}")
    print(f"trim_error_mean_codes = {np.mean(errors):.3f}")
    print(f"trim_codes_picked = {int(np.min(picks))}")
    print(f"trim_codes_picked_max = {int(np.max(picks))}")
    for code in CODES:
        print(f"picks_code{code} = {int(np.count_nonzero(picks == code))}")
    print(f"failing_codes = {len(failing)}")
    print(f"expected_failures = {expected_failures(array, sigma, failing):.3g}")
    print(f"cal_measurements_max = {longest}")
    print(f"trim_node_lag_mv = {lag * 1e3:.3f}")
    print(f"lsb_uv = {np.mean(list(lsb.values())) * 1e6:.2f}")


if __name__ == "__main__":
    main()
