oscillator at one bank code, tail code and vtune, with optional charge kicks
.include setup.spice
.include cells/vco.spice

vsupply vdd 0 {vdd}
vtune vtune 0 {vtune}
vb0 b0 0 {b0*vdd}
vb1 b1 0 {b1*vdd}
vb2 b2 0 {b2*vdd}
vb3 b3 0 {b3*vdd}
vb4 b4 0 {b4*vdd}
vt0 t0 0 {t0*vdd}
vt1 t1 0 {t1*vdd}
vt2 t2 0 {t2*vdd}
vt3 t3 0 {t3*vdd}

* bias as the bias block's outputs
iosc ibvco 0 50u
ivbn vdd vbn 100u
xmvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
cw_vbn vbn 0 5f  ; wire estimate

xvco vdd 0 vtune b0 b1 b2 b3 b4 t0 t1 t2 t3 ibvco outp outn amp_hi vco
xbuf vdd 0 outp outn vbn bufp bufn vbuf
xamp amp amp_hi vdd 0 sg13g2_buf_2

* mmd, post divider and counter inputs
cloadp bufp 0 55f
cloadn bufn 0 55f

* differential charge kicks into the tank, none in a plain frequency run
.include kicks.spice

.ic v(outp)={vdd + 0.05} v(outn)={vdd - 0.05}
.options method=trap

.control
run
wrdata osc.txt v(outp)-v(outn) v(amp) v(outp) v(outn)
quit
.endc
.end
