clock chain counter and post divider at 4.1 ghz from the bias block and the oscillator buffer
.param fin=4.1g

vdd vdd 0 {vdd}

* logic outputs through kit buffers
* The counter starts after the operating point, because its dynamic tspc nodes have no dc
* solution, as the logic holds it at power-up.
ven sen 0 {vdd}
xben en sen vdd 0 sg13g2_buf_2
vcnt scnt 0 pwl(0 0 1n 0 1.03n {vdd})
xbcnt cnt_en scnt vdd 0 sg13g2_buf_2
vsmp ssmp 0 pulse(0 {vdd} 6n 25p 25p 3.2n 12.8n)
xbsmp smp ssmp vdd 0 sg13g2_buf_2

* post divider ratio 2, 3, 5 then 6, each set while its enable is low as at a relock
vpden spden 0 pwl(0 {vdd} 19n {vdd} 19.03n 0 21n 0 21.03n {vdd} 42n {vdd} 42.03n 0 44n 0 44.03n {vdd} 69n {vdd} 69.03n 0 71n 0 71.03n {vdd})
vs0 ss0 0 pwl(0 0 20n 0 20.03n {vdd} 43n {vdd} 43.03n 0 70n 0 70.03n {vdd})
vs1 ss1 0 pwl(0 0 43n 0 43.03n {vdd})
xbpden pden spden vdd 0 sg13g2_buf_2
xbs0 s0 ss0 vdd 0 sg13g2_buf_2
xbs1 s1 ss1 vdd 0 sg13g2_buf_2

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
cmmdp bp 0 80f  ; the divider's first cell
cmmdn bn 0 80f

* counter, with its dck loaded by the tdc's line gate
xcnt vdd 0 bp bn cnt_en smp q0 q1 q2 q3 q4 q5 q6 q7 dck vbn counter
ctdc dck 0 3f
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

* post divider and output buffer, 200 ff a pin
xpost vdd 0 bp bn s0 s1 pden vbn pdp pdn postdiv
xout vdd 0 pdp pdn ck_out ck_out_b cml2cmos
cout ck_out 0 200f
coutb ck_out_b 0 200f

* The counter's floating tspc nodes leave the operating point without a solution at ss
* and -40 c, so every node gets 1 tohm to ground, far above any leakage.
.options klu rshunt=1e12

.control
set wr_singlescale
tran 1p 102n 0 4.878p
wrdata clock.txt v(outp)-v(outn) v(bp)-v(bn) v(vbn) v(dck) v(xcnt.capture) v(smp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(pden) v(s0) v(s1) v(ck_out)
rusage traniter accept rejected
.endc
.end
