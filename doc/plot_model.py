#!/usr/bin/env python3
"""Plot the model's output spectrum and its full-code INL and DNL from one model run folder."""
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import linearity, spectrum  # noqa: E402

RUN = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/raja_bridge/spec/model/tt")
HERE = pathlib.Path(__file__).resolve().parent


def read_cycles(path):
    header = path.read_text().splitlines()[0].split()
    if header[:2] != ["#", "cycles"]:
        sys.exit(f"{path}: no cycle count in the first line")
    return int(header[2])


def plot_spectrum():
    path = RUN / "sine_codes.txt"
    codes = np.loadtxt(path)
    cycles = read_cycles(path)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    power_db = 10 * np.log10(power / power[cycles] + 1e-30)
    frequency = np.arange(power.size) * 500.0 / codes.size
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(frequency[1:], power_db[1:], linewidth=0.5)
    axes.set_xlim(0, 250)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB below the signal)")
    axes.set_title(f"model at tt, {codes.size} samples: SNDR {spectrum.sndr_db(codes, cycles):.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "model_spectrum.png")


def plot_linearity():
    table = np.loadtxt(RUN / "code_widths.txt")
    if table.ndim != 2 or table.shape != (1022, 3):
        sys.exit(f"{RUN / 'code_widths.txt'}: expected 1022 codes with two widths")
    figure, rows = plt.subplots(2, 1, figsize=(5, 4.4), dpi=100, sharex=True)
    for column, label in ((1, "untrimmed"), (2, "trimmed")):
        inl, dnl = linearity.code_linearity(table[:, column])
        rows[0].plot(np.arange(1, 1024), inl, linewidth=0.6, label=label)
        rows[1].plot(table[:, 0], dnl, linewidth=0.6, label=label)
    rows[0].set_ylabel("INL (LSB)")
    rows[1].set_ylabel("DNL (LSB)")
    rows[1].set_xlabel("code")
    rows[0].legend(fontsize=7)
    rows[0].set_title("model at tt, full code range", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "model_linearity.png")


def main():
    plot_spectrum()
    plot_linearity()


if __name__ == "__main__":
    main()
