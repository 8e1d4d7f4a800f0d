Design failures
===============

Each entry is a fault met while building the design, its cause and its fix. Open faults
stay here until they are fixed, and their rows stand in ``signoff/pending``.

Oscillator
----------

Coil inductance a third of its value
   The centre-tapped coil measured 0.4 nH, not 1.2 nH, because the second half was written
   against the first and the coupling subtracted. Both halves now follow the differential
   current, and an AC impedance check gives 1.2 nH with Q 10.8 at 4 GHz.

Tank resonated at 5.4 to 8 GHz
   The bank had no fixed capacitance. A 0.94 pF differential cap_cmim was added and the bank
   unit cut to 28 fF a side, which put the bands at 3.69 to 4.33 GHz at tt. Later resizing
   moved the fixed capacitor again.

No oscillation at ss on the low bands
   The first 24u/0.26 pair gave less negative conductance than the tank loss at 1.14 V and
   125 °C (about 152 Ω of tank resistance at code 31), so the bench measured the ring of
   the start-up kick and reported passing frequencies. The pair is now 96u/0.26, the tail
   DAC reaches 7.5 mA, and the osc bench fails any run whose swing is under 0.1 V at its end.

Off bank switches over the oxide rating
   The switched nodes were pulled to VDD with the tank swing on top, against a gate at 0 V,
   which gave 1.67 V at tt and 1.75 V at ff. An rhigh divider now holds off nodes at 2/3 of
   VDD and on nodes at 0 V.

CML buffer swing and common mode short
   The input gates were biased at 0.62 VDD, which left the tail in triode, and the real
   loads were three times the first estimate. The gates now sit at 0.85 VDD with 48u
   inputs, a 4.8 mA tail and 115 Ω loads.

Swing trim picked the wrong tail code at ff
   An ``.ic`` kick stalled one run at 32 ps (timestep too small at vtune), amp_hi read low
   from it and the bench went on. The kick is now a current pulse, and the bench exits
   non-zero on a short run or a missing crossing.

Stress terms on ground failed silently
   ``v(0)`` is not a vector in ngspice, and the failed expression kept its old value. The
   bench uses a named ground node.

Band overlap of 6 MHz at ss between codes 15 and 16
   The small bank bits were under-weighted by their switches' parasitics. Bits 0 to 3 were
   resized from fitted weights, giving 14 MHz.

Peak detector wrong both ways
   amp_hi stayed high with no oscillation, because the reference follower ran at twice the
   detector's current density and the sink was too small to discharge the hold capacitor
   within a trim step. The reference is now a matched follower pair, with a 20 µA sink and
   a 100 fF hold capacitor.

Oscillator gain steep at the top of the window
   The varactor gates sat at VDD through rhigh, so the capacitance step fell near
   Vtune = VDD − Vt and Kvco varied about tenfold over the window (about 10 MHz/V from 0.2 to
   0.35 VDD). Five varactor pairs now have their gates on an rhigh ladder at about 0.49,
   0.63, 0.76 and 0.90 of VDD and at VDD, so their steps lie about 0.16 V apart. Each coupling
   capacitor is a third of its varactor's gate capacitance, which keeps the gate swing near a
   quarter of the tank's and the steps sharp at every code's swing.

Swing trim from full tail
   At ss the swing stayed under amp_hi's trip even at full tail, and at ff full tail put about
   2 V from gate to drain on the pair. The tail step is now 0.75 mA and the trim steps up from
   tail code 3 to the first code that sets amp_hi (6 at tt, 11 at ss and 4 at ff in the osc
   bench).

Bands read while the swing still grew
   The osc bench read each band over rises 8 to 20 of a run started by a kick, while the
   swing still grew, and read 0.2 MHz (code 31) to 5.1 MHz (code 0) high at tt. Against 30 ns
   runs at code 16 it read 2.6 to 3.2 MHz high. Stepping Vtune through four levels in one run
   left Vtune sagging about 45 mV after each step, because the varactors' gates charge through
   10 kΩ and the filter's 8 kΩ, and an ``alter`` without a reset started the next run with the
   tank still ringing. Each point now runs from its own operating point with a kick sized from
   the previous runs at its level, reads rises 6 to 11 counted from 40 ps, reruns when the
   swing changes by more than 0.25 % over that span and fails after three tries, and is moved
   to its exact level along the band. The error is now under 0.7 MHz against the long runs.
   A slower drift of about 0.1 MHz per 10 ns remains at 30 ns, cause not found.

Charge pump and phase detector
------------------------------

Flip-flop reset slower than planned
   The kit's sg13g2_dfrbpq_1 takes about 0.35 ns from reset to output, so UP and DN overlap
   for about 0.42 ns with no added delay. A three-gate reset chain gave 0.5 ns; a single
   a21oi is used.

Lock-window flag too wide
   The first RC delay ignored the reset width and the flop's setup time, so win stayed high
   at ±1.2 ns. Its resistor was cut to 29 kΩ.

Replica amplifier on the NMOS gate
   An NMOS-input stage cannot pull its output below its input minus a gate-source voltage,
   and the replica loop latched at high Vctrl. The amplifier now sets the PMOS gate.

UP and DN switched in a different order
   upb (Vctrl side) came one inverter after up (dummy side), while dn (Vctrl side) came
   before dnb, so UP broke before making and DN made before breaking. That gave +7 fC a cycle,
   about 57 ps of static phase error. The Vctrl-side edge now comes first on both halves.

DN pass-gate delay
   A slow dn edge started DOWN about 100 ps late and gave 390 ps of static error. Matched
   inverter chains replaced the pass gate.

Static phase measured in a running filter
   Integrating the pump charge into the real filter gave slopes of 26 to 223 µA and a charge
   that drifted from cycle to cycle, because Vctrl moved through R1·C2 and the dummy node
   settled differently at each offset. A 100 ps time step also under-read the charge by
   2 fC. The pump bench now holds Vctrl with the bench source, steps at 20 ps at most,
   averages settled cycles and takes the zero from two offsets near lock.

Replica amplifier out of gain at the window edges
   At low Vctrl the replica's PMOS input pair sat in triode and the replica ran 53 mV above
   Vctrl (2 % eps); above 0.85 V at ss the NMOS pair had 0.1 V across it and the offset grew
   to 21 mV. The amplifier is now rail-to-rail with its input drains at diode voltages,
   with 4× wider diode loads and pair and wider PMOS steering switches. eps at ss stays under
   1.5 % up to about 0.825 VDD.

Static phase error at ss from the dummy buffer
   The dummy buffer's tails were in triode, and its offset was stepped onto the switched
   nodes at every edge (mean about −3.5 fC a cycle). Widening the UP switches first made it
   worse (4 of 8 seeds up to 70.6 ps). The buffer was rebiased and resized and the NMOS
   steering switches widened to balance the charge injection.

Hold ladder and hold settling
   The first ladder drew a code-dependent current from its divider, and the hold buffer
   could not reach the upper levels (87 mV short at code 15). Settling took 240 ns because
   the ladder was gated by hold, the R1 switch had about 190 Ω, and switching the buffer's
   tails kicked the bias nodes. The ladder is now a resistor string with a switch tree
   powered with en, a separate rail-to-rail hold buffer drives Vctrl, the R1 switch is 4×
   wider and the buffer's tails stay on. Off output devices leaked about 2 µA into Vctrl at
   125 °C, and are now stacked. Settling is 57 ns at tt and 59 ns at ss.

Comparator threshold and hysteresis of the Vctrl window
   The single-stage comparator's output inverter tripped away from the mirror's balance, so
   the high threshold was 25 mV low with 3 mV of hysteresis. A second stage balanced at the
   mirror voltage fixed both.

Spur bench stopped at ff
   An initial condition of ±50 mV on the tank stored about 54 mA in the coil at the
   operating point, and the ring at t = 0 collapsed the time step. The aborted run still
   printed a spur of −70.8 dBc, which only the ngspice error voided. The tank now starts from
   a 40 fC current pulse.

Lost measurements in control blocks
   Measured values belong to the plot that made them and disappear after ``reset``, and
   ``let const.x`` does nothing for a vector that does not exist yet. The decks carry
   values in ``set`` variables and create vectors before filling them.

PFD reset follows the divider's short fb pulse
   fb is high for one cycle of the divider's last stage, so at ss it fell while the PFD was
   resetting, whereas ref stayed high. The kit flop resets about 40 ps later with its clock
   low, so DN outlasted UP, and at ss up − dn read 37 ps less than fb − ref in the loop's
   transistor run. The old pump bench drove fb with a long pulse and did not see it. Each
   flop's clock is now held high by its own output until the reset clears it, and the copied
   ss transistor deck showed the offset at about 5 ps with no sign errors.

Pump bias slow from power-up
   ibcp carries several picofarads of mirror gates, and the 10 µA reference alone took over
   100 ns to bring it down, so Vtune reached only 0.38 V of the 0.62 V hold level after
   200 ns. A 20 ns pull-down through 3 kΩ when en rises brings Vtune within 2 mV of its hold
   level by 100 ns at tt and ss in a short deck.

Pump replica loop oscillates at 11 MHz
   In the loop's settling run at tt the pump's replica node swung about 0.47 V peak to peak
   at 11 MHz, which put 17 to 26 mV of ripple on Vtune and left UP about 15 % under DN at
   loop conditions. vbpc and rep are both high-impedance nodes, and a double-injection
   loop-gain run showed the loop crossing over at 14 to 19 MHz with −25 to −30° of phase
   margin. A 10 pF capacitor in series with 10 kΩ now runs from vbpc to rep, the
   amplifier's output mirrors run at an eighth and the capacitor on vbpc is gone. The margin
   is at least 55° at codes 1 to 63, 0.3 to 0.7 VDD and every corner, and the settling run
   at tt shows 4.9 mV of ripple. The replica's offset rose to 7 to 17 mV, and vbpc takes
   about 7 µs to come down from power-up.

Dummy node drooped through long pump pulses
   With UP or DN on, the dummy buffer carried the whole array's current into 0.6 pF, so the
   dummy moved by up to 100 mV and its recovery coupled into Vctrl. The pump bench's UP gain
   read 13 % under DN. The dummy's capacitor is now 5.4 pF, which holds it within 20 mV and
   brings the error near −5 %. The rest is open under pump_gain_match.

Static phase at loop conditions over the limit (open)
   With fb launched by the divider's retiming flop, the worst mismatch sample reached
   71.3 ps at ss and 54.2 ps at tt. At 0.7 VDD the dummy buffer's PMOS tail left
   saturation, so the dummy sat 18 mV under Vctrl at ss. Wider and shorter loads keep both
   input pairs saturated, and the ss zero without mismatch moved from 26 ps to under 7 ps.
   With mismatch the worst sample is now 57.7 ps at ss and 51.6 ps at tt. What is left is the
   same at every level and code, which points to a random skew between the UP and DN paths,
   including the PFD's clock-hold gates. Pulsed flop clocks were tried earlier and dropped.

Folded-cascode dummy driver with a matched splitter (attempt on static_phase, open)
   The dummy driver became a rail-to-rail folded cascode on 30 pF with an offset of 0.44,
   0.01 and −0.39 mV at 0.3, 0.5 and 0.7 VDD (tt), the steering and replica switches were
   made twice as wide, each flop output was buffered, and UP and DN left one splitter cell
   with equal edges. The nominal zeros moved to −15.6, 15.3, −50.9 and −24.4 ps (0.3, 0.5
   and 0.7 VDD at code 20, 0.5 VDD at code 43). With equal crossings both switches of a
   steering pair are off at the window's edges, and the stranded node's charge moves the
   zero. An ideal dummy source gives the same zeros, so the earlier buffer's offset had been
   hiding this. The cells were returned to the landed design.

Skewed splitter outputs (attempt on static_phase, open)
   With the UP outputs falling fast and the DN outputs rising fast (5 to 1), the nominal
   zeros came to 1.1, 2.0, −16.7 and −5.5 ps, but the worst of 20 mismatch samples at tt rose
   to 68.3 ps (σ about 21 ps) against 51.6 ps landed. A 3 to 1 skew, 48 µm NMOS switches and
   the landed buffer at four times the area were worse. The small, slow splitter devices and
   the extra PFD stages add their own timing mismatch. The cells were returned to the landed
   design. Larger splitter devices and own flops of four times the area are not tried yet.

Gain mismatch from a slow dummy node (attempt on pump_gain_match, open)
   With the dummy node on 30 pF, UP read 11.7 to 22 % under DN. The driver's output
   resistance (about 1.6 kΩ) and its 50 ns time constant let the dummy drift with the mean
   phase, and a curve read one cycle a phase carried that drift into the next point. A large
   capacitor alone is therefore not the fix; the dummy needs a DC output resistance near
   20 Ω from a two-stage driver.

Charge curve at every level and code over the pump bench's time (open)
   A pump bench that read each phase on the second of two cycles, in 25 ps steps over
   ±0.5 ns at 0.3, 0.5 and 0.7 VDD with code 20 and at 0.5 VDD with code 43, took about
   10 minutes of CPU for each level's curve at tt. The bench now takes each level's operating
   point by alter in one run, reads each curve as two ramps outward from zero in the nominal
   run alone, and the mismatch samples read only their zeros, two cycles at ±25 ps at
   0.5 VDD and one at each other level and code. The nominal run still costs 956 to 1048 s
   and a sample 41 to 55 s (development runs of signoff sim on a loaded machine), against
   about 600 s and 35 s: each reference cycle costs about 1100 Newton iterations, and each
   operating point 813 iterations of gmin stepping, since direct Newton fails and ngspice
   does not start from the previous solution. trtol 7, 3 and 2 moved a gain by 2.5 %, 1 %
   and 0.6 fC at the middle point, a 200 ps step limit moved the charge by 0.3 fC, and
   smooth sources and KLU saved about 5 % each, so the bench keeps a 100 ps limit with
   trtol 1, within 0.1 fC and 0.3 % a side of a 10 ps limit.

Folded-cascode dummy driver with the landed splitter (attempt on static_phase, open)
   The earlier attempt's folded-cascode driver on 5.4 pF, with the landed splitter, gave
   nominal zeros of 42.9, 1.1, −33.6 and −1.4 ps at tt (0.3, 0.5 and 0.7 VDD at code 20,
   0.5 VDD at code 43). The Vctrl-side switch's turn-off strands the steering node by an
   amount that depends on the level, and the landed buffer's offset had partly cancelled it.
   Switches twice as wide gave 90.6, 11.1, −72.0 and 2.2 ps, and half-size charge-cancelling
   devices 42.0, 0.7, −30.3 and −1.5 ps, so the channel charge is not the cause. An overlap
   of both switches through each transition is not tried yet. Cells returned to the landed
   design.

Pump drivers four times as strong (attempt on static_phase, open)
   inv_4 and buf_4 drivers in place of the landed ones gave nominal zeros of 10.9, 15.7, 3.5
   and 2.9 ps at tt and a worst of 20 samples of 50.3 ps against 53.2 ps landed with the same
   bench and seeds, but 59.2 ps at ss against 49.8 ps, and eps −5.6 % at tt against −5.1 %.
   Eight-fold output stages gave zeros of 35.6, 45.2, 29.4 and 29.1 ps. The larger drivers
   widen the spread at ss. Cells returned to the landed design.

Both pulses ended by one common delayed reset (attempt on static_phase, open)
   nand2_2 gates on the reset delayed by two or four buf_1 ended both pulses. The nominal
   zeros came to 91.5, 74.5, 38.4 and 60.4 ps with two buffers and 54.9, 56.3, 31.8 and
   37.5 ps with four, a large UP deficit whose cause is not found. Not run with mismatch,
   cells returned to the landed design.

Dividers
--------

CML latch with an NMOS tail at ss
   With a tail, a clock pair and a data pair stacked at 1.14 V and a threshold near 0.5 V, the
   tail node sat near 0.2 V and the off clock device kept conducting, so the cell did not
   toggle. The clock pairs are now AC-coupled, biased at vbn, over a 330 Ω resistive tail.

CML-to-CMOS delay varied with the swallow pattern
   An AC-coupled self-biased converter loaded the first cell and moved its delay between
   140 and 350 ps, which pushed the first cell's loop past two input cycles: 8 of 16 cycles
   miscounted at ss and 4.1 GHz. It is now DC-coupled mirrored differential stages with a
   quarter-size cross-coupled pair.

Loads of the first 2/3 cell
   With 1.1 to 1.65 kΩ loads the ÷3 timing wandered at ss, and lower values stopped the cell.
   2 kΩ restored the loop gain.

Stray fb edge at power-up
   The retiming flop clocked before the reset synchroniser had seen an edge. The flop is now
   held directly by rst.

Post divider ratio logic
   c = a gave ÷4, and c = not b had a stuck state (001). c3 = nor(b, c3) copies a and
   corrects itself. An over-strong override in the OR gate held the ÷3 output high about
   60 ps too long (57 % duty at ff), and a CML ÷2 clocked by the OR output sat balanced at ss,
   so the ÷6 toggle is TSPC.

Swapped enable devices
   The post divider's enable switches had gate and source exchanged, so ÷2 was dead.

Counter and TDC
---------------

CML ÷2 of the counter did not divide
   With 2 µm devices and the clock at VDD − 0.25 V the clock pair was in triode and the swing
   collapsed to about 50 mV. 8 µm devices give 0.45 V at every corner.

Counter too slow at ss
   The ripple carry of the 8-bit count missed at ss. The count is split into two nibbles with
   a carry registered one period early.

Counter decision behind the TDC wrap
   The counter's decision point lagged tap 0 by about 90 ps at tt and gave whole-count
   misreads. A longer alignment delay on smp moved it onto tap 0 (skew −12.5 ps at tt,
   −13.2 ps at ff).

Metastable count capture at ss
   The first retiming flop went metastable near the edge and left count bits unresolved.
   The count is captured from the second flop, so q counts to the second divided edge after
   the sample while the TDC times the first; the offset is constant.

TDC bubbles and two-tap steps
   A shared write node flipped held cells between samples, and cells that compared two line
   nodes switched at the later node's threshold. Each cell now has pulse-gated write devices
   next to its nodes and reads one line node through a local inverter. The decoder takes the
   majority of each bit and its neighbours, which removed the last bubbles at tt.

Decoder error above one tap
   Measuring the period over one divided period allowed up to 1.5 taps of error. The period
   is taken over two or more periods, so the line spans about 2.5 divided periods at ff.

Pulsed sampling latch
   The first sampler was a cross-coupled latch written through the line node while a 310 ps
   pulse was high (about 450 ps at ss), and the rising side of a flipped cell was pulled up
   only by its 0.25 µm keeper. At ss and 125 °C the latch's balance point sits in weak
   inversion, with a time constant of 80 to 100 ps, and the tdc bench stopped on taps still
   between 30 and 70 % of VDD at the read. Wider keepers, an equalised latch, a weaker latch
   PMOS and a tail-pair cell were tried and dropped, and a narrower pulse became a runt at
   tt. Each tap is now a sense amplifier with a clocked tail and a set-reset latch, clocked
   by the buffered sample edge. The clock's two long-channel stages place the sample so that
   the TDC's wrap meets the counter's decision. The first set-reset latch had 0.3 µm PMOS
   devices and took over 300 ps at ss to drive its 5 fF load, so its gates are now 0.8 and
   0.6 µm. At ss a tap whose node is in transit at the clock still resolves 300 to 800 ps
   after it, and the tdc bench reads some of them mid-rail, so the rows stay open at ss.

First tdc sample at 8 ns moves the kept share at tt (open)
   The tdc bench now takes its first sample at 8 ns, with KLU and a clean clock drawn as a
   trapezoid without corner breakpoints, and costs 656 s at tt against about 1262 s. Starting
   20 ns earlier, the counter reaches every sample 40 counts lower, and at tt one sample's
   word then differs in tap 1 and falls inside the guard, and another is counted one dck edge
   late, so the kept share went from 68.75 to 65.62 % and the skew from −9.4 to −21.3 ps,
   with misreads still 0 and the tap, span and aperture unchanged (development runs of signoff
   sim, schematic). A counter started in a preset state would give the same counts; not
   tried.

Far end of the line slowed by the sampling clock at ss
   The tdc bench requires the delay to the far end of the line to stay within a tenth of a
   period over every edge, which shows that its edges pair. Each sampling clock slows the
   edges in flight, and at ss the line holds about six periods, so with the sense amplifiers
   the far node's delay spread over 72.5 ps against 50 ps in the CI run (37.4 ps at tt and
   46.0 ps at ff), and the bench stops there at ss. With the check relaxed for a trial run,
   the same ss run went on to stop on two levels still mid-rail at the read. The bench now
   takes the tap from edges that met no sample, with a bound that grows with the node's
   delay (Tdc bench on the logic's timing).

Tdc bench on the logic's timing
   The tdc bench sampled every 2.016 ns with smp high for 0.75 ns and read the word 1.2 to
   1.6 ns after the taps' clock, while the logic holds smp high for a reference period and
   reads the word two periods later. A first change placed the samples 4.5 ns apart with smp
   high for 2.5 ns and the word read 2 ns after the taps' clock. At ss smp was then low for
   less time than the line's 2.9 ns delay. After each fall of smp the pulses then in flight
   shrink, and near the far end some vanish, so three of the 16 words at ss held a lost
   pulse in their far taps and one decoded a period of 9 taps instead of 7. The far node's
   delay also differs by 80 to 95 ps at tt and ff between edges that run with the clock high
   and those that run with it low.

   The samples are now 5.53 ns apart (11 dck periods and a 31.25 ps step). smp is high for
   1.75 ns and low for 3.78 ns, longer than the line's delay at ss with the half-period late
   code, so the disturbance of the clock's fall has left the line before the next word. The word is read
   2.5 ns after the taps' clock, after smp has fallen as in the logic, and the count just
   before the next sample, at least 2.5 ns after its capture. Sixteen positions with the
   late codes still cover a divided period in 31.25 ps steps, and the deck runs 97 ns
   against 74 ns before. The tap comes from edges that entered with the clock low and met no clock edge
   in flight, each of which must pair. The pairing bound is a tenth of a period or 4 % of the
   node's delay, whichever is larger. A count on either side of the counter's threshold is
   accepted within the measured aperture, and its word is judged by the misread count. No
   row's limit moved. The development runs of signoff sim at tt, ss and ff, schematic, gave:

   ======  ========  =======  =======  ========  ========  ==============  =====
   Corner  Misreads  Kept     Tap      Aperture  Skew      Lost far edges  CPU
   ======  ========  =======  =======  ========  ========  ==============  =====
   tt      0         68.75 %  52.9 ps  11.9 ps   −24.6 ps  0               468 s
   ss      0         50.0 %   75.3 ps  133.8 ps  +36.4 ps  8               458 s
   ff      0         81.25 %  37.5 ps  11.4 ps   −27.9 ps  0               507 s
   ======  ========  =======  =======  ========  ========  ==============  =====

   No sample fell inside the counter's aperture in these runs, and the thresholds are the
   same without the allowance. The kept share at ss sits on its limit, because a one-tap
   guard on a period of 6.5 taps keeps about 54 % of the positions. The guard that the skew
   and aperture call for is 2 taps at ss and ff against the 1-tap guard.

Far end of the line loses short pulses at ss (open)
   At ss the line shortens a high pulse by about 26 ps over its length (a median of 248 ps
   at its first node and 222 ps at its last), and the far end swallows a pulse some 15 ps
   short. About 1.9 ns after one fall of smp, as the counter's retiming flops switched, a dck
   pulse was 234 ps against 243 ps. It was still in the line at the next clock, and that
   word held no pulse past tap 30. The decoder still read its period as 7 taps and its time
   within a tap, and the logic samples far less often, so its words do not meet such a pulse.
   Eight pulses in that run never reached the last node (development run of signoff sim at
   ss, schematic). In the CI run of 3c69645 at ss the pulse missing at the last node near
   24.5 ns entered the line between the counter's capture pulse and the fall of the taps'
   clock (21.5 to 21.9 ns), one line delay earlier, and pulses at the first node narrowed to
   143 ps at the least against a median of 248 ps, so the clock's and the capture's edges
   disturb the line. The line's rise and fall are to be balanced at ss.

Count captured in two banks loads dck at ss (open)
   A second bank of eight flops capturing the count on dck's falling edge, with the bank
   chosen in the TDC decoder by the fraction's top bits, and a tdc bench on the product's
   timing over the band range that the first two windows measure (sample positions 4.5 ns
   apart, the word read 2 ns after the clock), were built and run on transistors but are not
   in the repository. At tt and ff the bench gave no misreads and kept 62.5 and 87.5 % of the
   samples, and the acq bench covered its target. At ss the second bank's clock load slowed
   dck so that the delay line lost pulses above about 4.05 GHz, and the acq bench failed
   there. The margin from a read to the chosen bank's flip missed its bound at tt and ff,
   with the ÷2's duty error at 4.6 to 6.5 % against the 2 % the review assumed. Three
   attempts to unload dck failed at ss: the second bank on a driver of its own from dckb, a
   two-stage buffer, and a driver of 18 and 9 µm. The counter's single bank stands, and the
   tdc rows at ss and ff stay open.

Crossings of the ranges (open)
   ``make crossings`` runs each block's shortest bench at slow and cold, fast and hot at low
   supply, and with the passives against the transistors (``crossings/results.md``). The hold
   buffer settles in 78.6 ns at ss, 1.14 V and −40 °C against 60 ns, because its tails mirror
   the bias cell's constant-gm reference, whose current is lowest with wcs resistors in the
   cold. The post divider's ÷2 latches never toggle with ss transistors and bcs passives,
   since their hold gain falls below one. The MMD counts 16 + p + 8 at p = 6 and 7 at ff,
   1.14 V and 125 °C, probably from leakage of the TSPC cells' dynamic nodes. Kvco spreads
   36.6 % at slow and cold and 22.5 % at fast and hot, because the varactors' step moves with
   the threshold voltage. None of these is mended yet.

Loop and acquisition benches
----------------------------

Two Icarus co-simulations in one run
   A second d_cosim instance stopped ngspice ("This VVP simulation has already run"). The
   MASH and the behavioural divider share one wrapper.

Time reversal between Icarus and ngspice
   Delays inside the divider's Verilog, or a d_cosim output delay shorter than the time
   step, ran Icarus ahead of ngspice. The Verilog has no delays, and the output delay is
   longer than the step.

Cubic fit through the varactor curve
   The S-shaped curve made the cubic turn back on itself. The fit is straight segments
   through the measured points, with a leave-one-out residual.

Band chosen at mid-supply
   Lock at 0.35 V, where Kvco is 10 MHz/V, asked for pump code 253. Of that band and its
   neighbour, the one whose lock point is nearer mid-supply is taken.

Divider latency in the count check
   The behavioural divider applied p in the same cycle and the count check read p
   mid-cycle, giving 7 false errors in 10. Both follow the transistor MMD's one-cycle
   pipeline.

Wide d_cosim ports
   Icarus through d_cosim garbled an input port wider than 32 bits, so the first cold start
   held the logic in reset and the oscillator never started (1496 s of CPU lost). Inputs
   are split into ports of 32 bits or fewer.

Repeated windows read the same word
   Every window run starts from the same state, so a repeat at one code read the same word
   and was discarded again. The first sample is delayed by the logic's elapsed time modulo
   the divided period.

Slow operating point of the window runs
   Gmin and source stepping took about 60 s a window, and an ``.ic`` on the counter's latch
   made it fail. One operating point a corner is reused as ``.nodeset``.

Operating point of the acq bench at tt
   With the drawn bank's wire loads in the bank's schematic the acq bench stopped at tt in its
   operating point deck after about 640 s, when ngspice's transient operating point failed
   ("timestep too small" at vsup). Gmin and source stepping failed on that deck with the old
   estimates too, and the bench had run on the transient fallback. The cause lies in the TDC's
   40 set-reset latches, which hold between samples with both inputs precharged high and so
   have a metastable DC solution besides their two states. The deck now carries a
   ``.nodeset`` on both nodes of every latch at the word that a sample of the resting line
   gives (every tap low). Dynamic gmin stepping then converges in 71 s at tt, 61 s at ss and
   59 s at ff, and in 44 to 60 s at ff_hot, ss_bcs and ff_wcs. At ss and ff every node lies
   within 0.1 mV of the former operating point, and a window at tt started from the opposite
   word read the same samples, so the windows measure as before (development runs of signoff
   sim on 24a917a, schematic).

Operating point of the acq bench at ss_cold (open)
   At ss, 1.14 V and −40 °C gmin stepping meets singular pivots at the counter's capture
   device, which a nand of the retiming flops drives. Those TSPC outputs float while dck is
   low and are held by leakage alone, most likely too little at −40 °C. The transient fallback
   then stops at hold. It fails alike without the latch nodesets and with the old wire loads.
   ``.options rshunt=1e12`` in the deck converged in 19 s, but at ss it moved leakage-held
   nodes by up to 26 mV, so it was not taken in. The acq bench is not one of the crossings'
   benches.

Bit widths in the repeat search
   A 2-bit field turned a gap of four windows into zero, and a product inside a concatenation
   was cut to 8 bits. The 64-tap logic bench caught both.

Word nets tied to the tail code
   The acq bench named the TDC word t0 to t39, which are also the oscillator's tail-code
   nets, so the first four taps were tied to the tail code's 100 Ω sources. At tail code 8
   every word began 0001, the decoder placed the last rising edge a period too far, and at
   tt six windows in a row at code 8 were discarded as if on the wrap, while the TDC drove
   the tail code. The earlier kept window at code 8 that read 24 MHz low came from the same
   decks. The word's nets are now tap0 to tap39, and a test keeps them apart from the tail
   code.

Repeats at code 8 on the wrap
   The repeat's phase came from the discarded window's words, with a tap of error for each
   window ahead, and the sample delays were taken as a quarter and a half of a period,
   although at ff they are 0.19 and 0.38 of it. A tt run with the first latch gates
   discarded three windows in a row at code 8. Phases are now handled in taps, the delays
   enter as fixed tap counts (2.3 and 4.6 taps), and the eight-cycle advance is refined at
   each later window at the code. On the logic bench's 56 ps line the repeats that landed on
   the wrap again fell from 73 of 354 to 42 of 339, and on the 70 ps line the cases that ran
   out of discards fell from 10 to 3. It has not been shown on transistors yet.

Same repeat after a discarded repeat
   A repeat that was itself discarded could be placed again at the same gap and position.
   Near a half-integer advance (98.5 divided periods a window at code 22 on the 56 ps line)
   it landed on the wrap six times and ended in cal_fail. A discarded repeat now moves to
   another position.

Check window at a measured code
   With a check window on every computed code, a code equal to the first or second one took
   itself as the reference for the code step, a step of zero, and ended in cal_fail. The
   logic bench caught it. The reference is now one of the other measured codes (Half-integer
   relock keeps the code farther from mid-supply).

Step limit slows the tank
   Trap integration runs an LC tank slow by about (2πfh)²/12. At code 16 and tt the band deck
   read 3.9468, 3.9449, 3.9371 and 3.9212 GHz at 4, 5, 8 and 12 ps steps, 12.9 MHz low at the
   windows' 8 ps. The band runs that judged the lock level used 5 ps, so they saw a faster
   oscillator than the windows had measured, about a tenth of VDD of lock level. The band runs
   now use the windows' step, and a 4 ps run beside it gives the band at a zero step.

Band deck biased apart from the windows
   The band and trim decks fed the oscillator an ideal 50 µA where the windows have the bias
   block. At code 9 and tt the band deck ran 4.7 MHz below the check window's tank, about
   0.07 VDD of lock level. The band and trim decks now take the bias block.

First sample before the line is full
   At ss dck started 3.4 ns into a window run and the first sample came at 4 ns, so the far
   18 taps of the start word had not seen an edge, and the boundary of a filling line decodes
   as a false edge. The first sample now waits 7 ns, and a word whose far period holds no edge
   fails the window.

Count still moving at the read
   At ss the count lands 2.4 to 2.8 ns after a sample edge, against a read at 3.0 ns. The read
   then came 3.4 ns after the sample, and the bits must agree at probes 0.2 and 0.4 ns before
   it. In the acq bench at ss the rising count bits later passed 0.8 VDD about 3.0 ns after
   the sample, exactly at the earliest probe, so the margin was zero. The read now waits
   3.8 ns (acq bench at ss, schematic, read settled at 3.0 ns).

Counter high bits at ss
   In an ss window run at 4.118 GHz the sixteen-cycle check window's count should have
   reached 223 from 12, but bits 6 and 7 never set. Alone at ss and 4.12 GHz the counter lost
   bit 6 at every step from 63 to 64, because its next state settled only about 135 ps before
   the dck edge. Bits 6 and 7 now take carry4 through one nand2 as bit 5 does, with the bits
   above bit 3 gathered beforehand, and the counter counts all 286 edges of that run. With
   this counter the tdc bench at ff finds two samples 0.2 ps apart on opposite sides of the
   counter's threshold and stops, so tdc_consistency and tdc_kept at ff are open again. The
   bench now accepts a count on either side within the retiming flop's aperture (Tdc bench
   on the logic's timing).

Oscillator-driven tdc bench does not start (open)
   The tdc bench was rebuilt to clock the counter from the oscillator and its buffer, with
   each sample timed from the tank's zero crossings. The whole deck finds no operating point,
   so it starts from uic with the oscillator at its own operating point. With the old tail
   mirror it ran at tt and ff (misreads 0, kept 62.5 % and 84.4 %), but with the filtered
   tail mirror the tank stays at microvolts after that start at ss and ff. The bench in the
   product still drives the counter from a clean source.

Step-up trim stopped on a still tank at ss
   With the trim stepping up from tail code 3, the loop bench's oscillator run at ss found a
   tank that had not started within 10 ns at code 3 and stopped the bench as on a failed run,
   so the CI run had no loop figures at ss. A still tank is now taken as a small swing and the
   trim steps on, and the rerun at ss ended at tail code 11 with no count or sign errors.

Loop transistor run at ff over its time limit
   In the CI run the ten-cycle transistor run at ff, with the idle TDC's latches starting at
   mid-rail from the operating point, was still running when the loop bench reached its
   90-minute limit with nine runs sharing 8 cores. The limit is now 110 minutes. In the next
   CI run the ff transistor run took 3182 s of CPU and the whole bench 5585 s, inside the
   limit; its cost sets the length of CI (ci-time in the pending list).

Trim undecided at ss in the acq bench
   At ss the acq bench's trim run at tail 10 read amp_hi at 0.356 V over its last nanosecond.
   The comparator switched 11.6 ns into the 12 ns run, about 6 ns after the swing came near
   its trip point. The logic reads amp_hi 12.8 ns after a tail step, so the trim runs now
   last 20 ns at every corner, and an undecided level still stops the bench. At ss the trim
   picks tail 10.

Band run at ff stopped on its first step
   At ff the transient could not leave the operating point for Vtune between 0.248 and
   0.250 VDD at codes 10 and 16, while 0.24 and 0.251 VDD ran. Gear, tighter tolerances,
   more iterations and leaving out the kick did not help, and a start with uic moved the band
   by 80 MHz. The band run's source now starts 0.002 VDD above its level and steps down within
   0.5 ns, which moves a band by about 0.1 MHz.

Hold level from power-up
   In the cold start on transistors Vtune was still 0.02 V during the first window and
   reached only 0.36 V of the 0.62 V hold level after 200 ns, so the first window measured
   the band at the bottom of Vtune. The pump's start-up pull-down (Charge pump and phase
   detector, Pump bias slow from power-up) mends it in a short deck. The long cold start has
   not been run again.

Operating point of the power bench
   With every block in one deck the operating point did not converge, first at ss and then,
   after the pump and window comparator changed, at tt too. The divider's and the counter's
   TSPC nodes have no DC solution while they run. The deck now holds the MMD and the PFD in
   reset and the counter disabled over the operating point and releases them at 1 ns, as the
   logic does at power-up; tt converges by source stepping and gives 22.0 mW. The row is held
   at tt only, and ss was not run again.

Ten-cycle transistor run stopped by its time-out
   The first inlock run at tt stopped at its 45-minute limit, because a bench's limit counts
   wall time and the run had half a core on a loaded machine. It took 2146 s of CPU (fit 232 s,
   transistor run 1914 s) when rerun, and the loop and inlock limits are now 75 minutes.

Acq bench over its CPU share
   The acq bench took 3794 s of CPU at tt and 4412 s at ss in a clean-clone CI run against
   2200 s a corner. A profile of one eight-cycle window at code 16 (tt, 469 s) puts 75 % of
   it in the window between the reads, at the 8 ps step limit throughout (125 points a
   nanosecond, 3.9 Newton iterations a point, 91 % in device evaluation, one rejected
   point), so the windows the logic asks for cost about 7 s a nanosecond: 307 ns at tt and
   410 ns at ss, about 2270 s and 2900 s before the trim, operating point and band runs.
   Attempt 1, looser Newton tolerances (reltol 1e-2, abstol 1 nA, vntol 0.1 mV): windows
   about 15 % cheaper, but the pilot word at tt moved one tap and at ss the check window's
   first sample moved a whole divided period and a count bit was read at 0.82 V, so the
   default tolerances stay. Attempt 2, a 10 ps step limit: the same CPU, and the end word of
   the window at code 16 moved onto the wrap, because trapezoidal integration slows the
   tank more at a longer step; not adopted. Attempt 3, KLU in the band and trim decks: 7.2 s
   against 6.6 s for a band deck, not adopted. The bench now takes 3355 s at tt and 3831 s
   at ss with every window's count and word, the codes and the lock level unchanged.
   On commit 45bfcea with two other runs beside it the bench took 1070 s at tt and 1218 s
   at ss (the window at code 16 161 s), and in the clean-clone CI of e09956d 3437 s and
   3974 s (the same window 576 s), with the same windows, codes and lock levels. Eight
   copies of a 20 ns window deck at once took 40 to 43 s each against 33 s for one alone,
   so the CI's load does not explain the difference, and its cause is not found. The
   clean-clone CI of 4d3d8db, on another machine of the same kind, took 1858, 2154 and
   1285 s at tt, ss and ff, inside the 2200 s share, with the same codes and lock levels and
   CPU close to that machine's development runs, and the whole CI took 46 minutes.

Pilot sample prediction misses the bank's curvature (open)
   See Computed acquisition releases late. Its first window at code 16 cannot be placed, as
   nothing is known of the frequency before it, so a discard there costs two repeats of about
   600 s each on transistors. At ss with the fixed capacitor at 21.0 µm the check at code 1
   (4.121 GHz), placed from the pilot, was discarded with the same word at both ends (its
   sixteen cycles advanced 211.007 periods), and its repeat cost another 820 s (development
   run of signoff sim on 6a0f44d, schematic).

Model
-----

Model's Kvco near mid-supply set by the bit fit
   The tank fit solved the varactor part together with the bank bits, so code 16's
   mid-supply frequency came from the bit fit, 0.75 MHz off its own run, and its points were
   0.1 VDD apart around mid-supply. Against a sweep in 0.025 VDD steps the model's local Kvco
   was off by up to 12 % between 0.44 and 0.59 VDD and read the drift bandwidth about 6 %
   low. The varactor part now comes from code 16's own sweep with points at 0.45 and
   0.55 VDD, and the drift is read at 17 levels. The fit agrees within 1.5 % over 0.31 to
   0.69 VDD.

Settling run left Vtune unloaded
   The behavioural oscillator of the settling run draws nothing from Vtune, while the
   model's filter carries the varactors' 0.2 pF. The settling deck now carries 0.2 pF on
   Vtune.

Kvco window need never read below the window in use
   The model started its needed-cycles figure at the window's length, so it could not show a
   shorter need. It now starts at zero.

Jitter total at ff over its limit (open)
   jitter_total is 1.503 ps at ff against 1.5 ps (model bench, CI of 4d3d8db), almost all of it
   the pump's folding of the modulator at the fraction 2/3 (about 1.47 ps). Folding follows
   the pump's gain mismatch (Pump and phase detector sections), and it is phase-detector
   noise that the loop passes inside its bandwidth, so three attempts lowered the pump table's
   target from 127 µA at 100 MHz/V, in the logic's reset table and in the model alike. At
   123, 120 and 115 µA the model bench gave jitter_total 1.497, 1.492 and 1.486 ps at ff,
   with peaking 1.80, 1.82 and 1.87 dB and bandwidth_low 1.47, 1.44 and 1.37 MHz there, and
   at 115 µA bandwidth_drift_high at ff came to 2.00 MHz. At ss, though, the model's first
   computed relock, to 26.24 after the table is filled, ended in cal_fail at the same
   reference edge in all three, which the 127 µA table does not do (development runs of
   signoff sim at ff and ss). A display in a copy of the logic (not committed), rerun on the
   120 µA run's inputs, shows the first acquisition finishing and a second one starting about
   2 µs later, which ran out of discards (six in a row) and raised cal_fail. The 127 µA logic
   on the same inputs also starts a second acquisition there but finishes it. Why the lower
   pump code leads to that second acquisition's discards was not traced, and the 127 µA
   target stands.

Bandwidth drift over 0.3 to 0.7 VDD (open)
   Kvco peaks near 0.62 to 0.65 VDD at 1.16 to 1.42 times its mid-supply value, so a pump
   code set at the lock level gives 2.18 to 2.29 MHz at the far side of the window. With the
   pump at exactly 5 µA a unit the model still gives 2.03 to 2.13 MHz, and a lower pump table
   target takes the low side under 1 MHz at ff. A flatter Kvco over the window, or a
   narrower drift range for the lock level, is needed.

Model's Kvco table points differ from the logic's (open)
   The model's table takes 4-step secants at 0.35, 0.5 and 0.65 VDD on a 0.4/15 ladder,
   while the logic takes ladder points 0, 4, 11 and 15 on a 0.412/15 ladder. The logic's own
   entries, computed from the same fits, have a worst error of 5.09 % at tt, 4.94 % at ss and
   4.89 % at ff against the model's 2.88, 3.94 and 3.54 %.

Output path noise at a held point
   The post divider's clock reaches it through coupling capacitors, so its pair always sits
   balanced at DC and an operating point at points through the edge did not converge. Its
   noise is taken at the balanced state, found by gmin stepping in the same deck as the
   transient, which covers the clock's crossing but not the whole cycle. With its input held
   at the switching point the output buffer's keeper latch gave the inverters an unbounded
   gain, so only the buffer's input stage over its slope is counted. Slopes from averaged
   mid-levels moved with the record's length, and are now taken ±10 ps around the crossing of
   the divider's outputs. The inverter stages are not counted (open).

Model bench over its CPU share (open)
   The model bench took 975 to 1037 s of CPU at tt on a loaded machine against 800 s. Its
   pump deck alone takes about 254 s, the plant's hold, window and sample delay decks 45 s,
   and the modulator's sweep over 51 fractions about 21 s.

Logic
-----

Kvco table written one code late
   The write strobe and the code counter advanced on the same edge, so every entry landed on
   the next code and code 0 stayed zero. The write code is now a register of its own, and the
   logic bench's table check caught the fault.

Logic windows ran out of tries on a 56 ps line
   Repeats rotated the three sample positions blindly. At code 3 on a 9-tap period, nine
   segments made a whole period, so every repeat met the same phases and the power-up fill
   ended in cal_fail. Repeats are now placed by prediction from the failed window's count.

Relocks on 40-tap lines run out of discards (open)
   With the swing trim stepping up from code 3, every later window's sample phase moved, and
   the logic bench's top-band relock on a 56 ps line ran out of discards. Since the Kvco
   windows run 256 cycles, the power-up ends on another sample phase and the 56 ps line
   passes, but the cause was not removed. The 70 ps line still ends in cal_fail on its
   4.1 GHz relock and stays as a listed miss.

Windows near a half-integer advance
   With the fixed capacitor trimmed to 21.0 µm the acq bench at ss met code 16 at 3.768 GHz,
   7.0 to 7.2 taps a divided period, where an eight-cycle window advanced 0.46 of a period.
   The start phases that keep both ends clear then form an arc of about two taps, and the
   repeat's predicted phase was about a tap off, so seven of eight windows were discarded and
   the bench ended in cal_fail. The period rounded to whole taps, the sample delay constants
   (0.3 and 0.5 taps short at ss), a refined advance that took a wrong whole turn, and a
   repeat that read the same two words again at another position each added to the error.
   The model bench at ss ended its power-up in cal_fail the same way in the logic's Kvco
   window, where a 256-cycle window at code 26 advanced 0.54 of an 8-tap period.

   After a discarded eight-cycle window whose advance lies within a third of a period of the
   half, acq now runs its repeat over sixteen cycles and halves the count, since two
   contiguous windows' middle sample drops out of their mean. The decoder gives the period
   in quarters of a tap, acq ends the clear arc on its whole taps, the refinement takes its
   first whole turns from two windows' mean, and the logic's Kvco window doubles its repeats
   on the same rule. The model bench at ss then relocked in 4.68 µs computed and 5.00 µs
   searched (development run of signoff sim on 6a0f44d, schematic). Sixteenths of a tap were
   tried first and grew the logic by about 5500 cells for no better result on
   ``tb/acq_tb.sv``. On that bench the 70 ps line and a line like ss's each miss one band
   choice near a tie (3.3 to 3.5 MHz), and both stay as listed misses.

Lock never asserted around the model
   The plant read win only from PFD pairs logged inside one reference cycle. A pair whose fb
   edge came early is closed by the next reference edge, so win fell each time the
   modulator's error changed sign and the 64-cycle lock count never finished. The relock
   bench now takes win from the last pair of this or the previous cycle.

Logic bench read the previous cal_fail
   A set-point write clears cal_fail a cycle later, so the bench's first check read the old
   flag. The bench now waits for a cal_fail raised after the write.

Relock never within 10 ppm
   Around the loops fitted at tt, ss and ff the 32-cycle mean frequency still wandered 10 to
   23 ppm after lock, so every relock ran to the record's end. A 32-cycle window spans
   205 ns, so 10 ppm is 2 ps of phase between its ends, and the modulator's own pattern
   through the loop swings such windows by 6 to 9 ppm. The relock is now judged on its
   transient: each window's mean frequency less that of the same plant locked at the target
   under an independent MASH 1-1-1 of the register's ratio, with the absolute 256-cycle mean
   within 10 ppm over the same span. The plant's fb edges now clock the logic's modulator, and
   the plant divides by the logic's p.

Rail retry on the computed relock to 3.9 GHz
   With the varactors' measured load on Vtune in the filter and the sequencer taking acq's
   kept code, the computed relock to 3.9 GHz at tt released at 1.63 µs on code 17 at
   0.54 VDD, then Vctrl swung to 1.04 V within about 25 cycles, set vc_hi for 16 cycles and
   the logic measured again, so the relock ended at 6.03 µs. The level error was only about
   30 mV. The cause was the divider's restart: the plant restarted one modulus after div_rst,
   while the MMD deck needs about 32 oscillator cycles to its first edge whatever p is
   (31.93 to 31.96 cycles at tt for p from 0 to 15, 32.28 at ss), so the loop started
   −0.2 to +1.9 ns off zero phase, and the IP itself would have started about 1.6 ns late.
   Fix: the logic gives the cycle after the divider's first edge the modulus 2N − 32, so the
   second edge falls on the second reference edge, and the PFD leaves reset a reference cycle
   and a half after div_rst, between the two; the plant takes the first edge's latency from
   the divider deck. Start errors are now −0.13 to +0.09 ns, and the model runs at tt, ss and
   ff relock without a rail retry.

Relock at ss ends in cal_fail
   Around the plant fitted at ss, the logic's power-up Kvco table stalled at code 1 on the
   ladder's level 4 (0.40 V) and raised cal_fail at edge 5337, so no relock was measured. The
   window repeats assumed that the sample delay cells step a quarter and a half of a divided
   period, but at ss they step 195, 380 and 542 ps, 2.6, 5.1 and 7.3 taps against a period
   of 7 taps at code 1, so the twelve repeats cycled through three placements that all lay on
   the wrap. Fix: the repeat logic predicts each placement in sixteenths of a tap from the
   delay cells' fixed steps, as acq does. The model at ss then relocks in 4.81 µs computed and
   4.32 µs searched.

Kept code far from the check window
   With the repeats placed in taps, acq at ss kept a code predicted four codes from its check
   window, from the straight line through the first two codes, and on the 56 ps line this
   locked the lowest band at 0.218 VDD, outside the window. Fix: a kept code two or more codes
   from the check gets a check window of its own before release. A kept code one step from
   the check across the bank's largest step (codes 15 to 16) still rests on the line: on the
   relock to 3.9 GHz at tt the release level came 133 mV under the lock level, and the relock
   still met at 4.14 µs (open).

Modulator's whole adders over the fb period
   The first pipelined modulator kept each accumulator's 24-bit add whole, two fb cycles
   behind the unpipelined one. Mapped alone to the slow Liberty with Kogge-Stone adders and
   timed by OpenSTA against the logic's constraints without wire loads, it had −0.40 ns of
   setup slack at 5.385 ns with the 5 % derate (−0.71 ns with yosys's default adders), since
   ABC's area mapping folds the prefix adder back into a carry chain of about twenty cells.
   Fix: each accumulator in 12-bit halves with the high half a cycle behind, three fb cycles
   in all, which leaves +1.115 ns (``tests/test_synthesis.py``, no wires).

Register writes lost behind the reset synchroniser
   With the reset synchroniser on ref_clk, the registers leave reset on the second reference
   edge after rst_n rises. The relock bench wrote SP0 on that edge, so the logic kept its
   reset ratio of 25.6 while the bench's modulator ran at 24.96, and the model bench at tt
   stopped on the first relock with 1847 of 2321 fb edges differing. Fix: the relock bench and
   the top's cocotb test write from the third reference edge after reset.

Set-point pin judged before its synchroniser
   ``tb/logic_tb.sv`` judged a relock from the reference edge after the set-point pin
   changed. With the pin's two-flop synchroniser, a relock out of cal_fail still showed
   cal_fail there, so the bench read it as not released (64 taps: 89 passed, 3 failed). Fix:
   the bench waits two reference edges for the synchroniser and still times the release from
   the pin change.

Old ratio's moduli after a restart (open)
   With the modulator three fb cycles deep, fb stops in hold with three moduli of the ratio
   before the hold still in the pipeline, and they come out after the restart cycle. From
   24.96 to 26.24 that is about 3.8 oscillator cycles of phase on top of the restart's own
   error. Around the same fitted plants the relock runs gave 4.36, 4.19 and 3.75 µs computed
   and 4.74, 4.70 and 4.00 µs searched at tt, ss and ff, against 4.14, 4.81 and 3.41 µs and
   3.49, 4.32 and 3.49 µs with the unpipelined logic of commit 45bfcea. An attempt gave the
   three cycles after the restart cycle the new ratio rounded in first order (commit
   797ac2f): the model bench then gave 2.59, 4.02 and 3.31 µs computed and 4.41, 3.85 and
   3.79 µs searched, but the logic bench's half-integer relock chose code 17 at 0.369 VDD
   against code 18 nearest mid-supply, so logic_bench failed one check and the attempt was
   taken out. Without the rounding (commit 7256b72) that relock chose code 18,
   but with the logic's reduction beside it the same relock chose code 17 again (Half-integer
   relock keeps the code farther from mid-supply).

Torn set-point word (open)
   The set-point pins pass a two-flop synchroniser bit by bit, so a pin change from 0 to 3
   whose bits land on different edges shows 2 at the sequencer for one reference cycle, and a
   relock toward set-point 2 can start from it. An attempt took a set-point only once two
   synchronised samples agree, which a bench with such a change showed to hold, but the one
   reference cycle that it adds to every pin relock moved the windows of the 64-tap line's
   relock to 23.5 in tb/logic_tb.sv into cal_fail at code 1, so it was taken out. That
   relock's sensitivity to one cycle is not traced.

Half-integer relock keeps the code farther from mid-supply
   With the pipelined modulator and synchronisers and the logic's reduction together (merge
   commit 5cfce95), the logic bench's relock to 25.125 kept code 17, whose lock level is
   0.369 VDD, where code 18 lies at 0.558 VDD, so logic_bench missed one check of 153. Each
   change alone kept code 18, and every other relock of the bench kept the same code as
   before. A display of acq's band choice in a copy of the logic (not committed) shows the
   cause. The relock started at code 19, and its check window at code 18 became the
   reference of a second check one code away, so the step that placed code 17 was the
   difference of the eight-cycle window at 19 (25572) and the check at 18 (25675), 103 in
   units of 1/1024 of the ratio. One tap of the bench's 54 ps line moves an eight-cycle
   reading by about 27 such units (4 MHz), a quarter of that step. Code 17 was predicted 50
   units above the target and code 18 read 53 below it, so the choice was a near tie decided
   by that reading error, while the lock levels put code 17 about 79 units above. Which way
   a near tie falls depends on where the samples land, so the later start of the windows
   moved it. A step taken over the eight codes between the first two windows, or from the
   power-up table, would carry an eighth of that error, and is the fix to try.

   First attempt: every check took its step from the first two windows. tb/acq_tb.sv on the
   56 ps line then failed three cases that start from code 31, 0 and 8 and check 15 codes
   from the pair, where the bank's curvature makes the pair's step wrong by more than a
   tap's error over one code. The reference is now the nearer of the two earlier codes if it
   lies four or more codes from the check, and the farther one otherwise. With it acq_tb and
   logic_tb pass as before, and the logic bench's relock to 25.125 keeps code 18 at
   0.558 VDD. The same run of the logic bench then failed its search relock above band 16 in
   cal_fail (Search window repeats its failed placement).

Search window repeats its failed placement
   With acq's reference mended, the logic bench's searched relock above band 16 reached code
   15, where an eight-cycle window advances 101.75 divided periods, and ran out of its twelve
   tries. A display in a copy of the logic (not committed) showed every repeat reading the
   same start and end words: sixteen cycles later the phase had moved half a period, and the
   placement, whose predicted clearances were all below zero on the nine-tap period, moved the
   sample delay by half a period back onto the same failed phase, twelve times. The window's
   placement now passes over any start within a tap of the failed window's own start. The
   logic bench then passed all 153 checks, and its run with the rail retry fault applied to a
   copy missed the two rail timer checks, which is the fault's catch.

Computed acquisition releases late (open)
   Release took 1.3 to 2.6 µs against the 0.7 µs planned, because each discard adds two
   averaged windows and the sequencer repeated acq's check window at the chosen code. The
   sequencer now takes acq's kept code and offset, and acq places its check window from one
   pilot sample at the check code and the frequency predicted from the code step. Without a
   discard the release comes at 0.97 µs (hold and trim 0.19 µs, acq 0.55 µs, the level divide
   0.11 µs, pump code and level 0.11 µs). At ss the straight line through codes 16 and 8
   predicted 4.1043 GHz at code 0 where the check read 4.1211 GHz, so the check landed on the
   wrap again and took two repeats. A prediction that follows the bank's curvature is open.

Logic too large to route (open)
   yosys with read_slang mapped the logic to about 156 k kit cells, with the repeat choice
   after a discard about 800 cells deep in one reference cycle, the TDC decode about 400 and
   the window logic about 530, and the stock flow never left synthesis. The divider now
   shifts its divisor a bit a step and compares by one subtraction, instead of a shifter and
   a comparator. acq scores one repeat gap a cycle, its three sample delays side by side,
   and shortens the repeat's wait by the cycles this adds, so every repeat keeps its edge.
   The pilot's three starts are scored the same way on the same hardware, which moves the
   check window two cycles later and so changes which checks need a repeat. The logic window
   scores its two gaps in the read's cycle and the next, ahead of the repeat's edge. The
   phase wraps take off eight, four, two and one period in turn instead of one period at a
   time, acq's decoder serves the windows too, acq forms its two band weights on one product
   in two cycles, and it holds the advance a cycle before the repeat's rows. The shared
   decoder, the shared scoring and the shared product each left the output of tb/acq_tb.sv
   and tb/logic_tb.sv unchanged line for line on the 64-tap, 56 ps and 70 ps lines, and the
   repeat rows left acq_tb's windows unchanged on all three. The repeat rows and the held
   advance add cycles to an evaluation that ends in cal_fail after six discards, which on
   the 70 ps line moves later events in logic_tb. That line fails three of its checks,
   against four at commit 45bfcea. The logic now maps to 40 454 cells with 3304 flip-flops,
   and its longest path is 343 cells, from acq's start fraction through the refined
   advance's two divides (yosys, slow Liberty, commit a482788). The TDC decode, the refined
   advance, the band choice's reach products and the pump code still compute in one cycle.

   The Kvco table now has one row port. acq reads it while the sequencer waits in ACQUIRE,
   and the sequencer reads its own code's row only in EVALUATE and PUMP, so the two never
   meet. The TDC decode and the refined advance divide by long division on an eight-bit
   divisor. The decode forms only the eight quotient bits that frac keeps and saturates
   where a ninth would be needed, and the refined advance takes its whole turns from the
   remainder instead of a product. The band choice checks the reach of the kept code alone,
   one product serves acq's code step and the distance after its divide, the sequencer
   forms both segment reaches from one product, and the bit-serial divider shifts its
   remainder against a fixed divisor. Each of these left the output of tb/acq_tb.sv and
   tb/logic_tb.sv unchanged line for line on the 64-tap, 56 ps and 70 ps lines. The decoder
   and the divider were also run beside their former versions in Icarus, on 300 000 random
   and line-like words at 40 and 64 taps and on 200 000 random divisions at both widths,
   cycle for cycle, without a difference. The logic maps to 36 986 cells with 3347
   flip-flops, and its longest path is 340 cells, from acq's anchor through the refined
   advance's two divisions (yosys with read_slang on the slow Liberty, development run on
   commit cef4b2e). The same script gives 41 452 cells and 347 cells of depth at commit
   26a50e4. An unchanged module's count moved by up to 5 % between runs in which only other
   modules changed (7213 to 7594 cells for the registers).
   Two further shares were tried and taken out. The pilot's phase on the window sample's
   product saved about 500 cells and the check window's span on the pilot's start product
   about 250, but each put the TDC decode ahead of the repeat scoring. With both in, the
   longest path was 460 cells, and with the span's share alone 359. What remains is mostly
   acq's repeat scoring with the refined advance that feeds it (roughly 9 k cells), the
   register file's 1908 flip-flops with their write enables, and the pump code's product
   (about 1700 cells).

Sequential TDC decoder not taken in
   A decoder that scans the line eight taps a cycle, forms k (2r + 1) and k (r + guard + 1)
   one bit of k a cycle and divides frac and the period through the bit-serial divider gave
   the same frac, period and keep as the one-cycle decoder on 20 000 random and line-like
   words at 40 and 64 taps (Icarus), in 1935 kit cells and 22 cells deep at 40 taps (yosys,
   slow Liberty). It takes 23 cycles a word on 40 taps and 26 on 64, so one decoder for both
   ends gives the end's fraction about 48 cycles after the start sample of an eight-cycle
   window, against 10 now. A repeat after a discard is placed two or three windows after the
   failed one, from an advance good to about half a tap a window, and would move seven or
   eight windows ahead, where that error reaches three or four taps of a nine-tap period.
   The decoder waits for a repeat placement that takes the phase from the tap positions,
   which needs no divide.

Pump code's product left in one cycle
   At commit 45bfcea the computed relock at ss met its 5 µs at 4.81 µs (model bench), 30
   reference cycles to spare. One shared multiplier taking the pump code's four factors
   ahead of its divide would add 23 to 34 cycles before every release, so it was not built,
   and the product stays in one cycle until it can run beside the level's divide.

Set-points 1 and 2 reset to each other's post divider
   The register file reset SP1's post divider field to 0b10 and SP2's to 0b01, read as
   {s0, s1}. The post divider decodes {s1, s0}, dividing by 3 with s0 alone and by 5 with s1
   alone (the postdiv bench, and a run at tt through the oscillator buffer into 200 fF a pin
   gave 5.00 and 3.00), so after reset set-point 1 delivered 0.8 GHz and set-point 2
   1.333 GHz. The logic bench checked SP1's field against the same wrong code, so it held the
   fault in place. Fix: SP1 resets to 0b01 and SP2 to 0b10, and the logic bench maps every
   set-point's field through the post divider's decode to the frequency plan's ratio.

Clock chain at slow and cold and at fast and hot (open)
   The mmd and postdiv benches fed vbn from an ideal 100 µA into a diode and clocked their
   block from an ideal CML source, so they passed at the crossings while the IP's clock chain
   did not. The clock and clock_mmd benches drive the counter, the post divider and the MMD at
   4.1 GHz from the bias block and the oscillator buffer. At ss, 1.14 V, −40 °C every counter
   interval, every post divider ratio and 9 of 15 MMD cycles were wrong (buffer peak 0.396 V,
   dck high 0.95 V), and at ff, 125 °C the MMD's first cell never toggled and the post divider
   gave no output at 2 at 1.26 V and at 1.14 V (development runs of signoff sim on commit
   3889aaf, schematic). The cause is the bias block's constant-gm core, whose current goes as
   1/(µR²): a unit tail carried 63 µA at slow and cold and 155 to 164 µA at fast and hot,
   against 100 µA at tt. The tt, ss and ff corners pair ss with 125 °C and ff with −40 °C,
   where the two drifts cancel (112 and 96 µA).

   Three mends were tried and taken out. A replica loop that set vbn from 0.35 VDD over rppd
   held a unit at 86.7 to 115.2 µA everywhere and made the clock chain work at both
   crossings, apart from the MMD's TSPC miscount, but at ss and 125 °C the counter's
   CML-to-CMOS stage then gave dck peaks of 0.98 to 1.09 V, 4 of 5 counter intervals went
   wrong at 4.1 GHz and the acq bench's pilot sample read a one-tap word (at 87, 100 and 112 µA
   from an ideal source the counter's dck peaked at 0.88, 1.10 and 1.14 V). Three units in
   that stage moved dck's duty cycle to 52 % at ss, and the TDC line lost dck pulses. Clock
   pairs biased from a replica of the tails gave the post divider no output at 3 and 6 at ff,
   125 °C, 1.14 V. The blocks need about 80 µA a unit when cold and slow and about 100 to
   112 µA when hot and slow, and the MMD's first cell stalls above about 130 µA when hot and
   fast. ss transistors come with wcs resistors, so a current set over rppd falls where the
   transistors need more, and no law of the constant-gm kind, of a voltage over rppd, or of a
   blend of the two fits that window with 100 µA at tt.

   A fourth mend split the bias and was taken out too. vbn came from the replica loop again,
   and the counter's CML-to-CMOS stage alone took a second output, vbc, a diode fed from the
   core as vbn had been, so that stage kept its current at tt, ss and ff. The bias block's
   unit then moved 0.87 to 1.15 times its tt value over the eight conditions (short decks of
   the bias block outside signoff, with a stand-in for the IP's load on vbn), and the
   counter, the post divider and the MMD's CML cell worked at ss, −40 °C and at ff, 125 °C at
   both supplies (only the TSPC miscount was left, 5 and 3 of 15 cycles). At the ss corner's
   own conditions (1.14 V, 125 °C, wcs), however, every counter interval was wrong with dck
   peaking at 1.02 V, and the post divider's ratio 2 ran at 56.4 % duty, where the present
   block counts every interval and gives 51.8 %. At ss_bcs the counter failed as well. The
   CML-to-CMOS stage kept its current, so the smaller swing of the divide-by-two latches on vbn
   stopped it. With both latches also on vbc the counter worked at ss, 125 °C but not at ss,
   −40 °C (dck 0.58 V).
   Latch loads of 3.6 µm met ss_bcs but left 3 of 5 intervals wrong at ss, 125 °C. Four
   units with 2.25 µm loads met ss, 125 °C but left 4 wrong at ss_bcs. Four units with
   2.7 µm loads left one interval wrong at ss, 125 °C and one at ss, −40 °C, and two units
   from vbn and one from vbc with 3.6 µm loads left one wrong at ss, 125 °C. The post
   divider's mirror tails on vbc gave 51.8 % at ss, 125 °C and 57.8 % at ss, −40 °C. So at
   1.14 V these stages need more current or swing when slow and hot than a share of VDD over
   rppd gives, and more than the core gives when slow and cold. Apart from the bias block's
   unit, these figures come from development runs of signoff sim on the clock, clock_mmd and
   inlock benches, schematic (inlock at ss kept lock_count and lock_sign at 0). The acq bench
   was not run to its end with any of them.

   Short decks of the counter alone, with vbn from an ideal unit current and a 0.45 V sine or
   the oscillator buffer as drive (outside signoff, schematic), show where the counter stops
   at ss, 125 °C with 87 µA a unit (106 µA at ss_bcs). The latches still divide, but their
   tails sit in triode, 0.29 V across against a saturation voltage of 0.41 V, because the tail
   node lies one clock-device Vgs below the clock's peak. The slave's differential peak falls
   from 0.39 V at tt to 0.29 V, the CML-to-CMOS stage swings only from 0.87 to 0.20 V, and its
   nand cannot pull dckb below 0.28 V against the dck inverter, so dck peaks at 0.79 V with the
   sine and at 1.016 V with the buffer. Four latch units with 2.25 µm loads and 12 µm clock
   devices, a three-unit CML-to-CMOS stage with 3 µm devices and a 6 µm nand gave dck above
   0.9 VDD and a correct bit 0 at ss, ss_bcs, ss at −40 °C, ff at 125 °C at both supplies and tt,
   at 4.1 and 4.2 GHz, for 300 µA more at tt and 15.5 fF more on each buffer output. Its
   margin is 34 mV at ss_bcs and 4.2 GHz, and dck's duty falls to 37 to 43 % when slow and
   hot, where the three-unit stage above already made the TDC line lose pulses. It was not run
   in the clock, tdc or acq benches. Mending the fault needs such a counter, the post
   divider's output stages resized likewise, the replica loop, and the acq and tdc benches at
   every corner.

   One change stays. With the replica loop the post divider's ratio 2 at ff, 125 °C, 1.26 V
   ran periods of 2.054 and 1.946 input cycles, because the idle toggle for 6 amplified 30 mV
   of ripple to a full swing and kicked the output select. The toggle's output is now held
   unless 6 is selected, and the postdiv bench meets its rows at tt, ss and ff (2.0 GHz
   within 0.02 %, duty 50.2, 52.6 and 49.8 %, development runs of signoff sim, schematic).

Drawn bank
----------

Inverter off the 5 nm grid
   The first layout placed each bit's sg13g2_inv_1 so that its input pin's centre, 0.4675 µm
   into the cell, lay under the switch's gate via. That put the whole cell off the 5 nm
   drawing grid, and the kit's DRC deck gave 3.1 Offgrid markers on twelve layers. Every
   coordinate and instance origin is now snapped to 5 nm, and the via sits 2.5 nm left of
   the pin's centre.

Notches beside the varactors' vtune bar
   A Metal2 bar 0.3 µm wide joined each varactor's drain and source strips under the 0.5 µm
   pad of its stack to Metal5. Where the pad ended inside a strip it left 0.09 µm notches,
   16 M2.b markers in two of the five pairs. The bar is now as wide as the pad.

Switch strips uneven between xa and xb
   One nmos of 16 fingers has 17 strips, so the first bit-4 switch gave its sources (xb)
   nine strips against eight on xa, and every switch of two or more fingers loaded xb with
   one strip's junction more than xa. Each such switch is now two halves whose outer strips
   go to opposite nodes, so both nodes get the same strips. LVS merges the halves.

Bit inputs under the B side's capacitors
   The first route took each bit input from its inverter to the bottom edge on Metal4, under
   the B side's bottom plates, and the extraction gave b4 3.1 fF to xb4 against 1.4 fF to
   xa4. The inputs now leave along the tank's axis on tracks of their own, which cross the
   other switches' interleaved strips, and b4 loads xb4 with 1.1 fF and xa4 with 1.5 fF.

Top band of the drawn bank at ss
   The extracted bank reached 4.065 GHz at ss against the 4.1 GHz of bank_osc_high, with
   fmin 3.397 GHz and a worst overlap of 25.5 MHz (the drawn bank's osc bench on 0b74f66).
   Against the schematic, the drawn switches, the bus and strap wiring and the MIM bottom
   plates add 54 to 59 fF across the tank at code 0 and 22 to 27 fF at code 31 (the bank
   alone, small-signal at 4 GHz at ss, extracted against schematic), and the schematic's 1 to
   2 fF wire estimates carried none of it, so the schematic ran about 2.4 % fast at the top.
   A development trim of the fixed capacitor to 21.15 µm gave 4.178 GHz at ss and 4.452 GHz
   at ff with an fmin of 3.795 GHz at ff, which left about 80 MHz of margin at the top and
   105 MHz at the bottom. The trim is 21.0 µm, in the layout and the schematic alike, which
   leaves about 95 MHz at both ends: fmin 3.472, 3.654 and 3.805 GHz and fmax 4.195, 4.348
   and 4.469 GHz at ss, tt and ff, overlap 27.5, 30.0 and 32.1 MHz, DRC clean, LVS matching
   and the layout fault caught (the drawn bank's `signoff run` on 663bb08). At ss, 4.1 GHz
   lies in band 2 at about 0.43 VDD and in band 3 at about 0.66 VDD (osc bench band lines).
   The model bench with the extracted bank at ss relocked to 4.1 GHz at code 2 at 0.483 VDD
   in 4.52 µs computed and 5.14 µs searched, and to 3.9 GHz at code 10 at 0.454 VDD
   (development run on a copy of the IP's configuration with the bank's layout key).

   The schematic's wire loads are now the extraction's per-net capacitances. The couplings
   across the tank (ta to tb, each xa to its xb, ta to each xa and tb to each xb) stay
   between their nodes, and the rest of each net's load goes to vss. The IP's osc bench on
   the schematic then lies within −0.27 to +0.20 % of the extracted bank over every code and
   Vtune level at tt, ss and ff, and osc_low, osc_high, osc_overlap, osc_kvco_spread and
   osc_tail_code are met there (3.649/3.466/3.803 GHz, 4.351/4.196/4.474 GHz, 27.1/24.9/29.4
   MHz, 5.7/10.5/9.9 %, codes 6/10/4).

   The trim moved code 16 at ss to 3.768 GHz, where an eight-cycle window advances close to half
   a period, and the acq bench there and the model bench's power-up at ss ended in cal_fail
   (Windows near a half-integer advance). With the sixteen-cycle repeats the acq bench covers
   at every corner, with code 9 at 0.503 VDD, code 2 at 0.514 VDD and code 15 at 0.419 VDD at
   tt, ss and ff, and the model bench relocks in 4.21, 4.68 and 3.65 µs computed and 5.03, 5.00
   and 4.02 µs searched (CI of c717d33, schematic). On the extracted bank at ss the model bench
   relocks in 4.79 µs computed and 4.94 µs searched (development run of signoff sim on 6d6e628
   with the bank's layout key).

Drawn bank in the loop (open)
   The IP's configuration was given the bank's layout key, with the fixed capacitor trimmed
   from 22 to 21.15 µm a side in the layout and the schematic for the wiring's 56 fF across
   the tank at code 0, and the wire-load estimates taken out of the bank's schematic, since
   the extraction carries them. On the extracted bank the osc bench gave osc_high 4.331,
   4.178 and 4.452 GHz and osc_low 3.643, 3.461 and 3.795 GHz at tt, ss and ff, and at tt the
   model, loop and inlock benches met their rows (relock_computed 4.26 µs, settled 28.1 ps,
   no count or sign errors). The acq bench kept code 8 at 0.432 VDD at tt and code 15 at
   0.581 VDD at ff, but at ss its first window at code 16, its window at code 8 and its check
   at code 0 were each discarded, so the logic asked for nine windows. The bench stopped at
   eight, one short of the discard at each code that its cap was meant to hold, so the cap
   is now nine. That run would have cost about 3100 s of CPU at ss in a development run, and
   near twice that in CI, past the 90 minutes CI may take, so the IP's configuration keeps
   the schematic bank until the acquisition at ss costs less (development runs of signoff
   sim, extracted bank).
