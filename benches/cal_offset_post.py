#!/usr/bin/env python3
"""Post-processing of the calibration-against-offset deck: trim code of each calibration."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches import adc_post  # noqa: E402

SIGNALS = ["clk", "rst_n", "cal_done", "trim_out2", "trim_out1", "trim_out0", "inp_src", "inn_src",
           "subp", "subn", "vdd"]
RELEASES = [("shorted", 3.2e-6), ("plus", 37.4e-6), ("minus", 71.4e-6)]
PERIODS = 16
PERIOD = 2e-6


def read_record(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise ValueError(f"{path}: expected {len(SIGNALS)} waveforms")
    record = {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}
    record["time"] = data[:, 0]
    return record


def calibrations(record, half, nominal_lsb):
    """Held input, periods, trim code and highest sub plate of each calibration."""
    time = record["time"]
    found = {}
    for label, release in RELEASES:
        done = adc_post.crossings(time, record["cal_done"], half, after=release)
        done = done[done < release + (PERIODS + 1) * PERIOD]
        if done.size == 0:
            raise RuntimeError(f"the {label} calibration did not finish within {PERIODS} periods")
        rises = adc_post.crossings(time, record["clk"], half, after=release)
        window = (time > release) & (time < done[0])
        found[label] = {
            "input_lsb": (adc_post.at(record, "inp_src", done[0]) - adc_post.at(record, "inn_src", done[0])) / nominal_lsb,
            "periods": int(np.count_nonzero(rises <= done[0] + 5e-9)),
            "trim": adc_post.bits_at(record, "trim_out", 3, done[0] + 50e-9, half),
            "sub_max_v": float(max(np.max(record["subp"][window]), np.max(record["subn"][window]))),
        }
    return found


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    record = read_record(folder / "cal_offset.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    nominal_lsb = 2 * float(os.environ["SIGNOFF_VREF"]) / 1024
    found = calibrations(record, vdd / 2, nominal_lsb)
    for label, values in found.items():
        print(f"input_{label}_lsb = {values['input_lsb']:.3f}")
        print(f"cal_periods_{label} = {values['periods']}")
        print(f"trim_{label} = {values['trim']}")
        print(f"sub_max_{label}_v = {values['sub_max_v']:.4f}")
    shifts = [abs(found[label]["trim"] - found["shorted"]["trim"]) for label in ("plus", "minus")]
    print(f"trim_shift_max_codes = {max(shifts)}")
    print(f"sub_headroom_mv = {(vdd - max(values['sub_max_v'] for values in found.values())) * 1e3:.1f}")


if __name__ == "__main__":
    main()
