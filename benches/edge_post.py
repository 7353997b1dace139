#!/usr/bin/env python3
"""Post-processing of the edge-case deck: clipped codes and the conversion cut short."""
import os
import pathlib

import numpy as np

SIGNALS = ["clk", "done", *[f"d{bit}" for bit in range(9, -1, -1)], "valid", "dly_in", "dly_out"]
SAMPLES = {"over_high": 4.5e-6, "over_low": 6.5e-6, "cut": 8.5e-6, "after_cut": 9.25e-6}
WINDOWS = {"over_high": 1.5e-6, "over_low": 1.5e-6, "cut": 0.25e-6 + 20e-9, "after_cut": 1.5e-6}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    data = np.loadtxt(folder / "edge.dat")
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise ValueError("edge.dat: unexpected columns")
    time = data[:, 0]
    wave = {name: data[:, 2 * index + 1] > half for index, name in enumerate(SIGNALS)}

    def rises(name, start, stop):
        edges = time[1:][wave[name][1:] & ~wave[name][:-1]]
        return edges[(edges > start) & (edges < stop)]

    for case, sample in SAMPLES.items():
        done = rises("done", sample, sample + WINDOWS[case])
        decisions = rises("valid", sample, sample + WINDOWS[case])
        print(f"{case}_done = {len(done)}")
        print(f"{case}_decisions = {len(decisions)}")
        if len(done):
            index = np.searchsorted(time, done[0] + 2e-9)
            code = sum(int(wave[f"d{bit}"][index]) << bit for bit in range(10))
            print(f"{case}_code = {code}")


if __name__ == "__main__":
    main()
