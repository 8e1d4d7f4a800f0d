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

Figures come from the schematic (kit transistors, junction areas from the kit's pre-layout
models, estimated wire loads), from the drawn bank extracted from its layout, or from the loop
model fitted to schematic block runs at the corner, as each row says. The IP's benches
simulate the bank's schematic, whose wire loads are the extraction's; only the drawn bank's own
configuration runs the extracted bank. "CI" is `.ci/run` on a clean clone of commit c717d33 on
2026-12-23, on the 8-core machine that runs CI, with an empty HOME. It took 96 minutes, with
`make test` (472 passed, 3 listed misses, and the whole-logic synthesis, a listed miss, ending
within its limit) running beside the sign-off. The IP's configuration ended SIGNOFF OPEN, every
item that failed being on the pending list. In that run the drawn bank's configuration ran at low
priority and its osc runs reached their time-out, so its figures come from its own `signoff run`
on commit 663bb08, which ended SIGNOFF PASS. "Own" marks the project's own rows.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| osc_low, lowest band reaches (GHz) | ≤ 3.9 | 3.649; extracted 3.654 | 3.466; extracted 3.472 | 3.803; extracted 3.805 | schematic, osc bench reading settled bands, CI; extracted, the drawn bank's osc bench (bank_osc_low), its signoff run on 663bb08 |
| osc_high, highest band reaches (GHz) | ≥ 4.1 | 4.351; extracted 4.348 | 4.196; extracted 4.195 | 4.474; extracted 4.469 | as osc_low (bank_osc_high for the extracted bank) |
| osc_overlap, worst band overlap (MHz) | ≥ 0 | 27.1 | 24.9 | 29.4 | schematic, osc bench, CI |
| bank_overlap, worst band overlap with the extracted bank (MHz) | ≥ 0 | 30.0 | 27.5 | 32.1 | extracted bank, the drawn bank's osc bench, its signoff run on 663bb08 |
| osc_kvco_spread (own), Kvco from its code's mean (%) | ≤ 20 | 5.7 | 10.5 | 9.9 | schematic, osc bench, CI |
| osc_tail_code (own), trim ends at | ≤ 12 | 6 | 10 | 4 | schematic, osc bench, CI |
| static_phase, worst of 20 mismatch samples (ps) | < 50 | 53.2, not met | 49.8 | 48.4 | schematic, pump bench at loop conditions, CI |
| pump_gain_match (own), UP against DN (%) | ±1.5 | −5.10, not met | −4.48, not met | −5.35, not met | schematic, pump bench's settled charge curves without mismatch, CI |
| spur (dBc) | < −40 | −102.1 | −98.7 | −104.8 | schematic, spur bench, CI |
| power (mW) | < 90 | 22.6 | | | schematic, power bench, CI |
| tdc_consistency, misreads | 0 | 0 | 0 | 0 | schematic, tdc bench on the logic's timing (clean source), CI |
| tdc_kept (%) | ≥ 50 | 68.75 | 50.0 | 81.25 | schematic, tdc bench, CI |
| clock_counter_cold and _hot (own), counter intervals wrong at 4.1 GHz | 0 | | 5 of 5 at 1.14 V, −40 °C, not met | 0 at 125 °C, 1.26 and 1.14 V | schematic, clock bench from the bias block and the oscillator buffer, CI |
| clock_mmd_cold and _hot (own), MMD cycles wrong at 4.1 GHz | 0 | | 9 of 15 at 1.14 V, −40 °C, not met | 16 of 16 at 125 °C, 1.26 and 1.14 V (fb never rises), not met | schematic, clock_mmd bench, as clock_counter |
| clock_postdiv_cold and _hot (own), post divider ratios wrong at 4.1 GHz | 0 | | 4 of 4 at 1.14 V, −40 °C, not met | 2 of 4 at 125 °C, 1.26 and 1.14 V, not met | schematic, clock bench, as clock_counter |
| acq_covers | 1 | 1 (code 9, lock level 0.503 VDD) | 1 (code 2, 0.514 VDD) | 1 (code 15, 0.419 VDD) | schematic, acq bench, CI |
| lock_typical and lock_corners, settled_ps (ps) | < 100 | 20.9 | 42.5 | 23.8 | schematic with a fitted behavioural oscillator and dividers, loop bench settling run, CI |
| lock_count, count errors | 0 | 0 | 0 | 0 | schematic, inlock bench (ten cycles on transistors), CI |
| lock_sign, sign errors | 0 | 0 | 0 | 0 | schematic, inlock bench, CI |
| loop_ripple (own), Vtune after lock (mV) | ≤ 12 | 4.0 | 2.9 | 5.6 | as lock_typical |
| model_agreement, model against the settling run's 1 ns step (%) | ≤ 20 | 6.8 | 10.8 | 9.6 | model and schematic, loop bench, CI |
| jitter, random, 10 kHz to 50 MHz at 2.0 GHz (ps) | < 1.5 | 0.26 | 0.36 | 0.21 | model estimate, model bench, CI |
| jitter_total, with the modulator's quantization and folding at the worst fraction (ps) | < 1.5 | 1.42 | 1.25 | 1.503, not met | model estimate, model bench, CI |
| bandwidth_low (MHz) | ≥ 1 | 1.65 | 1.86 | 1.52 | model with the varactors' measured load, CI |
| bandwidth_high (MHz) | ≤ 2 | 1.70 | 1.96 | 1.60 | model, CI |
| peaking (dB) | < 2 | 1.50 | 1.47 | 1.77 | model, CI |
| kvco_table (own), worst entry with 256-cycle windows (%) | ≤ 5 | 3.45 | 4.13 | 3.75 | model, CI |
| bandwidth_drift_low and _high (own), lock level 0.3 to 0.7 VDD (MHz) | 1 to 2 | 1.29 to 2.22 | 1.57 to 2.29 | 1.12 to 2.27 | model, CI; the high end is not met |
| relock_computed, 3.9 to 4.1 GHz and back to 10 ppm, worse direction (µs) | < 5 | 4.21 | 4.68 | 3.65 | model with the logic top in Icarus, model bench, CI, on the bank's schematic; with the extracted bank at ss 4.79 (development run of `signoff sim` on 6d6e628) |
| relock_search (µs) | < 7 | 5.03 | 5.00 | 4.02 | as relock_computed; with the extracted bank at ss 4.94 |
| code_agreement (stretch), computed against searched code | ≤ 1 | 0 | 0 | 0 | as relock_computed |
| logic_bench, failed checks | 0 | 0 of 156 | | | Icarus around the model with a typed-in tank, logic bench, CI |
| logic_reset, unknown outputs after reset | 0 | 0 | | | Icarus, logic bench, CI |

Every row that is not met stands in `signoff/pending` with its reason, and so do the flow rows,
which are not built yet. The tdc bench samples on the logic's timing, so its far edges pair and
its counter threshold holds at every corner. A relock is judged on its transient against the same plant
locked under an independent modulator, so the modulator's own pattern does not count as
unsettled. The pump's folding of the modulator at the worst set-point fraction sets
jitter_total, which misses at ff by 3 fs. The relock rows hold with the drawn bank too: the
model bench on the extracted bank relocks at ss in 4.79 µs computed and 4.94 µs searched.

The modulator is pipelined three fb cycles deep, with synchronised resets and set-point pins,
and the logic's repeat choices are spread over cycles. The logic of commit 45bfcea gave
relock_computed 4.14, 4.81 and 3.41 µs and relock_search 3.49, 4.32 and 3.49 µs at tt, ss and ff
(development runs of signoff sim), so the relocks now settle later, mostly the searched ones,
because three moduli of the old ratio follow each restart and every window moves by a few
reference cycles against the plant. With acq's code step taken over four codes or more and the
repeats of sixteen cycles near a half-integer advance, the CI gives 4.21, 4.68 and 3.65 µs
computed and 5.03, 5.00 and 4.02 µs searched. The logic bench passes all 156 checks since acq
takes its code step over four codes or more and a window's repeat passes over the failed
window's own start (logic bench, CI; Design failures, Half-integer relock keeps the code farther from mid-supply, and Search
window repeats its failed placement).

![Tuning curves at tt](doc/plots/tuning_tt.png)

Tuning curves of the 32 bands at tt from the osc bench (schematic, CI of commit a9b08f9, tail
code 6), drawn by `tools/plots.py tuning`.

![Settling run at tt](doc/plots/lock_tt.png)

The loop bench's settling run at tt (transistor PFD, pump, filter and bias; fitted behavioural
oscillator and dividers; the varactors' measured load of 0.91 pF on Vtune; CI of commit
a9b08f9), drawn by `tools/plots.py lock`. The loop locks from a 1 ns phase error in about
0.76 µs with 3.5 mV of Vtune ripple; the pattern on fb − ref is the modulator's. At 2.25 µs the
reference steps 1 ns late for the comparison with the model.

![Jitter by source](doc/plots/jitter.png)

Jitter by source at the 2.0 GHz output, 10 kHz to 50 MHz, at tt, ss and ff (model estimates,
CI of commit a9b08f9), drawn by `tools/plots.py jitter`. The device-noise shares come from
.noise at the oscillator's bias points through its impulse sensitivity and from .noise of the
pump, filter, reference path, post divider and output buffer. The hatched bars are the
modulator's quantization and the pump's folding of it at the worst fraction, from noiseless
edge runs, which are not random jitter.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

Phase noise by source at the 2.0 GHz output at tt (model estimate, CI of commit a9b08f9),
drawn by `tools/plots.py phasenoise` from the model bench's table.

![Drawn bank](doc/plots/vco_bank_layout.png)

The switched bank and its varactors as drawn in KLayout from the kit's cells by
`make layout`, 188 by 69 µm, pictured by `make layout-plot`. The five bits stand on the
left, each switch on the tank's axis between its inverter and its bias resistors, with its
capacitors hung from the ta bus above and the tb bus below. The varactor pairs follow on
their ladder, and the fixed capacitor stands on the right. The kit's DRC deck finds no
violation, LVS matches the schematic less its wire-load estimates, and Magic's extraction
gives 27.3 fF from ta and 31.9 fF from tb to vss and 3.7 fF from ta to tb, the difference
between the buses being the fixed capacitor's bottom plate, with 469 fF of wiring over the
whole bank (the drawn bank's `signoff run` on 663bb08). The fixed capacitor is 21.0 µm a side,
trimmed from 22 µm after the first extraction, and the schematic's wire loads are the
extraction's per-net capacitances, so the IP's osc bench on the schematic lies within −0.27 to
+0.20 % of the extracted bank over every code and Vtune level at tt, ss and ff. That
configuration, `signoff/tanfrac_bank.toml`, checks DRC, LVS and the extraction, runs the osc
deck with the extracted bank for bank_overlap, bank_osc_low and bank_osc_high, and plants a
switch drawn too narrow, which LVS must refuse. The IP's own benches simulate that schematic, not the extracted bank (Design failures, Drawn bank in the loop).

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Icarus Verilog,
Yosys, the IHP SG13G2 kit in `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make signoff` | Makes the Python environment in `.venv`, draws the bank, and runs `signoff run` on `signoff/tanfrac.toml` (every bench at tt, ss and ff) and on `signoff/tanfrac_bank.toml` (the drawn bank) |
| `make test` | Makes the Python environment and runs the tests: measurement code, the Icarus logic benches and the reset test |

The sign-off command `signoff` is a tool the project needs; it is installed on the machine and
is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
`signoff sim signoff/tanfrac.toml BENCH --corner tt` runs one bench at one corner.
`make layout` draws the bank into `build/layout/vco_bank.gds` with KLayout's Python module
from `$PYTHON_EXE`, and writes the bank's schematic less its wire-load estimates for LVS;
`signoff/tanfrac_bank.toml` needs both before `signoff run`, and `make signoff` and `.ci/run`
draw them first.

Four long runs are make targets outside CI, and their results are recorded below:
`make settle-transistors` (the whole loop on transistors from the preset state),
`make cold-start` (the cold start on transistors), `make crossings` (each block's shortest
bench at the crossings of the specification's ranges) and `make bank-crossings` (the drawn
bank's osc bench, extracted, at every crossing of supply and temperature).

The Python packages are numpy, scipy, matplotlib, pytest and cocotb, installed from PyPI by
the Makefile.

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
| PFD | `pfd.spice` | vdd vss ref fb up upb dn dnb win rst | Kit sg13g2_dfrbpq_1 flops reset through an a21oi_2, about 0.34 ns of UP/DN overlap at tt. Each flop's clock is an or2 of its input and its own output, so both flops reset with the clock high even when fb's pulse ends during the reset. win flags fb within about ±1.1 ns of ref. rst holds both flops clear |
| Charge pump | `cp.spice` | vdd vss up upb dn dnb icp0..icp5 hl0..hl3 hold ibcp en vctrl | 5 µA units steered into a dummy node held at Vctrl by a unity-gain buffer; a replica amplifier matches UP to DN at Vctrl, with Miller compensation (10 pF and 10 kΩ) from its output to the replica node, so its loop crosses over near 0.2 to 0.6 MHz with at least 55° of margin. In hold a rail-to-rail buffer drives Vctrl to a 16-level ladder, 0.3 to 0.7 VDD. For about 20 ns after en rises, ibcp is pulled down through 3 kΩ so the mirrors and the hold buffer start at once |
| Vctrl window | `vwin.spice` | vdd vss vctrl vc_hi vc_lo | Two-stage comparators at 0.2 and 0.8 VDD with about 30 mV of hysteresis |
| Loop filter | `lpf.spice` | vctrl vtune hold vss vdd | rppd and cap_cmim: R1 13 kΩ, C1 60 pF, C2 1.5 pF, R3 8 kΩ, C3 1.0 pF. A transmission gate shorts R1 in hold |
| Coil | `coil.spice` | ta tb ct | Pi model, 1.2 nH as two coupled halves, Q 10.8 at 4 GHz at tt; series loss scaled by coil_rs and TopMetal2's temperature coefficient |
| Bank | `vco_bank.spice` | ta tb vtune b0..b4 vdd vss | Five binary cap_cmim bits with NMOS switches, off nodes held at 2/3 VDD through rhigh. Five pairs of sg13_lv_nmos varactors (rfmode=1), AC-coupled through cap_cmim, with their gates on an rhigh ladder at about 0.49, 0.63, 0.76 and 0.90 of VDD and at VDD, so their capacitance steps lie about 0.16 V apart and Kvco stays within about ±14 % of each code's mean over 0.3 to 0.7 VDD |
| Oscillator | `vco.spice` | vdd vss vtune b0..b4 t0..t3 ibvco outp outn amp_hi | NMOS cross-coupled pair 96u/0.26u on the coil and bank, 4-bit tail DAC of 0.75 mA steps whose mirror gate is filtered by 360 kΩ and 2 pF (near 90 kHz, settled 8.5 µs after the bias starts), peak comparator near 0.35 V single-ended |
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

With Vctrl held by the pump's buffer at a ladder level (R1 shorted), the swing trim steps the
tail up from code 3 to the first code that sets amp_hi. The counter and the TDC are then
sampled at two reference edges eight cycles (51.2 ns) apart. The count is taken in the
divided clock's own domain through two retiming flops, and the TDC word times the first
divided edge after the sample, so the window spans
(q_end − q_start mod 256) + (frac_start − frac_end)/256 divided periods against a target of
4·N. A window with either end within GUARD taps of the TDC's wrap is discarded (one tap
after reset). That guard is short at fast and hot: at ff, 1.26 V, 125 °C with bcs passives a
sweep of the sample edge keeps a window end whose word lies about 1.3 taps from the wrap and
whose count is one divided period high, which reads the band about 1 % (two codes) wrong. A
guard of two taps keeps no misread there. The repeat is placed, in taps, at the sample position (0, 2.3 or 4.6 taps late) whose predicted
phase lies clearest of the wrap, with the period from the decoder in quarters of a tap. Where
the discarded window advanced within a third of a period of a half, the ends clear the wrap
only over an arc of about two taps, so the repeat runs sixteen cycles and its count is halved.
The second code lies eight codes from the first toward the
target, or eight the other way where that leaves 0 to 31. The band step gives the computed
code c. One pilot sample at c, with the frequency predicted from the code step, sets the start
edge and sample delay of a sixteen-cycle check window at c, so that its ends clear the wrap,
and the check measures the band. Of c and its neighbour on
the target's side, the code whose predicted lock level, mid + (ft − f(c))/Kvco with Kvco from
the table, lies nearer mid-supply is kept, and the sequencer takes that code and its offset
from the target without a window of its own. A kept code two or more codes from the check,
which would rest on the bank's straight line, gets one check window of its own first. cal_fail is raised when the code leaves 0 to 31 or
the kept code's lock level lies more than a quarter of VDD from the hold level.

At power-up the logic fills a Kvco table with every code's gain at the ladder levels near
0.35, 0.5 and 0.65 VDD, from windows of 64 · 2^k reference cycles (k from the GUARD register, 2 after reset, so 256 cycles),
whose repeats are doubled on the same rule.
The pump code is PUMP_TABLE[c] · (N / 25.6) · Kvco_nominal(c) / Kvco(c, level) at the
predicted lock level. The loop is released at that level: div_rst falls on a reference edge,
the divider's first edge comes about 32 oscillator cycles later, the cycle after it takes the
modulus 2N − 32 so that the second edge falls on the second reference edge, and the PFD leaves
reset a reference cycle and a half after div_rst, between the two. In search mode the same windows compare the
band with the target one bit at a time from the MSB, and one more window on the neighbour
across the target keeps the code whose lock level lies nearer mid-supply. After release, vc_hi
or vc_lo for 16 reference cycles starts a new measurement, and two retries precede cal_fail.

### Logic

| Module | File | Function |
|---|---|---|
| tanfrac_logic | `rtl/tanfrac_logic.sv` | Top: registers, sequencer, acquisition, search, lock and the MASH |
| logic_registers | `rtl/logic_registers.sv` | SP0 to SP3, CTRL, KDCO_NOM, GUARD, INDEX, PUMP_TABLE, KVCO (read-only), STATUS, and the last window and TDC word; refuses n_int outside 19 to 27 with a fraction (16 to 31 without) |
| logic_sequencer | `rtl/logic_sequencer.sv` | Power-up Kvco table, hold, swing trim, acquisition or search, check of the neighbour, pump code, release with div_rst and the PFD reset, rail timer and retries, cal_fail with hold kept |
| logic_window | `rtl/logic_window.sv` | Kvco windows of 2^k eight-cycle segments, with repeats placed by prediction; reads the word through acq's decoder |
| logic_search | `rtl/logic_search.sv` | Binary band search from the MSB |
| logic_lock | `rtl/logic_lock.sv` | Synchronisers, lock and loss of lock from win, the rail timer |
| logic_divide | `rtl/logic_divide.sv` | Rounded signed divider, one bit a cycle, with overflow; shared by the sequencer and acq |
| mash111 | `rtl/mash111.sv` | MASH 1-1-1, 24-bit fraction, pipelined on fb with the ratio selected on ref_clk; p = 16 + modulus offset, registered |
| acq | `rtl/acq.sv` | Windows with discards and predicted repeats, second code, computed code, pilot sample and check window, the kept code, cal_fail |
| tdc_decode | `rtl/tdc_decode.sv` | TDC word to the fraction of a divided period and the period in taps, with the guard |

| Register | Address | Fields |
|---|---|---|
| SP0 to SP3 | 0 to 3 | n_frac[23:0], n_int[28:24], postdiv[30:29], the post divider's {s1, s0} (0 ÷2, 1 ÷3, 2 ÷5, 3 ÷6), reset to the frequency plan's ratio |
| CTRL | 4 | enable[0], search[1], preset code[6:2], force_code[7], code[12:8], force_pump[13], pump[19:14] |
| KDCO_NOM | 5 | nominal band step in counter units [15:0] |
| GUARD | 6 | TDC guard in taps [5:0], Kvco window length 64 · 2^k cycles [9:8] |
| INDEX | 7 | code[4:0] and level[6:5] for the tables |
| PUMP_TABLE | 8 | pump code[5:0] and Kvco_nominal[27:16] at INDEX |
| KVCO | 9 | measured Kvco at INDEX [11:0], table filled [31], read-only |
| STATUS | 10 | lock, cal_fail, refused write, busy, code, tail, pump code, hold level, set-point, retries |
| WINDOW, TDC word | 11 to 13 | last count, fraction, period and keep flag; raw TDC word |

The logic runs on two clocks. ref_clk clocks everything but the modulator's stages, which run
on fb. rst_n is asserted at once and released through a two-flop synchroniser in each domain.
fb runs only after the first release, so the modulator leaves reset on that release's second
fb edge, and the registers accept a write from the third reference edge after rst_n rises.
The set-point pins pass a two-flop synchroniser in the sequencer, as amp_hi does there and
win, vc_hi and vc_lo do in the lock detector. The two bits may cross on different edges, so a
pin change can show a torn set-point for one cycle, which is open (pending, item logic). The modulator's ratio and integer flag, the restart
modulus and div_rst cross from ref_clk to fb without a synchroniser, because they change only
in hold, while div_rst stops fb.

The modulator is pipelined. Each accumulator adds the registered output of the stage before,
in two 12-bit halves with the high half a cycle behind the low one, so one 12-bit add lies
between fb edges. The first two carries are delayed to meet the third in the cancellation
network, which keeps the (1 − z⁻¹)³ shaping. n_int and the integer flag travel with the data,
so p is the unpipelined modulator's p three fb cycles later, across ratio changes too. p leaves
the modulator's flop and passes only the restart multiplexer.

fb stops in hold, so after a divider restart the pipeline still holds three moduli of the
ratio before the hold, and they follow the restart cycle. From 24.96 to 26.24 they add about
3.8 oscillator cycles of phase to the restart's own error.

`flow/constraint.sdc` holds the logic's constraints for OpenSTA and the stock flow.

| Constraint | Value |
|---|---|
| ref clock on ref_clk | 6.4 ns |
| fb clock on fb | 21 oscillator cycles at 3.9 GHz, 5.385 ns, the shortest locked fb period |
| Derate | 0.95 early, 1.05 late |
| ref to fb | false path, since every word that crosses changes only while fb is stopped |
| setpoint, win, vc_hi, vc_lo, amp_hi, rst_n | false path into their synchronisers |
| cnt_q, tdc_t | input delay 3.8 ns on ref, read on the third reference edge after the sample (multicycle 3, hold 2) |
| cfg_addr, cfg_wdata, cfg_we, cfg_rdata | 0 ns on ref |
| p | output delay T_fb − 1.4 ns on fb, from the MMD's window for p in the mmd bench |

`make test` maps the logic to the kit's standard cells at the slow corner (yosys with
read_slang, Kogge-Stone adders as in the stock flow, the slow_1p08V_125C Liberty) and times the
netlist with OpenSTA against these constraints, without wire loads, and prints the figures
after its summary (`tests/test_synthesis.py`, or `python -m tanfrac.synthesis` alone). yosys
and ABC each get 240 s of CPU. The modulator alone is timed against the constraints that name
its ports. The same test checks that the constraints name every input of the top, and that
OpenSTA reading them times a two-flop stand-in with p due 1.4 ns after fb and the count read
over three reference cycles. The aim is under 15 k cells and no negative slack.

Mapped to the kit's slow Liberty (yosys with read_slang keeping the hierarchy, then synth, dfflibmap
and abc on sg13g2_stdcell_slow_1p08V_125C, a development run on commit cef4b2e), the logic holds
36 986 cells with 3347 flip-flops, against the 156 k of the calibrated loop's review, before
the repeat choices were spread over cycles. Each module's own cells, without the modules it
holds, are in the table below. Its longest path between flip-flops is 340 cells, from acq's anchor
through the refined advance's two divisions, so the logic is neither under the 15 k
cells nor near the 25 cells of depth aimed at (pending, item logic-size).

| Module | Cells | Flip-flops |
|---|---|---|
| acq | 14 770 | 492 |
| logic_registers | 7323 | 1908 |
| logic_sequencer | 5987 | 459 |
| logic_window | 4725 | 125 |
| tdc_decode | 1688 | 0 |
| logic_divide, the sequencer's and acq's | 968 and 589 | 105 and 65 |
| mash111 | 652 | 142 |

The test's whole-logic synthesis does not end within its 240 s of CPU, so make test lists it
as a miss and prints no figure for it. Run alone with no limit on commit 9d5f3a0, the same
flattened synthesis took 552 s of CPU and gave 38 758 cells, and OpenSTA on that netlist
against `flow/constraint.sdc` at the slow corner with the 5 % derate gave these worst slacks
(pre-layout, no wire loads):

| Paths | Setup slack | Hold slack |
|---|---|---|
| ref_clk | −80.7 ns | +0.109 ns |
| fb | +0.736 ns | +0.277 ns |
| asynchronous (reset release) | −94.2 ns | +3.026 ns |

The ref_clk paths run through the same 340 cells that the depth above counts, so the logic
misses its period by more than ten times until its arithmetic is spread over cycles. The
logic has not been through the OpenROAD flow yet.

## Verification

| Bench | Kind | Content | Rows | CPU a corner in CI (tt, ss, ff) |
|---|---|---|---|---|
| loop | command `tanfrac/loop.py` | Oscillator and divider fit, the varactors' load on Vtune with the tank running at the lock level, settling run of 352 reference cycles with the Vtune ripple after lock, then 48 cycles with the reference 1 ns late, and the model driven with the settling run's moduli through the same step | lock_typical, lock_corners, loop_ripple, model_agreement | 1687, 1573, 1661 s (fit 204, 210, 184; settling 1241, 1157, 1271; model 243, 206, 206) |
| inlock | command `tanfrac/inlock.py` | Its own oscillator and divider fit, then ten reference cycles with every block on transistors (KLU), started at the fit's lock level with ngspice's trtol of 7 kept beside the XSPICE bridges, each divider cycle's count checked against the modulus and each pump correction's sign against the phase | lock_count, lock_sign | 1396, 1326, 1415 s (fit 192, 192, 171; transistor run 1204, 1134, 1244) |
| acq | command `tanfrac/acq.py` | Swing trim, each window its own transistor run (KLU) with the logic between runs through `tb/acq_replay.sv`, the pilot sample before the check window, the Kvco table entries that the logic asks for from band runs at 0.35, 0.5 and 0.65 VDD, then the chosen band at Vtune 0.25, 0.5 and 0.75 VDD and its lock level, which must lie within 0.25 to 0.75 VDD | acq_covers | 4056, 3752, 4174 s |
| model | command `tanfrac/model.py` | Block decks at the corner (`benches/model_*.sp`: filter, pump charge against phase and .noise, TDC line, oscillator bands and tail trim, the varactors' load on Vtune, the oscillator's impulse sensitivity from 20 charge kicks and .noise at 8 bias points, the post divider and output buffer's noise, the hold ladder and settling, the window comparators and the sample delays), the fit, the linear loop on every band, the modulator's quantization and folding over 51 set-point fractions, and the relock runs of the logic top in Icarus through cocotb around the fitted loop | jitter, jitter_total, bandwidth_low, bandwidth_high, peaking, kvco_table, bandwidth_drift_low, bandwidth_drift_high, relock_computed, relock_search, code_agreement | 698, 677, 830 s |
| tdc | command `tanfrac/tdc.py` | Counter and TDC from a clean 4.0 GHz source (KLU, first sample at 8 ns), 16 sample positions 5.53 ns apart that with the late codes cover a divided period in 31.25 ps steps, smp high for 1.75 ns, the word read 2.5 ns after the taps' clock and the count just before the next sample, decoded by `rtl/tdc_decode.sv` in Icarus; the tap from line edges that met no sample, the skew within the retiming flop's aperture, and the guard they need | tdc_consistency, tdc_kept | 759, 749, 818 s |
| osc | deck `benches/osc.sp` | Swing trim stepping up from tail code 3 with the stress at each step, then every code at Vctrl 0.2, 0.4, 0.6 and 0.8 VDD, each point its own run from its operating point, read over rises 6 to 11 once the swing has settled (rerun when it moves more than 0.25 %); Kvco at 0.3, 0.5 and 0.7 VDD from central differences and its worst spread | osc_low, osc_high, osc_overlap, osc_kvco_spread, osc_tail_code | about 357, 413, 369 s |
| pump | deck `benches/pump.sp` | PFD, pump, buffer and filter with Vctrl held, ref through a kit buffer and fb launched by a copy of the divider's retiming flop, each level's operating point by alter; static phase from settled cycles at 0.3, 0.5 and 0.7 VDD for the smallest table code (20) and at 0.5 VDD for the largest (43) in every run; in the nominal run alone, the charge a cycle against phase in 25 ps steps over ±0.5 ns at each level and code, printed in fC against ps, and the UP/DN gain mismatch from it | static_phase (20 mismatch samples), pump_gain_match | nominal run about 930, 839, 995 s; samples about 41 to 64 s each |
| spur | deck `benches/spur.sp` | Vtune ripple at the charge-cancelling offset, and the top band's Kvco in the same deck | spur | about 162, 162, 199 s |
| hold | deck `benches/hold.sp` | Every ladder level, and settling of Vctrl and C1 from both window edges | hold_level, hold_settle | about 82, 74, 84 s |
| vwin | deck `benches/vwin.sp` | Vctrl ramps through both thresholds | vwin_high, vwin_low | about 7 s |
| mmd | deck `benches/mmd.sp` | Every modulus at 3.9 and 4.1 GHz, reset latency and the timing window of p | mmd_count, mmd_p_window | about 573, 547, 585 s |
| postdiv | deck `benches/postdiv.sp` | Every ratio at 4.0 GHz through the output buffer into 200 fF | postdiv_output, postdiv_duty | about 200, 177, 173 s |
| clock | deck `benches/clock.sp` | The bias block and the oscillator buffer, driven by a tank-like 4.1 GHz sine at VDD with 0.4 V a side, clock the counter (sampled six times 12.8 ns apart) and the post divider at 2, 3, 5 and 6 through the output buffer into 200 fF, with the logic pins through kit buffers; run at ss with −40 °C and at ff with 125 °C at 1.26 and 1.14 V | clock_counter_cold, clock_counter_hot, clock_postdiv_cold, clock_postdiv_hot | about 345 s cold, 380 and 396 s hot at 1.26 and 1.14 V |
| clock_mmd | deck `benches/clock_mmd.sp` | The same drive into the MMD through every modulus in the mmd bench's sequence, fb into an or2 and 8 fF; at the same conditions | clock_mmd_cold, clock_mmd_hot | about 164 s cold, 160 and 167 s hot |
| power | deck `benches/power.sp` | Every analog block running at 3.95 GHz with the ÷2 output | power | about 403 s at tt |
| logic | command `tanfrac/logic.py` | Reset test of the logic's top in Icarus, then the self-checking bench: the logic top in Icarus through cocotb around the model's plant with a typed-in tank (4.30 to 3.70 GHz, about 87 MHz/V, 54 ps taps); register read-back and refusals, power-up with the Kvco table checked within 5 %, computed relocks to 3.9, 4.0 and 4.1 GHz and at integer and half-integer ratios, targets three quarters of a step past band 16 both ways, a set-point pin change, cal_fail beyond both ends, loss of lock after a phase step, a rail retry, two retries then cal_fail on a leaking filter in both modes, search relocks ending with the neighbour's window, a forced code | logic_reset, logic_bench, logic_checks (own) | 112 s, once |

Figures given as "about" are the wall time of each deck's run in the CI above (from its files'
times), with up to eight runs at once on 8 cores; the others are the CPU time that the bench
prints. Both come from the machine that runs CI. The pump bench runs 21 times a corner, once
without mismatch and once for each of 20 samples. The whole run took 96 minutes against the 60
planned, and its longest jobs were the acq bench's three corners (3752 to 4174 s, over their
2200 s share). The acq bench at ff started only when the first of the other long jobs had ended,
about 23 minutes in, so it ended last. Nine jobs, which start all three corners at once,
made the next run longer (104 minutes), so the sign-off keeps its own job count. Each corner needed six windows, among them a
sixteen-cycle repeat after a discard near a half-integer advance at every corner; the eight-cycle
windows took 440 to 510 s and the sixteen-cycle ones 790 to 930 s. The machine ran slower than
for the CI of commit 4d3d8db, whose loop settling runs took 637 to 702 s against 1157 to 1271 s
here.

`make test` also runs the logic testbench `tb/logic_tb.sv` against a scripted stand-in for the
analog side (`tests/cases/analog_standin.sv`) on lines of 64 taps of 9 ps and 40 taps of 56 and
70 ps: power-up with the Kvco table, relocks in both directions in both modes, the search's
neighbour targets, a same-frequency relock, cal_fail with hold kept beyond both ends of the
bank, a rail retry and two retries before cal_fail. The 70 ps line is a listed miss: the
computed acquisition runs out of discards on its 4.1 GHz relock. The logic bench's run in
`tests/test_logic_bench.py` lists no miss and fails on any. It also runs yosys with
read_slang on every module, a synthesis of the top, the mapping to kit cells and its timing
described under Logic, and a cocotb test of the top's registers and enable. The modulator's
bench `tb/mash_tb.sv` reads the noise shaping's slope through a third-order comb at 8 and 80
cycles (60.1, 60.0 and 60.0 dB a decade at 24.96, 25.6 and 26.24 on commit 7256b72), every
modulus at those ratios and across a ratio change with fb running, and the refusals of illegal
words.

The closed loop is judged by two benches, because the whole loop on transistors at 50 steps
a cycle costs hours a corner. The loop bench's settling run keeps the PFD, pump, buffer,
filter and bias on transistors and the MASH in SystemVerilog through d_cosim, with the
oscillator and dividers behavioural (an XSPICE d_osc whose curve is fitted to the oscillator's
own transistor runs at the corner, and a divider in Verilog with the MMD's fitted delay) and
the varactors' load on Vtune measured at the lock level by a short oscillator deck that steps
Vtune 50 mV across it. It starts from the preset code and voltage with a 1 ns phase error and
runs 352 reference cycles, and it prints the Vtune ripple over the last 64. The inlock bench
fits the oscillator and divider itself, since benches share no results, and holds every block
on transistors, the idle counter and TDC included, for ten reference cycles started at the
fitted lock level. It checks each divider cycle's count against the MASH's modulus and each
pump correction's sign against the measured phase offset. The two benches run side by side.
An earlier rerun of the tt settling run at a 10 ps step limit gave the same phase errors
within 2.4 ps and the same ripple, with the varactors' load then typed in as 0.2 pF; it has
not been repeated with the measured load.

The model bench gives random jitter as an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the oscillator's share comes from .noise at eight bias
points of its cycle through the impulse sensitivity measured with 20 charge kicks in one
transient, and the pump, filter, reference, post divider and output buffer shares from .noise
of those blocks. The pump's share is taken over its on-time with the modulator's mean swing
added to the reset overlap. rj_ps holds device noise alone. The modulator's quantization
(through a linear pump) and the folding by the pump's measured charge against phase come
from noiseless edge runs over 51 set-point fractions (32 even fractions with 1/3, 2/3,
2^-k and 1 − 2^-k for k from 6 to 13, and the lock ratio's 0.6), each from the modulator's
reset, and are printed apart at the worst fraction. jitter_total_ps is the root sum of
squares of the three. The filter in the model carries the varactors' load measured by .ac
with the tank running at the lock code, at five levels, so each band's loop takes the load at
its own lock level. The plant's hold ladder, hold settling, window comparator levels and
sample delays come from the model's own decks at the corner.

The relock times come from the logic top in Icarus, driven through cocotb around the
edge-by-edge loop fitted at the corner. The plant's fb edges clock the logic, and the plant
divides by the logic's p. After the power-up Kvco table, the set-point is written through the
register file from 3.9 to 4.1 GHz and back, in computed and in search mode. A relock ends at
the end of the first 32-cycle window after which every window's mean frequency, less that of
the same plant locked at the target under an independent MASH 1-1-1 of the register's ratio,
stays within 10 ppm to the end of a record of 2400 reference cycles, and from which the
absolute 256-cycle mean frequency stays within 10 ppm. The difference takes the modulator's
own pattern out, and the 256-cycle gate catches a ratio that both runs would share. A relock
that never ends is counted as the record's length (15.36 µs). A rail retry releases again,
and the comparison starts at the last release. The relock prints the release time after the
write, the retries, and the worst absolute 32-cycle and 256-cycle errors after the relock.

The loop bench compares the model with its settling run: the run goes on for 48 cycles with
the reference 1 ns late, the model is driven by the same moduli read from the run, and
model_error_pct is the rms difference of the two phase responses as a share of the step.

Three planted faults are patches in `tests/faults/`, each applied by the sign-off to a copy of
the project, whose first lines say that it is a deliberate test bug:

| Fault | Patch to | Caught by |
|---|---|---|
| lpf_hold_switch_swapped | `cells/lpf.spice`, the gates of the switch across R1 swapped | hold bench, row hold_settle |
| rail_retry_count | `rtl/logic_sequencer.sv`, cal_fail after one rail retry instead of two | logic bench, row logic_bench |
| lpf_r1_short_length | `cells/lpf.spice`, R1 drawn at 25.8 µm instead of 52.8 µm | the model's filter fit and band loops in `tests/test_model.py` (bandwidth_low 0.90 MHz, peaking 3.30 dB on a stand-in tank), run alone because the whole model bench would cost about 17 minutes of CPU a corner on the copy |

The design review of the plan and of the first loop is in `doc/design_review.rst`, and the
faults met while building the design, with their causes and fixes, in `doc/failures.rst`.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the crossings of the
specification's ranges: slow and cold (ss, 1.14 V, −40 °C), fast and hot at low supply (ff,
1.14 V, 125 °C), and passives against transistors (ss with bcs passives, ff with wcs), through
the configuration `crossings/tanfrac.toml`, which adds these four corners to the sign-off's.
The results, on the schematic, are in `crossings/results.md`. The window comparators hold at
every crossing, and the oscillator covers 3.9 to 4.1 GHz at each with overlapping bands. Four
blocks miss there and are not mended yet: the hold buffer settles in 78.6 ns at slow and cold
against 60 ns, the post divider stops with ss transistors and bcs passives, the MMD miscounts
at fast and hot, and Kvco spreads 36.6 % at slow and cold and 22.5 % at fast and hot against
20 %. pump_gain_match misses at three crossings as at the corners. The tdc bench has not been
run there.

`make bank-crossings` runs the drawn bank's osc bench on the extracted bank at ss, tt and ff
with 1.14 and 1.26 V and −40 and 125 °C, through `crossings/tanfrac_bank.toml` (about 11
minutes of CPU a run). Eleven of the twelve crossings meet bank_osc_low, bank_osc_high and
bank_overlap, with the lowest top band at 4.192 GHz (ss, 1.26 V, 125 °C) and the highest
bottom band at 3.812 GHz (ff, 1.14 V, −40 °C). At tt, 1.26 V, 125 °C ngspice stops on the
extracted RF varactors at Vtune 0.252 V, so that crossing is not measured (`crossings/results.md`,
runs on commit 663bb08).

The clock and clock_mmd benches run in CI at slow and cold and at fast and hot, and in `make
crossings` at each crossing's own temperature and supply. At slow and cold the counter, the
MMD and the post divider stop, and at fast and hot the MMD's first cell does not toggle and
the post divider misses two ratios, because the bias block's current falls to 0.63 of its
typical value at ss, 1.14 V, −40 °C and rises to about 1.6 times at ff, 125 °C. This is not
mended (Design failures, Clock chain at slow and cold and at fast and hot).

## Long runs

Both ran once at tt on the schematic, outside CI, on 2026-12-20, with one ngspice thread each,
before the TDC's samplers became sense amplifiers and before the varactor bank, the tail, the
PFD and the pump last changed, so they show an earlier design and have not been run again.

| Target | What ran | Result | CPU |
|---|---|---|---|
| `make settle-transistors` | The whole loop on transistors (idle counter and TDC included) for 40 reference cycles from the preset code and Vtune with a 932 ps phase error | Not locked within the run. The phase error fell to 51 ps at the last edge, but the largest 16-cycle mean over the 41 cycles is 732 ps and the last one about 259 ps, still falling by about 16 ps a cycle. Vtune ended at 0.850 V against a lock point of 0.758 V | 3625 s |
| `make cold-start` | Power-up on transistors for 30 reference cycles: bias, oscillator start, swing trim by a bench stand-in for the sequencer, and the first acquisition window with the counter and TDC, decoded by the logic | The bias settled 99 ns after the supply ramp and the oscillator started at 24 ns. The trim stepped the tail from 15 to 7 (swing 0.37 V). Window 0 at code 16 was kept and read 3.9453 GHz against 3.9411 GHz from the tank's zero crossings (+4.2 MHz). Vtune had not reached the hold level: it was 0.02 V during the window and 0.36 V at the end, against 0.62 V. The logic's next request was code 8 | 1762 s |

The transistor settling run would need about 75 cycles (about 110 minutes of CPU) to show lock,
and the cold start stops before release, because the Kvco windows, pump calibration and release
are not built yet. A first cold-start attempt failed because Icarus through d_cosim garbles an
input port wider than 32 bits; the fix is in `doc/failures.rst`.
