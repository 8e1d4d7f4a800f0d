"""Plots for the README, from the run folders of the osc and loop benches.

    python tools/plots.py tuning OSC_RUN_LOG doc/plots/tuning_tt.png
    python tools/plots.py lock LOOP_SETTLE_FOLDER doc/plots/lock_tt.png
"""
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tanfrac import loopmeasure, waves  # noqa: E402

PERIOD = 6.4e-9


def tuning(log, output):
    bands = re.findall(r"^band (\d+) ([\d.]+) to ([\d.]+) GHz$", Path(log).read_text(), re.MULTILINE)
    if len(bands) != 32:
        raise SystemExit(f"{log}: expected 32 band lines, found {len(bands)}")
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for code, low, high in bands:
        axes.plot([int(code)] * 2, [float(low), float(high)], color="tab:blue", linewidth=3)
    axes.axhspan(3.9, 4.1, color="tab:green", alpha=0.15, label="3.9 to 4.1 GHz")
    axes.set_xlabel("bank code")
    axes.set_ylabel("oscillator (GHz), Vtune 0.2 to 0.8 VDD")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock(folder, output):
    time, value = waves.read_wrdata(Path(folder) / "settle.txt", ["ref", "fb", "vtune", "up", "dn"])
    half = 0.6
    reference = waves.crossings(time, value["ref"], half)
    feedback = waves.crossings(time, value["fb"], half)
    reference = reference[reference > feedback[0] - PERIOD / 2]
    error = loopmeasure.phase_errors(reference, feedback, PERIOD)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(reference * 1e6, error * 1e12, linewidth=0.8)
    top.set_ylabel("fb - ref (ps)")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e6, value["vtune"], linewidth=0.8, color="tab:orange")
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("tuning", "lock"):
        raise SystemExit(__doc__)
    {"tuning": tuning, "lock": lock}[sys.argv[1]](sys.argv[2], sys.argv[3])
