import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from tanfrac import fit, loopmeasure, spice, waves

FREF = 156.25e6
PERIOD = 1 / FREF
N_INT = 25
N_FRAC = round(0.6 * 2**24)
N = N_INT + N_FRAC / 2**24
TARGET = N * FREF

PRESET_CODE = 16
HOLD_LEVEL = 8
VTUNE_POINTS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
VTUNE_ERROR = 0.02
PHASE_ERROR = 1e-9
# the slow tail of the filter's zero leaves the 16-cycle mean at tt by about
# cycle 290, so the last 64 cycles of the run start after it
SETTLE_CYCLES = 352
# a 10 ps limit gives the same phase errors within 2.5 ps and the same ripple, at twice the cpu
SETTLE_STEP = 100e-12
EDGE = 25e-12

# the model bench's filter fit still takes this typed-in load; this bench measures its own
VARACTOR_LOAD = 0.2e-12

# vtune steps 50 mV through the lock level once the tank has settled, and the
# charge is read after the varactor gates' bias resistors have settled again
LOAD_STEP = 0.05
LOAD_FLAT = 10e-9
LOAD_RAMP = 1e-9
LOAD_SETTLED = 22e-9
LOAD_STOP = 30e-9

# the reference steps 1 ns late at the end of the settling run, and the
# model's response to the same step is compared over the cycles after it
PHASE_STEP = 1e-9
STEP_CYCLES = 48
MODEL_SETTLE = 2048

# a larger kick leaves a large current in the coil at the operating point, and
# the fast corner then fails to converge in the first nanosecond
KICK = 0.05


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def level(bit, high="vdd", low="0"):
    return high if bit else low


def ports(cell):
    text = (spice.ROOT / "cells" / f"{cell}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)$", text)
    if not found:
        raise spice.SpiceError(f"cells/{cell}.spice has no subckt {cell}")
    return found.group(1).split()


def instance(name, cell, nets, spare=()):
    """An instance line that connects ports by name.

    Ports named in spare (outputs that nothing reads) get nets of their own;
    any other port missing from nets is an error, so a changed cell fails loudly.
    """
    line = []
    for port in ports(cell):
        if port in nets:
            line.append(nets[port])
        elif re.fullmatch("|".join(spare) or "(?!)", port):
            line.append(f"{name}_{port}")
        else:
            raise spice.SpiceError(f"port {port} of {cell} has no net in the loop deck")
    return f"{name} {' '.join(line)} {cell}"


def header(settings):
    return f".include {settings['header']}\n.include {settings['netlist']}\n"


def vbn_diode():
    return ("ivbn vdd vbn 100u\n"
            "xmvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1\n"
            "cw_vbn vbn 0 5f  ; wire estimate\n")


def oscillator_deck(settings, code, tail, vtune, stop=10e-9):
    vdd = settings["vdd"]
    code_bits = " ".join(level(bit) for bit in bits(code, 5))
    tail_bits = " ".join(level(bit) for bit in bits(tail, 4))
    return f"""oscillator at code {code}, tail {tail}, vtune {vtune:.3f} V
{header(settings)}.include cells/vco.spice
vsupply vdd 0 {vdd}
vtune vtune 0 {vtune:.4f}
iosc ibvco 0 50u
{vbn_diode()}xvco vdd 0 vtune {code_bits} {tail_bits} ibvco outp outn amp_hi vco
xbuf vdd 0 outp outn vbn bufp bufn vbuf
* mmd, post divider and counter inputs
cloadp bufp 0 55f
cloadn bufn 0 55f
xamp amp amp_hi vdd 0 sg13g2_buf_2
.ic v(outp)={vdd + KICK} v(outn)={vdd - KICK}
.options method=trap
.control
save v(outp) v(outn) v(amp)
tran 5p {stop} 0 5p
wrdata osc.txt v(outp)-v(outn) v(amp)
.endc
.end
"""


def tank_state(time, tank, amp, vdd):
    """Whether the tank swings over 0.1 V in the last 40 % of the run, and amp_hi's level at the end."""
    time, tank, amp = (np.asarray(values, dtype=float) for values in (time, tank, amp))
    if time.size < 10 or not (time.size == tank.size == amp.size) or not np.all(np.isfinite(tank)):
        raise waves.WaveError("no usable oscillator record")
    start = 0.6 * time[-1]
    started = bool(np.max(np.abs(tank[time > start])) >= 0.1)
    high = bool(np.mean(amp[time > time[-1] - 1e-9]) > vdd / 2)
    return started, high


def oscillator_run(settings, folder, code, tail, vtune, quiet_ok=False):
    """Frequency in Hz, and whether the swing comparator is high at the end.

    With quiet_ok a tank that does not start gives no frequency and amp_hi low, as the trim sees it.
    """
    name = f"osc_c{code}_t{tail}_v{round(vtune * 1000)}"
    spice.run(oscillator_deck(settings, code, tail, vtune), folder / name, name)
    time, value = waves.read_wrdata(folder / name / "osc.txt", ["tank", "amp"])
    started, high = tank_state(time, value["tank"], value["amp"], settings["vdd"])
    if not started:
        if quiet_ok:
            return None, False
        raise waves.WaveError(f"{name}: the oscillator did not start")
    return waves.frequency(time, value["tank"], 0.0, start=0.6 * time[-1]), high


def trim_tail(settings, folder, code):
    """Tail code where amp_hi is first set, stepping up from code 3 as the logic does.

    A low code may leave the tank still at the slow corner, which the trim takes as a small swing.
    """
    vtune = 0.5 * settings["vdd"]
    for tail in range(3, 16):
        if oscillator_run(settings, folder, code, tail, vtune, quiet_ok=True)[1]:
            return tail
    return 15


def choose_code(settings, folder, tail):
    """Bank code nearest the target at mid-supply from two codes eight apart, and the band step."""
    vtune = 0.5 * settings["vdd"]
    first = oscillator_run(settings, folder, PRESET_CODE, tail, vtune)[0]
    second_code = PRESET_CODE + 8
    second = oscillator_run(settings, folder, second_code, tail, vtune)[0]
    step = (second - first) / 8
    return fit.nearest_code(PRESET_CODE, first, second_code, second, TARGET), step


def band(settings, folder, code, tail):
    points = [share * settings["vdd"] for share in VTUNE_POINTS]
    frequencies = [oscillator_run(settings, folder, code, tail, vtune)[0] for vtune in points]
    for vtune, frequency in zip(points, frequencies):
        print(f"fit point code {code} tail {tail} vtune {vtune:.3f} V: {frequency / 1e9:.5f} GHz")
    return fit.Curve(points, frequencies)


def oscillator_fit(settings, folder):
    """Tail code, and the bank code and curve of the band that locks nearest mid-supply.

    The varactor curve is flat at one end of the window, so of the band found at
    mid-supply and its neighbour, the one whose lock point lies nearer the middle
    is taken, as the logic's check window moves the code by one.
    """
    tail = trim_tail(settings, folder, PRESET_CODE)
    code, step = choose_code(settings, folder, tail)
    lower = 1 if step < 0 else -1
    middle = 0.5 * settings["vdd"]
    curves = {code: band(settings, folder, code, tail)}
    try:
        too_high = curves[code].vtune_for(TARGET) < middle
    except fit.FitError:
        too_high = TARGET < curves[code].frequency.min()
    neighbour = code + (lower if too_high else -lower)
    if 0 <= neighbour <= 31:
        curves[neighbour] = band(settings, folder, neighbour, tail)

    distance = {}
    for candidate, curve in curves.items():
        try:
            distance[candidate] = abs(curve.vtune_for(TARGET) - middle)
        except fit.FitError:
            continue
    if not distance:
        raise fit.FitError(f"neither code {' nor '.join(map(str, curves))} reaches {TARGET / 1e9:.4f} GHz within the window")
    code = min(distance, key=distance.get)
    return code, tail, curves[code]


def varactor_deck(settings, code, tail, vtune):
    vdd = settings["vdd"]
    code_bits = " ".join(level(bit) for bit in bits(code, 5))
    tail_bits = " ".join(level(bit) for bit in bits(tail, 4))
    low, high = vtune - LOAD_STEP / 2, vtune + LOAD_STEP / 2
    return f"""varactor load on vtune at code {code}, tail {tail}, vtune {vtune:.3f} V
{header(settings)}.include cells/vco.spice
vsupply vdd 0 {vdd}
vtune vtune 0 pwl(0 {low:.5f} {LOAD_FLAT:.4g} {low:.5f} {LOAD_FLAT + LOAD_RAMP:.4g} {high:.5f})
iosc ibvco 0 50u
{vbn_diode()}xvco vdd 0 vtune {code_bits} {tail_bits} ibvco outp outn amp_hi vco
xbuf vdd 0 outp outn vbn bufp bufn vbuf
* mmd, post divider and counter inputs
cloadp bufp 0 55f
cloadn bufn 0 55f
.ic v(outp)={vdd + KICK} v(outn)={vdd - KICK}
.options method=trap
.control
save v(outp) v(outn) i(vtune)
tran 5p {LOAD_STOP:.4g} 0 5p
wrdata load.txt v(outp)-v(outn) i(vtune)
.endc
.end
"""


def varactor_load(settings, folder, code, tail, vtune):
    """Capacitance on vtune with the tank running at code and tail, over a 50 mV step centred on vtune."""
    spice.run(varactor_deck(settings, code, tail, vtune), folder / "load", "load")
    time, value = waves.read_wrdata(folder / "load" / "load.txt", ["tank", "current"])
    clock = waves.crossings(time, value["tank"], 0.0)
    load = loopmeasure.load_capacitance(time, value["current"], clock, 0.6 * LOAD_FLAT, LOAD_FLAT,
                                        LOAD_SETTLED, LOAD_STEP)
    if not load > 0:
        raise waves.WaveError(f"the varactors' load on vtune reads {load * 1e12:.3f} pF")
    return load


def divider_deck(settings, code, tail, vtune, release, stop):
    vdd = settings["vdd"]
    code_bits = " ".join(level(bit) for bit in bits(code, 5))
    tail_bits = " ".join(level(bit) for bit in bits(tail, 4))
    modulus_bits = {f"p{index}": level(bit) for index, bit in enumerate(bits(N_INT - 16, 4))}
    nets = {"vdd": "vdd", "vss": "0", "ckp": "bufp", "ckn": "bufn", "rst": "mmd_rst", "vbn": "vbn", "fb": "fb"}
    return f"""divider delay at code {code}, vtune {vtune:.3f} V
{header(settings)}.include cells/vco.spice
.include cells/mmd.spice
vsupply vdd 0 {vdd}
vtune vtune 0 {vtune:.4f}
iosc ibvco 0 50u
{vbn_diode()}xvco vdd 0 vtune {code_bits} {tail_bits} ibvco outp outn amp_hi vco
xbuf vdd 0 outp outn vbn bufp bufn vbuf
* post divider and counter inputs
cloadp bufp 0 35f
cloadn bufn 0 35f
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release + EDGE} 0)
xrst mmd_rst rst_source vdd 0 sg13g2_buf_2
{instance("xmmd", "mmd", nets | modulus_bits)}
cw_mmd_rst mmd_rst 0 3f  ; wire estimate
cw_fb fb 0 5f  ; wire estimate
* pfd and logic inputs
cfb fb 0 5f
.ic v(outp)={vdd + KICK} v(outn)={vdd - KICK}
.options method=trap
.control
save v(outp) v(outn) v(fb)
tran 5p {stop} 0 5p
wrdata divider.txt v(outp)-v(outn) v(fb)
.endc
.end
"""


def divider_fit(settings, folder, code, tail, vtune):
    """Delay of fb behind the oscillator edge, and the time from the end of reset to the first fb edge.

    The delay is the lag within one oscillator period plus one whole period.
    Whole periods of latency do not change the loop, and d_cosim must hold its
    output delay above the longest timestep: an output that falls inside a step
    that has already passed makes ngspice back up behind Icarus, which cannot
    follow ("time reversal").
    """
    release, stop = 3e-9, 3e-9 + 2.6 * N / TARGET
    spice.run(divider_deck(settings, code, tail, vtune, release, stop), folder / "divider", "divider")
    time, value = waves.read_wrdata(folder / "divider" / "divider.txt", ["tank", "fb"])
    clock = waves.crossings(time, value["tank"], 0.0)
    feedback = waves.crossings(time, value["fb"], settings["vdd"] / 2)
    feedback = feedback[feedback > release]
    if feedback.size < 2:
        raise waves.WaveError("the divider gave fewer than two fb edges after reset")
    counts = loopmeasure.edge_counts(clock, feedback)
    if np.any(counts != N_INT):
        raise waves.WaveError(f"the divider counted {counts} at modulus {N_INT}")
    period = np.median(np.diff(clock[clock > release]))
    return (fit.divider_lag(clock, feedback) + 1) * period, feedback[0] - release


def lock_fit(settings, folder):
    """Bank and tail codes, oscillator curve, lock level, Kvco, pump code and the divider's delay and
    latency at the corner."""
    code, tail, curve = oscillator_fit(settings, folder)
    vtune_lock = curve.vtune_for(TARGET)
    kvco = curve.gain(vtune_lock)
    pump = fit.pump_code(kvco, N)
    delay, latency = divider_fit(settings, folder, code, tail, vtune_lock)
    return code, tail, curve, vtune_lock, kvco, pump, delay, latency


def build_verilog(folder, output, sources):
    command = ["iverilog", "-g2012", "-o", str(folder / output)]
    command += [str(spice.ROOT / source) for source in sources]
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SpiceError(f"iverilog failed: {result.stderr.strip()}")


def logic_models(settings):
    vdd = settings["vdd"]
    return f"""atie_one one tie_one
atie_zero zero tie_zero
.model tie_one d_pullup
.model tie_zero d_pulldown
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p
"""


def ratio_bits(n_int=N_INT, n_frac=N_FRAC):
    int_bits = " ".join("one" if bit else "zero" for bit in reversed(bits(n_int, 5)))
    frac_bits = " ".join("one" if bit else "zero" for bit in reversed(bits(n_frac, 24)))
    return f"{int_bits} {frac_bits}"


def core(pump):
    """PFD, bias, pump and filter on transistors, with their wire estimates."""
    common = {"vdd": "vdd", "vss": "0", "en": "vdd", "ibcp": "ibcp", "ibvco": "ibvco", "vbn": "vbn",
              "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "hold": "0", "vctrl": "vctrl", "vtune": "vtune"}
    pump_bits = {f"icp{index}": level(bit) for index, bit in enumerate(bits(pump, 6))}
    hold_bits = {f"hl{index}": level(bit) for index, bit in enumerate(bits(HOLD_LEVEL, 4))}
    lines = [
        instance("xpfd", "pfd", common | {"ref": "ref", "fb": "fb", "win": "win", "rst": "pfd_rst"}),
        instance("xbias", "bias", common),
        instance("xcp", "cp", common | pump_bits | hold_bits),
        instance("xlpf", "lpf", common),
    ]
    wires = ["up 3", "upb 3", "dn 3", "dnb 3", "win 1", "ibcp 5", "ibvco 5", "vbn 10", "vctrl 10", "vtune 10"]
    lines += [f"cw_{net} {net} 0 {load}f  ; wire estimate" for net, load in (wire.split() for wire in wires)]
    return "\n".join(lines) + "\n"


def reference_source(vdd, first, period, cycles, step_cycles=0, phase_step=PHASE_STEP):
    """The reference's source line, a pulse train whose edges after the first cycles come phase_step late."""
    if not step_cycles:
        return f"vref ref_source 0 pulse(0 {vdd} {first} {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})"
    points = ["0 0"]
    for index in range(cycles + step_cycles):
        rise = first + index * period + (phase_step if index >= cycles else 0.0)
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    lines = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "vref ref_source 0 pwl(" + "\n+ ".join(lines) + ")"


def settling_deck(settings, folder, curve, pump, vtune_start, delay, cycles, load, step=SETTLE_STEP,
                  n_int=N_INT, n_frac=N_FRAC, step_cycles=0):
    vdd = settings["vdd"]
    period = (n_int + n_frac / 2**24) / TARGET
    ref_edge = 2e-9
    release = ref_edge + EDGE / 2 + PHASE_ERROR - delay - 0.5 / TARGET
    stop = ref_edge + (cycles + step_cycles) * period
    control = " ".join(f"{vtune:.5f}" for vtune in curve.vtune)
    half_rate = " ".join(f"{frequency / 2:.7e}" for frequency in curve.frequency)
    return f"""loop settling run, behavioural oscillator and divider
{header(settings)}vsupply vdd 0 {vdd}

* reference through a kit buffer
{reference_source(vdd, ref_edge, period, cycles, step_cycles)}
xref ref ref_source vdd 0 sg13g2_buf_2
cw_ref ref 0 5f  ; wire estimate

* pfd held clear until the first reference edge
vpfd_rst pfd_rst_source 0 pwl(0 {vdd} 1n {vdd} {1e-9 + EDGE} 0)
xpfd_rst pfd_rst pfd_rst_source vdd 0 sg13g2_buf_2

* pfd, bias, pump and filter
{core(pump)}
* the oscillator's reference diode loads ibvco, and its varactors vtune, in place of the behavioural oscillator
xmibvco ibvco ibvco vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
cvaractor vtune 0 {load:.4g}

* behavioural oscillator and divider, fitted at this corner
* the oscillator runs at half rate and the divider counts both of its edges,
* so the solver hits half as many events
aosc vtune osc oscillator
.model oscillator d_osc cntl_array=[{control}] freq_array=[{half_rate}] duty_cycle=0.5 rise_delay=1e-13 fall_delay=1e-13
vdiv_rst div_rst_source 0 pwl(0 {vdd} {release:.6g} {vdd} {release + 20e-12:.6g} 0)
vmash_rst mash_rst_source 0 pwl(0 0 0.5n 0 {0.5e-9 + 20e-12} {vdd})
abridge_in [div_rst_source mash_rst_source] [div_rst mash_rstn] to_logic
alogic [osc div_rst mash_rstn {ratio_bits(n_int, n_frac)}] [fbd pd3 pd2 pd1 pd0 refused] logic
.model logic d_cosim simulation="ivlng" sim_args=["{folder / 'settle.vvp'}"] delay={delay:.4g}
{logic_models(settings)}
abridge_fb [fbd] [fb_logic] to_analog
xfb fb fb_logic vdd 0 sg13g2_buf_2
cw_fb fb 0 5f  ; wire estimate

.ic v(vctrl)={vtune_start:.5f} v(vtune)={vtune_start:.5f}
.options method=trap
* the step limit must stay below the d_cosim output delay, at least one oscillator period
.control
save v(ref) v(fb) v(vtune) v(up) v(dn)
tran {step:.3g} {stop:.6g} 0 {step:.3g}
wrdata settle.txt v(ref) v(fb) v(vtune) v(up) v(dn)
.endc
.end
"""


def lock_us(reference, error):
    try:
        return loopmeasure.lock_time(reference, error, 100e-12) * 1e6
    except waves.WaveError:
        return None


def settling_run(settings, folder, curve, pump, delay, load):
    """Settling from a phase and vtune error, then the response to a reference phase step.

    The settling figures come from the cycles before the step, so the step
    leaves them as they were.
    """
    build_verilog(folder, "settle.vvp", ["rtl/mash111.sv", "rtl/cosim/mmd_behav.sv", "rtl/cosim/settle_cosim.sv"])
    vtune_start = curve.vtune_for(TARGET) - VTUNE_ERROR
    deck = settling_deck(settings, folder, curve, pump, vtune_start, delay, SETTLE_CYCLES, load,
                         step_cycles=STEP_CYCLES)
    spice.run(deck, folder, "settle")
    time, value = waves.read_wrdata(folder / "settle.txt", ["ref", "fb", "vtune", "up", "dn"])
    half = settings["vdd"] / 2
    reference = waves.crossings(time, value["ref"], half)
    feedback = waves.crossings(time, value["fb"], half)
    error = loopmeasure.phase_errors(reference, feedback, PERIOD)
    step_time = 2e-9 + SETTLE_CYCLES * PERIOD
    before = int(np.count_nonzero(reference < step_time))
    if before != SETTLE_CYCLES or reference.size != SETTLE_CYCLES + STEP_CYCLES:
        raise waves.WaveError(f"{before} reference edges before the step and {reference.size - before} after it, "
                              f"{SETTLE_CYCLES} and {STEP_CYCLES} expected")
    settling = time <= step_time
    return {
        "vtune_start_v": vtune_start,
        "phase_start_ps": error[0] * 1e12,
        "settled_ps": loopmeasure.settled_ps(error[:before]),
        "lock_us": lock_us(reference[:before], error[:before]),
        "vtune_end_v": float(np.mean(value["vtune"][settling & (time > step_time - 64 * PERIOD)])),
        "vtune_ripple_mv": loopmeasure.ripple_mv(time[settling], value["vtune"][settling], reference[:before]),
        "error": error,
        "reference": reference,
        "feedback": feedback,
        "before": before,
    }


def model_comparison(settings, folder, code, curve, pump, delay, settled, load):
    """The model's share of the step in rms difference from the settling run's step response.

    The model is built from the filter and pump fitted at the corner and the
    band's measured curve, and its modulator is placed where the settling
    run's stands at the step.
    """
    from tanfrac import model

    before = settled["before"]
    edge = int(np.argmin(np.abs(settled["feedback"] - settled["reference"][before - 1])))
    moduli = loopmeasure.fb_moduli(settled["feedback"], edge, TARGET, 64, STEP_CYCLES)

    # filter with the measured varactor load, where the model bench's own fit takes a typed-in one
    model.simulate(settings, folder / "lpf", "lpf", {"cload": load})
    data = np.loadtxt(folder / "lpf" / "lpf.txt", ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 20:
        raise model.ModelError(f"lpf.txt has shape {data.shape}")
    filter, filter_error = model.fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
    vtune = curve.vtune_for(TARGET)
    fitted_pump = model.pump_fit(settings, folder, vtune / settings["vdd"])[0]
    band = model.Band(curve, code, settings["vdd"])
    modelled = model.aligned_step(band, filter, fitted_pump, code, pump, delay, vtune, moduli, MODEL_SETTLE,
                                  STEP_CYCLES, PHASE_STEP)
    measured = settled["error"][before - 64:]
    for index, (one, other) in enumerate(zip(measured, modelled)):
        print(f"step cycle {index - 64:3d}: settling run {one * 1e12:8.1f} ps, model {other * 1e12:8.1f} ps")
    return {
        "model_filter_fit_pct": 100 * filter_error,
        "model_error_pct": loopmeasure.model_error_pct(measured, modelled, 64, PHASE_STEP),
    }


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])

    # oscillator and divider at the corner
    start = cpu_seconds()
    code, tail, curve, vtune_lock, kvco, pump, delay, latency = lock_fit(settings, folder / "fit")
    load = varactor_load(settings, folder / "fit", code, tail, vtune_lock)
    report("divider_delay_ps", delay * 1e12)
    report("divider_latency_ns", latency * 1e9)
    report("fit_residual_mhz", curve.residual / 1e6)
    report("kvco_mhz_per_v", kvco / 1e6)
    report("vtune_lock_v", vtune_lock)
    report("varactor_load_pf", load * 1e12)
    report("bank_code", code)
    report("tail_code", tail)
    report("pump_code", pump)
    report("cpu_fit_s", cpu_seconds() - start)

    # settling run
    start = cpu_seconds()
    settled = settling_run(settings, folder / "settle", curve, pump, delay, load)
    for name in ("vtune_start_v", "phase_start_ps", "settled_ps", "lock_us", "vtune_end_v", "vtune_ripple_mv"):
        if settled[name] is None:
            print(f"{name} not reached")
        else:
            report(name, settled[name])
    report("cpu_settle_s", cpu_seconds() - start)

    # model against the settling run's phase step
    start = cpu_seconds()
    compared = model_comparison(settings, folder / "model", code, curve, pump, delay, settled, load)
    for name, value in compared.items():
        report(name, value)
    report("cpu_model_s", cpu_seconds() - start)


if __name__ == "__main__":
    from tanfrac.model import ModelError

    try:
        main()
    except (spice.SpiceError, waves.WaveError, fit.FitError, ModelError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
