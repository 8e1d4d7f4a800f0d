# tanfrac

tanfrac is a fractional-N LC PLL IP on IHP SG13G2 at 1.2 V for the clock and strobe timing of a
DRAM interface PHY. A 156.25 MHz reference locks an NMOS cross-coupled LC oscillator near
4.0 GHz through a multi-modulus divider driven by a MASH 1-1-1 modulator, and a post divider of
2, 3, 5 or 6 gives 2.0, 1.333, 0.8 or 0.667 GHz. The divide ratio spans 24.96 to 26.24, so each
set-point carries its own trim within ±2.5 %.

A set-point change can move the oscillator by 5 %, across bands. tanfrac relocks by computed
acquisition: with Vctrl held at mid-supply, a transistor counter and a delay-line TDC measure
the oscillator over eight reference cycles at a preset bank code and at a second code, and the
logic computes the bank code from the measured band step. The principle of an integer counter
and a fractional counter measuring the clock follows *Design of LC PLL for DDR5 Clock Buffer
Application* (Sung-Joon Lee, Seoul National University, 2022), section 3.3.

```
 ref ─► PFD ─up/dn─► CP + buffer ─► LPF ─vtune─► VCO (coil, bank, varactors, tail DAC) ─► VBUF ─┬─► POSTDIV ─► CML2CMOS ─► ck_out, ck_out_b
         ▲  └ win         ▲ hold, hl, icp                                amp_hi              ├─► MMD 16..31 ── fb ──┐
         │                │                 vc_hi, vc_lo ◄─ VWIN ◄─ vctrl                     └─► COUNTER (/2) ─dck─► TDC
         │                │                                                                         │ q        │ t
         │             LOGIC: MASH 1-1-1, acquisition (counter and TDC to code) ◄────────────────────┴──────────┘
         └────────────────────────────── fb ◄──── MMD ◄── p[3:0], rst ◄── MASH ◄── fb
```

## Results

Figures from the schematic (kit transistors, junction areas from the kit's pre-layout models,
estimated wire loads). No block is drawn yet, so no figure comes from an extracted layout, and
the loop model is not built yet, so no figure comes from the model.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| osc_low, lowest band reaches (GHz) | ≤ 3.9 | 3.638 | 3.439 | 3.813 | schematic, osc bench, CI |
| osc_high, highest band reaches (GHz) | ≥ 4.1 | 4.377 | 4.190 | 4.529 | schematic, osc bench, CI |
| osc_overlap, worst band overlap (MHz) | ≥ 0 | 17.9 | 14.4 | 18.5 | schematic, osc bench, CI |
| static_phase, worst of 20 mismatch seeds (ps) | < 50 | 25.5 | 30.1 | 30.8 | schematic, pump bench, CI |
| spur (dBc) | < −40 | −101.8 | −99.9 | −105.0 | schematic, spur bench, CI |
| power (mW) | < 90 | 22.0 | | | schematic, power bench, CI |
| tdc_consistency, misreads | 0 | 0 | no value | 0 | schematic, tdc bench, CI |
| tdc_kept (%) | ≥ 50 | 68.8 | no value | 78.1 | schematic, tdc bench, CI |
| acq_covers | 1 | 1 (code 9, lock level 0.345 VDD, three windows) | not met: the logic was not done after six windows (one discard at code 16, one at code 8) | 1 (code 16, lock level 0.282 VDD, five windows) | schematic, acq bench, CI |
| lock_typical and lock_corners, settled_ps (ps) | < 100 | 17.7 | 26.2 | 34.7 | schematic with a fitted behavioural oscillator and dividers, loop bench settling run, CI |
| lock_count, count errors | 0 | 0 | 0 | 0 | schematic, loop bench ten-cycle transistor run, CI |
| lock_sign, sign errors | 0 | 0 | 2, see pending | 0 | schematic, loop bench ten-cycle transistor run, CI |

CI is the `signoff run` of `.ci/run` on a clean clone of the current design on 2026-12-20.
"No value" means the bench stopped: at ss the sampling clock slows the line's edges beyond
the bench's pairing bound, and a tap next to an edge in transit resolves late (see
`signoff/pending`). The acq figure at tt is the
lock level of the chosen band at 4.1 GHz (tt and ff), interpolated between its frequencies at 0.25, 0.5
and 0.75 VDD.

Rows not met or not built stand in `signoff/pending`, which CI prints.

![Bands at tt](doc/plots/tuning_tt.png)

Bands at tt from the osc bench (schematic, `signoff sim`, tail code 8): each bar spans Vtune
0.2 to 0.8 VDD. Drawn by `tools/plots.py tuning`.

![Settling run at tt](doc/plots/lock_tt.png)

The loop bench's settling run at tt (transistor PFD, pump, filter and bias; fitted behavioural
oscillator and dividers; `signoff sim`), drawn by `tools/plots.py lock`. The phase error
settles from 1.1 ns within about 0.4 µs, and the MASH's quantization swings it by about
±200 ps from cycle to cycle. Vtune carries a ripple of about 20 mV peak to peak with a period
near 75 ns after settling, which is not analysed yet.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Icarus Verilog,
Yosys, the IHP SG13G2 kit in `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make signoff` | Makes the Python environment in `.venv` and runs `signoff run signoff/tanfrac.toml`, every bench at tt, ss and ff |
| `make test` | Makes the Python environment and runs the tests: measurement code, the Icarus logic benches and the reset test |

The sign-off command `signoff` is a tool the project needs; it is installed on the machine and
is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
`signoff sim signoff/tanfrac.toml BENCH --corner tt` runs one bench at one corner.

Two long runs are make targets outside CI, and their results are recorded below:
`make settle-transistors` (the whole loop on transistors from the preset state) and
`make cold-start` (the cold start on transistors).

The Python packages are numpy, scipy, matplotlib and pytest, installed from PyPI by the
Makefile.

## Design

### Frequency plan

| Set-point | Output | Post divider | Oscillator | N | MMD moduli under MASH 1-1-1 |
|---|---|---|---|---|---|
| 0 | 2.0 GHz | 2 | 3.9 to 4.1 GHz | 24.96 to 26.24 | 21 to 30 |
| 1 | 1.333 GHz | 3 | 3.9 to 4.1 GHz | 24.96 to 26.24 | 21 to 30 |
| 2 | 0.8 GHz | 5 | 3.9 to 4.1 GHz | 24.96 to 26.24 | 21 to 30 |
| 3 | 0.667 GHz | 6 | 3.9 to 4.1 GHz | 24.96 to 26.24 | 21 to 30 |

### Blocks

Each block is one SPICE subcircuit in `cells/`, with the kit's sg13_lv transistors, rppd,
rhigh and cap_cmim. The coil is the exception, because the kit has no inductor model for
ngspice: it is a pi model of L, R and C.

| Block | File | Ports | Design |
|---|---|---|---|
| Bias | `bias.spice` | vdd vss en ibcp ibvco vbn | Constant-gm core on rppd with a start-up circuit. ibcp sinks 10 µA, ibvco 50 µA, and vbn biases the CML stages. The pump reference is a voltage over rppd, so Icp·R1 tracks the filter |
| PFD | `pfd.spice` | vdd vss ref fb up upb dn dnb win rst | Kit sg13g2_dfrbpq_1 flops reset through an a21oi, about 0.42 ns of UP/DN overlap. win flags fb within about ±1 ns of ref. rst holds both flops clear |
| Charge pump | `cp.spice` | vdd vss up upb dn dnb icp0..icp5 hl0..hl3 hold ibcp en vctrl | 5 µA units steered into a dummy node held at Vctrl by a unity-gain buffer; a replica amplifier matches UP to DN at Vctrl. In hold a rail-to-rail buffer drives Vctrl to a 16-level ladder, 0.3 to 0.7 VDD |
| Vctrl window | `vwin.spice` | vdd vss vctrl vc_hi vc_lo | Two-stage comparators at 0.2 and 0.8 VDD with about 30 mV of hysteresis |
| Loop filter | `lpf.spice` | vctrl vtune hold vss vdd | rppd and cap_cmim: R1 13 kΩ, C1 60 pF, C2 1.5 pF, R3 8 kΩ, C3 1.0 pF. A transmission gate shorts R1 in hold |
| Coil | `coil.spice` | ta tb ct | Pi model, 1.2 nH as two coupled halves, Q 10.8 at 4 GHz at tt; series loss scaled by coil_rs and TopMetal2's temperature coefficient |
| Bank | `vco_bank.spice` | ta tb vtune b0..b4 vdd vss | Five binary cap_cmim bits with NMOS switches, off nodes held at 2/3 VDD through rhigh; sg13_lv_nmos varactors (rfmode=1) AC-coupled through cap_cmim |
| Oscillator | `vco.spice` | vdd vss vtune b0..b4 t0..t3 ibvco outp outn amp_hi | NMOS cross-coupled pair 96u/0.26u on the coil and bank, 4-bit tail DAC of 0.5 mA steps, peak comparator near 0.35 V single-ended |
| Oscillator buffer | `vbuf.spice` | vdd vss inp inn vbn outp outn | CML, 4.8 mA tail, drives the MMD, the post divider and the counter |
| CML 2/3 cell | `div23_cml.spice` | vdd vss ckp ckn p mi vbn op on mo | First MMD cell at the oscillator rate, AC-coupled clock pairs over resistive tails |
| TSPC 2/3 cell | `div23_tspc.spice` | vdd vss ck p mi rst o mo | Later MMD cells |
| MMD | `mmd.spice` | vdd vss ckp ckn p0..p3 rst vbn fb | Modulus 16 + p. One CML cell, a CML-to-CMOS stage, three TSPC cells and a retiming flop held by rst; fb first rises 30 input cycles after the first internal clock edge that samples rst low |
| Post divider | `postdiv.spice` | vdd vss ckp ckn s0 s1 en vbn outp outn | ÷2, ÷3 and ÷5 with a falling-edge copy, ÷6 as ÷3 then ÷2. Generated by `tools/gen_postdiv.py` |
| CML to CMOS | `cml2cmos.spice` | vdd vss inp inn out outb | In the MMD and at the output, where it drives 200 fF a pin |
| Counter | `counter.spice` | vdd vss ckp ckn en smp q0..q7 dck vbn | CML ÷2 (dck), 8-bit synchronous TSPC count, captured on dck through retiming flops |
| TDC | `tdc.spice` | vdd vss dck en smp t0..t39 | 40-tap inverter line carrying dck. Each tap is sampled by a sense amplifier with a clocked tail and held in a set-reset latch; the clock is smp through two long-channel stages that put the TDC's wrap on the counter's decision |
| Sample delay | `smpdly.spice` | vdd vss smp late0 late1 smpd | The sample edge 0, about 1/4 or about 1/2 of a divided period late |

### Acquisition

With Vctrl held by the pump's buffer at a ladder level (R1 shorted), the counter and the TDC
are sampled at two reference edges eight cycles (51.2 ns) apart. The count is taken in the
divided clock's own domain through two retiming flops, and the TDC word times the first
divided edge after the sample, so the window spans
(q_end − q_start mod 256) + (frac_start − frac_end)/256 divided periods against a target of
4·N. A window with either end within GUARD taps of the TDC's wrap is discarded, and two clean
windows at another sample position (0, about a quarter or about a half of a divided period
late) are averaged. The second code lies eight codes from the first toward the target, or
eight the other way where that leaves 0 to 31. The band step gives the computed code, and a
check window at that code corrects it by the residual over the local step. cal_fail is
raised when the code leaves 0 to 31.

### Logic

| Module | File | Function |
|---|---|---|
| mash111 | `rtl/mash111.sv` | MASH 1-1-1, 24-bit fraction, clocked by fb; p = 16 + modulus offset, registered; refuses n_int outside 19 to 27 with a fraction (16 to 31 without) |
| acq | `rtl/acq.sv` | Windows, discard and averaging, second code, computed code and check window, cal_fail |
| tdc_decode | `rtl/tdc_decode.sv` | TDC word to the fraction of a divided period and the period in taps, with the guard |

The register file, the start-up and set-point sequencer, swing trim, search mode, pump
calibration and lock detection are not built yet.

## Verification

| Bench | Kind | Content | Rows | CPU a corner at tt, CI |
|---|---|---|---|---|
| osc | deck `benches/osc.sp` | Swing trim at code 16, then every code at Vctrl 0.2 and 0.8 VDD; stress voltages and the worst device printed | osc_low, osc_high, osc_overlap | 467 s |
| pump | deck `benches/pump.sp` | PFD, pump, buffer and filter with Vctrl held; net charge at two offsets gives the static phase; eps at 0.2, 0.5 and 0.8 VDD | static_phase (20 mismatch seeds) | 77 s a seed |
| spur | deck `benches/spur.sp` | Vtune ripple at the charge-cancelling offset, and the top band's Kvco in the same deck | spur | 172 s |
| hold | deck `benches/hold.sp` | Every ladder level, and settling of Vctrl and C1 from both window edges | hold_level, hold_settle | 75 s |
| vwin | deck `benches/vwin.sp` | Vctrl ramps through both thresholds | vwin_high, vwin_low | 7 s |
| mmd | deck `benches/mmd.sp` | Every modulus at 3.9 and 4.1 GHz, reset latency and the timing window of p | mmd_count, mmd_p_window | 829 s |
| postdiv | deck `benches/postdiv.sp` | Every ratio at 4.0 GHz through the output buffer into 200 fF | postdiv_output, postdiv_duty | 193 s |
| power | deck `benches/power.sp` | Every analog block running at 3.95 GHz with the ÷2 output | power | 342 s |
| tdc | command `tanfrac/tdc.py` | Counter and TDC from a clean 4.0 GHz source, 32 sample positions over a divided period, decoded by `rtl/tdc_decode.sv` in Icarus; skew, aperture and the guard they need | tdc_consistency, tdc_kept | 1401 s |
| acq | command `tanfrac/acq.py` | Each window its own transistor run, the logic between runs through `tb/acq_replay.sv`, then the chosen band at Vtune 0.25, 0.5 and 0.75 VDD and its lock level, which must lie within 0.25 to 0.75 VDD | acq_covers | 2029 s (three windows of about 600 s, 92 s of operating point); 3615 s at ss (six windows) |
| loop | command `tanfrac/loop.py` | Oscillator and divider fit, settling run, ten-cycle transistor run | lock_typical, lock_corners, lock_count, lock_sign | 4191 s (fit 207, settling 1710, transistor 2062) |

The CPU figures were taken in CI, with eight runs at once, which costs about twice the CPU of
a run on an idle machine. The whole run held about 590 minutes of CPU and took 83 minutes on 8
cores, so it cannot end within CI's 120 minutes on fewer than five cores (ci-time in
`signoff/pending`).

The loop bench has two runs, because the whole loop on transistors at 50 steps a cycle costs
hours a corner. The settling run keeps the PFD, pump, buffer, filter and bias on transistors
and the MASH in SystemVerilog through d_cosim, with the oscillator and dividers behavioural
(an XSPICE d_osc whose curve is fitted to the oscillator's own transistor runs at the corner,
and a divider in Verilog with the MMD's fitted delay). It starts from the preset code and
voltage with a 1 ns phase error and runs 480 reference cycles. The second run holds every
block on transistors, the idle counter and TDC included, for ten reference cycles started in
lock, and checks each divider cycle's count against the MASH's modulus and each pump
correction's sign against the measured phase offset.

Random jitter, phase noise, bandwidth, peaking and relock time need the loop model, which is
not built yet.

The design review of the plan is in `doc/design_review.rst`, and the faults met while
building the design, with their causes and fixes, in `doc/failures.rst`.

## Long runs

Both ran once at tt on the schematic, outside CI, on 2026-12-20, with one ngspice thread each,
before the TDC's samplers became sense amplifiers, so their counter and TDC are the earlier
pulsed latches.

| Target | What ran | Result | CPU |
|---|---|---|---|
| `make settle-transistors` | The whole loop on transistors (idle counter and TDC included) for 40 reference cycles from the preset code and Vtune with a 932 ps phase error | Not locked within the run. The phase error fell to 51 ps at the last edge, but the largest 16-cycle mean over the 41 cycles is 732 ps and the last one about 259 ps, still falling by about 16 ps a cycle. Vtune ended at 0.850 V against a lock point of 0.758 V | 3625 s |
| `make cold-start` | Power-up on transistors for 30 reference cycles: bias, oscillator start, swing trim by a bench stand-in for the sequencer, and the first acquisition window with the counter and TDC, decoded by the logic | The bias settled 99 ns after the supply ramp and the oscillator started at 24 ns. The trim stepped the tail from 15 to 7 (swing 0.37 V). Window 0 at code 16 was kept and read 3.9453 GHz against 3.9411 GHz from the tank's zero crossings (+4.2 MHz). Vtune had not reached the hold level: it was 0.02 V during the window and 0.36 V at the end, against 0.62 V. The logic's next request was code 8 | 1762 s |

The transistor settling run would need about 75 cycles (about 110 minutes of CPU) to show lock,
and the cold start stops before release, because the Kvco windows, pump calibration and release
are not built yet. A first cold-start attempt failed because Icarus through d_cosim garbles an
input port wider than 32 bits; the fix is in `doc/failures.rst`.
