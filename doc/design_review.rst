Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. They worked concrete cases by hand and reported only faults
they could show with a failing case. A second review, also by reading alone, added the
cases P1 to P4. The review of the first loop added L1 to L9, that of the revised plan V1 to V5,
and the review of the calibrated loop C1 to C13, with W1 to W5 from the plan revised after it.
D1 and D2 are faults found later in runs of the built design.
The table keeps each finding, its fix and the test or run that covers it.
Where that test belongs to work not built yet, the row says so, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The counter's bits change one clock-to-output delay after the counted edge, so a
       reference edge just after a divided edge keeps an old count with a new TDC
       fraction. One count is about two bands, so Vctrl rails. At 3.906 GHz every window
       lands there.
     - serious
     - The count is captured in the divided clock's own domain on the first divided
       edge after the sample, through two retiming flops, and the TDC times that same
       edge. Words within GUARD taps of either end are discarded and the window is
       repeated at another sample position.
     - tdc bench (rows tdc_consistency and tdc_kept), at every corner
   * - R2
     - On a same-frequency relock the second code equals the first and the band step
       is 0/0. One code apart, one count of error flips its sign.
     - serious
     - The second code lies eight codes from the first toward the target. A check window
       at the computed code moves it by one where the curvature needs it.
     - ``tb/acq_tb.sv`` and the logic testbench ``tb/logic_tb.sv`` (same-frequency
       relock through the top); the logic bench around the model (same-frequency relock)
   * - R3
     - In hold, C1 charges through R1 with a time constant near 0.8 to 1 us, so Vctrl
       snaps back at release and relock runs to 5.0 to 5.1 us at ss.
     - serious
     - A switch shorts R1 in hold; the pump's buffer drives Vctrl to a 4-bit ladder
       level at the predicted voltage; the divider restarts on a reference edge at
       release.
     - hold bench, rows hold_level and hold_settle at every corner, and the planted
       fault ``tests/faults/lpf_hold_switch_swapped.patch``; restart latency in the mmd
       bench; the release sequence in ``tb/logic_tb.sv``; the relock rows of the model
       bench, run through the logic top (pending, Design failures, Relock never within
       10 ppm)
   * - R4
     - With the first-cut filter and damping 1.0 at typical, peaking reaches 1.94 to
       2.01 dB at ff with N = 26.24.
     - serious
     - C2 = 1.5 pF, C3 = 1.0 pF, and the pump table aims at damping 1.1 at typical.
     - model bench (row peaking), 1.01 to 1.49 dB over the bands outside CI
   * - R5
     - A 0.1 V hold step moves the oscillator by a quarter count, so one or two taps of
       error give 12 to 30 % error in Kvco and the pump code lands 40 to 50 % off.
     - serious
     - Replaced by the Kvco table of L2 and V1, filled at power-up.
     - model bench (row kvco_table); pump code against the table formula in
       ``tb/logic_tb.sv``
   * - R6
     - A fixed 4 mA tail gives 0.9 V swing at ff, so drains reach 2.0 to 2.2 V and a
       varactor's oxide sees about 1.5 V; a tail cut for ff does not start at ss.
     - serious
     - A 4-bit tail DAC and a peak comparator; the swing is trimmed up from tail code 3 (L7).
       The varactors are AC-coupled with their gates biased through rhigh.
     - osc bench prints the largest drain-source and oxide voltages at every corner
   * - R7
     - Computed mode had no failure exit, and n_int 28 with a fraction lets the MASH ask
       for modulus 32, which wraps to 16.
     - serious
     - cal_fail in both modes when the code leaves 0 to 31 or the predicted Vctrl leaves
       0.25 to 0.75 VDD; rail timer at every release; n_int range refused.
     - code range in ``tb/acq_tb.sv``, n_int range in ``tb/mash_tb.sv``; cal_fail with
       hold kept in both modes, the rail timer with two retries and the refused n_int in
       ``tb/logic_tb.sv``; cal_fail beyond both ends and two retries on a leaking filter in
       both modes in the logic bench around the model (row logic_bench, fault
       rail_retry_count)
   * - R8
     - Pump mismatch folds the MASH phase noise into the loop band: 0.96 ps at 5 %, and
       the 32-cycle mean frequency wanders beyond 10 ppm.
     - serious
     - The pump's amplifier matches UP to DN at the actual Vctrl; eps is budgeted at
       1.5 % over the Vctrl window.
     - pump bench (row pump_gain_match, pending at about −5 %) and the model's folding
       share of the jitter; the relock rows, where the 32-cycle mean still wanders 10 to
       23 ppm (pending)
   * - R9
     - The whole acquisition on transistors takes 54 to 87 minutes a corner.
     - serious
     - Each window is its own transistor run of about 60 ns, and the logic runs between
       runs; the TDC samplers are custom latches.
     - acq bench, each window its own transistor run, with its CPU time in the README
   * - R10
     - A 64-tap line of 500 ps at ff is shorter than the lowest bands' divided period, so
       one sample in twenty shows no whole period.
     - moderate
     - The line spans at least 1.25 of the longest divided period at ff. The period in
       taps comes from a rising and a falling edge; a word with fewer than two edges
       is discarded.
     - tdc bench prints the line span (span_ps) and the duty error of the divided clock
   * - R11
     - The first-cut filter figures ignored R3C3 loading C2.
     - moderate
     - The plan's figures were recomputed with the loaded filter.
     - the model bench's bandwidth and peaking rows
   * - P1
     - After a divider restart, reference edges find the PFD latched with UP high. The
       first feedback edge only clears it, so UP is high for 6.3 of every 6.4 ns and
       Vctrl rails, ending in cal_fail.
     - serious
     - The PFD has a reset input, held through hold and the divider restart and released
       between the restart's reference edge and the first feedback edge.
     - reset port in ``cells/pfd.spice``, held until just before the first reference
       edge in the loop's transistor run; the logic's pfd_rst falls half a reference
       cycle after div_rst in ``tb/logic_tb.sv`` and in the logic bench around the model,
       whose plant restarts the divider and clears the PFD when div_rst falls
   * - P2
     - A held frequency whose window holds a half-integer number of divided periods puts
       one end on the TDC wrap at sample position 0 and the other end there at position
       one half, so both repeats fail.
     - serious
     - A third sample position a quarter period late; the guard applies to repeats and
       the position changes until both ends are clear.
     - ``cells/smpdly.spice`` and the half-integer case in ``tb/acq_tb.sv``
   * - P3
     - At ss, locked on code 27 and asked for 4.1 GHz, the second code 35 reflects about
       31 back to 27, and the band step is 0/0 again.
     - serious
     - Where eight codes toward the target leave 0 to 31, the second code steps eight
       codes the other way.
     - all 32 starting codes in both directions in ``tb/acq_tb.sv``
   * - P4
     - The MASH is clocked by fb, whose period falls to 5.38 ns at modulus 21 and 3.9 GHz,
       shorter than the 6.4 ns reference period; p has no deadline at the divider.
     - serious
     - fb is to be constrained to 21 oscillator cycles at 3.9 GHz, and p's output delay
       taken from the MMD bench's timing window.
     - the mmd bench's timing window of p, row mmd_p_window; the flow and its
       constraints are not built yet

The first loop was reviewed after it landed, from its netlists, benches, logs and plots, and
the plan with those findings folded in was reviewed again by reading (V1 to V5). Where a fix
is built but its row is not yet met, the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The varactor gates sat at VDD, so the capacitance step lay near VDD − Vt and Kvco
       varied about tenfold over the Vctrl window. A band locked at 0.35 V saw about
       10 MHz/V, and the pump table asked for code 253.
     - serious
     - Five varactor pairs with their gates on an rhigh ladder at about 0.49 to 1.0 of
       VDD spread the step over the window. The osc bench prints Kvco at 0.3, 0.5 and
       0.7 VDD on every code and the worst spread.
     - osc bench at every corner (rows osc_kvco_spread, osc_low, osc_high, osc_overlap)
   * - L2
     - 40 taps of 30 to 80 ps give ±50 % in a Kvco measured from a 0.3 V hold step in one
       window.
     - serious
     - No Kvco window lies on a relock's path. The logic fills a Kvco table of every code
       at three ladder levels at power-up, with windows of 64 · 2^k reference cycles set
       by a register whose reset value gives 256 cycles.
     - model bench (row kvco_table); the logic bench around the model checks every entry
       within 5 % of its tank. The model's table points differ from the logic's (Design
       failures)
   * - L3
     - At ss and 125 °C the TDC's sampling latch leaves taps between 30 and 70 % of VDD
       at the read, so tdc_consistency, tdc_kept and acq_covers fail there.
     - serious
     - Each tap is a sense amplifier with a clocked tail and a set-reset latch, clocked
       by the sample edge.
     - tdc bench at every corner (rows tdc_consistency and tdc_kept, open at ss)
   * - L4
     - The pump bench drove fb from an ideal pulse at mid level and code 25, while the ss
       transistor run showed up − dn following (fb − ref) − 36 ps.
     - serious
     - The pump bench launches fb from a copy of the divider's retiming flop and sweeps
       the lock levels and the table's end codes. The cause was fb's short pulse falling
       during the PFD's reset; each PFD flop's clock is now held high until its reset.
     - pump bench (row static_phase, pending at loop conditions); loop bench at ss
       (row lock_sign)
   * - L5
     - Vtune showed about 20 mV of periodic ripple after lock at tt.
     - serious
     - Reruns at a 10 ps step and at an integer ratio gave the same ripple, so it is real.
       Its source was an 11 MHz oscillation of the pump's replica loop. The loop now has
       Miller compensation from vbpc to rep, with at least 55° of margin at every code,
       level and corner, and the ripple at tt is 4.9 mV.
     - loop bench (row loop_ripple), pump bench (row pump_gain_match, pending at about
       −5 %), model bench (jitter share of the folding)
   * - L6
     - The tail mirror's gate carried only 5 fF, so the reference's noise reached the tail
       multiplied by about 60.
     - moderate
     - An RC filter on the mirror's gate (360 kΩ rhigh and 2 pF cap_cmim, near 90 kHz).
     - model bench, oscillator share of the jitter (rj_osc_ps)
   * - L7
     - The acquisition bench had tail codes typed in, and at ss the trim ended at full
       scale with the swing still short.
     - moderate
     - The tail step is 0.75 mA and the trim steps up from code 3 to the first code that
       sets amp_hi, in the logic and in the osc, acq and loop benches. The acq bench's trim
       runs last 20 ns at every corner, past the logic's own read.
     - osc bench (row osc_tail_code, 11 at ss); acq bench prints its own trim (tail 10 at
       ss)
   * - L8
     - CI took an hour, with the loop bench started after the short benches.
     - moderate
     - The locked rows begin with the loop and acquisition rows. The loop bench's settling
       run ends at 352 cycles and its decks save only what they read.
     - the CPU table in the README (item ci-time pending)
   * - L9
     - At ff the acq bench kept code 16, whose band reaches 4.1 GHz only at 0.2 VDD, so
       covers read 1 with the lock level on the rail. The kept windows there read three
       taps over the tank while the tdc bench, driven from a clean source, showed
       nothing over one tap.
     - serious
     - The acq bench finds the chosen band's lock level from its frequency at 0.25, 0.5
       and 0.75 VDD and sets covers only within 0.25 to 0.75 VDD. A tdc bench driven from
       the oscillator and its buffer was built and ran at tt and ff with the earlier tail
       mirror, but it does not start with the filtered one, so the bench still uses a
       clean source.
     - acq bench (row acq_covers) for the lock level at every corner; the
       oscillator-driven tdc bench is open
   * - V1
     - Kvco windows on the relock path need 55 to 78 cycles for ±10 % at ss, which takes
       a computed relock past 5 µs.
     - serious
     - As L2: the table is filled at power-up, and the pump code reads it at the predicted
       lock level.
     - logic testbench (pump code against the table formula); the logic bench around the
       model checks the pump code against the table on every relock; model bench (row
       kvco_table)
   * - V2
     - With Kvco allowed ±30 % over 0.3 to 0.7 VDD, a lock level that drifts with
       temperature takes the bandwidth to 0.93 to 2.3 MHz.
     - serious
     - Kvco within ±20 % of its mean (L1), and the model prints the bandwidth over 0.3 to
       0.7 VDD, read at 17 levels from code 16's own sweep, with the pump code set at the
       lock level.
     - osc bench (row osc_kvco_spread); model bench (rows bandwidth_drift_low and
       bandwidth_drift_high, the high one pending)
   * - V3
     - A binary search ends on the code on one fixed side of the target, which can leave
       the lock level at 0.77 VDD.
     - serious
     - The search ends with one more window on the neighbour across the target and keeps
       the code whose lock level lies nearer mid-supply.
     - logic testbench and the logic bench around the model, targets three quarters of a
       step past a band in both directions, in both modes, with the neighbour's window
       checked
   * - V4
     - An eight-cycle check window reads only to ±6 MHz at ss, so a kept band can lock at
       0.78 VDD.
     - serious
     - A sixteen-cycle check window on every computed code, and of c and its neighbour on
       the target's side the code whose predicted lock level lies nearer mid-supply is
       kept, with Kvco from the table.
     - acq testbench (low-gain and out-of-range cases), acq bench (predicted and measured
       lock level printed)
   * - V5
     - An offset current that holds the loop off zero, named as a remedy in L5, breaks
       static_phase.
     - serious
     - No offset current. The replica loop's compensation and the dummy buffer's
       saturated inputs make the pump more linear; eps and static phase are still
       pending.
     - pump bench, charge against phase over ±0.6 ns, 20 mismatch samples
   * - C1
     - A 32-cycle window spans 205 ns, so 10 ppm is 2 ps between its ends, and a loop locked
       for good shows 6.7 to 7.4 ppm rms over such windows from the modulator's pattern.
       Every relock therefore ran to the record's end.
     - serious
     - The relock is judged on its transient: each 32-cycle mean frequency less that of the
       same plant locked at the target under a reference sequence, within 10 ppm to the
       record's end. The absolute 32-cycle and 256-cycle errors are printed beside it.
     - ``tests/test_logic_relock.py`` (a decaying 20 ppm transient gives its time, an
       11 ppm offset and a ratio 65 ppm off never settle, a garbled record fails); model
       bench (rows relock_computed and relock_search)
   * - C2
     - The relock bench tied the logic's fb low and divided the plant by its own Python
       modulator, rebuilt at every ratio change, so the relock records saw a quieter
       sequence than the IP makes.
     - serious
     - The plant's fb edges clock the logic, and the plant divides by the logic's p. The
       register's MASH 1-1-1, modelled apart from the logic, checks p at every fb edge.
     - ``tests/test_relock_mash.py`` (the logic's moduli bit-exact against the independent
       modulator across ratio changes and in integer mode, latency found by the test); the
       model bench's relock runs check p at every fb edge (8660 edges at tt)
   * - C3
     - The zero crossing spreads 15.6 ps rms over 20 seeds at tt, 61 % from the pump's
       switched nodes and 39 % from the PFD, with the dummy driver's offset and the UP and
       DN drivers of different types setting the nominal offset.
     - serious
     - Planned: a dummy driver of 60 dB gain, wider switches on matched complementary
       drivers, buffered flop outputs and larger or commonly reset flops. Five attempts
       (Design failures, Folded-cascode dummy driver, Skewed splitter outputs, Folded-cascode
       dummy driver with the landed splitter, Pump drivers four times as strong, Both pulses
       ended by one common delayed reset) made the spread or the zeros worse and were
       returned to the landed cells. With the bench reading settled zeros, static_phase is
       met at ss and ff and missed at tt.
     - pump bench (row static_phase, 20 samples), pending
   * - C4
     - UP runs 3.5 to 4.3 % under DN however the cycles are ordered, the MASH uses the whole
       ±0.5 ns of the curve, and the PFD's loaded outputs kink the curve near zero.
     - serious
     - As C3, and the pump bench takes each phase from a settled periodic state in 25 ps
       steps over ±0.5 ns at every level and code in its nominal run, from an operating
       point by alter at each level, and prints the charge against phase. UP still runs
       about 5 % under DN (Design failures, Charge curve at every level and code over the
       pump bench's time).
     - pump bench (row pump_gain_match), pending
   * - C5
     - rj_ps summed device noise with the modulator's quantization and folding from a
       noiseless run, left the modulator's swing out of the pump's on-time, and did not
       count the post divider and output buffer.
     - serious
     - rj_ps holds device noise alone, with the on-time including the modulator's mean
       swing and the output path from .noise of the post divider and buffer. Quantization
       and folding are printed apart, and jitter_total is the root sum of squares.
     - ``tests/test_jitter.py`` (an integer ratio has no quantization or folding, a linear
       pump folds nothing); model bench (rows jitter and jitter_total)
   * - C6
     - The counter's decision point drifted against the TDC's wrap with the corner (−9.4 ps
       at tt, +37.7 ps at ss, −23.6 ps at ff), and the nearest kept sample lay 6 to 37 ps
       from the counter's flip at ss and ff, inside one tap. One count is 39 MHz.
     - serious
     - Tried, not in. A second bank capturing the count on dck's falling edge, chosen by the
       fraction's top bits, held at tt and ff, but its clock load made the line lose dck
       pulses at ss, and three attempts to unload dck failed there (Design failures, Count
       captured in two banks loads dck at ss). The single bank stands with its wrap guard;
       the tdc bench on the logic's timing (C7) finds no misread at any corner, and prints
       the guard that the skew and aperture need (2 taps at ss and ff against 1).
     - tdc bench at tt, ss and ff (rows tdc_consistency and tdc_kept); pending (item
       calibrated-loop-review)
   * - C7
     - The tdc bench stopped on its own method at ss and ff. At ss its pairing bound for the
       line's far node, 2.9 ns down the line, was a fixed 50 ps, and it sampled every
       2.016 ns and read the word 1.2 to 1.6 ns after the taps' clock. At ff two samples
       0.2 ps apart through different sample-delay paths fell either side of the counter's
       threshold, inside the retiming flop's aperture.
     - moderate
     - The bench follows the logic's timing within one deck: 16 positions 5.53 ns apart
       rather than 4.5 ns, because at ss smp must stay low for longer than the line's delay,
       smp high for 1.75 ns, the word read 2.5 ns after the taps' clock and the count just
       before the next sample. The tap comes from edges that ran with the clock low and met
       no clock edge, the pairing bound is a tenth of a period or 4 % of the node's delay,
       and a count on either side of the threshold is accepted within the measured aperture,
       its word judged by the misread count. No row's limit moved (Design failures, Tdc bench
       on the logic's timing). Misreads 0 at every corner, with 68.75, 50.0 and 81.25 % kept.
     - ``tests/test_tdc.py`` (timing of the deck, the tap from edges that met no sample, the
       bound against the delay, the threshold's allowance in both orders); tdc bench at tt,
       ss and ff (rows tdc_consistency and tdc_kept), development runs
   * - C8
     - yosys with read_slang maps the logic to about 156 k kit cells. The repeat choice after
       a discard is about 800 cells deep in one reference cycle, the TDC decode about 400 and
       the window logic about 530, and the pump code multiplies four factors in one cycle.
     - serious
     - Built in part. The divider shifts its remainder a bit a step against a fixed divisor.
       acq scores one repeat gap or pilot start a cycle, its three delays side by side on one
       shared row, the logic window its two gaps in two cycles, acq's decoder serves the
       windows, the band weights share one product, and the advance is held a cycle before
       the repeat's rows. The Kvco table has one row port, and the TDC decode and the refined
       advance divide by long division on an eight-bit divisor. The logic maps to 36 986
       cells, 340 cells deep. The TDC decode, the refined advance and the pump code stay in
       one cycle (Design failures, Logic too large to route, Sequential TDC decoder not taken
       in, Pump code's product left in one cycle).
     - ``tb/acq_tb.sv`` and ``tb/logic_tb.sv`` on the 64-tap, 56 ps and 70 ps lines; logic
       bench (rows logic_bench and logic_reset); model bench at tt, ss and ff (rows
       relock_computed, relock_search and code_agreement); acq bench at tt (row acq_covers);
       the cell count in the README; pending (item logic-size)
   * - C9
     - mash111 alone, routed by the stock flow, had −2.25 ns of setup slack at slow: the
       fraction multiplexer and three chained 24-bit adders lay between fb edges.
     - serious
     - The ratio, its legality and the integer flag are registered on ref_clk, where they
       change only in hold. Each accumulator adds the previous stage's registered output,
       in 12-bit halves with the high half a cycle behind, and the first two carries are
       delayed to meet the third, so one 12-bit add lies between fb edges and p leaves a
       flop three fb cycles after the unpipelined modulator. p's output delay is
       T_fb − 1.4 ns against fb in ``flow/constraint.sdc``. The three moduli of the old
       ratio that follow each restart stay (Design failures, Old ratio's moduli after a
       restart).
     - ``tb/mash_tb.sv`` in ``tests/test_rtl.py`` (60 dB a decade of shaping, moduli 21 to
       30 at 24.96, 25.6 and 26.24 and across a ratio change with fb running);
       ``tests/test_relock_mash.py`` (p bit-exact against the independent modulator at
       latency 3, found by the test); ``tests/test_synthesis.py`` (mash111 alone on the slow
       Liberty against the logic's constraints, +1.115 ns of setup slack without wires); the
       logic and model benches' relock runs, which check p at every fb edge (model bench rows
       relock_computed, relock_search and code_agreement)
   * - C10
     - setpoint[1:0] fed the state machine raw from the pins, rst_n was released
       asynchronously into every flop, and the count and TDC words crossed with no stated
       multicycle.
     - moderate
     - Two-flop synchronisers on the set-point pins in the sequencer, beside its other
       input synchronisers (a torn two-bit word for one cycle is open, Design failures,
       Torn set-point word), a reset synchroniser for ref_clk and
       one for fb (asserted at once, released on the second edge of its clock), and
       ``flow/constraint.sdc`` with both clocks, the quasi-static ref-to-fb crossing, the
       synchronised inputs, and the count and TDC words read on the third reference edge
       after the sample.
     - logic bench (rows logic_reset and logic_bench, with the set-point pin change and p
       checked at every fb edge against a reference that holds the fb reset synchroniser's
       two edges); ``tb/reset_tb.sv``; ``tb/logic_tb.sv`` in ``tests/test_logic.py``
       (relocks by pin through the synchroniser); ``tests/test_synthesis.py`` (every input of the top
       constrained, OpenSTA timing p at 1.4 ns after fb and the count read over three
       reference cycles on a two-flop stand-in, and the whole logic's count and slack, a
       listed miss while its synthesis passes the test's CPU limit)
   * - C11
     - The loop bench and the model took the varactors' load on Vtune as 0.2 pF, against
       1.29 pF at 0.36 V and 0.39 pF at 0.84 V at tt, and typed in the hold time, ladder,
       window levels and sample delays.
     - moderate
     - Both benches measure the load with the tank running at the lock level (loop bench
       0.906 pF at 0.56 V at tt, model bench 0.83 pF at the lock level), and the model takes
       the hold time, ladder, window levels and sample delays from its own decks at the
       corner.
     - ``tests/test_loop_measure.py`` and ``tests/test_jitter.py`` (load measures),
       ``tests/test_relock_levels.py`` (plant levels); loop and model benches print them
   * - C12
     - Drawn switches and wires add 56 fF across the tank, and osc_high at ss falls to 4.065 GHz.
     - serious
     - Fixed capacitor trimmed to 21.0 µm, schematic wire loads from the extraction.
     - drawn bank's osc bench (bank_osc_high), ``make bank-crossings``
   * - C13
     - CI held about 825 CPU-minutes and took 115 minutes on 8 cores.
     - serious
     - The ten-cycle transistor run is its own bench inlock with KLU, beside the settling
       run, and its deck and the mmd deck restore ngspice's trtol of 7, which XSPICE devices
       lower to 1. The osc bench reads settled bands without the runs nothing read, the acq
       bench runs one check window with KLU, the tdc bench samples from 8 ns with KLU, the
       clean clocks of the mmd and tdc decks are trapezoids without corner breakpoints, the
       pump bench takes its operating points by alter and its curves in the nominal run
       alone, and the logic's own row runs at tt alone. The acq bench stays over its share
       (Design failures, Acq bench over its CPU share).
     - the CPU table in the README (item ci-time pending)
   * - W1
     - A reference run that replays the logic's own moduli settles onto a wrong ratio with
       the relock run, so their difference hides it.
     - serious
     - The reference comes from an independent MASH 1-1-1 of the register's n_int and
       n_frac, and the absolute 256-cycle mean must stay within 10 ppm after the relock
       time.
     - ``tests/test_logic_relock.py`` (a ratio 65 ppm off shared by the reference never
       settles)
   * - W2
     - Two-phase capture's margin is one tap smaller than first claimed, because the bank is
       chosen at fixed quadrant boundaries read to a tap, and a clean-source bench cannot
       see it over the band range of the first two windows.
     - serious
     - Follows C6, which is not in, so there is no bank choice and no margin row. The tdc
       bench still drives the counter from one clean 4.0 GHz source.
     - pending (item calibrated-loop-review)
   * - W3
     - The worst set-point fraction was not defined, and the fractions in use under-read
       the worst folding by up to two times.
     - moderate
     - The model sweeps 32 even fractions with 1/3, 2/3, 2^-k and 1 − 2^-k from a fixed
       starting state and prints the worst fraction with its figures (2/3 at tt).
     - ``tests/test_jitter.py`` (the sweep covers the named set, the worst is picked in
       both orders); model bench
   * - W4
     - An eight-cycle check window at ss moves the predicted lock level 0.07 to 0.09 VDD for
       one 77 ps tap, against 0.05.
     - serious
     - The check window keeps 16 cycles at every corner, and its sample delay is set in
       advance from a pilot sample at the check code. The acq bench prints how far one tap
       moves the predicted lock level (0.016 VDD at tt and 0.013 at ff, development runs of
       signoff sim).
     - acq bench (check_error_vdd beside row acq_covers); ``tb/acq_tb.sv``
   * - W5
     - The CI budget was written in the review machine's seconds, 1.5 to 1.85 times shorter
       than those of the machine that runs CI.
     - serious
     - The README's CPU table gives each bench's CPU on the machine that runs CI, with the
       machine named.
     - the CPU table in the README
   * - D1
     - Bias current 0.63 of typical at ss, −40 °C and 1.6 times at ff, 125 °C stops counter, MMD and post divider.
     - serious
     - Open after four attempts (Design failures, Clock chain at slow and cold and at fast and hot).
     - clock and clock_mmd benches
   * - D2
     - After reset, set-points 1 and 2 selected ÷5 and ÷3, swapped.
     - serious
     - Reset fields follow the post divider's {s1, s0} decode.
     - logic bench, every set-point's field
