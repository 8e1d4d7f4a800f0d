"""Plots for the README, from the run folders of the osc, loop and model benches.

    python tools/plots.py tuning OSC_RUN_LOG doc/plots/tuning_tt.png
    python tools/plots.py lock LOOP_SETTLE_FOLDER doc/plots/lock_tt.png
    python tools/plots.py jitter MODEL_LOG_TT MODEL_LOG_SS MODEL_LOG_FF doc/plots/jitter.png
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
    bands = re.findall(r"^band (\d+) ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) GHz at 0.2 0.4 0.6 0.8 vdd$",
                       Path(log).read_text(), re.MULTILINE)
    if len(bands) != 32:
        raise SystemExit(f"{log}: expected 32 band lines, found {len(bands)}")
    levels = [0.2, 0.4, 0.6, 0.8]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for code, *frequencies in bands:
        axes.plot(levels, [float(value) for value in frequencies], color="tab:blue", linewidth=0.8)
    axes.axhspan(3.9, 4.1, color="tab:green", alpha=0.15, label="3.9 to 4.1 GHz")
    axes.set_xlabel("Vtune (share of VDD)")
    axes.set_ylabel("oscillator (GHz), codes 0 to 31")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


SOURCES = ("osc", "pump", "filter", "reference", "mash", "folding")


def jitter_shares(log):
    text = Path(log).read_text()
    shares = {}
    for source in SOURCES:
        found = re.findall(rf"^rj_{source}_ps = ([\d.eE+-]+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"{log}: expected one rj_{source}_ps line, found {len(found)}")
        shares[source] = float(found[0])
    return shares


def jitter(logs, output):
    corners = ("tt", "ss", "ff")
    shares = [jitter_shares(log) for log in logs]
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    width = 0.25
    for index, (corner, share) in enumerate(zip(corners, shares)):
        positions = np.arange(len(SOURCES)) + (index - 1) * width
        axes.bar(positions, [share[source] for source in SOURCES], width, label=corner)
    axes.set_xticks(np.arange(len(SOURCES)), SOURCES)
    axes.set_yscale("log")
    axes.set_ylabel("rms jitter at 2.0 GHz (ps), estimate")
    axes.legend()
    axes.grid(alpha=0.3, axis="y")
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
    if len(sys.argv) == 4 and sys.argv[1] in ("tuning", "lock"):
        {"tuning": tuning, "lock": lock}[sys.argv[1]](sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 6 and sys.argv[1] == "jitter":
        jitter(sys.argv[2:5], sys.argv[5])
    else:
        raise SystemExit(__doc__)
