# Crossings

The specification asks, before the corners count as closed, for each block's shortest bench to
run once at the crossings that its supply, temperature and process ranges allow. `make
crossings` runs them outside CI through `crossings/tanfrac.toml`, which includes the sign-off
configuration and adds four corners. The cells, benches and rows are the sign-off's, so every
figure is judged against the same locked rows and the project's own rows. Each run is one
`signoff sim` of one bench at one corner without mismatch samples, in its own folder
`build/crossings/BENCH-CORNER`. A missed row or a run that fails makes the target fail after
the other runs have ended.

| Crossing | Transistors | VDD | Temperature | Passives (res, cap, hbt) | coil_rs |
|---|---|---|---|---|---|
| ss_cold, slow and cold | ss | 1.14 V | −40 °C | wcs | 1.1 |
| ff_hot, fast and hot at low supply | ff | 1.14 V | 125 °C | bcs | 0.9 |
| ss_bcs, slow transistors against fast passives | ss | 1.14 V | 125 °C | bcs | 0.9 |
| ff_wcs, fast transistors against slow passives | ff | 1.26 V | −40 °C | wcs | 1.1 |

coil_rs scales the coil's series loss, which is a spread of the passives, so it follows the
passive corner (1.1 with wcs and 0.9 with bcs, as at the ss and ff corners).

## Benches

Each leaf cell of the library is covered by the shortest bench whose figures judge its
function.

| Cells | Bench | Why this bench |
|---|---|---|
| vwin | vwin | the comparators alone |
| bias, lpf | hold | the bias, the pump's hold buffer and the filter with its R1 short |
| pfd, cp | pump | the nominal run without mismatch samples |
| cml2cmos, postdiv | postdiv | every ratio through the output buffer into 200 fF |
| div23_cml, div23_tspc | mmd | every modulus at 3.9 and 4.1 GHz |
| coil, vco_bank, vbuf | osc | every code at four Vctrl levels, with the swing trim |
| counter, tdc, smpdly | tdc | the sample sweep decoded by the logic's decoder |
| bias, vbuf, counter, cml2cmos, postdiv | clock | the counter and every post divider ratio at 4.1 GHz, clocked as in the IP from the bias block and the oscillator buffer |
| bias, vbuf, div23_cml, div23_tspc | clock_mmd | every modulus at 4.1 GHz, clocked the same way |

The spur and power benches run these same cells but judge the pump's ripple and the supply
current alone, so they are not in the target.

## Results

All figures come from the schematic (kit transistors with junction areas and estimated wire
loads), from the runs listed in the table, made on 2026-12-21 on a shared machine. CPU is the
user time of the run's `signoff sim`. osc_low, osc_high and osc_overlap are the specification's
locked rows, and the other rows are the project's own. The osc runs were made with the osc bench as it was before it
read each band where the swing has settled, so their band frequencies read up to about 5 MHz
high, and they have not been repeated.

| Cells | Bench | Crossing | Figures against the rows' limits | CPU (s) | Result |
|---|---|---|---|---|---|
| vwin | vwin | ss_cold | vwin_high 80.26 % (79 to 81), vwin_low 19.84 % (19 to 21) | 7 | met |
| vwin | vwin | ff_hot | vwin_high 80.49 %, vwin_low 19.69 % | 7 | met |
| vwin | vwin | ss_bcs | vwin_high 80.46 %, vwin_low 19.67 % | 6 | met |
| vwin | vwin | ff_wcs | vwin_high 80.25 %, vwin_low 19.84 % | 7 | met |
| bias, lpf | hold | ss_cold | hold_level 2.69 mV (at most 8), hold_settle 78.6 ns (at most 60) | 88 | hold_settle missed |
| bias, lpf | hold | ff_hot | hold_level 2.91 mV, hold_settle 38.4 ns | 67 | met |
| bias, lpf | hold | ss_bcs | hold_level 6.01 mV, hold_settle 48.0 ns | 66 | met |
| bias, lpf | hold | ff_wcs | hold_level 4.07 mV, hold_settle 56.8 ns | 106 | met |
| cml2cmos, postdiv | postdiv | ss_cold | postdiv_output 1.9992 GHz (1.99 to 2.01), postdiv_duty 50.7 % (45 to 55) | 199 | met |
| cml2cmos, postdiv | postdiv | ff_hot | postdiv_output 1.99995 GHz, postdiv_duty 51.5 % | 174 | met |
| cml2cmos, postdiv | postdiv | ss_bcs | no output edge after 20 ns at any ratio, both rows not measured | 195 | missed, the block stops |
| cml2cmos, postdiv | postdiv | ff_wcs | postdiv_output 1.9990 GHz, postdiv_duty 46.4 % | 221 | met |
| div23_cml, div23_tspc | mmd | ss_cold | mmd_count 0 (at most 0), mmd_p_window 2.67 ns (at least 1.5) | 1077 | met |
| div23_cml, div23_tspc | mmd | ff_hot | the run is void because the 17th fb edge falls after its end, and the counts read show two wrong moduli at each frequency | 954 | missed, wrong moduli |
| div23_cml, div23_tspc | mmd | ss_bcs | mmd_count 0, mmd_p_window 2.76 ns | 923 | met |
| div23_cml, div23_tspc | mmd | ff_wcs | mmd_count 0, mmd_p_window 2.60 ns | 1074 | met |
| coil, vco_bank, vbuf | osc | ss_cold | osc_low 3.496 GHz (at most 3.9), osc_high 4.271 GHz (at least 4.1), osc_overlap 29.7 MHz (at least 0), osc_kvco_spread 36.6 % (at most 20), osc_tail_code 5 (at most 12) | 935 | osc_kvco_spread missed |
| coil, vco_bank, vbuf | osc | ff_hot | osc_low 3.702 GHz, osc_high 4.401 GHz, osc_overlap 28.6 MHz, osc_kvco_spread 22.5 %, osc_tail_code 8 | 863 | osc_kvco_spread missed |
| coil, vco_bank, vbuf | osc | ss_bcs | osc_low 3.747 GHz, osc_high 4.487 GHz, osc_overlap 31.4 MHz, osc_kvco_spread 10.6 %, osc_tail_code 8 | 836 | met |
| coil, vco_bank, vbuf | osc | ff_wcs | osc_low 3.451 GHz, osc_high 4.154 GHz, osc_overlap 32.4 MHz, osc_kvco_spread 10.6 %, osc_tail_code 6 | 943 | met |
| pfd, cp | pump | ss_cold | zeros 7.3, 14.1, 2.2 and 1.9 ps without mismatch (static_phase needs the samples), pump_gain_match 1.48 % (±1.5) | 108 | met |
| pfd, cp | pump | ff_hot | zeros 8.9, 1.5, 7.0 and 1.9 ps, pump_gain_match −5.55 % | 85 | pump_gain_match missed |
| pfd, cp | pump | ss_bcs | zeros 1.8, 5.9, 0.3 and 1.7 ps, pump_gain_match −4.60 % | 80 | pump_gain_match missed |
| pfd, cp | pump | ff_wcs | zeros 24.2, 30.3, 7.4 and 9.6 ps, pump_gain_match −8.87 % | 106 | pump_gain_match missed |

## What is seen

### Hold settling at ss_cold

The hold bench at ss_cold settles Vctrl and C1 within 2 mV after 78.6 ns from 0.2 VDD to code 15
and after 75.9 ns from 0.8 VDD to code 0, against 60 ns. Both directions slow down alike, and
the hold levels stay right (2.69 mV worst). The same bench takes 56.8 ns at ff_wcs, 48.0 ns at
ss_bcs and 38.4 ns at ff_hot. The two cold runs with wcs resistors are the slowest, so settling
follows the passives and the temperature more than the transistors. The hold buffer's tails
mirror the bias cell's constant-gm reference, whose current falls as rppd rises and as mobility
rises in the cold. A rerun of the bench's settling case from 0.2 VDD, made with ngspice outside
signoff (build/diag/hold), slews Vctrl at 19.3 V/µs at ss_cold against 42.2 V/µs with the same
deck at the ss corner's 125 °C. The bench draws 1.49 mA against 2.56 mA while it slews, and the
slew from 0.3 VDD to within 50 mV of the level takes 21.0 ns against 9.5 ns. Mending it means
sizing the hold buffer's output current for the lowest reference current (more tail and output
current, or a reference that does not fall at wcs and −40 °C), and keeping ss_cold as a corner
of the hold rows.

A step of the hold level from code 0 to code 8 settles much more slowly at ss_cold, and does not
settle within 200 ns. A deck like the hold bench with hl stepped from 0 to 8 after Vctrl has
settled at code 0 (ngspice through `signoff sim` outside the target, build/diag/hold8) leaves
Vctrl 163 mV short of its level 100 ns after the step and 54 mV short after 200 ns. Steps from 0
to 7 and from 15 to 8 land within 1.3 mV by 100 ns there, and the step from 0 to 8 lands within
0.5 mV by 100 ns at ss and tt. The sequencer waits 16 reference cycles (102 ns) after a level
change. The cause is the ladder's level select. Code 8 (about 0.59 V) reaches the level node
through the PMOS half of the select tree, whose devices have almost no overdrive there when the
node starts low, so more hold buffer current would not reach this case.

### Oscillator gain across the window at ss_cold and ff_hot

Both temperature crossings keep the bands over 3.9 to 4.1 GHz with overlap (3.496 to 4.271 GHz
at ss_cold, 3.702 to 4.401 GHz at ff_hot) and start with margin (tail codes 5 and 8), but the
gain's spread over 0.3 to 0.7 VDD misses its 20 % on every code. At ss_cold Kvco falls at the
top of the window (code 16 gives 97, 108 and 59 MHz/V at 0.3, 0.5 and 0.7 VDD, code 0 gives
124, 141 and 71 MHz/V), and at ff_hot it falls at the bottom (code 16 gives 65, 88 and
95 MHz/V). The varactors' capacitance step therefore moves up the window as the threshold rises
at ss and −40 °C and down as it falls at ff and 125 °C, further than the spread of the pairs'
bias levels covers. A lock level near 0.7 VDD at ss_cold would see about 0.55 of the gain at
mid-supply, which takes the loop's bandwidth toward the bandwidth_drift_low limit unless the
pump code follows the Kvco table at the lock level. Mending it means spreading the pairs' bias
levels wider, or deriving them from a replica of the varactor's threshold so that the step
follows the threshold, and keeping ss_cold and ff_hot as corners of osc_kvco_spread.

The passive crossings meet every oscillator row. ff_wcs has the least margin on osc_high
(4.154 GHz against 4.1) and the highest stress, with a gate to bulk peak of 1.81 V in the pair
at the trimmed tail (vgb_max_v), against 1.66 V at ss_bcs, 1.65 V at ff_hot and 1.60 V at
ss_cold. No row holds that figure, and it lies further over the pair's 1.65 V rating than the
1.77 V of the ff corner.

### Post divider at ss_bcs

At ss_bcs the post divider gives no output edge at any ratio, and the bench's measures find
nothing after 20 ns. A rerun of the bench's deck at ÷2 alone, made with ngspice outside signoff
(build/diag/postdiv), shows why. The ÷2 latches sit balanced, with both outputs of the master
and of the slave within 6 µV of each other (both near 0.93 V) from 15 to 24 ns, while the clock
reaches their clock pairs with 0.31 V of differential swing and the tails carry about 0.28 mA,
near the 300 µA they are sized for. The latches' hold gain is below one, so they keep no state
and never toggle. The same latches divide at ss with wcs resistors in CI and at ff_hot with bcs,
so the margin is set by the loads' resistance at slow transistors. The rppd loads of 1.6 kΩ
(about 0.45 V of swing) lose about 10 % at bcs, while the MMD's CML cell, with 2 kΩ loads and
gain to spare at ss, divides at ss_bcs. Mending it means more latch gain at ss with bcs
resistors (larger loads with the same current, or wider keeper pairs), and keeping ss_bcs as a
corner of the post divider's rows. The ÷3 and ÷5 latches use the same loads and give no output
either, but only the ÷2 latches were examined.

Outside the rows, the ÷6 output reads 0.6619 GHz at ss_cold and 0.6647 GHz at ff_wcs over its
first eight periods after 20 ns, against 0.6667 GHz at ff_hot, and the ÷3 duty cycle is 45.0 %
at ff_hot. No row holds these figures, and their cause was not examined.

### MMD at ff_hot

At ff_hot the divider counts 30 and 31 input cycles where p asks for 22 and 23 (p of 6 and 7,
eight cycles over 16 + p) at 3.9 GHz, and 38 and 31 at 4.1 GHz. Every other modulus in the
sequence is right. The extra cycles push the 17th fb edge past the end of the run, so the
bench's measure finds no edge, the run is void and neither row gets a value. The other three
crossings count every modulus right at both frequencies, and the ff corner of the sign-off (1.26
V, −40 °C) does too. ff_hot is the only run that joins fast transistors with 125 °C and 1.14 V,
where the dynamic nodes of the TSPC cells leak fastest, so a lost dynamic state in one of the
TSPC 2/3 cells is the likely cause. It was not confirmed with a waveform run. Mending it means
keepers on the TSPC cells' dynamic nodes (or static latches in the last cells, which run
slowest), checked with a run at ff_hot that saves each cell's output, and keeping ff_hot as a
corner of mmd_count.

### Clock chain from the bias block

The mmd and postdiv benches take vbn from an ideal 100 µA and an ideal CML clock, so they do
not see the bias block's current move. The clock and clock_mmd benches clock the counter, the
post divider and the MMD at 4.1 GHz from the bias block through the oscillator buffer, driven by
a tank-like sine at VDD with 0.4 V a side. Their rows run in CI at ss with −40 °C and at ff with
125 °C at 1.26 and 1.14 V, and `make crossings` runs them at each crossing's own temperature and
supply.

| Condition | vbn (V) | Buffer peak (V) | Counter intervals wrong | MMD cycles wrong | Post divider ratios wrong |
|---|---|---|---|---|---|
| ss_cold (ss, 1.14 V, −40 °C, wcs) | 0.647 | 0.396 | 5 of 5 | 9 of 15 | 4 of 4 (no output at 2, 3 and 6, 67.4 % duty at 5) |
| ff_hot (ff, 1.14 V, 125 °C, bcs) | 0.786 | 0.530 | 0 | 16 of 16, fb never rises | 2 (no output at 2, 43.1 % duty at 3) |
| ff, 1.26 V, 125 °C, bcs | 0.806 | 0.567 | 0 | 16 of 16, fb never rises | 2 (no output at 2, 44.2 % duty at 3) |
| ss_bcs (ss, 1.14 V, 125 °C, bcs) | 0.868 | 0.498 | 0 | 16 of 16, fb never rises | 4 of 4 (no output at 2, 3 and 6, 1.059 GHz at 5) |
| ff_wcs (ff, 1.26 V, −40 °C, wcs) | 0.566 | 0.485 | 0 | 0 | 1 (1.315 GHz at 3) |

The first three rows come from `signoff sim signoff/tanfrac.toml clock` and `clock_mmd` at the
rows' own conditions, and the last two from `make crossings` with those two benches and
crossings, all on commit 3889aaf (schematic). A run takes about 380 to 445 s of CPU for clock
and 180 to 200 s for clock_mmd. At slow and cold the bias block's unit carries 0.63 of its
typical 100 µA, and at ff with 125 °C about 1.55 to 1.64 times, and the CML stages stop. The
mends tried and their results are in Design failures, Clock chain at slow and cold and at fast
and hot. The MMD at ss_bcs and the post divider's ratio 3 at ff_wcs fail in these benches
while the mmd and postdiv benches, with their ideal bias and clock, passed there or missed for
another reason, and they were not examined further.

### Pump at the crossings

The pump bench ran on the landed PFD and pump without mismatch samples, so static_phase is not
judged there. The zeros at 0.3, 0.5 and 0.7 VDD with code 20 and at 0.5 VDD with code 43 stay
within 31 ps, the largest at ff_wcs. pump_gain_match misses at three crossings as it does at
the tt, ss and ff corners, and ff_wcs is the worst at −8.87 %.

## Runs not made

| Cells | Bench | Crossings | Reason |
|---|---|---|---|
| counter, tdc, smpdly | tdc | all four | The bench takes about 1500 s of CPU a corner in CI and longer on this shared machine, so no run could end before this record was closed. tdc_consistency and tdc_kept already miss at the ss and ff corners. |

## The drawn bank

`make bank-crossings` runs the drawn bank's osc bench, on the bank extracted from its layout,
through `crossings/tanfrac_bank.toml`, which includes the drawn bank's configuration and adds
ten corners. Together with its ss and ff they cover every crossing of supply and temperature
at each process corner. The passives and coil_rs follow the process as at the sign-off
corners (wcs and 1.1 with ss, typical and 1.0 with tt, bcs and 0.9 with ff). Each run is one
`signoff sim` in `build/crossings-bank/osc-CORNER`. The rows are the drawn bank's
bank_osc_low, bank_osc_high and bank_overlap. osc_kvco_spread and osc_tail_code are the IP's own
rows on the schematic and are given for comparison.

Runs on 663bb08 (extracted). The ten crossings come from `make bank-crossings` with
BANK_CROSSINGS_CORNERS set to them and two jobs. The ss and ff rows come from the drawn bank's
`signoff run` on the same commit.

| Crossing | VDD | Temperature | fmin (GHz, ≤ 3.9) | fmax (GHz, ≥ 4.1) | Overlap (MHz, ≥ 0) | Kvco spread (%) | Tail code | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|
| ss | 1.14 V | 125 °C | 3.472 | 4.195 | 27.5 | 9.6 | 10 | sign-off run | met |
| ss_low_cold | 1.14 V | −40 °C | 3.550 | 4.281 | 28.3 | 31.3 | 5 | 681 | met |
| ss_high_cold | 1.26 V | −40 °C | 3.547 | 4.274 | 30.2 | 20.5 | 5 | 672 | met |
| ss_high_hot | 1.26 V | 125 °C | 3.470 | 4.192 | 28.2 | 11.6 | 10 | 795 | met |
| tt_low_cold | 1.14 V | −40 °C | 3.672 | 4.353 | 29.5 | 19.0 | 5 | 764 | met |
| tt_low_hot | 1.14 V | 125 °C | 3.607 | 4.295 | 26.8 | 14.6 | 9 | 635 | met |
| tt_high_cold | 1.26 V | −40 °C | 3.666 | 4.346 | 30.6 | 8.2 | 5 | 611 | met |
| tt_high_hot | 1.26 V | 125 °C | | | | | 9 | 80 | not measured, ngspice stops |
| ff | 1.26 V | −40 °C | 3.805 | 4.469 | 32.1 | 12.7 | 4 | sign-off run | met |
| ff_low_cold | 1.14 V | −40 °C | 3.812 | 4.476 | 31.3 | 6.8 | 4 | 548 | met |
| ff_low_hot | 1.14 V | 125 °C | 3.745 | 4.400 | 25.6 | 23.7 | 8 | 576 | met |
| ff_high_hot | 1.26 V | 125 °C | 3.742 | 4.398 | 25.7 | 27.5 | 8 | 629 | met |

The lowest top band is 4.192 GHz (ss, 1.26 V, 125 °C) and the highest bottom band 3.812 GHz
(ff, 1.14 V, −40 °C), so both ends keep about 90 MHz of margin at every crossing measured.
Before the trim the extracted bank reached 4.065 GHz at ss.

### What is seen at tt, 1.26 V and 125 °C

The osc run stops on the first band run, code 0 at Vtune 0.2 VDD (0.252 V), with "Timestep
too small" at 50 fs and trouble at node vtune, after the swing trim ended at tail code 9. A
copy of that deck gives the same stop at every code at 0.252 V, and runs at 0.19, 0.21, 0.4,
0.6 and 0.8 VDD, at 27, 85 and 100 °C, and at 1.2 V. It stops in the same way with the
extraction of the 22 µm layout (0b74f66), so the trim does not cause it. It runs with the
schematic bank, with the schematic's varactors split into the layout's fingers, and with the
extracted varactors at rfmode 0, and it still stops with the junction area that the extraction
lumps on one varactor finger cut back, or with the extracted capacitances on vtune removed. The stop therefore comes from the kit's RF varactor
model (rfmode 1) on the extracted one-finger devices at that one bias, and the bands at that
crossing are not measured.

osc_kvco_spread, the IP's own row, is over its 20 % at ss_low_cold, ss_high_cold, ff_low_hot
and ff_high_hot on the extracted bank, as it was at ss_cold and ff_hot on the schematic
(Crossings of the ranges).
