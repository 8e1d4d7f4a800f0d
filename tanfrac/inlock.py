import sys
from pathlib import Path

import numpy as np

from tanfrac import fit, loop, loopmeasure, spice, waves

CYCLES = 10
FIRST_EDGE = 10e-9
OFFSET = 50e-12


def transistor_deck(settings, folder, code, tail, pump, vtune_start, latency,
                    cycles=CYCLES, offset=OFFSET, title="ten reference cycles from lock"):
    vdd = settings["vdd"]
    ref_edge = FIRST_EDGE
    release = ref_edge + loop.EDGE / 2 + offset - latency
    stop = ref_edge + cycles * loop.PERIOD + 1.5e-9
    code_bits = " ".join(loop.level(bit) for bit in loop.bits(code, 5))
    tail_bits = " ".join(loop.level(bit) for bit in loop.bits(tail, 4))
    clock = {"vdd": "vdd", "vss": "0", "ckp": "bufp", "ckn": "bufn", "vbn": "vbn"}
    idle = {"en": "0", "smp": "0"}
    return f"""loop transistor run, {title}
{loop.header(settings)}.include cells/vco.spice
.include cells/mmd.spice
vsupply vdd 0 {vdd}

* reference through a kit buffer
vref ref_source 0 pulse(0 {vdd} {ref_edge} {loop.EDGE} {loop.EDGE} {loop.PERIOD / 2 - loop.EDGE} {loop.PERIOD})
xref ref ref_source vdd 0 sg13g2_buf_2
cw_ref ref 0 5f  ; wire estimate

* pfd held clear until shortly before the first reference edge
vpfd_rst pfd_rst_source 0 pwl(0 {vdd} {ref_edge - 2e-9} {vdd} {ref_edge - 2e-9 + loop.EDGE} 0)
xpfd_rst pfd_rst pfd_rst_source vdd 0 sg13g2_buf_2

* pfd, bias, pump and filter
{loop.core(pump)}
* oscillator and buffer
xvco vdd 0 vtune {code_bits} {tail_bits} ibvco outp outn amp_hi vco
xamp amp amp_hi vdd 0 sg13g2_buf_2
xbuf vdd 0 outp outn vbn bufp bufn vbuf
cw_outp outp 0 10f  ; wire estimate
cw_outn outn 0 10f  ; wire estimate
cw_bufp bufp 0 20f  ; wire estimate
cw_bufn bufn 0 20f  ; wire estimate
cw_amp_hi amp_hi 0 3f  ; wire estimate

* divider, restarted so that its first fb edge lands just after a reference edge
vmmd_rst mmd_rst_source 0 pwl(0 {vdd} {release:.6g} {vdd} {release + loop.EDGE:.6g} 0)
xmmd_rst mmd_rst mmd_rst_source vdd 0 sg13g2_buf_2
{loop.instance("xmmd", "mmd", clock | {"p0": "p0", "p1": "p1", "p2": "p2", "p3": "p3", "rst": "mmd_rst", "fb": "fb"})}
cw_mmd_rst mmd_rst 0 3f  ; wire estimate
cw_fb fb 0 10f  ; wire estimate

* post divider at 2 with its output buffer
{loop.instance("xpost", "postdiv", clock | {"s0": "0", "s1": "0", "en": "vdd", "outp": "postp", "outn": "postn"})}
{loop.instance("xout", "cml2cmos", {"vdd": "vdd", "vss": "0", "inp": "postp", "inn": "postn", "out": "ck_out", "outb": "ck_outb"})}
cw_postp postp 0 5f  ; wire estimate
cw_postn postn 0 5f  ; wire estimate
cout ck_out 0 200f
coutb ck_outb 0 200f

* idle counter and tdc
{loop.instance("xcount", "counter", clock | idle | {"dck": "dck"}, spare=["q[0-9]+"])}
{loop.instance("xtdc", "tdc", {"vdd": "vdd", "vss": "0", "dck": "dck"} | idle, spare=["t[0-9]+"])}
cw_dck dck 0 10f  ; wire estimate

* modulator: fb through a kit buffer into the logic, p back through kit buffers
xfb fb_buffered fb vdd 0 sg13g2_buf_2
vmash_rst mash_rst_source 0 pwl(0 0 {ref_edge - 4e-9} 0 {ref_edge - 4e-9 + loop.EDGE} {vdd})
abridge_in [fb_buffered mash_rst_source] [fbd mash_rstn] to_logic
amash [fbd mash_rstn {loop.ratio_bits()}] [pd3 pd2 pd1 pd0 refused] mash
* the logic's clock-to-output delay, longer than the 5 ps step as d_cosim needs
.model mash d_cosim simulation="ivlng" sim_args=["{folder / 'mash.vvp'}"] delay=5e-11
{loop.logic_models(settings)}
abridge_p [pd0 pd1 pd2 pd3] [pl0 pl1 pl2 pl3] to_analog
xp0 p0 pl0 vdd 0 sg13g2_buf_2
xp1 p1 pl1 vdd 0 sg13g2_buf_2
xp2 p2 pl2 vdd 0 sg13g2_buf_2
xp3 p3 pl3 vdd 0 sg13g2_buf_2
cw_p0 p0 0 5f  ; wire estimate
cw_p1 p1 0 5f  ; wire estimate
cw_p2 p2 0 5f  ; wire estimate
cw_p3 p3 0 5f  ; wire estimate

.ic v(vctrl)={vtune_start:.5f} v(vtune)={vtune_start:.5f} v(outp)={vdd + loop.KICK} v(outn)={vdd - loop.KICK}
.options method=trap
* klu speeds up this large deck, and stays out of .noise decks, which it breaks
.options klu
.control
* the xspice bridges would lower trtol to 1 for the whole deck, so the default
* of the fit's runs is kept and the 5 ps limit sets the step on the oscillator
set xtrtol=7
save v(outp) v(outn) v(ref) v(fb) v(up) v(dn) v(p0) v(p1) v(p2) v(p3) v(vtune) v(dck)
tran 5p {stop:.6g} 0 5p
wrdata transistor.txt v(outp)-v(outn) v(ref) v(fb) v(up) v(dn) v(p0) v(p1) v(p2) v(p3) v(vtune) v(dck)
.endc
.end
"""


def check_idle(dck, vdd):
    """Fail when dck leaves the low level, because the counter and tdc are meant to be idle through the run."""
    dck = np.asarray(dck, dtype=float)
    if dck.size == 0 or not np.all(np.isfinite(dck)):
        raise waves.WaveError("no finite dck record")
    highest = float(np.max(dck))
    if highest > vdd / 2:
        raise waves.WaveError(f"dck reached {highest:.3f} V with the counter idle, so the tdc is not idle")


def transistor_run(settings, folder, code, tail, pump, vtune_start, latency):
    loop.build_verilog(folder, "mash.vvp", ["rtl/mash111.sv", "rtl/cosim/mash_cosim.sv"])
    deck = transistor_deck(settings, folder, code, tail, pump, vtune_start, latency)
    spice.run(deck, folder, "transistor")
    names = ["tank", "ref", "fb", "up", "dn", "p0", "p1", "p2", "p3", "vtune", "dck"]
    time, value = waves.read_wrdata(folder / "transistor.txt", names)
    half = settings["vdd"] / 2
    check_idle(value["dck"], settings["vdd"])
    reference = waves.crossings(time, value["ref"], half)
    feedback = waves.crossings(time, value["fb"], half)
    clock = waves.crossings(time, value["tank"], 0.0)
    feedback = feedback[feedback > FIRST_EDGE - loop.PERIOD / 2]
    if reference.size < CYCLES + 1 or feedback.size < CYCLES + 1:
        raise waves.WaveError(f"{reference.size} reference and {feedback.size} fb edges, "
                              f"{CYCLES + 1} of each needed")
    reference = reference[-(CYCLES + 1):]
    feedback = feedback[-(CYCLES + 1):]
    offsets = loopmeasure.phase_errors(reference, feedback, loop.PERIOD)

    # the mmd loads p for a cycle during the cycle before, so each cycle's
    # modulus is read from the p inputs 1 ns before the fb edge that starts it
    loaded = feedback[:-1] - 1e-9
    moduli = 16 + sum((np.interp(loaded, time, value[f"p{index}"]) > half).astype(int) << index for index in range(4))
    counts = loopmeasure.edge_counts(clock, feedback)
    for index, (count, modulus) in enumerate(zip(counts, moduli)):
        print(f"divider cycle {index}: {count} oscillator cycles, modulus {modulus}")

    net = loopmeasure.net_widths(reference, loopmeasure.pulses(time, value["up"], half),
                                 loopmeasure.pulses(time, value["dn"], half), loop.PERIOD)
    for index, (offset, correction) in enumerate(zip(offsets, net)):
        print(f"reference cycle {index}: fb - ref {offset * 1e12:.1f} ps, up - dn {correction * 1e12:.1f} ps")
    return {
        "count_errors": loopmeasure.count_errors(counts, moduli),
        "sign_errors": loopmeasure.sign_errors(offsets, net),
        "transistor_frequency_ghz": (counts.sum() / (feedback[-1] - feedback[0])) / 1e9,
    }


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])

    # oscillator and divider at the corner
    start = loop.cpu_seconds()
    code, tail, _, vtune_lock, kvco, pump, _, latency = loop.lock_fit(settings, folder / "fit")
    loop.report("divider_latency_ns", latency * 1e9)
    loop.report("kvco_mhz_per_v", kvco / 1e6)
    loop.report("vtune_lock_v", vtune_lock)
    loop.report("bank_code", code)
    loop.report("tail_code", tail)
    loop.report("pump_code", pump)
    loop.report("cpu_fit_s", loop.cpu_seconds() - start)

    # every block on transistors from lock
    start = loop.cpu_seconds()
    checked = transistor_run(settings, folder / "transistor", code, tail, pump, vtune_lock, latency)
    for name in ("count_errors", "sign_errors", "transistor_frequency_ghz"):
        loop.report(name, checked[name])
    loop.report("cpu_transistor_s", loop.cpu_seconds() - start)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, fit.FitError) as failure:
        print(f"inlock bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
