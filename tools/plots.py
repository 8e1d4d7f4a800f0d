"""Plots for the README, from the run folders of the osc, loop and model benches.

    python tools/plots.py tuning OSC_RUN_LOG doc/plots/tuning_tt.png
    python tools/plots.py lock LOOP_SETTLE_FOLDER doc/plots/lock_tt.png
    python tools/plots.py jitter MODEL_LOG_TT [MODEL_LOG_SS MODEL_LOG_FF] doc/plots/jitter.png
    python tools/plots.py phasenoise MODEL_PHASE_NOISE_TABLE doc/plots/phase_noise_tt.png
"""
import re
import sys
import textwrap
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


RANDOM = ("osc", "pump", "filter", "reference", "output")
NOISELESS = ("quantization", "folding")


def figure_line(text, name, log):
    found = re.findall(rf"^{name} = ([\d.eE+-]+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{log}: expected one {name} line, found {len(found)}")
    return float(found[0])


def jitter_shares(log):
    text = Path(log).read_text()
    shares = {source: figure_line(text, f"rj_{source}_ps", log) for source in RANDOM}
    shares |= {source: figure_line(text, f"mash_{source}_ps", log) for source in NOISELESS}
    return shares, figure_line(text, "worst_fraction", log)


def jitter(logs, output):
    corners = ("tt", "ss", "ff")
    sources = RANDOM + NOISELESS
    figure, axes = plt.subplots(figsize=(7, 3.8), dpi=100)
    width = 0.25
    for index, (corner, log) in enumerate(zip(corners, logs)):
        shares, fraction = jitter_shares(log)
        positions = np.arange(len(sources)) + (index - (len(logs) - 1) / 2) * width
        bars = axes.bar(positions, [shares[source] for source in sources], width,
                        label=f"{corner}, worst fraction {fraction:.4f}")
        for bar in bars[len(RANDOM):]:
            bar.set_hatch("//")
    axes.set_xticks(np.arange(len(sources)), sources)
    axes.axvline(len(RANDOM) - 0.5, color="grey", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_ylabel("rms jitter at 2.0 GHz (ps)")
    axes.set_title("model estimate, 10 kHz to 50 MHz: device noise, then the noiseless modulator terms", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(output)


def phase_noise(table, output):
    lines = Path(table).read_text().splitlines()
    names = lines[1].lstrip("# ").split() if len(lines) > 1 else []
    data = np.loadtxt(table, ndmin=2)
    if len(names) < 3 or names[0] != "offset_hz" or data.shape[1] != len(names) or data.shape[0] < 10:
        raise SystemExit(f"{table}: not a phase noise table by source")
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    for column, name in enumerate(names[1:], start=1):
        style = "--" if name in NOISELESS else "-"
        width = 2.0 if name == "random" else 1.0
        axes.semilogx(data[:, 0], data[:, column], style, linewidth=width,
                      label=name + (" (noiseless)" if name in NOISELESS else ""))
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -180))
    axes.set_xlabel("offset from the 2.0 GHz output (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(textwrap.fill(lines[0].lstrip("# "), 90), fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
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
    elif len(sys.argv) in (4, 6) and sys.argv[1] == "jitter":
        jitter(sys.argv[2:-1], sys.argv[-1])
    elif len(sys.argv) == 4 and sys.argv[1] == "phasenoise":
        phase_noise(sys.argv[2], sys.argv[3])
    else:
        raise SystemExit(__doc__)
