clock chain divider at 4.1 ghz from the bias block and the oscillator buffer, every modulus
.include cells/mmd.spice
.param fin=4.1g

vdd vdd 0 {vdd}

* logic outputs through kit buffers
* The divider leaves reset after the operating point, because its dynamic tspc nodes have no
* dc solution, as the logic holds them at power-up.
ven sen 0 {vdd}
xben en sen vdd 0 sg13g2_buf_2
vrst srst 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
xbrst rst srst vdd 0 sg13g2_buf_2

* bias, its other outputs into the pump's and the oscillator's reference diodes
xbias vdd 0 en ibcp ibvco vbn bias
xlcp ibcp ibcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2
xlvco ibvco ibvco vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* tank at its common mode vdd, 0.4 v peak a side, through a real source impedance
vtankp stankp 0 sin({vdd} 0.4 {fin} 0 0 0)
vtankn stankn 0 sin({vdd} 0.4 {fin} 0 0 180)
rtankp stankp outp 50
rtankn stankn outn 50
xbuf vdd 0 outp outn vbn bp bn vbuf
cw_bp bp 0 10f  ; wire estimate
cw_bn bn 0 10f  ; wire estimate
cotherp bp 0 120f  ; the post divider and the counter
cothern bn 0 120f

* divider, fb into the pfd's clock gate and the logic
xmmd vdd 0 bp bn p0 p1 p2 p3 rst vbn fb mmd
xfbg fbo fb 0 vdd 0 sg13g2_or2_1
cfb fb 0 8f

* the logic's modulus sequence, a counter on fb mixed so that p visits 0 to 15
aadc [fbo rst] [fbd rstd] adcb
azero zero pulldown
.model adcb adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model pulldown d_pulldown(load=1f)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.model xor d_xor(rise_delay=10p fall_delay=10p)
.model and d_and(rise_delay=10p fall_delay=10p)
.model or d_or(rise_delay=10p fall_delay=10p)
.model dffc d_dff(clk_delay=300p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
ac0 n0 fbd zero rstd c0 c0b dffc
ac1 n1 fbd zero rstd c1 c1b dffc
ac2 n2 fbd zero rstd c2 c2b dffc
ac3 n3 fbd zero rstd c3 c3b dffc
an0 c0 n0 inv
ax1 [c0 c1] n1 xor
aa1 [c0 c1] c01 and
ax2 [c01 c2] n2 xor
aa2 [c01 c2] c012 and
ax3 [c012 c3] n3 xor
as0 [c0 c2] d0 xor
as1 [c0 c1] d1 xor
as2 [c2 c3] d2 xor
as3 [c3 zero] d3 or
adac [d0 d1 d2 d3] [pa0 pa1 pa2 pa3] dacb
xbp0 p0 pa0 vdd 0 sg13g2_buf_2
xbp1 p1 pa1 vdd 0 sg13g2_buf_2
xbp2 p2 pa2 vdd 0 sg13g2_buf_2
xbp3 p3 pa3 vdd 0 sg13g2_buf_2

* The divider's floating tspc nodes leave the operating point without a solution at ss and
* -40 c, so every node gets 1 tohm to ground, far above any leakage.
.options klu rshunt=1e12

.control
* the xspice bridges would lower trtol to 1 for the whole deck, so the default is kept
* and the step limit of 50 points an input cycle sets the step
set xtrtol=7
set wr_singlescale
tran 1p 104n 0 4.878p
wrdata clock.txt v(outp)-v(outn) v(bp)-v(bn) v(vbn) v(rst) v(fb) v(p0) v(p1) v(p2) v(p3)
rusage traniter accept rejected
.endc
.end
