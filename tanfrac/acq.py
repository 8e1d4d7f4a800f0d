import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from tanfrac import spice, tdc, waves

ROOT = spice.ROOT
REFERENCE_NS = 6.4
WINDOW_NS = 8 * REFERENCE_NS
GUARD = tdc.GUARD

# Run length and step, from 16 us per transistor per timepoint. A window of about 7,300 timepoints
# takes 4.5 to 5.5 minutes of CPU here, so only five windows fit in 30 minutes, and a sixth overruns.
MAX_WINDOWS = 6
FIRST_SAMPLE_NS = 4.0
READ_AFTER_NS = 3.0
STEP_PS = 8
BAND_STEP_PS = 5
BAND_STOP_NS = 12.0
BAND_FROM_NS = 6.0

# tail code from the oscillator bench's swing trim at each corner
TAIL_CODE = {"tt": 8, "ss": 15, "ff": 5}

# hold ladder code 7 is 0.492 vdd, the nearest level to mid-supply
HOLD_CODE = 7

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
    sources = [ROOT / "rtl/acq.sv", ROOT / "rtl/tdc_decode.sv", ROOT / "tb/acq_replay.sv"]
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
    """The logic's next step: ('request', code, late, cycle) or ('done', code, cal_fail)."""
    request = re.search(r"^request code=(\d+) late=(\d+) cycle=(\d+)$", output, re.MULTILINE)
    done = re.search(r"^done code=(\d+) cal_fail=([01]) samples=(\d+)$", output, re.MULTILINE)
    if bool(request) == bool(done):
        raise AcqError("replay printed neither one request nor done: " + output.strip()[-300:])
    if request:
        code, late, cycle = (int(group) for group in request.groups())
        if not (0 <= code <= 31 and late in (0, 1, 2)):
            raise AcqError(f"request out of range: code {code} late {late}")
        return "request", code, late, cycle
    return "done", int(done.group(1)), int(done.group(2))


def replay(image, folder, samples, n, start_code, taps, guard=GUARD):
    path = Path(folder) / "samples.txt"
    write_samples(path, samples, taps)
    whole, fraction = split_n(n)
    result = subprocess.run(["vvp", "-n", str(image), f"+samples={path}", f"+n_int={whole}",
                             f"+n_frac={fraction}", f"+c0={start_code}", f"+guard={guard}"],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise AcqError("replay failed: " + (result.stdout + result.stderr).strip()[-300:])
    return parse_replay(result.stdout)


def acquire(run_window, image, folder, n, start_code, taps, guard=GUARD, max_windows=MAX_WINDOWS):
    """Alternate the logic and the window runs until the logic is done.

    run_window(code, late, cycle) returns the two samples (count, word) of one window whose first
    sample edge is the logic's reference cycle number cycle.
    """
    samples = []
    windows = []
    for _ in range(max_windows + 1):
        step = replay(image, folder, samples, n, start_code, taps, guard)
        if step[0] == "done":
            return {"code": step[1], "cal_fail": step[2], "windows": windows}
        _, code, late, cycle = step
        if len(windows) == max_windows:
            break
        pair = run_window(code, late, cycle)
        if len(pair) != 2:
            raise AcqError("a window must give two samples")
        samples.extend(pair)
        windows.append((code, late, pair))
    raise AcqError(f"logic not done after {max_windows} windows")


class PhaseKeeper:
    """First sample delay of each window, so that separate runs at one code see the phase that a
    continuously running oscillator would show at the logic's reference cycle.

    Every run at a code starts identically, so a window's phase is set by delaying its first sample
    edge by the elapsed reference time modulo the dck period measured in the code's first run.
    """

    def __init__(self):
        self.first = {}

    def delay_ns(self, code, cycle):
        if code not in self.first:
            return 0.0
        first_cycle, period_ns = self.first[code]
        return ((cycle - first_cycle) * REFERENCE_NS) % period_ns

    def record(self, code, cycle, period_ns):
        if not period_ns > 0:
            raise AcqError(f"bad dck period {period_ns}")
        self.first.setdefault(code, (cycle, period_ns))


# transistor decks

def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def levels(values):
    lines = []
    for name, level in values.items():
        lines.append(f"v{name}src {name}src 0 {'{vdd}' if level else 0}")
        lines.append(f"r{name} {name}src {name} 100")
    return "\n".join(lines) + "\n"


def tail_code(corner):
    if corner not in TAIL_CODE:
        raise AcqError(f"no tail code for corner {corner!r}")
    return TAIL_CODE[corner]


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


def window_deck(settings, code, late, taps, delay_ns=0.0, step_ps=STEP_PS, nodeset=""):
    """One window: smp at two reference edges 51.2 ns apart, count and word read after each."""
    first_ns = FIRST_SAMPLE_NS + delay_ns
    end_ns = first_ns + WINDOW_NS
    stop_ns = end_ns + READ_AFTER_NS + 0.1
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
{oscillator(code, tail_code(settings['corner']))}
* sample edges from the reference, through a kit buffer
vsmp smpsrc 0 pulse(0 {{vdd}} {first_ns:.4f}n 25p 25p {REFERENCE_NS / 2}n {WINDOW_NS}n)
xbsmp smp smpsrc vdd 0 sg13g2_buf_2
{levels({"late0": late & 1, "late1": late >> 1 & 1})}
* counter and tdc, logic inputs as loads
xdly vdd 0 smp late0 late1 smpd smpdly
xcnt vdd 0 bp bn en smpd {count_ports} dck vbn counter
xtdc vdd 0 dck en smpd {tap_ports} tdc
{chr(10).join(f"cload_{port} {port} 0 5f" for port in (count_ports + " " + tap_ports).split())}
{nodeset}
.options method=trap
.control
tran {step_ps}p {stop_ns:.4f}n
wrdata window.txt v(outp)-v(outn) v(smpd) v(dck)
"""
    for end, at_ns in (("s", first_ns + READ_AFTER_NS), ("e", end_ns + READ_AFTER_NS)):
        for index in range(8):
            deck += f"meas tran q{end}{index} find v(q{index}) at={at_ns:.4f}n\n"
        for index in range(taps):
            deck += f"meas tran t{end}{index} find v(tap{index}) at={at_ns:.4f}n\n"
    deck += ".endc\n.end\n"
    return deck


def operating_point_deck(window):
    """The window deck with an operating point written in place of the transient."""
    circuit = window.split(".control\n")[0]
    return circuit + ".control\nop\nset wr_vecnames\nset wr_singlescale\nwrdata op.txt all\n.endc\n.end\n"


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


def read_samples(values, vdd, taps):
    """(count, word) at both ends of a window from the measured levels."""
    samples = []
    for end in ("s", "e"):
        bits_read = []
        for name in [f"q{end}{index}" for index in range(8)] + [f"t{end}{index}" for index in range(taps)]:
            if name not in values:
                raise AcqError(f"measure {name} missing")
            level = values[name] / vdd
            if 0.2 < level < 0.8:
                raise AcqError(f"{name} at {values[name]:.3f} V is no logic level")
            bits_read.append(int(level >= 0.5))
        count = sum(bit << index for index, bit in enumerate(bits_read[:8]))
        word = sum(bit << index for index, bit in enumerate(bits_read[8:]))
        samples.append((count, word))
    return samples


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


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def band_deck(settings, code, level, tail):
    return f"""band check at code {code}, vtune {level:.2f} vdd
.include {settings['header']}
.include {settings['netlist']}
.include cells/vco.spice

vsup vdd 0 {{vdd}}
ibias ibvco 0 50u
ivbn vdd vbn 100u
xvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* vtune through the filter's last section, as in the oscillator bench
vtn vctrl 0 {{{level}*vdd}}
rtn vctrl vtune 8k
ctn vtune 0 1p
{oscillator(code, tail)}
* counter clock gates
clcp bp 0 25f
clcn bn 0 25f

.options method=trap
.control
tran {BAND_STEP_PS}p {BAND_STOP_NS}n
wrdata band.txt v(outp)-v(outn)
.endc
.end
"""


def band_frequency_ghz(folder, settings, code, level):
    folder = Path(folder)
    spice.run(band_deck(settings, code, level, tail_code(settings["corner"])), folder, "band")
    time_s, signal = waves.read_wrdata(folder / "band.txt", ["tank"])
    return waves.frequency(time_s, signal["tank"], 0.0, start=BAND_FROM_NS * 1e-9) / 1e9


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

    # One operating point at the start code seeds every window's, which then converges in a few
    # iterations instead of a minute of gmin and source stepping.
    before = child_cpu_s()
    spice.run(operating_point_deck(window_deck(settings, START_CODE, 0, taps)), folder / "op", "op")
    nodeset = nodeset_lines((folder / "op" / "op.txt").read_text())
    print(f"operating point: cpu {child_cpu_s() - before:.0f} s", flush=True)

    def run_window(code, late, cycle):
        name = f"window{len(runs)}"
        delay = phases.delay_ns(code, cycle)
        before = child_cpu_s()
        log = spice.run(window_deck(settings, code, late, taps, delay, nodeset=nodeset), folder / name, name)
        cpu = child_cpu_s() - before
        samples = read_samples(spice.measures(log), settings["vdd"], taps)
        fracs, _, keep = tdc.decode([word for _, word in samples], GUARD, folder / name / "decode", taps)

        time_s, nodes = waves.read_wrdata(folder / name / "window.txt", ["tank", "sample", "dck"])
        edges, tank_hz, tank_periods = zero_crossing_reference(time_s, nodes["tank"], nodes["sample"],
                                                               settings["vdd"])
        phases.record(code, cycle, 2e9 / tank_hz)
        periods = window_periods(samples, fracs)
        measured_hz = 2 * periods / (edges[1] - edges[0])
        run = {"code": code, "late": late, "cpu": cpu, "kept": bool(keep.all()),
               "count_error": periods - tank_periods, "error_mhz": (measured_hz - tank_hz) / 1e6}
        runs.append(run)
        print(f"{name}: code {code} late {late} cycle {cycle} delay {delay * 1e3:.0f} ps, samples "
              f"{samples[0][0]}/{samples[0][1]:x} {samples[1][0]}/{samples[1][1]:x}, "
              f"{'kept' if run['kept'] else 'discarded'}, {periods:.3f} dck periods against "
              f"{tank_periods:.3f} from zero crossings, {measured_hz / 1e9:.5f} GHz against "
              f"{tank_hz / 1e9:.5f} GHz, cpu {cpu:.0f} s", flush=True)
        return samples

    result = acquire(run_window, image, folder / "logic", TARGET_N, START_CODE, taps)
    codes = " ".join(str(run["code"]) + ("" if run["kept"] else "x") for run in runs)
    print(f"window codes {codes}, final code {result['code']}, cal_fail {result['cal_fail']}")

    kept = [run for run in runs if run["kept"]]

    level = None
    if not result["cal_fail"]:
        band = []
        for vtune in BAND_LEVELS:
            before = child_cpu_s()
            band.append(band_frequency_ghz(folder / f"band_{vtune}", settings, result["code"], vtune))
            print(f"band {result['code']} at vtune {vtune} vdd: {band[-1]:.4f} GHz, "
                  f"cpu {child_cpu_s() - before:.0f} s", flush=True)
        level = lock_level(BAND_LEVELS, band, TARGET_N * 0.15625)
        if level is None:
            print(f"band {result['code']} does not reach {TARGET_N * 0.15625:.4f} GHz between "
                  f"{BAND_LEVELS[0]} and {BAND_LEVELS[-1]} vdd")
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
    print(f"acq_cpu_s = {child_cpu_s():.0f}")
    print(f"covers = {covered}")


if __name__ == "__main__":
    try:
        main()
    except (AcqError, spice.SpiceError, waves.WaveError, tdc.TdcError, OSError,
            subprocess.SubprocessError) as error:
        print(f"acq failed: {error}", file=sys.stderr)
        sys.exit(1)
