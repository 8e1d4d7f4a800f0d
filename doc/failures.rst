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
   DAC reaches 7.5 mA, and the osc bench fails any run whose swing is under 0.1 V after
   8 ns.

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
   about 57 ps of static phase error. The Vctrl-side edge now leads on both halves.

DN pass-gate delay
   A slow dn edge started DOWN about 100 ps late and gave 390 ps of static error. Matched
   inverter chains replaced the pass gate.

Static phase measured in a running filter
   Integrating the pump charge into the real filter gave slopes of 26 to 223 µA and a charge
   that drifted from cycle to cycle, because Vctrl moved through R1·C2 and the dummy node
   settled differently at each offset. A 100 ps time step also under-read the charge by
   2 fC. The pump bench now holds Vctrl with the bench source, steps at 20 ps at most,
   averages settled cycles and takes the zero from two offsets near lock.

Lost measurements in control blocks
   Measured values belong to the plot that made them and disappear after ``reset``, and
   ``let const.x`` does nothing for a vector that does not exist yet. The decks carry
   values in ``set`` variables and create vectors before filling them.

Logic
-----

Check window moved the code by one only
   From starting codes far from the target the secant over eight codes mispredicted by up to
   three codes, because the band step grows with f³ (15.5 to 24.3 MHz). The check window now
   corrects by the rounded residual over the local step, taken against the nearer measured
   code.

Discarded windows repeated on the same wrap
   Near 4.097 GHz the phase gained in the 16 cycles before a retry cancelled the
   quarter-period change of the sample position, so six windows in a row were discarded and
   cal_fail was raised. The logic now predicts the ends of the next windows from the
   measured fraction change and starts the first one predicted clear of the guard.

Integer ratio after a fractional one wrapped the modulus
   The accumulators kept their residue, which swung the modulus by −3 to +4, so n_int 16
   wrapped to 31. A zero fraction now clears the accumulators.

Signed and unsigned mix in the MASH testbench
   ``16 + p`` compared with an int of −1 was evaluated unsigned and hid the modulus maximum.
   p is cast to int first.

``$isunknown`` on a concatenation
   In Icarus 13 it returned 1 for known bits, so every reset check failed. Each output is
   tested on its own.

ngspice "timestep too small" at the bridges
   With 10 ps adc_bridge delays the MASH co-simulation stopped at the corners of the fb
   pulse. The bridges use 1 ps delays and the run a 5 ps maximum step.
