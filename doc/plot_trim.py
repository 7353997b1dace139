#!/usr/bin/env python3
"""Plot the mean carry step against the trim code from a signoff run's carry logs."""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/raja_bridge/spec/carry")
OUT = pathlib.Path(__file__).resolve().parent / "trim_curve.png"


def main():
    logs = sorted(RUNS.glob("*/command.log"))
    if not logs:
        sys.exit(f"no carry logs under {RUNS}")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for log in logs:
        steps = {int(code): float(value) for code, value in
                 re.findall(r"^mean_step_code(\d)_lsb = ([-\d.eE+]+)$", log.read_text(), re.M)}
        if len(steps) != 8:
            sys.exit(f"{log}: expected eight trim codes")
        axes.plot(list(steps), list(steps.values()), marker="o", markersize=3, label=log.parent.name)
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("mean carry step (LSB)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
