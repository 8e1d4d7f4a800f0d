import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from tanfrac import spice, tdc, waves

ROOT = spice.ROOT
REFERENCE_NS = 6.4
WINDOW_CYCLES = 8
WINDOW_NS = WINDOW_CYCLES * REFERENCE_NS
GUARD = tdc.GUARD

# Run length and step, from 16 us per transistor per timepoint. An eight-cycle window of about
# 7,000 timepoints takes about 300 s of CPU alone and the sixteen-cycle check about twice that.
# Nine windows hold a discard at each of the two measured codes and at the check, each discard
# followed by its two repeats.
MAX_WINDOWS = 9

# The check code's pilot sample is a run of its own with one sample edge. It runs on to PILOT_STOP_NS,
# so that the tank's period, which places every later run at the code, comes from its zero
# crossings after BAND_FROM_NS as in the band runs.
PILOT_STOP_NS = 12.0

# At ss dck starts 3.4 ns into a run and the line holds about 2.9 ns, so the first sample waits
# 7 ns for a full line. At ss a rising count bit passes 0.8 of VDD only about 3.0 ns after a
# sample, so the read waits 3.8 ns and the bits must hold for the last 0.4 ns of it.
FIRST_SAMPLE_NS = 7.0
READ_AFTER_NS = 3.8
PROBE_NS = 0.2
PROBES = 8
SETTLED_PROBES = 2
STEP_PS = 8

# Trap integration runs the tank slow by about (2 pi f h)^2 / 12, 15 MHz at 8 ps and 4.1 GHz. The
# band runs that stand in for the Kvco windows and judge the lock level use the windows' step, so
# that they see the oscillator that the windows measured. A second run at 4 ps gives the chosen
# band at a zero step by extrapolation, which is printed beside it.
BAND_STEPS_PS = (4, STEP_PS)
BAND_STOP_NS = 12.0
BAND_FROM_NS = 6.0

# the band runs' start above their vtune level, in shares of vdd, and the step's remainder at
# BAND_FROM_NS moves a band by about 0.1 MHz at ff
BAND_START_OFFSET = 0.002

# Each trim run starts the tank from a kick and reads amp_hi over its last nanosecond. The logic
# reads amp_hi 12.8 ns after a tail step, through its synchroniser, and the tank needs up to 6 ns
# from the kick to its swing, so the runs last 20 ns at every corner. Near its trip point at ss
# the comparator takes about 6 ns after the swing is up.
TRIM_STOP_NS = 20.0
TRIM_STEP_PS = 5
TAIL_FULL = 15

# the trim steps up, because full tail at ff puts about 2 V gate to drain on the pair
TRIM_START = 3

# hold ladder code 7 is 0.492 vdd, the nearest level to mid-supply
HOLD_CODE = 7
HOLD_LEVEL = 0.3 + HOLD_CODE * 0.412 / 15

# Kvco table levels and units: counts of 1/256 dck period per eight-cycle window, per quarter of
# vdd, from frequency in GHz
KVCO_LEVELS = (0.35, 0.5, 0.65)
COUNTS_PER_GHZ = 256 * WINDOW_NS / 2
KVCO_MAX = 1023
REFERENCE_GHZ = 1 / REFERENCE_NS

# the acq row: 4.1 GHz from code 16, the chosen band's lock level within the logic's release range
TARGET_N = 26.24
START_CODE = 16
BAND_LEVELS = (0.25, 0.5, 0.75)
RELEASE_RANGE = (0.25, 0.75)

CELLS = ("coil", "vco_bank", "vbuf", "counter", "tdc", "smpdly", "lpf", "cp", "bias")


class AcqError(RuntimeError):
    pass


def split_n(n):
    whole = int(n)
    fraction = int(round((n - whole) * (1 << 24)))
    if fraction == 1 << 24:
        whole, fraction = whole + 1, 0
    return whole, fraction


def tdc_taps(netlist_text):
    """Number of taps of the tdc cell, from its port list."""
    match = re.search(r"^\.subckt\s+tdc\s+(.*)$", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise AcqError("no tdc subcircuit in the netlist")
    taps = [port for port in match.group(1).split() if re.fullmatch(r"t\d+", port)]
    if not taps or [int(port[1:]) for port in taps] != list(range(len(taps))):
        raise AcqError("tdc ports t0..tK not found in order")
    return len(taps)


# replay of the acquisition logic

def build_replay(folder, taps):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "acq_replay.vvp"
    sources = [ROOT / "rtl/acq.sv", ROOT / "rtl/logic_divide.sv", ROOT / "rtl/tdc_decode.sv", ROOT / "tb/acq_replay.sv"]
    result = subprocess.run(["iverilog", "-g2012", f"-Pacq_replay.TAPS={taps}", "-o", str(image)]
                            + [str(source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise AcqError("iverilog failed: " + result.stderr.strip())
    return image


def write_samples(path, samples, taps):
    digits = (taps + 3) // 4
    lines = []
    for count, word in samples:
        if not 0 <= count <= 255 or not 0 <= word < 1 << taps:
            raise AcqError(f"sample out of range: {count} {word:x}")
        lines.append(f"{count} {word:0{digits}x}")
    Path(path).write_text("".join(line + "\n" for line in lines))


def parse_replay(output):
    """The logic's next step.

    ('request', code, late, cycle, cycles) for a window of cycles reference cycles (0 for a pilot
    sample, which stands alone), ('kvco', code,
    level) for a Kvco table entry, or ('done', code, cal_fail, choice) with the band choice's
    figures, or None when there was no choice.
    """
    request = re.search(r"^request code=(\d+) late=(\d+) cycle=(\d+) cycles=(\d+)$", output, re.MULTILINE)
    table = re.search(r"^request kvco code=(\d+) level=(\d+)$", output, re.MULTILINE)
    done = re.search(r"^done code=(\d+) cal_fail=([01]) samples=(\d+)$", output, re.MULTILINE)
    if sum(bool(match) for match in (request, table, done)) != 1:
        raise AcqError("replay printed neither one request nor done: " + output.strip()[-300:])
    if request:
        code, late, cycle, cycles = (int(group) for group in request.groups())
        if not (0 <= code <= 31 and late in (0, 1, 2) and cycles in (0, 8, 16)):
            raise AcqError(f"request out of range: code {code} late {late} cycles {cycles}")
        return "request", code, late, cycle, cycles
    if table:
        code, level = (int(group) for group in table.groups())
        if not (0 <= code <= 31 and level in (0, 1, 2)):
            raise AcqError(f"kvco request out of range: code {code} level {level}")
        return "kvco", code, level
    choice = None
    found = re.search(r"^choice centre=(\d+) neighbour=(\d+) exists=([01]) centre_distance=(-?\d+) "
                      r"neighbour_distance=(-?\d+) reference=(-?\d+) centre_gain=(\d+) neighbour_gain=(\d+)$",
                      output, re.MULTILINE)
    if found:
        names = ("centre", "neighbour", "exists", "centre_distance", "neighbour_distance", "reference",
                 "centre_gain", "neighbour_gain")
        choice = dict(zip(names, (int(group) for group in found.groups())))
        if choice["reference"] == 0:
            raise AcqError("band choice with no code step")
    return "done", int(done.group(1)), int(done.group(2)), choice


def write_table(path, table):
    lines = []
    for code, gains in sorted(table.items()):
        for level, gain in enumerate(gains):
            if not (0 <= code <= 31 and 0 <= gain <= KVCO_MAX):
                raise AcqError(f"kvco entry out of range: code {code} level {level} gain {gain}")
            lines.append(f"{code} {level} {int(gain)}")
    Path(path).write_text("".join(line + "\n" for line in lines))


def replay(image, folder, samples, n, start_code, taps, guard=GUARD, table=None):
    path = Path(folder) / "samples.txt"
    write_samples(path, samples, taps)
    table_path = Path(folder) / "kvco.txt"
    write_table(table_path, table or {})
    whole, fraction = split_n(n)
    result = subprocess.run(["vvp", "-n", str(image), f"+samples={path}", f"+kvco={table_path}",
                             f"+n_int={whole}", f"+n_frac={fraction}", f"+c0={start_code}", f"+guard={guard}"],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise AcqError("replay failed: " + (result.stdout + result.stderr).strip()[-300:])
    return parse_replay(result.stdout)


def acquire(run_window, image, folder, n, start_code, taps, guard=GUARD, max_windows=MAX_WINDOWS, gains=None):
    """Alternate the logic and the window runs until the logic is done.

    run_window(code, late, cycle, cycles) returns the two samples (count, word) of one window of
    cycles reference cycles whose first sample edge is the logic's reference cycle number cycle, or
    the one sample of a pilot when cycles is 0. Pilots do not count against max_windows.
    gains(code) returns the code's three Kvco table entries when the logic first reads one.
    """
    samples = []
    windows = []
    table = {}
    for _ in range(max_windows + 2 * 32 + 1):
        step = replay(image, folder, samples, n, start_code, taps, guard, table)
        if step[0] == "done":
            return {"code": step[1], "cal_fail": step[2], "windows": windows, "choice": step[3], "table": table}
        if step[0] == "kvco":
            if gains is None or step[1] in table:
                raise AcqError(f"the logic reads Kvco of code {step[1]} and no table entry is given")
            table[step[1]] = tuple(gains(step[1]))
            continue
        _, code, late, cycle, cycles = step
        if sum(1 for window in windows if window[3]) == max_windows:
            break
        if cycles == 0 and sum(1 for window in windows if not window[3]) == max_windows:
            raise AcqError(f"more than {max_windows} pilot samples")
        pair = run_window(code, late, cycle, cycles)
        if len(pair) != (2 if cycles else 1):
            raise AcqError("a window must give two samples and a pilot one")
        samples.extend(pair)
        windows.append((code, late, pair, cycles))
    raise AcqError(f"logic not done after {max_windows} windows")


class PhaseKeeper:
    """First sample delay of each window, so that separate runs at one code see the phase that a
    continuously running oscillator would show at the logic's reference cycle.

    Every run at a code starts identically, so a window's phase is set by delaying its first sample
    edge by the elapsed reference time modulo the dck period. The elapsed time counts from the
    code's first run, and the period is the one measured over the longest span at the code so far.
    """

    def __init__(self):
        self.first = {}

    def delay_ns(self, code, cycle):
        if code not in self.first:
            return 0.0
        first_cycle, period_ns, _ = self.first[code]
        return ((cycle - first_cycle) * REFERENCE_NS) % period_ns

    def record(self, code, cycle, period_ns, span_ns=0.0):
        if not period_ns > 0 or not span_ns >= 0:
            raise AcqError(f"bad dck period {period_ns} over {span_ns} ns")
        if code not in self.first:
            self.first[code] = (cycle, period_ns, span_ns)
        elif span_ns > self.first[code][2]:
            self.first[code] = (self.first[code][0], period_ns, span_ns)


# transistor decks

def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def levels(values):
    lines = []
    for name, level in values.items():
        lines.append(f"v{name}src {name}src 0 {'{vdd}' if level else 0}")
        lines.append(f"r{name} {name}src {name} 100")
    return "\n".join(lines) + "\n"


def oscillator(code, tail):
    controls = {f"b{index}": bit for index, bit in enumerate(bits(code, 5))}
    controls.update({f"t{index}": bit for index, bit in enumerate(bits(tail, 4))})
    return f"""
* static bank and tail codes, 100 ohm like a logic driver
{levels(controls)}
* oscillator and buffer
xvco vdd 0 vtune b0 b1 b2 b3 b4 t0 t1 t2 t3 ibvco outp outn amp_hi vco
xbuf vdd 0 outp outn vbn bp bn vbuf
xamp amp_hi_buf amp_hi vdd 0 sg13g2_buf_2

* buffer loads, the mmd's first cell and the post divider
xlmp bp lmp cap_cmim w=16u l=16u
xlmn bn lmn cap_cmim w=16u l=16u
clmp lmp 0 60f
clmn lmn 0 60f
xrmp lmp vbn 0 rhigh w=0.5u l=3.5u
xrmn lmn vbn 0 rhigh w=0.5u l=3.5u
xlpp bp lpp cap_cmim w=16u l=16u
xlpn bn lpn cap_cmim w=16u l=16u
clpp lpp 0 130f
clpn lpn 0 130f
xrpp lpp vbn 0 rhigh w=0.5u l=3.5u
xrpn lpn vbn 0 rhigh w=0.5u l=3.5u
cw_bp bp 0 10f  ; wire estimate
cw_bn bn 0 10f  ; wire estimate

* start-up kick as in the oscillator bench
ikick outp outn pulse(0 1m 20p 20p 20p 40p 1)
"""


def window_deck(settings, code, late, taps, tail, delay_ns=0.0, step_ps=STEP_PS, nodeset="", cycles=8,
                read_after_ns=READ_AFTER_NS, save=True):
    """One window: smp at two reference edges cycles reference periods apart, count and word read
    after each, and probed at PROBE_NS steps before the read to show when they settled. A pilot
    (cycles 0) has the first edge alone and runs to PILOT_STOP_NS at least."""
    first_ns = FIRST_SAMPLE_NS + delay_ns
    if cycles:
        length_ns = cycles * REFERENCE_NS
        end_ns = first_ns + length_ns
        stop_ns = end_ns + read_after_ns + 0.1
        reads = (("s", first_ns + read_after_ns), ("e", end_ns + read_after_ns))
    else:
        length_ns = 2 * PILOT_STOP_NS
        stop_ns = max(first_ns + read_after_ns + 0.1, PILOT_STOP_NS)
        reads = (("s", first_ns + read_after_ns),)
    hold = {f"hl{index}": bit for index, bit in enumerate(bits(HOLD_CODE, 4))}
    pump = {"en": 1, "hold": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    pump.update({f"icp{index}": 0 for index in range(6)})
    # the word's nets are named apart from the tail code's t0..t3
    tap_ports = " ".join(f"tap{index}" for index in range(taps))
    count_ports = " ".join(f"q{index}" for index in range(8))
    deck = f"""acq window at code {code} late {late}
.include {settings['header']}
.include {settings['netlist']}
.include cells/vco.spice

vsup vdd 0 {{vdd}}

* bias, and vtune held by the pump's hold buffer through the filter
{levels(pump)}{levels(hold)}
xbias vdd 0 en ibcp ibvco vbn bias
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hl0 hl1 hl2 hl3 hold ibcp en vctrl cp
xlpf vctrl vtune hold 0 vdd lpf
.ic v(vctrl)={{{0.3 + HOLD_CODE * 0.412 / 15:.4f}*vdd}} v(xlpf.zero)={{{0.3 + HOLD_CODE * 0.412 / 15:.4f}*vdd}}
{oscillator(code, tail)}
* sample edges from the reference, through a kit buffer
vsmp smpsrc 0 pulse(0 {{vdd}} {first_ns:.4f}n 25p 25p {REFERENCE_NS / 2}n {length_ns}n)
xbsmp smp smpsrc vdd 0 sg13g2_buf_2
{levels({"late0": late & 1, "late1": late >> 1 & 1})}
* counter and tdc, logic inputs as loads
xdly vdd 0 smp late0 late1 smpd smpdly
xcnt vdd 0 bp bn en smpd {count_ports} dck vbn counter
xtdc vdd 0 dck en smpd {tap_ports} tdc
{chr(10).join(f"cload_{port} {port} 0 5f" for port in (count_ports + " " + tap_ports).split())}
{nodeset}
.options method=trap
* KLU solves this deck's matrix faster than Sparse, with the same figures
.options klu
.control
{"save outp outn smpd dck " + count_ports + " " + tap_ports if save else ""}
tran {step_ps}p {stop_ns:.4f}n
wrdata window.txt v(outp)-v(outn) v(smpd) v(dck)
rusage traniter accept rejected
"""
    for end, at_ns in reads:
        for probe in range(PROBES):
            early = f"p{probe}x" if probe else ""
            for index in range(8):
                deck += f"meas tran q{end}{early}{index} find v(q{index}) at={at_ns - probe * PROBE_NS:.4f}n\n"
            for index in range(taps):
                deck += f"meas tran t{end}{early}{index} find v(tap{index}) at={at_ns - probe * PROBE_NS:.4f}n\n"
    deck += ".endc\n.end\n"
    return deck


def operating_point_deck(window):
    """The window deck with an operating point written in place of the transient."""
    circuit = window.split(".control\n")[0]
    return circuit + ".control\nop\nset wr_vecnames\nset wr_singlescale\nwrdata op.txt all\n.endc\n.end\n"


def latch_nodesets(taps):
    """.nodeset lines for every tdc latch at the word a sample of the resting line gives, each tap
    low and its complement inside the tdc high."""
    if taps <= 0:
        raise AcqError("no tdc taps to set")
    lines = []
    for index in range(taps):
        complement = f"xtdc.{'tb' if index % 2 else 'ta'}{index}"
        lines.append(f".nodeset v(tap{index})=0 v({complement})={{vdd}}")
    return "\n".join(lines) + "\n"


def nodeset_lines(text):
    """.nodeset lines from an operating point written by wrdata with vector names.

    Branch currents and the devices' internal nodes carry '#' and are left out.
    """
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]) or not rows[0]:
        raise AcqError("operating point file is not one row of named values")
    lines = []
    for name, value in zip(*rows):
        try:
            level = float(value)
        except ValueError as error:
            raise AcqError(f"operating point value {value!r} of {name}") from error
        if "#" not in name and "(" not in name and level == level:
            lines.append(f".nodeset v({name})={level:.6g}")
    if not lines:
        raise AcqError("no node voltages in the operating point")
    return "\n".join(lines) + "\n"


def time_points(log):
    """Accepted and rejected time points and Newton iterations of a run's transient, from its log."""
    found = {}
    for key, pattern in (("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints"),
                         ("iterations", "Transient iterations")):
        match = re.findall(rf"^{pattern} = (\d+)\s*$", log, re.MULTILINE)
        if len(match) != 1:
            raise AcqError(f"{pattern} not given once in the log")
        found[key] = int(match[0])
    if not found["accepted"] > 0:
        raise AcqError("a transient with no accepted time point")
    return found


def profile(points):
    return (f"{points['accepted']} time points accepted and {points['rejected']} rejected, "
            f"{points['iterations'] / points['accepted']:.2f} iterations a point")


def probe_bits(values, vdd, taps, end, probe):
    early = f"p{probe}x" if probe else ""
    levels = []
    for name in [f"q{end}{early}{index}" for index in range(8)] + [f"t{end}{early}{index}" for index in range(taps)]:
        if name not in values:
            raise AcqError(f"measure {name} missing")
        levels.append(values[name] / vdd)
    return levels


def read_samples(values, vdd, taps, settled=SETTLED_PROBES, ends=("s", "e")):
    """(count, word) at the ends of a window from the measured levels.

    The bits probed up to settled probes before the read must agree with it, so that a count or a
    tap still moving at the read fails the window rather than passing as a logic level.
    """
    samples = []
    for end in ends:
        reads = []
        for probe in range(settled + 1):
            levels = probe_bits(values, vdd, taps, end, probe)
            for index, level in enumerate(levels):
                if 0.2 < level < 0.8:
                    raise AcqError(f"bit {index} of the {'start' if end == 's' else 'end'} sample at "
                                   f"{level * vdd:.3f} V is no logic level, {probe * PROBE_NS:.1f} ns before the read")
            reads.append([int(level >= 0.5) for level in levels])
        if any(other != reads[0] for other in reads[1:]):
            raise AcqError(f"the {'start' if end == 's' else 'end'} sample had not settled "
                           f"{settled * PROBE_NS:.1f} ns before its read")
        count = sum(bit << index for index, bit in enumerate(reads[0][:8]))
        word = sum(bit << index for index, bit in enumerate(reads[0][8:]))
        samples.append((count, word))
    return samples


def settled_after_ns(values, vdd, taps, read_after_ns=READ_AFTER_NS, ends=("s", "e")):
    """Time after the sample edge from which every probe agrees with the read, worst of the ends."""
    worst = 0.0
    for end in ends:
        final = [level >= 0.5 for level in probe_bits(values, vdd, taps, end, 0)]
        probe = 0
        while probe + 1 < PROBES:
            levels = probe_bits(values, vdd, taps, end, probe + 1)
            if any(0.2 < level < 0.8 for level in levels) or [level >= 0.5 for level in levels] != final:
                break
            probe += 1
        worst = max(worst, read_after_ns - probe * PROBE_NS)
    return worst


def line_filled(word, taps, period_taps):
    """True when the far period of the line holds an edge, so that dck had run through the whole
    line before the sample; a line still filling ends in a run of equal taps that would decode as
    a false edge."""
    if not 0 < period_taps < taps:
        raise AcqError(f"period of {period_taps} taps does not fit the {taps}-tap line")
    far = [(word >> index) & 1 for index in range(taps - period_taps - 1, taps)]
    return 0 < sum(far) < len(far)


def window_periods(samples, fracs):
    """dck periods in a window from the counts and the decoded fractions at its two ends."""
    (count_start, _), (count_end, _) = samples
    return (count_end - count_start) % 256 + (int(fracs[0]) - int(fracs[1])) / 256.0


def zero_crossing_reference(time, tank, sample, vdd):
    """Sample edge times, and the tank's frequency and dck periods between them.

    The sample edges are the rising crossings of the delayed sample at vdd / 2. The tank's frequency
    is taken from its rising zero crossings between the two edges.
    """
    edges = waves.crossings(time, sample, vdd / 2, "rise")
    if edges.size != 2:
        raise AcqError(f"{edges.size} sample edges in a window, expected 2")
    rises = waves.crossings(time, tank, 0.0, "rise")
    inside = rises[(rises >= edges[0]) & (rises <= edges[1])]
    if inside.size < 3:
        raise AcqError("the oscillator does not run in the window")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return edges, frequency, (edges[1] - edges[0]) * frequency / 2


def pilot_reference(time, tank, sample, vdd, start_ns=BAND_FROM_NS):
    """The pilot's sample edge, and the tank's frequency from its rising zero crossings after
    start_ns and the span they cover."""
    edges = waves.crossings(time, sample, vdd / 2, "rise")
    if edges.size != 1:
        raise AcqError(f"{edges.size} sample edges in a pilot, expected 1")
    rises = waves.crossings(time, tank, 0.0, "rise")
    rises = rises[rises >= start_ns * 1e-9]
    if rises.size < 3:
        raise AcqError("the oscillator does not run in the pilot")
    return edges[0], (rises.size - 1) / (rises[-1] - rises[0]), rises[-1] - rises[0]


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def band_deck(settings, code, level, tail, step_ps, stop_ns=BAND_STOP_NS, trim=False):
    return f"""{'swing trim' if trim else 'band check'} at code {code}, tail {tail}, vtune {level:.4f} vdd
.include {settings['header']}
.include {settings['netlist']}
.include cells/vco.spice

vsup vdd 0 {{vdd}}

* the bias block as in the windows, whose tail current the ideal 50 uA of the oscillator bench
* misses by enough to move the band about 5 MHz at tt
{levels({"en": 1})}xbias vdd 0 en ibcp ibvco vbn bias
xlcp ibcp ibcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2  ; the pump's reference diode

* vtune through the filter's last section, as in the oscillator bench
* The source starts a little above its level and steps down within 0.5 ns, because at ff the
* transient could not leave an operating point with vtune between 0.248 and 0.250 vdd.
vtn vctrl 0 pwl(0 {{{level + BAND_START_OFFSET:.4f}*vdd}} 0.5n {{{level:.4f}*vdd}})
rtn vctrl vtune 8k
ctn vtune 0 1p
{oscillator(code, tail)}
* counter clock gates
clcp bp 0 25f
clcn bn 0 25f

.options method=trap
.control
tran {step_ps}p {stop_ns}n
{"meas tran swing_hi avg v(amp_hi) from=" + str(stop_ns - 1) + "n to=" + str(stop_ns) + "n" if trim else "wrdata band.txt v(outp)-v(outn)"}
.endc
.end
"""


def swing_trim(settings, folder, code=START_CODE, level=HOLD_LEVEL):
    """Tail code from TRIM_START up to the first whose swing sets amp_hi, as the logic trims.

    Returns the code and the tail codes tried with amp_hi's mean level over the last nanosecond.
    """
    tried = []
    for tail in range(TRIM_START, TAIL_FULL + 1):
        log = spice.run(band_deck(settings, code, level, tail, TRIM_STEP_PS, TRIM_STOP_NS, trim=True),
                        Path(folder) / f"tail{tail}", "trim")
        values = spice.measures(log)
        if "swing_hi" not in values:
            raise AcqError(f"no amp_hi level in the trim run at tail {tail}")
        tried.append((tail, values["swing_hi"]))
        if trim_high(values["swing_hi"], settings["vdd"]):
            return tail, tried
    return TAIL_FULL, tried


def trim_high(level, vdd):
    """amp_hi's logic value from its mean level; a level near mid-rail has not decided and fails."""
    if not level == level or not -0.1 * vdd < level < 1.1 * vdd:
        raise AcqError(f"amp_hi level {level} is no voltage")
    if 0.3 * vdd < level < 0.7 * vdd:
        raise AcqError(f"amp_hi at {level:.3f} V is between logic levels")
    return level >= 0.5 * vdd


def extrapolated(frequencies):
    """Frequency at a zero step from runs at the steps of BAND_STEPS_PS, with an error that grows as
    the step squared."""
    (short, f_short), (long, f_long) = sorted(frequencies.items())
    if not (f_short > 0 and f_long > 0):
        raise AcqError(f"bad band frequencies {frequencies}")
    return f_short + (f_short - f_long) * short ** 2 / (long ** 2 - short ** 2)


class Bands:
    """Band frequencies by code and vtune level, each run once at each step limit."""

    def __init__(self, settings, folder, tail):
        self.settings, self.folder, self.tail = settings, Path(folder), tail
        self.runs = {}
        self.cpu = 0.0

    def frequency(self, code, level, step_ps):
        key = (code, round(level, 4), step_ps)
        if key not in self.runs:
            before = child_cpu_s()
            folder = self.folder / f"band{code}_{level:.2f}_{step_ps}ps"
            spice.run(band_deck(self.settings, code, level, self.tail, step_ps), folder, "band")
            time_s, signal = waves.read_wrdata(folder / "band.txt", ["tank"])
            self.runs[key] = waves.frequency(time_s, signal["tank"], 0.0, start=BAND_FROM_NS * 1e-9) / 1e9
            self.cpu += child_cpu_s() - before
        return self.runs[key]

    def exact(self, code, level):
        return extrapolated({step: self.frequency(code, level, step) for step in BAND_STEPS_PS})


def kvco_entries(frequencies_ghz, spacing=KVCO_LEVELS[1] - KVCO_LEVELS[0]):
    """Table entries at the three levels from the band's frequency there.

    Each entry is the slope of the parabola through the three points at its level, in counts per
    quarter of vdd, so that the logic's mean of the mid entry and a side entry gives back the chord
    to that side exactly.
    """
    low, mid, high = frequencies_ghz
    if not all(value > 0 for value in (low, mid, high)):
        raise AcqError(f"bad band frequencies {frequencies_ghz}")
    slopes = ((-3 * low + 4 * mid - high), (high - low), (low - 4 * mid + 3 * high))
    entries = []
    for slope in slopes:
        counts = slope / (2 * spacing) * 0.25 * COUNTS_PER_GHZ
        entries.append(int(min(max(round(counts), 0), KVCO_MAX)))
    return tuple(entries)


def check_error_vdd(period_taps, cycles, gain, error_taps=1):
    """Lock level error, in shares of vdd, that a reading error of error_taps moves, gain being
    the Kvco in table counts per quarter of vdd.

    A window reads to about a tap, half a tap of rounding at each end.
    """
    if period_taps <= 0 or cycles <= 0 or not gain > 0:
        raise AcqError(f"no reading error without a period ({period_taps} taps), a length and a gain ({gain})")
    counts = error_taps / period_taps * 256 * WINDOW_CYCLES / cycles
    return 0.25 * counts / gain


def predicted_levels(choice, hold=HOLD_LEVEL):
    """The logic's predicted lock levels of the centre code and its neighbour, in shares of vdd.

    A distance d in counts below the target needs vtune d / K above the hold level, K the mean of
    two table entries in counts per quarter of vdd.
    """
    levels = {}
    for name in ("centre", "neighbour") if choice["exists"] else ("centre",):
        distance = choice[f"{name}_distance"] / choice["reference"]
        gain = choice[f"{name}_gain"] / 2
        if gain <= 0:
            levels[choice[name]] = None
        else:
            levels[choice[name]] = hold - 0.25 * distance / gain
    return levels


def lock_level(levels, frequencies_ghz, target_ghz):
    """Vtune, as a share of VDD, at which the band reaches the target, or None outside the levels.

    Straight segments between the measured levels, which must be given in rising order.
    """
    levels = list(levels)
    frequencies = list(frequencies_ghz)
    if len(levels) < 2 or len(levels) != len(frequencies):
        raise AcqError("a lock level needs two or more levels, each with a frequency")
    for value in frequencies + [target_ghz]:
        if not (value == value) or value <= 0:
            raise AcqError(f"bad frequency {value}")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise AcqError("levels must rise")
    for (low, f_low), (high, f_high) in zip(zip(levels, frequencies), zip(levels[1:], frequencies[1:])):
        if min(f_low, f_high) <= target_ghz <= max(f_low, f_high):
            if f_high == f_low:
                return (low + high) / 2
            return low + (high - low) * (target_ghz - f_low) / (f_high - f_low)
    return None


def covers(level, release=RELEASE_RANGE):
    """1 when a lock level exists and lies within the release range."""
    return int(level is not None and release[0] <= level <= release[1])


def worst_by_size(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values or any(value != value for value in values):
        raise AcqError("no values to pick the worst from")
    return max(values, key=abs)


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text()
    for cell in CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.MULTILINE | re.IGNORECASE):
            raise AcqError(f"cell {cell} is not in the netlist")
    taps = tdc_taps(netlist)
    image = build_replay(folder / "logic", taps)
    phases = PhaseKeeper()
    runs = []
    target_ghz = TARGET_N * REFERENCE_GHZ

    # swing trim at the start code and the hold level
    before = child_cpu_s()
    tail, tried = swing_trim(settings, folder / "trim")
    print("swing trim: " + ", ".join(f"tail {code} amp_hi {level:.2f} V" for code, level in tried)
          + f", cpu {child_cpu_s() - before:.0f} s", flush=True)
    print(f"tail_code = {tail}")
    bands = Bands(settings, folder / "bands", tail)

    # One operating point at the start code seeds every window's, which then converges in a few
    # iterations instead of a minute of gmin and source stepping.
    # The tdc's latches hold through the precharge with both inputs high, and without a .nodeset
    # on them gmin and source stepping fail at tt. The nodeset is the word a sample of the resting
    # line gives. At ss and ff they still settle at mid-rail, and the first sample overwrites them.
    before = child_cpu_s()
    deck = operating_point_deck(window_deck(settings, START_CODE, 0, taps, tail, nodeset=latch_nodesets(taps)))
    log = spice.run(deck, folder / "op", "op")
    if "nodeset on non-existent node" in log.lower():
        raise AcqError("a tdc latch nodeset names no node of the netlist")
    nodeset = nodeset_lines((folder / "op" / "op.txt").read_text())
    print(f"operating point: cpu {child_cpu_s() - before:.0f} s", flush=True)

    def run_window(code, late, cycle, cycles):
        name = f"{'window' if cycles else 'pilot'}{len(runs)}"
        ends = ("s", "e") if cycles else ("s",)
        delay = phases.delay_ns(code, cycle)
        before = child_cpu_s()
        log = spice.run(window_deck(settings, code, late, taps, tail, delay, nodeset=nodeset, cycles=cycles),
                        folder / name, name)
        cpu = child_cpu_s() - before
        points = time_points(log)
        values = spice.measures(log)
        samples = read_samples(values, settings["vdd"], taps, ends=ends)
        settled = settled_after_ns(values, settings["vdd"], taps, ends=ends)
        fracs, period_taps, keep = tdc.decode([word for _, word in samples], GUARD, folder / name / "decode", taps)
        for (_, word), period in zip(samples, period_taps):
            if not line_filled(word, taps, int(period)):
                raise AcqError(f"{name}: word {word:x} shows a line still filling at the sample")

        time_s, nodes = waves.read_wrdata(folder / name / "window.txt", ["tank", "sample", "dck"])
        if not cycles:
            edge, tank_hz, span_s = pilot_reference(time_s, nodes["tank"], nodes["sample"], settings["vdd"])
            phases.record(code, cycle, 2e9 / tank_hz, span_s * 1e9)
            runs.append({"code": code, "late": late, "cycles": 0, "cpu": cpu, "kept": bool(keep.all()),
                         "settled": settled})
            print(f"{name}: pilot sample at code {code} late {late} cycle {cycle} delay {delay * 1e3:.0f} ps, sample "
                  f"{samples[0][0]}/{samples[0][1]:x} at {edge * 1e9:.3f} ns, frac {int(fracs[0])} of "
                  f"{int(period_taps[0])} taps, tank {tank_hz / 1e9:.5f} GHz, cpu {cpu:.0f} s, {profile(points)}",
                  flush=True)
            return samples
        edges, tank_hz, tank_periods = zero_crossing_reference(time_s, nodes["tank"], nodes["sample"],
                                                               settings["vdd"])
        phases.record(code, cycle, 2e9 / tank_hz, (edges[1] - edges[0]) * 1e9)
        periods = window_periods(samples, fracs)
        measured_hz = 2 * periods / (edges[1] - edges[0])
        run = {"code": code, "late": late, "cycles": cycles, "cpu": cpu, "kept": bool(keep.all()),
               "count_error": periods - tank_periods, "error_mhz": (measured_hz - tank_hz) / 1e6,
               "measured_ghz": measured_hz / 1e9, "tank_ghz": tank_hz / 1e9, "settled": settled, "period_taps": int(min(period_taps))}
        runs.append(run)
        print(f"{name}: code {code} late {late} cycle {cycle} cycles {cycles} delay {delay * 1e3:.0f} ps, samples "
              f"{samples[0][0]}/{samples[0][1]:x} {samples[1][0]}/{samples[1][1]:x}, "
              f"{'kept' if run['kept'] else 'discarded'}, {periods:.3f} dck periods against "
              f"{tank_periods:.3f} from zero crossings, {measured_hz / 1e9:.5f} GHz against "
              f"{tank_hz / 1e9:.5f} GHz, settled {settled:.1f} ns after the sample or earlier, cpu {cpu:.0f} s, "
              f"{profile(points)}", flush=True)
        return samples

    # The logic's Kvco table is filled at power-up from windows at the three levels. Here the band
    # runs at those levels stand in for them, measured when the logic first reads a code's entry.
    def gains(code):
        frequencies = [bands.frequency(code, level, STEP_PS) for level in KVCO_LEVELS]
        entries = kvco_entries(frequencies)
        print(f"kvco table, code {code}: " + ", ".join(f"{value:.4f}" for value in frequencies)
              + f" GHz at {', '.join(str(level) for level in KVCO_LEVELS)} vdd, entries {entries}", flush=True)
        return entries

    result = acquire(run_window, image, folder / "logic", TARGET_N, START_CODE, taps, gains=gains)
    pilots = [run for run in runs if not run["cycles"]]
    runs[:] = [run for run in runs if run["cycles"]]
    codes = " ".join(str(run["code"]) + ("" if run["kept"] else "x") for run in runs)
    print(f"window codes {codes}, pilot samples at codes {' '.join(str(run['code']) for run in pilots) or 'none'}, "
          f"final code {result['code']}, cal_fail {result['cal_fail']}")

    kept = [run for run in runs if run["kept"]]

    level = None
    if not result["cal_fail"]:
        band_levels = sorted(set(BAND_LEVELS) | set(KVCO_LEVELS))
        band = [bands.frequency(result["code"], vtune, STEP_PS) for vtune in band_levels]
        exact = [bands.exact(result["code"], vtune) for vtune in band_levels]
        for name, values in ((f"at the windows' {STEP_PS} ps step", band), ("extrapolated to a zero step", exact)):
            print(f"band {result['code']} {name}: " + ", ".join(f"{value:.4f}" for value in values) + " GHz at "
                  + ", ".join(str(vtune) for vtune in band_levels) + " vdd", flush=True)
        level = lock_level(band_levels, band, target_ghz)
        zero_step_level = lock_level(band_levels, exact, target_ghz)
        print("lock level at a zero step: " + ("none within the levels" if zero_step_level is None
                                                 else f"{zero_step_level:.3f} vdd"))
        warp = band[band_levels.index(0.5)] - exact[band_levels.index(0.5)]
        print(f"step_warp_mhz = {warp * 1e3:.1f}")
        checked = [run for run in kept if run["cycles"] > WINDOW_CYCLES and run["code"] == result["code"]]
        if checked:
            deck = float(np.interp(HOLD_LEVEL, band_levels, band))
            offset = worst_by_size(deck - run["tank_ghz"] for run in checked)
            print(f"band deck at the hold level against the check window's tank: {offset * 1e3:.1f} MHz")
        if result["choice"]:
            predicted = predicted_levels(result["choice"])
            for code, value in predicted.items():
                shown = "none" if value is None else f"{value:.3f} vdd"
                print(f"predicted lock level of code {code}: {shown}")
            if predicted.get(result["code"]) is not None:
                print(f"predicted_lock_level = {predicted[result['code']]:.3f}")
            checks = [run for run in kept if run["cycles"] > WINDOW_CYCLES]
            gain = (result["choice"]["centre_gain"] if result["code"] == result["choice"]["centre"]
                    else result["choice"]["neighbour_gain"]) / 2
            if checks and gain > 0:
                bound = max(check_error_vdd(run["period_taps"], run["cycles"], gain) for run in checks)
                actual = worst_by_size(run["error_mhz"] * 1e-3 * COUNTS_PER_GHZ * 0.25 / gain for run in checks)
                print(f"check window reading: a tap moves the predicted lock level {bound:.3f} vdd, "
                      f"the kept check's error against the zero crossings {actual:.3f} vdd")
                print(f"check_error_vdd = {bound:.3f}")
        if level is not None and result["choice"] and predicted.get(result["code"]) is not None:
            print(f"prediction_error_vdd = {predicted[result['code']] - level:.3f}")
        if level is None:
            print(f"band {result['code']} does not reach {target_ghz:.4f} GHz between "
                  f"{band_levels[0]} and {band_levels[-1]} vdd")
        else:
            print(f"lock_level = {level:.3f}")
    covered = covers(level)

    print(f"windows = {len(runs)}")
    print(f"kept_windows = {len(kept)}")
    print(f"final_code = {result['code']}")
    if kept:
        # a whole count wrong shows as about one dck period
        print(f"window_error_mhz = {worst_by_size(run['error_mhz'] for run in kept):.2f}")
        print(f"count_error_periods = {worst_by_size(run['count_error'] for run in kept):.3f}")
    else:
        print("no window was kept, so no window error is given")
    print(f"window_cpu_s = {max(run['cpu'] for run in runs):.0f}")
    print(f"read_settled_ns = {max(run['settled'] for run in runs + pilots):.1f}")
    print(f"band_cpu_s = {bands.cpu:.0f}")
    print(f"acq_cpu_s = {child_cpu_s():.0f}")
    print(f"covers = {covered}")


if __name__ == "__main__":
    try:
        main()
    except (AcqError, spice.SpiceError, waves.WaveError, tdc.TdcError, OSError,
            subprocess.SubprocessError) as error:
        print(f"acq failed: {error}", file=sys.stderr)
        sys.exit(1)
