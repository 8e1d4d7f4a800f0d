Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. They worked concrete cases by hand and reported only faults
they could show with a failing case. A second review, also by reading alone, added the
cases P1 to P4. The table keeps each finding, its fix and the test or run that covers it.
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
     - logic unit bench ``tb/acq_tb.sv`` (same-frequency case); the self-checking
       bench around the model is not built yet
   * - R3
     - In hold, C1 charges through R1 with a time constant near 0.8 to 1 us, so Vctrl
       snaps back at release and relock runs to 5.0 to 5.1 us at ss.
     - serious
     - A switch shorts R1 in hold; the pump's buffer drives Vctrl to a 4-bit ladder
       level at the predicted voltage; the divider restarts on a reference edge at
       release.
     - hold bench, rows hold_level and hold_settle at every corner, and the planted
       fault ``tests/faults/lpf_hold_switch_swapped.patch``; restart latency in the mmd
       bench; the relock rows need the model, not built yet
   * - R4
     - With the first-cut filter and damping 1.0 at typical, peaking reaches 1.94 to
       2.01 dB at ff with N = 26.24.
     - serious
     - C2 = 1.5 pF, C3 = 1.0 pF, and the pump table aims at damping 1.1 at typical.
     - filter values in ``cells/lpf.spice``; the peaking row needs the model, not
       built yet
   * - R5
     - A 0.1 V hold step moves the oscillator by a quarter count, so one or two taps of
       error give 12 to 30 % error in Kvco and the pump code lands 40 to 50 % off.
     - serious
     - Kvco is measured at the chosen code with the hold level at mid - 0.15 V and
       mid + 0.15 V, two windows each.
     - not built yet (pump calibration)
   * - R6
     - A fixed 4 mA tail gives 0.9 V swing at ff, so drains reach 2.0 to 2.2 V and a
       varactor's oxide sees about 1.5 V; a tail cut for ff does not start at ss.
     - serious
     - A 4-bit tail DAC and a peak comparator; the swing is trimmed down from full tail.
       The varactors are AC-coupled with their gates biased through rhigh.
     - osc bench prints the largest drain-source and oxide voltages at every corner
   * - R7
     - Computed mode had no failure exit, and n_int 28 with a fraction lets the MASH ask
       for modulus 32, which wraps to 16.
     - serious
     - cal_fail in both modes when the code leaves 0 to 31 or the predicted Vctrl leaves
       0.25 to 0.75 VDD; rail timer at every release; n_int range refused.
     - code range in ``tb/acq_tb.sv``, n_int range in ``tb/mash_tb.sv``; the Vctrl
       range, rail timer and retries are not built yet
   * - R8
     - Pump mismatch folds the MASH phase noise into the loop band: 0.96 ps at 5 %, and
       the 32-cycle mean frequency wanders beyond 10 ppm.
     - serious
     - The pump's amplifier matches UP to DN at the actual Vctrl; eps is budgeted at
       1.5 % over the Vctrl window.
     - pump bench prints eps at 0.2, 0.5 and 0.8 VDD (eps_max_pct) for every corner
       and mismatch sample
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
     - the bandwidth and peaking rows of the model, not built yet
   * - P1
     - After a divider restart, reference edges find the PFD latched with UP high. The
       first feedback edge only clears it, so UP is high for 6.3 of every 6.4 ns and
       Vctrl rails, ending in cal_fail.
     - serious
     - The PFD has a reset input, held through hold and the divider restart and released
       between the restart's reference edge and the first feedback edge.
     - reset port in ``cells/pfd.spice``, held until just before the first reference
       edge in the loop's transistor run; the release sequence in the logic and the
       model's PFD state are not built yet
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

The first loop was reviewed after it landed, from its netlists, benches, logs and plots. The
rows below are the findings that work since then has taken up. The others (L1, L2, L4 to L8
and V1 to V5) belong to the calibrated loop and stand in ``signoff/pending`` under the items
that they change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L3
     - At ss and 125 °C the TDC's sampling latch leaves taps between 30 and 70 % of VDD
       at the read, so tdc_consistency, tdc_kept and acq_covers fail there.
     - serious
     - Each tap is a sense amplifier with a clocked tail and a set-reset latch, clocked
       by the sample edge.
     - tdc bench at every corner (rows tdc_consistency and tdc_kept)
   * - L9
     - At ff the acq bench kept code 16, whose band reaches 4.1 GHz only at 0.2 VDD, so
       covers read 1 with the lock level on the rail. The kept windows there read three
       taps over the tank while the tdc bench, driven from a clean source, showed
       nothing over one tap.
     - serious
     - The acq bench finds the chosen band's lock level from its frequency at 0.25, 0.5
       and 0.75 VDD and sets covers only within 0.25 to 0.75 VDD. The tdc bench is still
       driven from a clean source.
     - acq bench (row acq_covers) for the lock level; driving the tdc bench from the
       oscillator is not built yet
