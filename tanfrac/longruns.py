import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from tanfrac import acq, fit, inlock, loop, loopmeasure, spice, tdc, waves

LEAVES = ("bias", "pfd", "cp", "vwin", "lpf", "coil", "vco_bank", "vbuf", "div23_cml", "div23_tspc",
          "cml2cmos", "postdiv", "counter", "tdc", "smpdly")

STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt",
           "vdd": 1.2, "temp": 27, "coil_rs": 1.0},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss",
           "vdd": 1.14, "temp": 125, "coil_rs": 1.1},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff",
           "vdd": 1.26, "temp": -40, "coil_rs": 0.9},
}

# CPU per simulated nanosecond at 5 ps steps, measured at typical: the whole loop (about
# 1,480 devices) 13.1 s, the cold start without the dividers 8.8 s. The cycle counts keep
# each target near an hour of CPU.
SETTLE_CYCLES = 40
SETTLE_SECONDS_PER_NS = 13.1
SPAN = 64

# cold start: supply ramp, logic reset, first reference edge and start-up kick, in seconds
RAMP = 4e-9
RESET_RELEASE = 6e-9
COLD_FIRST_EDGE = 8e-9
KICK_AT = 12e-9
START_CODE = 16

# through the end read of the second window, with room for a longer trim
COLD_CYCLES = 60
COLD_SECONDS_PER_NS = 8.8

# the bias takes about 100 ns to settle from power-up, so vbn is judged against its mean over the last 40 ns
BIAS_FINAL = 40e-9


class LongRunError(RuntimeError):
    pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def header_text(corner):
    if corner not in CORNERS:
        raise LongRunError(f"unknown corner {corner!r}")
    row = CORNERS[corner]
    models = kit_root() / "libs.tech/ngspice/models"
    lines = [f"* {corner}"]
    for library, key in (("MOSlv", "mos"), ("MOShv", "mos"), ("RES", "res"), ("CAP", "cap"),
                         ("HBT", "hbt"), ("DIO", "dio")):
        lines.append(f".lib {models}/corner{library}.lib {row[key]}")
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {row['temp']}",
              f".param vdd={row['vdd']}", f".param coil_rs={row['coil_rs']}",
              f'.include "{kit_root() / STDCELLS}"']
    return "\n".join(lines) + "\n"


def assemble(corner, folder):
    """Header and cell netlist for a corner, and the settings dict that loop.py reads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner))
    parts = []
    for cell in LEAVES:
        path = spice.ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise LongRunError(f"cells/{cell}.spice is missing")
        parts.append(f"* {cell}\n{path.read_text()}")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    row = CORNERS[corner]
    return {"corner": corner, "process": corner, "vdd": float(row["vdd"]), "temp": float(row["temp"]),
            "coil_rs": float(row["coil_rs"]), "header": str(header), "netlist": str(netlist),
            "dir": str(folder), "seed": "1"}


def settled_over(error, span=SPAN):
    """settled_ps over the last span cycles, or over all cycles when fewer were run, and the count used."""
    error = np.asarray(error, dtype=float)
    used = min(span, error.size)
    return loopmeasure.settled_ps(error, span=used), used


def paired_edges(reference, feedback, period):
    """Reference edges that have a feedback edge within half a period after the last one."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size == 0:
        raise waves.WaveError("no feedback edges")
    kept = reference[reference <= feedback[-1] + period / 2]
    return kept, loopmeasure.phase_errors(kept, feedback, period)


class Record:
    """Lines of the result file, written again after each step so a stopped run keeps what it reached."""

    def __init__(self, path, title):
        self.path = Path(path)
        self.lines = [title, ""]
        self.write()

    def add(self, line):
        print(line, flush=True)
        self.lines.append(line)
        self.write()

    def figure(self, name, value):
        self.add(f"{name} = {value:.6g}")

    def write(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text("\n".join(self.lines) + "\n")


def run_budget(name, nanoseconds, rate):
    print(f"{name}: {nanoseconds:.0f} ns, about {nanoseconds * rate:.0f} s of CPU", flush=True)


def settle(settings, folder, record, cycles):
    start = loop.cpu_seconds()
    code, tail, curve, vtune_lock, kvco, pump, delay, latency = loop.lock_fit(settings, folder / "fit")
    vtune_start = vtune_lock - loop.VTUNE_ERROR
    record.add(f"fit: bank code {code}, tail code {tail}, pump code {pump}, Kvco {kvco / 1e6:.1f} MHz/V, "
               f"lock at vtune {vtune_lock:.4f} V, divider latency {latency * 1e9:.3f} ns")
    record.figure("cpu_fit_s", loop.cpu_seconds() - start)

    # whole loop on transistors from the preset voltage with fb 1 ns late
    start = loop.cpu_seconds()
    run = folder / "transistor"
    loop.build_verilog(run, "mash.vvp", ["rtl/mash111.sv", "rtl/cosim/mash_cosim.sv"])
    deck = inlock.transistor_deck(settings, run, code, tail, pump, vtune_start, latency, cycles=cycles,
                                  offset=loop.PHASE_ERROR, title=f"{cycles} reference cycles from a 1 ns phase error")
    stop_ns = (inlock.FIRST_EDGE + cycles * loop.PERIOD) * 1e9 + 1.5
    run_budget("transistor settling run", stop_ns, SETTLE_SECONDS_PER_NS)
    record.add(f"transistor settling run started {time.strftime('%H:%M:%S')}: {cycles} reference cycles, "
               f"{stop_ns:.1f} ns, vtune from {vtune_start:.4f} V")
    spice.run(deck, run, "transistor", timeout=6 * 3600)
    cpu = loop.cpu_seconds() - start

    names = ["tank", "ref", "fb", "up", "dn", "p0", "p1", "p2", "p3", "vtune", "dck"]
    moment, value = waves.read_wrdata(run / "transistor.txt", names)
    inlock.check_idle(value["dck"], settings["vdd"])
    half = settings["vdd"] / 2
    reference = waves.crossings(moment, value["ref"], half)
    feedback = waves.crossings(moment, value["fb"], half)
    feedback = feedback[feedback > inlock.FIRST_EDGE - loop.PERIOD / 2]
    reference, error = paired_edges(reference, feedback, loop.PERIOD)
    for index, offset in enumerate(error):
        print(f"reference cycle {index}: fb - ref {offset * 1e12:.1f} ps")
    settled, used = settled_over(error)
    tank = waves.crossings(moment, value["tank"], 0.0)
    last = tank[tank > reference[-1] - 8 * loop.PERIOD]

    record.figure("cycles", error.size)
    record.figure("phase_start_ps", error[0] * 1e12)
    record.figure("phase_end_ps", error[-1] * 1e12)
    record.figure("settled_ps", settled)
    if used < SPAN:
        record.add(f"settled_ps is taken over all {used} cycles that were run, fewer than {SPAN}")
    lock = loop.lock_us(reference, error)
    if lock is None:
        record.add(f"lock_us not reached: the 16-cycle mean is still above 100 ps at the end of {error.size} cycles")
    else:
        record.figure("lock_us", lock)
    record.figure("vtune_end_v", float(np.mean(value["vtune"][moment > moment[-1] - 8 * loop.PERIOD])))
    record.figure("oscillator_end_ghz", (last.size - 1) / (last[-1] - last[0]) / 1e9)
    record.figure("cpu_transistor_s", cpu)


def first_above(time_s, value, level):
    """Time of the first sample whose magnitude reaches level."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.abs(np.asarray(value, dtype=float))
    if time_s.shape != value.shape or time_s.size < 2:
        raise waves.WaveError("time and value must be equal vectors of two or more points")
    hit = np.nonzero(value >= level)[0]
    if hit.size == 0:
        raise waves.WaveError(f"the signal never reaches {level:g}")
    return float(time_s[hit[0]])


def settle_time(time_s, value, tolerance, final_from):
    """First time after which value stays within tolerance of its mean after final_from."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.shape != value.shape or time_s.size < 2:
        raise waves.WaveError("time and value must be equal vectors of two or more points")
    tail = value[time_s >= final_from]
    if tail.size < 2:
        raise waves.WaveError("no samples after final_from")
    final = float(np.mean(tail))
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size and outside[-1] >= np.searchsorted(time_s, final_from):
        raise waves.WaveError(f"the signal is still moving after {final_from:g}")
    return (float(time_s[outside[-1] + 1]) if outside.size else float(time_s[0])), final


LOGIC_LINE = re.compile(r"^(trim|sample|done) ((?:\w+=\w+ ?)+)$")


def logic_events(log, taps):
    """Trim steps, samples and the end of the acquisition, from the logic's printed lines."""
    events = {"trim": [], "sample": [], "done": []}
    for line in log.splitlines():
        found = LOGIC_LINE.match(line.strip())
        if not found:
            continue
        fields = dict(item.split("=") for item in found.group(2).split())
        try:
            if found.group(1) == "sample":
                word = int(fields["word"], 16)
                entry = {"cycle": int(fields["cycle"]), "code": int(fields["code"]), "late": int(fields["late"]),
                         "count": int(fields["count"]), "word": word}
                if word >= 1 << taps or not 0 <= entry["count"] <= 255:
                    raise LongRunError(f"sample out of range: {line.strip()}")
            elif found.group(1) == "trim":
                entry = {"cycle": int(fields["cycle"]), "tail": int(fields["tail"]), "amp_hi": int(fields["amp_hi"])}
            else:
                entry = {"cycle": int(fields["cycle"]), "code": int(fields["code"]),
                         "cal_fail": int(fields["cal_fail"])}
        except (KeyError, ValueError) as error:
            raise LongRunError(f"garbled logic line: {line.strip()}") from error
        events[found.group(1)].append(entry)
    return events


def cold_deck(settings, folder, taps, cycles):
    vdd = settings["vdd"]
    stop = COLD_FIRST_EDGE + cycles * loop.PERIOD + 1e-9
    period = loop.PERIOD
    hold_bits = {f"hl{index}": loop.level(bit) for index, bit in enumerate(loop.bits(loop.HOLD_LEVEL, 4))}
    pump_off = {f"icp{index}": "0" for index in range(6)}
    code_nets = {f"b{index}": f"code{index}" for index in range(5)}
    tail_nets = {f"t{index}": f"tail{index}" for index in range(4)}
    tap_nets = {f"t{index}": f"tap{index}" for index in range(taps)}
    count_nets = {f"q{index}": f"q{index}" for index in range(8)}
    clock = {"vdd": "vdd", "vss": "0", "ckp": "bufp", "ckn": "bufn", "vbn": "vbn"}

    outputs = ["enable"] + [f"code{index}" for index in range(4, -1, -1)]
    outputs += [f"tail{index}" for index in range(3, -1, -1)] + ["smp", "late1", "late0", "cnt_en"]
    status = ["busy", "done", "cal_fail", "trimmed"]
    inputs = ["ref", "rst_n", "amp"] + [f"q{index}" for index in range(7, -1, -1)]
    inputs += [f"tap{index}" for index in range(taps - 1, -1, -1)]

    to_logic = "\n".join(f"xin_{net} {net}_b {net} vdd 0 sg13g2_buf_2" for net in inputs[3:])
    to_analog = "\n".join(f"xout_{net} {net} {net}_a vdd 0 sg13g2_buf_2" for net in outputs)
    wires = ["ref 5", "rst_n 3", "vbn 10", "ibcp 5", "ibvco 5", "vctrl 10", "vtune 10", "outp 10", "outn 10",
             "bufp 20", "bufn 20", "amp_hi 3", "dck 10", "smpd 5", "smp 3", "late0 3", "late1 3", "cnt_en 10",
             "enable 10"]
    wires += [f"{net} 3" for net in outputs[1:10]] + [f"{net} 1" for net in inputs[3:]]
    wire_lines = "\n".join(f"cw_{net} {net} 0 {load}f  ; wire estimate" for net, load in (w.split() for w in wires))
    bridged = " ".join(f"{net}_b" for net in inputs[3:])
    return f"""cold start from power-up, bias, swing trim and acquisition windows
{loop.header(settings)}.include cells/vco.spice
vsupply vdd 0 pwl(0 0 {RAMP:.4g} {vdd})

* reference and logic reset through kit buffers
vref ref_source 0 pulse(0 {vdd} {COLD_FIRST_EDGE:.4g} {loop.EDGE} {loop.EDGE} {period / 2 - loop.EDGE} {period})
xref ref ref_source vdd 0 sg13g2_buf_2
vrst rst_source 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + loop.EDGE:.4g} {vdd})
xrst rst_n rst_source vdd 0 sg13g2_buf_2

* bias, pump in hold at the ladder's mid level, filter
{loop.instance("xbias", "bias", {"vdd": "vdd", "vss": "0", "en": "enable", "ibcp": "ibcp", "ibvco": "ibvco", "vbn": "vbn"})}
{loop.instance("xcp", "cp", {"vdd": "vdd", "vss": "0", "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "hold": "vdd",
                             "ibcp": "ibcp", "en": "enable", "vctrl": "vctrl"} | pump_off | hold_bits)}
{loop.instance("xlpf", "lpf", {"vctrl": "vctrl", "vtune": "vtune", "hold": "vdd", "vss": "0", "vdd": "vdd"})}

* oscillator and buffer
{loop.instance("xvco", "vco", {"vdd": "vdd", "vss": "0", "vtune": "vtune", "ibvco": "ibvco", "outp": "outp",
                               "outn": "outn", "amp_hi": "amp_hi"} | code_nets | tail_nets)}
xamp amp amp_hi vdd 0 sg13g2_buf_2
{loop.instance("xbuf", "vbuf", {"vdd": "vdd", "vss": "0", "inp": "outp", "inn": "outn", "vbn": "vbn",
                                "outp": "bufp", "outn": "bufn"})}
* mmd and post divider inputs
cloadp bufp 0 35f
cloadn bufn 0 35f

* start-up kick in place of the noise that a transient lacks
ikick outp outn pulse(0 1m {KICK_AT:.4g} 20p 20p 40p 1)

* sample delay, counter and tdc
{loop.instance("xdly", "smpdly", {"vdd": "vdd", "vss": "0", "smp": "smp", "late0": "late0", "late1": "late1", "smpd": "smpd"})}
{loop.instance("xcount", "counter", clock | count_nets | {"en": "cnt_en", "smp": "smpd", "dck": "dck"})}
{loop.instance("xtdc", "tdc", {"vdd": "vdd", "vss": "0", "dck": "dck", "en": "cnt_en", "smp": "smpd"} | tap_nets)}

* logic: swing trim stand-in and acquisition
{to_logic}
abridge_in [ref rst_n amp {bridged}] [{" ".join(f"{net}_d" for net in inputs)}] to_logic
alogic [{" ".join(f"{net}_d" for net in inputs)}] [{" ".join(f"{net}_l" for net in outputs + status)}] logic
* the logic's clock-to-output delay, longer than the 5 ps step as d_cosim needs
.model logic d_cosim simulation="ivlng" sim_args=["{folder / 'coldstart.vvp'}"] delay=5e-11
{loop.logic_models(settings)}
abridge_out [{" ".join(f"{net}_l" for net in outputs)}] [{" ".join(f"{net}_a" for net in outputs)}] to_analog
{to_analog}
{wire_lines}

.options method=trap
.control
tran 5p {stop:.6g} 0 5p
wrdata coldstart.txt v(outp)-v(outn) v(vbn) v(vtune) v(smpd) v(amp_hi) v(dck)
.endc
.end
"""


def cold_start(settings, folder, record, cycles):
    cycles = cycles or COLD_CYCLES
    netlist = Path(settings["netlist"]).read_text()
    taps = acq.tdc_taps(netlist)
    run = folder / "coldstart"
    run.mkdir(parents=True, exist_ok=True)
    if taps % 2 or taps > 64:
        raise LongRunError(f"the logic takes the tdc word in two halves of 32 bits or fewer, not {taps} taps")
    values = {"TAPS": taps, "N_INT": loop.N_INT, "N_FRAC": loop.N_FRAC, "C0": START_CODE, "GUARD": tdc.GUARD}
    command = ["iverilog", "-g2012", "-o", str(run / "coldstart.vvp")]
    command += [f"-Pcoldstart_cosim.{name}={value}" for name, value in values.items()]
    command += [str(spice.ROOT / source) for source in ("rtl/acq.sv", "rtl/logic_divide.sv", "rtl/tdc_decode.sv", "rtl/cosim/coldstart_cosim.sv")]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise LongRunError(f"iverilog failed: {built.stderr.strip()}")

    stop_ns = (COLD_FIRST_EDGE + cycles * loop.PERIOD) * 1e9 + 1
    run_budget("cold start", stop_ns, COLD_SECONDS_PER_NS)
    record.add(f"cold start run started {time.strftime('%H:%M:%S')}: supply ramp {RAMP * 1e9:.0f} ns, "
               f"{cycles} reference cycles from {COLD_FIRST_EDGE * 1e9:.0f} ns, {stop_ns:.1f} ns, {taps} tdc taps")
    start = loop.cpu_seconds()
    log = spice.run(cold_deck(settings, run, taps, cycles), run, "coldstart", timeout=6 * 3600)
    record.figure("cpu_coldstart_s", loop.cpu_seconds() - start)
    cold_results(settings, run, record, log, taps)


def cold_start_again(settings, folder, record):
    """Figures of a finished cold-start run, read again from its folder."""
    run = folder / "coldstart"
    log = run / "coldstart.log"
    if not log.is_file():
        raise LongRunError(f"no finished cold-start run in {run}")
    record.add(f"figures read again from the run in {run}, no simulation")
    cold_results(settings, run, record, log.read_text(errors="replace"), acq.tdc_taps(Path(settings["netlist"]).read_text()))


def cold_results(settings, run, record, log, taps):
    vdd = settings["vdd"]
    moment, value = waves.read_wrdata(run / "coldstart.txt", ["tank", "vbn", "vtune", "smpd", "amp_hi", "dck"])
    events = logic_events(log, taps)
    if not events["trim"]:
        raise LongRunError("the logic printed no trim step, so it never left reset or was never clocked")

    # bias and oscillator start-up, times from the start of the supply ramp
    bias_ns, vbn = settle_time(moment, value["vbn"], 0.01, moment[-1] - BIAS_FINAL)
    record.figure("bias_settled_ns", bias_ns * 1e9)
    record.figure("vbn_v", vbn)
    record.figure("oscillator_start_ns", first_above(moment, value["tank"], 0.2) * 1e9)

    # swing trim
    for step in events["trim"]:
        record.add(f"trim at cycle {step['cycle']}: tail {step['tail']}, amp_hi {step['amp_hi']}")
    final = events["trim"][-1]
    if final["amp_hi"]:
        record.add("swing trim did not finish within the run")
        return
    record.figure("tail_code", final["tail"])
    trimmed_at = COLD_FIRST_EDGE + final["cycle"] * loop.PERIOD
    after = (moment > trimmed_at) & (moment < trimmed_at + 4 * loop.PERIOD)
    record.figure("swing_after_trim_v", float(np.max(np.abs(value["tank"][after]))) / 2)
    hold_level = settings["vdd"] * (0.3 + loop.HOLD_LEVEL * 0.412 / 15)
    record.figure("hold_level_v", hold_level)
    record.figure("vtune_at_trim_v", float(np.interp(trimmed_at, moment, value["vtune"])))
    record.figure("vtune_end_v", float(value["vtune"][-1]))

    # windows
    samples = events["sample"]
    edges = waves.crossings(moment, value["smpd"], vdd / 2, "rise")
    edges = edges[edges > trimmed_at]
    windows = len(samples) // 2
    record.figure("windows", windows)
    if windows == 0:
        record.add("no acquisition window finished within the run")
        return
    if edges.size < 2 * windows:
        raise LongRunError(f"{edges.size} delayed sample edges for {windows} windows")
    fracs, _, keep = tdc.decode([sample["word"] for sample in samples[:2 * windows]], tdc.GUARD,
                                run / "decode", taps)
    for index in range(windows):
        pair = samples[2 * index:2 * index + 2]
        first, last = edges[2 * index], edges[2 * index + 1]
        inside = (moment > first - 1e-9) & (moment < last + 1e-9)
        _, tank_hz, tank_periods = acq.zero_crossing_reference(moment[inside], value["tank"][inside],
                                                              value["smpd"][inside], vdd)
        periods = acq.window_periods([(sample["count"], sample["word"]) for sample in pair],
                                     fracs[2 * index:2 * index + 2])
        measured_hz = 2 * periods / (last - first)
        vtune = float(np.interp(first, moment, value["vtune"]))
        kept = bool(keep[2 * index] and keep[2 * index + 1])
        record.add(f"window {index}: code {pair[0]['code']}, late {pair[0]['late']}, vtune {vtune:.4f} V, "
                   f"{'kept' if kept else 'discarded'}, {periods:.3f} dck periods against {tank_periods:.3f} "
                   f"from zero crossings, {measured_hz / 1e9:.5f} GHz against {tank_hz / 1e9:.5f} GHz")
        record.figure(f"window{index}_error_mhz", (measured_hz - tank_hz) / 1e6)

    # the logic's next step from the same samples, replayed without the analog
    image = acq.build_replay(run / "replay", taps)
    step = acq.replay(image, run / "replay", [(sample["count"], sample["word"]) for sample in samples[:2 * windows]],
                      loop.N, START_CODE, taps)
    if step[0] == "done":
        record.add(f"the logic is done: code {step[1]}, cal_fail {step[2]}")
    else:
        record.add(f"the logic's next window: code {step[1]}, late {step[2]}, at reference cycle {step[3]} of the acquisition")
    for done in events["done"]:
        record.add(f"acquisition done in the run at cycle {done['cycle']}: code {done['code']}, cal_fail {done['cal_fail']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tanfrac.longruns")
    parser.add_argument("target", choices=("settle", "cold-start"))
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--cycles", type=int, default=None,
                        help="reference cycles of the settling run, or of the cold start from its first edge")
    parser.add_argument("--again", action="store_true",
                        help="read the figures of a finished cold-start run in --out again, without simulating")
    options = parser.parse_args(argv)

    folder = (spice.ROOT / options.out).resolve() if not options.out.is_absolute() else options.out
    title = f"{options.target} at {options.corner}, started {time.strftime('%Y-%m-%d %H:%M:%S')}"
    record = Record(folder / ("result-again.txt" if options.again else "result.txt"), title)
    begin = loop.cpu_seconds()
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            settings = spice.corner()
        else:
            settings = assemble(options.corner, folder / "corner")
        if options.target == "settle":
            settle(settings, folder, record, options.cycles or SETTLE_CYCLES)
        elif options.again:
            cold_start_again(settings, folder, record)
        else:
            cold_start(settings, folder, record, options.cycles)
    except (spice.SpiceError, waves.WaveError, fit.FitError, LongRunError, acq.AcqError, tdc.TdcError,
            OSError, subprocess.SubprocessError) as failure:
        record.add(f"failed: {failure}")
        record.figure("cpu_total_s", loop.cpu_seconds() - begin)
        return 1
    record.figure("cpu_total_s", loop.cpu_seconds() - begin)
    record.add(f"finished {time.strftime('%H:%M:%S')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
