import os
import sys
from pathlib import Path

import numpy as np

from tanfrac import waves

# vectors that each deck writes, in order
NAMES = {
    "counter": ("tank", "buffer", "vbn", "dck", "capture", "smp", "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7",
                "pden", "s0", "s1", "ck_out"),
    "mmd": ("tank", "buffer", "vbn", "rst", "fb", "p0", "p1", "p2", "p3"),
}

# what the decks plan: six samples give five counter intervals, and sixteen fb cycles every modulus
COUNTER_INTERVALS = 5
MMD_CYCLES = 16
RATIOS = (2, 3, 5, 6)
RATIO_OF_SELECT = {(0, 0): 2, (1, 0): 3, (0, 1): 5, (1, 1): 6}

BITS = 8
P_BEFORE = 50e-12
COUNT_BEFORE = 50e-12
COUNT_AFTER = 5e-9
CAPTURE_WITHIN_DCK = 4
MODULUS_TOLERANCE = 0.3
SPAN_TOLERANCE = 0.25
# Each ratio is read from some time after its enable. In these noiseless runs the counter for 3
# first fired 10 ns after the enable at ff, 125 C and 1.26 V, and the toggle for 6, AC-coupled to
# the or gate, up to 12 ns after it at ss and -40 C, with its periods within 2 % two periods later.
OUTPUT_SETTLE = {2: 14e-9, 3: 14e-9, 5: 14e-9, 6: 18e-9}
OUTPUT_PERIODS = 8
PERIOD_TOLERANCE = 0.02
DUTY_RANGE = (45.0, 55.0)


class ClockError(ValueError):
    pass


def read(path, names):
    """Vectors of a wrdata file written with wr_singlescale, one time column then one per name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ClockError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 1 + len(names):
        raise ClockError(f"{path}: expected {1 + len(names)} columns, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ClockError(f"{path}: non-finite values")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise ClockError(f"{path}: time does not increase")
    data = data[np.append(step > 0, True)]
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def level_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise ClockError(f"no sample at {at:.4g} s")
    return float(np.interp(at, time, value))


def logic_at(time, value, at, vdd):
    """Logic value of a node at a time, or None while it lies between 30 and 70 % of vdd."""
    level = level_at(time, value, at)
    if 0.3 * vdd < level < 0.7 * vdd:
        return None
    return int(level >= 0.5 * vdd)


def input_frequency(time, tank):
    return waves.frequency(time, tank, 0.0)


def mmd_cycles(fb_rises, moduli, fin, planned=MMD_CYCLES):
    """Errors and checks of the divider's cycles.

    fb_rises are the rising edges after reset, and moduli the p that each cycle was set with (16 + p
    read just before the edge that starts it; None where p was unresolved). A cycle is right when its
    length in input cycles lies within MODULUS_TOLERANCE of 16 + p. Every planned cycle that did not
    run, or ran wrong, counts as an error.
    """
    fb_rises = np.asarray(fb_rises, dtype=float)
    if len(moduli) != fb_rises.size:
        raise ClockError("one modulus is needed for each fb edge")
    checked, right, wrong = 0, 0, []
    for index in range(min(planned, fb_rises.size - 1)):
        count = (fb_rises[index + 1] - fb_rises[index]) * fin
        checked += 1
        if moduli[index] is not None and abs(count - 16 - moduli[index]) < MODULUS_TOLERANCE:
            right += 1
        else:
            wrong.append((moduli[index], count))
    return planned - right, checked, wrong


def counter_intervals(samples, captures, counts, fin, planned=COUNTER_INTERVALS):
    """Errors and checks of the counter over the intervals between samples.

    samples are the sample edges, captures the first capture edge after each (None when none came),
    and counts the word read after each capture (None when unread or unresolved). Captures fall on
    dck edges, so the span between two is a whole number of dck periods at fin / 2, one of the two
    whole numbers next to the samples' spacing, and the count must move by exactly that much.
    """
    if not len(samples) == len(captures) == len(counts):
        raise ClockError("samples, captures and counts must be equal in number")
    checked, right, wrong = 0, 0, []
    for index in range(min(planned, len(samples) - 1)):
        checked += 1
        first, second = captures[index], captures[index + 1]
        start, end = counts[index], counts[index + 1]
        if None in (first, second, start, end):
            wrong.append((index, None, None))
            continue
        span = (second - first) * fin / 2
        expected = int(round(span))
        spacing = (samples[index + 1] - samples[index]) * fin / 2
        moved = (end - start) % (1 << BITS)
        if abs(span - expected) < SPAN_TOLERANCE and np.floor(spacing) <= expected <= np.ceil(spacing) \
                and moved == expected:
            right += 1
        else:
            wrong.append((index, expected, moved))
    return planned - right, checked, wrong


def output_check(rises, falls, fin, ratio):
    """Frequency and duty of one ratio's output, and whether both are right.

    The first OUTPUT_PERIODS periods from rises are used. Each must lie within PERIOD_TOLERANCE of
    ratio / fin and the mean duty within DUTY_RANGE. Too few edges is no output.
    """
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.size < OUTPUT_PERIODS + 1:
        return None, None, False
    rises = rises[:OUTPUT_PERIODS + 1]
    periods = np.diff(rises)
    highs = []
    for rise, period in zip(rises[:-1], periods):
        after = falls[(falls > rise) & (falls < rise + period)]
        if after.size != 1:
            return 1e-9 / float(np.mean(periods)), None, False
        highs.append((after[0] - rise) / period)
    fout_ghz = 1e-9 / float(np.mean(periods))
    duty_pct = 100 * float(np.mean(highs))
    good = bool(np.all(np.abs(periods * fin / ratio - 1) < PERIOD_TOLERANCE)) \
        and DUTY_RANGE[0] <= duty_pct <= DUTY_RANGE[1]
    return fout_ghz, duty_pct, good


def postdiv_segments(time, nodes, fin, vdd):
    """Each enabled stretch of the post divider with its ratio and output."""
    half = vdd / 2
    starts = waves.crossings(time, nodes["pden"], half, "rise")
    if logic_at(time, nodes["pden"], time[0], vdd) == 1:
        starts = np.r_[time[0], starts]
    ends = waves.crossings(time, nodes["pden"], half, "fall")
    rises = waves.crossings(time, nodes["ck_out"], half, "rise")
    falls = waves.crossings(time, nodes["ck_out"], half, "fall")
    segments = []
    for start in starts:
        later = ends[ends > start]
        end = later[0] if later.size else time[-1]
        select = (logic_at(time, nodes["s0"], start, vdd), logic_at(time, nodes["s1"], start, vdd))
        if None in select:
            raise ClockError(f"ratio select unresolved at {start:.4g} s")
        ratio = RATIO_OF_SELECT[select]
        window = (rises >= start + OUTPUT_SETTLE[ratio]) & (rises < end)
        fout_ghz, duty_pct, good = output_check(rises[window], falls[(falls > start) & (falls < end)], fin, ratio)
        segments.append((ratio, fout_ghz, duty_pct, good))
    return segments


def postdiv_errors(segments, planned=RATIOS):
    """Planned ratios that gave no right output, and the ratios checked."""
    found = [segment[0] for segment in segments]
    if sorted(found) != sorted(planned):
        raise ClockError(f"the run set ratios {found}, not {list(planned)}")
    right = sum(1 for segment in segments if segment[3])
    return len(planned) - right, len(segments)


def counter_readings(time, nodes, fin, vdd):
    """Sample edges, the first capture after each, and the count read after each capture."""
    half = vdd / 2
    samples = waves.crossings(time, nodes["smp"], half, "rise")
    capture_edges = waves.crossings(time, nodes["capture"], half, "rise")
    captures, counts = [], []
    for index, sample in enumerate(samples):
        after = capture_edges[(capture_edges > sample) & (capture_edges < sample + CAPTURE_WITHIN_DCK * 2 / fin)]
        captures.append(float(after[0]) if after.size else None)
        read = samples[index + 1] - COUNT_BEFORE if index + 1 < samples.size else time[-1]
        if read < sample + COUNT_AFTER or captures[-1] is None:
            counts.append(None)
            continue
        bits = [logic_at(time, nodes[f"q{bit}"], read, vdd) for bit in range(BITS)]
        counts.append(None if None in bits else sum(bit << place for place, bit in enumerate(bits)))
    return samples, captures, counts


def mmd_readings(time, nodes, vdd):
    """fb's rising edges after reset, and the modulus offset p read just before each."""
    half = vdd / 2
    released = waves.crossings(time, nodes["rst"], half, "fall")
    if released.size == 0:
        raise ClockError("the divider never leaves reset")
    rises = waves.crossings(time, nodes["fb"], half, "rise")
    rises = rises[rises > released[0]]
    moduli = []
    for rise in rises:
        bits = [logic_at(time, nodes[f"p{bit}"], rise - P_BEFORE, vdd) for bit in range(4)]
        moduli.append(None if None in bits else sum(bit << place for place, bit in enumerate(bits)))
    return rises, moduli


def measure(path, vdd, part):
    if part not in NAMES:
        raise ClockError(f"unknown part {part!r}")
    time, nodes = read(path, NAMES[part])
    fin = input_frequency(time, nodes["tank"])
    figures = {"fin_ghz": fin * 1e-9}
    settled = time > 5e-9
    figures["vbn_v"] = float(np.mean(nodes["vbn"][settled]))
    figures["buffer_peak_v"] = float(np.max(np.abs(nodes["buffer"][settled])))

    if part == "mmd":
        rises, moduli = mmd_readings(time, nodes, vdd)
        errors, checked, _ = mmd_cycles(rises, moduli, fin)
        figures["mmd_errors"], figures["mmd_checks"] = errors, checked
        return figures

    figures["dck_high_v"] = float(np.max(nodes["dck"][settled]))
    figures["dck_low_v"] = float(np.min(nodes["dck"][settled]))
    samples, captures, counts = counter_readings(time, nodes, fin, vdd)
    errors, checked, _ = counter_intervals(samples, captures, counts, fin)
    figures["counter_errors"], figures["counter_checks"] = errors, checked

    segments = postdiv_segments(time, nodes, fin, vdd)
    for ratio, fout_ghz, duty_pct, _ in segments:
        if fout_ghz is not None:
            figures[f"postdiv{ratio}_ghz"] = fout_ghz
        if duty_pct is not None:
            figures[f"postdiv{ratio}_duty_pct"] = duty_pct
    figures["postdiv_errors"], figures["postdiv_checks"] = postdiv_errors(segments)
    return figures


def main(argv):
    """python3 -m tanfrac.clock PART [FOLDER VDD]; signoff's post call gives the part alone."""
    if len(argv) < 2:
        print("clock bench failed: name the part, counter or mmd")
        return 1
    folder = Path(argv[2]) if len(argv) > 2 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(argv[3]) if len(argv) > 3 else float(os.environ["SIGNOFF_VDD"])
        figures = measure(folder / "clock.txt", vdd, argv[1])
    except (ClockError, waves.WaveError, KeyError, ValueError) as error:
        print(f"clock bench failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
