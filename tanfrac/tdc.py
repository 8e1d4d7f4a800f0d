import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from tanfrac import spice, waves

TAPS = 40
BITS = 8
GUARD = 1

CLOCK_HZ = 4.0e9
NEAR = 4
# dck's period settles within about 2 ns at tt and 4 ns at ss, so the first sample comes at 8 ns
SETTLE = 8.0e-9

# Samples follow the logic's timing within one deck. smp is held high while the taps resolve, and
# then low for longer than the line's delay at ss (2.9 ns) plus the half-period late code, because
# the clock's falling edge disturbs the pulses then in the line and the next word must not see them.
# The word is read after smp has fallen, as the logic reads it, and the count just before the next
# sample. Sixteen positions with the late codes still step the sample edge across dck in 31.25 ps.
POSITIONS = 16
SPACING = 11
HIGH = 1.75e-9
WORD_AFTER = 2.5e-9
COUNT_BEFORE = 50e-12

# either edge of the taps' clock disturbs the line for about this long
KICK = 0.3e-9
PAIRING_SHARE = 0.04
EDGE = 40e-12
SOURCE_OHMS = 500.0
LOAD_F = 5e-15

LATE = [(0, 0), (1, 0), (0, 0), (0, 1)]

ROOT = spice.ROOT
DECODER = ROOT / "rtl" / "tdc_decode.sv"

REPLAY = """`timescale 1ns / 1ps
module tdc_replay;
  parameter int TAPS = 64;

  logic [TAPS-1:0] words [0:4095];
  logic [TAPS-1:0] word;
  logic [5:0]      guard;
  logic [7:0]      frac, period;
  logic            keep;
  string           path;
  int              count, limit;

  tdc_decode #(.TAPS(TAPS)) decoder (.word, .guard, .frac, .period, .keep);

  initial begin
    if (!$value$plusargs("words=%s", path) || !$value$plusargs("count=%d", count)
        || !$value$plusargs("guard=%d", limit))
      $fatal(1, "words, count and guard are required");
    $readmemh(path, words);
    guard = 6'(limit);
    for (int i = 0; i < count; i++) begin
      word = words[i];
      if ($isunknown(word))
        $fatal(1, "word %0d is missing or not binary", i);
      #1 $display("decoded %0d %0d %0d", frac, period, keep);
    end
    $finish;
  end
endmodule
"""


class TdcError(RuntimeError):
    pass


def decode(words, guard, folder, taps=TAPS):
    """frac, period and keep of each word, from the logic's own decoder run in Icarus."""
    words = [int(word) for word in words]
    if not words:
        raise TdcError("no words to decode")
    if any(word < 0 or word >= 1 << taps for word in words):
        raise TdcError(f"a word does not fit in {taps} taps")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    digits = (taps + 3) // 4
    (folder / "words.hex").write_text("".join(f"{word:0{digits}x}\n" for word in words))
    (folder / "tdc_replay.sv").write_text(REPLAY)
    build = subprocess.run(["iverilog", "-g2012", f"-Ptdc_replay.TAPS={taps}", "-o", "tdc_replay.vvp",
                            "tdc_replay.sv", str(DECODER)], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise TdcError("iverilog failed: " + build.stderr.strip())
    result = subprocess.run(["vvp", "-n", "tdc_replay.vvp", "+words=words.hex", f"+count={len(words)}",
                             f"+guard={guard}"], cwd=folder, capture_output=True, text=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("decoded ")]
    if result.returncode != 0 or len(rows) != len(words) or "FATAL" in result.stdout:
        raise TdcError("decoder run failed: " + (result.stdout + result.stderr).strip()[-400:])
    decoded = np.array(rows, dtype=int)
    return decoded[:, 0], decoded[:, 1], decoded[:, 2].astype(bool)


def levels_to_bits(levels, vdd):
    """Logic values of sampled node voltages. A level between 30 % and 70 % of vdd is an error."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise TdcError("no sampled levels")
    unresolved = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(unresolved):
        raise TdcError(f"{int(unresolved.sum())} sampled levels are unresolved")
    return (levels >= 0.5 * vdd).astype(int)


def pack(bits):
    """Integers from rows of bits, column i weighing 2**i."""
    bits = np.asarray(bits, dtype=int)
    return [sum(int(bit) << index for index, bit in enumerate(row)) for row in bits]


def timing_errors(counts, fracs, times, period):
    """Measured minus true sample time in seconds, less their common latency.

    counts - fracs / 256 places each sample edge in dck periods on the counter's scale. The latency from
    the source's edges to that scale is unknown, so the median of the differences (modulo the count's
    range) is removed.
    """
    counts = np.asarray(counts, dtype=float)
    fracs = np.asarray(fracs, dtype=float)
    times = np.asarray(times, dtype=float)
    if counts.size == 0 or not counts.shape == fracs.shape == times.shape:
        raise TdcError("counts, fractions and times must be equal, non-empty vectors")
    if period <= 0:
        raise TdcError("period must be positive")
    wrap = float(1 << BITS)
    offset = (counts - fracs / 256.0 - times / period) % wrap
    reference = offset[0]
    centred = (offset - reference + wrap / 2) % wrap - wrap / 2
    centred -= np.median(centred)
    return centred * period


def misreads(errors, keep, tap, period):
    """Kept samples more than one tap from the best common latency.

    Errors within half a period of zero set the latency as the midpoint of their range, so one whole
    count wrong cannot move it.
    """
    errors = np.asarray(errors, dtype=float)
    keep = np.asarray(keep, dtype=bool)
    if errors.shape != keep.shape or not keep.any():
        raise TdcError("no kept samples")
    if tap <= 0 or period <= 0:
        raise TdcError("tap and period must be positive")
    kept = errors[keep]
    near = kept[np.abs(kept) < period / 2]
    latency = (near.max() + near.min()) / 2 if near.size else 0.0
    return int(np.sum(np.abs(kept - latency) > tap)), latency


def pairing_bound(delay, period):
    """Widest spread of a node's delay over its edges that still shows the edges pair.

    Each sample clock slows the edges then in flight by a share of their delay, so the bound grows
    with the node's delay, from a tenth of a period for the nodes near the line's input.
    """
    if not delay > 0 or not period > 0:
        raise TdcError("delay and period must be positive")
    return max(0.1 * period, PAIRING_SHARE * delay)


def line_delay(first, near, last, near_taps, last_taps, rises=(), falls=()):
    """Mean delay per tap along the line, from rising edges at three of its nodes.

    The near node lies less than a period down the line, so its edges pair with the first node's
    without doubt. Its delay then picks, for each edge, the matching edge at the last node. Only
    edges that met no sample are used: they entered while the taps' clock (rises, falls) was low
    and no clock edge came during their flight or within KICK before it. Each of those must pair.
    With no clock edges given the samplers are taken as idle.
    """
    first, near, last, rises, falls = (np.asarray(edges, dtype=float) for edges in (first, near, last, rises, falls))
    if min(first.size, near.size, last.size) < 4 or not 0 < near_taps < last_taps:
        raise TdcError("too few line edges")
    if not np.all(np.isfinite(rises)) or not np.all(np.isfinite(falls)) or abs(rises.size - falls.size) > 1:
        raise TdcError("garbled sample clock edges")
    period = float(np.median(np.diff(first)))
    following = np.searchsorted(near, first)
    usable = following < near.size
    short = near[following[usable]] - first[usable]
    if short.size < 3 or np.max(short) >= period or np.ptp(short) > pairing_bound(np.median(short), period):
        raise TdcError("line edges do not pair up")

    guess = first + np.median(short) * last_taps / near_taps
    inside = (guess > last[0] + period / 4) & (guess < last[-1] - period / 4)
    rises, falls = np.sort(rises), np.sort(falls)
    switches = np.sort(np.r_[rises, falls])
    met = np.searchsorted(switches, guess + period / 4) > np.searchsorted(switches, first - KICK)
    latest_rise = np.r_[-np.inf, rises][np.searchsorted(rises, first)]
    latest_fall = np.r_[-np.inf, falls][np.searchsorted(falls, first)]
    high = latest_rise > latest_fall
    free = inside & ~met & ~high
    if np.count_nonzero(free) < 3:
        raise TdcError("too few line edges met no sample")

    lower = np.searchsorted(last, guess[free] - period / 2)
    upper = np.searchsorted(last, guess[free] + period / 2)
    if np.any(upper - lower != 1):
        raise TdcError("line edges do not pair up")
    nearest = last[lower]
    delays = nearest - first[free]
    if np.any(np.abs(nearest - guess[free]) >= period / 4) \
            or np.ptp(delays) > pairing_bound(np.median(delays), period):
        raise TdcError("line edges do not pair up")
    return float(np.median(delays)) / last_taps


def lost_edges(first, last, delay):
    """Rising edges that entered the line in the run and never reached its last node."""
    first, last = np.asarray(first, dtype=float), np.asarray(last, dtype=float)
    if first.size < 2 or last.size < 2 or not delay > 0:
        raise TdcError("too few line edges")
    period = float(np.median(np.diff(first)))
    arrivals = first + delay
    inside = (arrivals > last[0] + period / 4) & (arrivals < last[-1] - period / 4)
    index = np.clip(np.searchsorted(last, arrivals[inside]), 1, last.size - 1)
    distance = np.minimum(np.abs(last[index] - arrivals[inside]), np.abs(last[index - 1] - arrivals[inside]))
    return int(np.count_nonzero(distance >= period / 4))


def sample_delays(starts, sources, delayed, codes):
    """Median delay from smp (after its buffer) to smpd for each late code, from the rising edges of both."""
    starts = np.asarray(starts, dtype=float)
    sources, delayed = np.asarray(sources, dtype=float), np.asarray(delayed, dtype=float)
    if starts.size == 0 or len(codes) != starts.size or sources.size < starts.size or delayed.size < starts.size:
        raise TdcError("missing sample edges")
    found = {}
    for start, code in zip(starts, codes):
        following = sources[sources > start - 20e-12]
        if following.size == 0 or following[0] > start + 200e-12:
            raise TdcError("a sample edge is missing")
        source = following[0]
        after = delayed[delayed > source]
        if after.size == 0:
            raise TdcError("a sample edge is missing")
        found.setdefault(code, []).append(after[0] - source)
    if (0, 0) not in found:
        raise TdcError("no sample at the undelayed position")
    return {code: float(np.median(values)) for code, values in found.items()}


def counter_threshold(samples, counts, rises, aperture):
    """Delay after the sample edge beyond which a dck edge is the counter's first, modulo a period,
    and the half-width of its bracket.

    The count less the index of the first dck edge after the sample takes two adjacent values: the
    samples with the higher one were caught an edge later. The counter's starting state is unknown, so
    the threshold is known only modulo a period, which is all the comparison with the word needs.
    Samples inside the retiming flop's aperture may fall either way, so the earliest sample caught an
    edge later may lie up to an aperture beyond the latest caught on time. The half-width is then
    half that overlap. Whether such a count agrees with its word is left to the misread count.
    """
    samples, rises = np.asarray(samples, dtype=float), np.asarray(rises, dtype=float)
    counts = np.asarray(counts, dtype=int)
    if samples.size < 2 or samples.shape != counts.shape or rises.size < 3:
        raise TdcError("too few counter samples")
    if not 0 <= aperture < 1.0 / CLOCK_HZ:
        raise TdcError("the aperture must lie within half a dck period")
    period = float(np.median(np.diff(rises)))
    index = np.searchsorted(rises, samples)
    if np.any(index >= rises.size):
        raise TdcError("no dck edge after a sample")
    margins = rises[index] - samples
    values = (counts - index) % (1 << BITS)
    found = sorted(set(values.tolist()))
    if len(found) == 1:
        lower = found[0]
    elif len(found) == 2 and (found[1] - found[0]) % (1 << BITS) in (1, (1 << BITS) - 1):
        lower = found[0] if (found[1] - found[0]) % (1 << BITS) == 1 else found[1]
    else:
        raise TdcError("the counter's decisions are inconsistent")
    caught = margins + period * ((values - lower) % (1 << BITS))
    low, high = float(np.max(caught)) - period, float(np.min(caught))
    if low - high > aperture:
        raise TdcError("the counter's decisions are inconsistent")
    return (low + high) / 2, abs(high - low) / 2


def tdc_offset(samples, fracs, rises, period):
    """Delay after the sample edge at which the word wraps, from the decoded fractions.

    frac places the next dck rising edge frac / 256 periods after the wrap, so each sample gives the
    wrap's delay modulo a period. The circular median of those is returned.
    """
    samples, fracs, rises = (np.asarray(values, dtype=float) for values in (samples, fracs, rises))
    if samples.size == 0 or samples.shape != fracs.shape or rises.size < 2 or period <= 0:
        raise TdcError("no kept samples for the tdc offset")
    after = [rises[rises > sample] for sample in samples]
    if any(edges.size == 0 for edges in after):
        raise TdcError("no dck edge after a sample")
    phases = np.array([(edges[0] - sample - frac / 256.0 * period) % period
                       for edges, sample, frac in zip(after, samples, fracs)])
    reference = phases[0]
    centred = (phases - reference + period / 2) % period - period / 2
    return float((reference + np.median(centred)) % period)


def duty_error(rises, falls):
    """High time over period, less one half."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 3:
        raise TdcError("too few dck edges")
    period = float(np.mean(np.diff(rises)))
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    if not highs:
        raise TdcError("no dck falling edges")
    return float(np.mean(highs)) / period - 0.5


def late_source(name, bit, vdd):
    """PWL source stepping the late code between samples, halfway through smp's low time."""
    starts, _ = sample_times()
    repeat = starts[1] - starts[0]
    points = [(0.0, LATE[0][bit] * vdd)]
    for index, start in enumerate(starts[1:], 1):
        change = start - (repeat - HIGH) / 2
        before, after = LATE[(index - 1) % len(LATE)][bit], LATE[index % len(LATE)][bit]
        points += [(change, before * vdd), (change + 20e-12, after * vdd)]
    return f"v{name} {name}source 0 pwl(" + " ".join(f"{time:.4e} {value:.4g}" for time, value in points) + ")"


APERTURE_STEP = 8e-12
APERTURE_SPAN = 250e-12


def aperture_deck(settings):
    """The first retiming flop alone, with the sample edge swept across a dck edge by a vernier."""
    vdd = settings["vdd"]
    dck = 2.0 / CLOCK_HZ
    count = int(round(2 * APERTURE_SPAN / APERTURE_STEP)) + 1
    first = 2 * dck - APERTURE_SPAN
    stop = first + count * (3 * dck + APERTURE_STEP) + dck
    return f"""aperture of the retiming flop
.include {settings['header']}
.include {settings['netlist']}

vsupply vdd 0 {{vdd}}

* dck as the counter drives it
vclock clocksource 0 pulse(0 {{vdd}} {dck / 2} 25p 25p {dck / 2 - 25e-12} {dck})
xclockbuf clock clocksource vdd 0 sg13g2_buf_8
cclock clock 0 30f

* sample edge through the counter's alignment stages
vdata datasource 0 pulse(0 {{vdd}} {first} 25p 25p {1.5 * dck} {3 * dck + APERTURE_STEP})
xdatabuf data datasource vdd 0 sg13g2_buf_2
xalign1p align1 data vdd vdd sg13_lv_pmos w=0.3u l=0.55u ng=1
xalign1n align1 data 0 0 sg13_lv_nmos w=0.15u l=0.55u ng=1
xalign2p align2 align1 vdd vdd sg13_lv_pmos w=0.3u l=0.55u ng=1
xalign2n align2 align1 0 0 sg13_lv_nmos w=0.15u l=0.55u ng=1

xflop align2 clock seen vdd 0 counter_tspc
xnext seen clock next vdd 0 counter_tspc

.options method=trap
.tran 2p {stop} 0 2p uic

.control
run
linearize
wrdata aperture.txt v(clock) v(align2) v(seen)
quit
.endc
.end
"""


def aperture(clock, data, seen, vdd, window):
    """Width of the data-to-clock window in which the flop neither captures cleanly nor misses cleanly.

    A sample is captured when the output is low a window after the clock edge. A capture is clean when
    the output has then settled within 10 % of vdd of ground and its clock-to-output delay is within
    10 % of the fastest. The dynamic output dips at every clock edge even when it misses, so a miss is
    clean when it has settled within 10 % of vdd and its dip is within 10 % of vdd of the median miss.
    """
    clock, data, seen = (np.asarray(values, dtype=float) for values in (clock, data, seen))
    if clock.size < 3 or data.size < 3 or seen.ndim != 2 or seen.shape[0] < 3:
        raise TdcError("too few aperture edges")
    rows = []
    for edge in data:
        nearest = clock[np.argmin(np.abs(clock - edge))]
        span = (seen[:, 0] > nearest) & (seen[:, 0] < nearest + window)
        if np.count_nonzero(span) < 2:
            raise TdcError("no flop output after a clock edge")
        level, times = seen[span, 1], seen[span, 0]
        captured = level[-1] < vdd / 2
        falls = np.nonzero((level[:-1] >= vdd / 2) & (level[1:] < vdd / 2))[0]
        delay = times[falls[0]] - nearest if captured and falls.size else np.nan
        rows.append((nearest - edge, captured, delay, vdd - level.min(), level[-1]))
    rows = np.array(rows)
    rows = rows[np.argsort(rows[:, 0])]
    captured = rows[:, 1] > 0.5
    if captured.all() or not captured.any():
        raise TdcError("the sweep does not cross the flop's decision")
    nominal = float(np.nanmin(rows[captured, 2]))
    dip = float(np.median(rows[~captured, 3]))
    clean_capture = captured & (rows[:, 2] <= 1.1 * nominal) & (rows[:, 4] < 0.1 * vdd)
    clean_miss = ~captured & (np.abs(rows[:, 3] - dip) < 0.1 * vdd) & (rows[:, 4] > 0.9 * vdd)
    if not clean_capture.any() or not clean_miss.any():
        raise TdcError("no clean capture or miss in the sweep")
    setup = float(np.min(rows[clean_capture & (rows[:, 0] > 0), 0]))
    hold = float(np.max(rows[clean_miss & (rows[:, 0] < setup), 0]))
    return setup - hold


def measure_aperture(settings, folder):
    vdd = settings["vdd"]
    folder = Path(folder)
    spice.run(aperture_deck(settings), folder, "aperture")
    time, nodes = waves.read_wrdata(folder / "aperture.txt", ["clock", "data", "seen"])
    clock = waves.crossings(time, nodes["clock"], vdd / 2, "rise")
    data = waves.crossings(time, nodes["data"], vdd / 2, "rise")
    seen = np.column_stack([time, nodes["seen"]])
    return aperture(clock, data, seen, vdd, 1.0 / CLOCK_HZ)


def trapezoid(name, node, first, second):
    """The clock source, a trapezoid from first to second and back with EDGE ramps.

    A pulse source sets a breakpoint at each of its corners, and the short steps after them add about
    a quarter to the deck's time points. This behavioural source draws the same waveform without them.
    """
    phase = f"(time-floor(time*{CLOCK_HZ:.6g})/{CLOCK_HZ:.6g})"
    share = f"min(1,max(0,min({phase}/{EDGE:.6g},({0.5 / CLOCK_HZ + EDGE:.6g}-{phase})/{EDGE:.6g})))"
    return f"{name} {node} 0 v={first:.6g}{second - first:+.6g}*{share}"


def deck(settings):
    vdd = settings["vdd"]
    clock = 1.0 / CLOCK_HZ
    dck = 2 * clock
    step = dck / POSITIONS
    repeat = SPACING * dck + step
    stop = SETTLE + POSITIONS * repeat + 100e-12
    high, low = vdd - 0.05, vdd - 0.45
    tq = " ".join(f"q{bit}" for bit in range(BITS))
    tt = " ".join(f"t{tap}" for tap in range(TAPS))
    loads = "\n".join([f"cload_q{bit} q{bit} 0 {LOAD_F}" for bit in range(BITS)]
                      + [f"cload_t{tap} t{tap} 0 {LOAD_F}" for tap in range(TAPS)])
    sampled = " ".join([f"v(q{bit})" for bit in range(BITS)] + [f"v(t{tap})" for tap in range(TAPS)])
    edges = (f"v(dck) v(xtdc.a1) v(xtdc.a{1 + NEAR}) v(xtdc.a{TAPS - 1}) v(smp) v(smpd) v(xtdc.clk) "
             "v(xcounter.capture)")
    return f"""tdc bench
.include {settings['header']}
.include {settings['netlist']}

vsupply vdd 0 {{vdd}}

* bias, as the bias block's diode
ibias vdd vbn 100u
xbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* clean 4 GHz cml-like clock behind its source resistance
{trapezoid("bsourcep", "sourcep", low, high)}
{trapezoid("bsourcen", "sourcen", high, low)}
rsourcep sourcep ckp {SOURCE_OHMS}
rsourcen sourcen ckn {SOURCE_OHMS}

* logic inputs through kit buffers
* smp stays high while the taps resolve, then low for longer than the line's delay at ss
vsmp smpsource 0 pulse(0 {{vdd}} {SETTLE} 25p 25p {HIGH} {repeat})
xsmpbuf smp smpsource vdd 0 sg13g2_buf_2
ven ensource 0 {{vdd}}
xenbuf en ensource vdd 0 sg13g2_buf_2
{late_source("late0", 0, vdd)}
xlate0buf late0 late0source vdd 0 sg13g2_buf_2
{late_source("late1", 1, vdd)}
xlate1buf late1 late1source vdd 0 sg13g2_buf_2

xdelay vdd 0 smp late0 late1 smpd smpdly
xcounter vdd 0 ckp ckn en smpd {tq} dck vbn counter
xtdc vdd 0 dck en smpd {tt} tdc

* logic inputs, an equal load
{loads}

.ic v(xcounter.masterp)={high} v(xcounter.mastern)={low}
.options method=trap
* klu speeds up this large deck, which runs no .noise
.options klu
.save {edges} {sampled}
.tran 50p {stop} 0 5p uic

.control
run
wrdata edges.txt {edges}
linearize
wrdata samples.txt {sampled}
quit
.endc
.end
"""


def sample_times():
    """True times of the sample edges (the smp source's mid-point), and when to read the count.

    The count is read just before the next sample edge, long after its capture has landed.
    """
    dck = 2.0 / CLOCK_HZ
    step = dck / POSITIONS
    repeat = SPACING * dck + step
    starts = SETTLE + 12.5e-12 + repeat * np.arange(POSITIONS)
    return starts, starts + repeat - COUNT_BEFORE


def word_reads(starts, clocks):
    """Read times of the words, WORD_AFTER past the first rise of the taps' clock after each sample edge."""
    starts, clocks = np.asarray(starts, dtype=float), np.asarray(clocks, dtype=float)
    if starts.size < 2 or clocks.size == 0:
        raise TdcError("no sample clock edges")
    repeat = float(np.min(np.diff(starts)))
    index = np.searchsorted(clocks, starts)
    if np.any(index >= clocks.size):
        raise TdcError("a sample clock edge is missing")
    found = clocks[index]
    if np.any(found - starts > repeat - WORD_AFTER):
        raise TdcError("a sample clock edge is missing")
    return found + WORD_AFTER


def capture_lead(starts, reads, captures):
    """Shortest time from the end of a sample's count capture to its read. Every sample must have
    exactly one capture pulse, ending between its edge and its read."""
    starts, reads, captures = (np.asarray(values, dtype=float) for values in (starts, reads, captures))
    if starts.size == 0 or starts.shape != reads.shape or np.any(reads <= starts):
        raise TdcError("sample and read times must pair up")
    leads = []
    for start, read in zip(starts, reads):
        ends = captures[(captures > start) & (captures < read)]
        if ends.size != 1:
            raise TdcError(f"{ends.size} count captures between a sample and its read")
        leads.append(read - ends[0])
    return float(np.min(leads))


def measure(settings, folder, aperture_width):
    vdd = settings["vdd"]
    folder = Path(folder)
    spice.run(deck(settings), folder, "tdc")

    time, nodes = waves.read_wrdata(folder / "edges.txt",
                                    ["dck", "first", "near", "last", "smp", "smpd", "clock", "capture"])
    rises = waves.crossings(time, nodes["dck"], vdd / 2, "rise")
    falls = waves.crossings(time, nodes["dck"], vdd / 2, "fall")
    rises = rises[rises > SETTLE]
    duty = duty_error(rises, falls)
    clocks = waves.crossings(time, nodes["clock"], vdd / 2, "rise")
    ends = waves.crossings(time, nodes["clock"], vdd / 2, "fall")
    starts, count_reads = sample_times()
    reads = word_reads(starts, clocks)
    line = [waves.crossings(time, nodes[name], vdd / 2, "rise") for name in ("first", "near", "last")]
    line = [edges[edges > SETTLE] for edges in line]
    tap = line_delay(*line, NEAR, TAPS - 2, clocks, ends)
    lost = lost_edges(line[0], line[2], tap * (TAPS - 2))
    lead = capture_lead(starts, count_reads, waves.crossings(time, nodes["capture"], vdd / 2, "fall"))

    names = [f"q{bit}" for bit in range(BITS)] + [f"t{tap}" for tap in range(TAPS)]
    grid, values = waves.read_wrdata(folder / "samples.txt", names)
    if count_reads[-1] > grid[-1]:
        raise TdcError("the run ended before the last sample")
    counts = pack(levels_to_bits(np.array([np.interp(count_reads, grid, values[name])
                                           for name in names[:BITS]]).T, vdd))
    words = pack(levels_to_bits(np.array([np.interp(reads, grid, values[name])
                                          for name in names[BITS:]]).T, vdd))

    fracs, periods, keep = decode(words, GUARD, folder / "decode")
    dck = 2.0 / CLOCK_HZ

    sources = waves.crossings(time, nodes["smp"], vdd / 2, "rise")
    delayed = waves.crossings(time, nodes["smpd"], vdd / 2, "rise")
    codes = [LATE[index % len(LATE)] for index in range(POSITIONS)]
    delays = sample_delays(starts, sources, delayed, codes)
    extra = np.array([delays[code] - delays[(0, 0)] for code in codes])
    samples = delayed[np.searchsorted(delayed, starts)]
    threshold, spread = counter_threshold(samples, counts, rises, aperture_width)
    offset = tdc_offset(samples[keep], fracs[keep], rises, dck)
    skew = (threshold - offset + dck / 2) % dck - dck / 2

    errors = timing_errors(counts, fracs, starts + extra, dck)
    wrong, latency = misreads(errors, keep, tap, dck)
    return {
        "misreads": wrong,
        "kept_pct": 100.0 * keep.mean(),
        "tap_ps": tap * 1e12,
        "lost_far_edges": lost,
        "span_ps": tap * (TAPS - 1) * 1e12,
        "period_taps": float(np.median(periods[keep])),
        "duty_error_pct": 100.0 * duty,
        "worst_error_taps": float(np.max(np.abs(errors[keep] - latency)) / tap),
        "smpd_delay_ps": delays[(0, 0)] * 1e12,
        "late_quarter_ps": delays[(1, 0)] * 1e12 - delays[(0, 0)] * 1e12,
        "late_half_ps": delays[(0, 1)] * 1e12 - delays[(0, 0)] * 1e12,
        "skew_ps": skew * 1e12,
        "skew_resolution_ps": spread * 1e12,
        "count_settle_ns": lead * 1e9,
        "samples": (counts, words, fracs, periods, keep, errors),
    }


def cpu_seconds():
    """CPU time of this process and of the simulators it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    settings = spice.corner()
    width = measure_aperture(settings, Path(settings["dir"]) / "aperture")
    result = measure(settings, Path(settings["dir"]) / "tdc", width)
    counts, words, fracs, periods, keep, errors = result.pop("samples")
    for index in range(len(counts)):
        print(f"sample {index:2d}: q {counts[index]:3d} word {words[index]:012x} frac {fracs[index]:3d} "
              f"period {periods[index]:2d} keep {int(keep[index])} error {errors[index] * 1e12:7.1f} ps")
    for name, value in result.items():
        print(f"{name} = {value:.4g}", flush=True)

    aperture_ps = width * 1e12
    needed = (abs(result["skew_ps"]) + result["skew_resolution_ps"] + aperture_ps / 2) / result["tap_ps"]
    print(f"aperture_ps = {aperture_ps:.4g}")
    print(f"guard_needed_taps = {np.ceil(needed):.4g}")
    print(f"guard_taps = {GUARD}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TdcError, spice.SpiceError, waves.WaveError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
