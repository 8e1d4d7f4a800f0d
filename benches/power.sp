power at 4.0 GHz with the 2.0 GHz output, every analog block running
.include cells/vco.spice
.include cells/mmd.spice
.param code=16 tail=6 icp=25 fref=156.25e6

* one supply a block group, so the split can be printed
vsup vdd 0 {vdd}
vosc vddo 0 {vdd}
vdiv vddd 0 {vdd}
vout vddp 0 {vdd}
vmeas vddm 0 {vdd}
vpump vddc 0 {vdd}

* bias and pump
xbias vddc 0 en ibcp ibvco vbn bias
xpfd vddc 0 ref fb up upb dn dnb win rstpfd pfd
xcp vddc 0 up upb dn dnb i0 i1 i2 i3 i4 i5 h0 h1 h2 h3 hold ibcp en vctrl cp
xlpf vctrl vtune hold 0 vddc lpf
xwin vddc 0 vctrl vc_hi vc_lo vwin

* oscillator and buffer
xosc vddo 0 vtune b0 b1 b2 b3 b4 t0 t1 t2 t3 ibvco outp outn amp_hi vco
xbuf vddo 0 outp outn vbn bp bn vbuf

* feedback divider at modulus 25
xmmd vddd 0 bp bn p0 p1 p2 p3 rstmmd vbn fb mmd

* output path, /2 into 200 fF a pin
xpost vddp 0 bp bn s0 s1 en vbn op on postdiv
xout vddp 0 op on ck_out ck_out_b cml2cmos
cload ck_out 0 200f
cloadb ck_out_b 0 200f

* counter and tdc counting, sample edges at the reference rate
xdly vddm 0 smp late0 late1 smpd smpdly
xcnt vddm 0 bp bn cnt_en smpd q0 q1 q2 q3 q4 q5 q6 q7 dck vbn counter
xtdc vddm 0 dck cnt_en smpd t00 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 tdc

* reference and sample edges from the logic's drivers
vref sref 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/fref-30p} {1/fref})
xrefb ref sref vdd 0 sg13g2_buf_2
vsmp ssmp 0 pulse(0 {vdd} 1.2n 30p 30p {0.5/fref-30p} {1/fref})
xsmpb smp ssmp vdd 0 sg13g2_buf_2

* static controls through 100 ohm, like a logic driver
.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index+1))}
ven sen 0 {vdd}
ren sen en 100

* the counter and the divider start after the operating point, because their dynamic
* tspc nodes have no dc solution, as the logic holds them at power-up
vcnt scnt 0 pwl(0 0 1n 0 1.03n {vdd})
rcnt scnt cnt_en 100
vrst srst 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
rrp srst rstpfd 100
rrm srst rstmmd 100
vlow slow 0 0
rhold slow hold 100
rl0 slow late0 100
rl1 slow late1 100
rs0 slow s0 100
rs1 slow s1 100
rh0 slow h0 100
rh1 slow h1 100
rh2 slow h2 100
vh3 sh3 0 {vdd}
rh3 sh3 h3 100
vi0 si0 0 {vdd*bit(icp, 0)}
vi1 si1 0 {vdd*bit(icp, 1)}
vi2 si2 0 {vdd*bit(icp, 2)}
vi3 si3 0 {vdd*bit(icp, 3)}
vi4 si4 0 {vdd*bit(icp, 4)}
vi5 si5 0 {vdd*bit(icp, 5)}
ri0 si0 i0 100
ri1 si1 i1 100
ri2 si2 i2 100
ri3 si3 i3 100
ri4 si4 i4 100
ri5 si5 i5 100
vb0 sb0 0 {vdd*bit(code, 0)}
vb1 sb1 0 {vdd*bit(code, 1)}
vb2 sb2 0 {vdd*bit(code, 2)}
vb3 sb3 0 {vdd*bit(code, 3)}
vb4 sb4 0 {vdd*bit(code, 4)}
rb0 sb0 b0 100
rb1 sb1 b1 100
rb2 sb2 b2 100
rb3 sb3 b3 100
rb4 sb4 b4 100
vt0 st0 0 {vdd*bit(tail, 0)}
vt1 st1 0 {vdd*bit(tail, 1)}
vt2 st2 0 {vdd*bit(tail, 2)}
vt3 st3 0 {vdd*bit(tail, 3)}
rt0 st0 t0 100
rt1 st1 t1 100
rt2 st2 t2 100
rt3 st3 t3 100
vp0 sp0 0 {vdd}
vp1 sp1 0 0
vp2 sp2 0 0
vp3 sp3 0 {vdd}
rp0 sp0 p0 100
rp1 sp1 p1 100
rp2 sp2 p2 100
rp3 sp3 p3 100

* the filter starts near its locked state, and a short current pulse starts the tank
.ic v(vctrl)={0.5*vdd} v(vtune)={0.5*vdd} v(xlpf.zero)={0.5*vdd}
ikick outp outn pulse(0 1m 20p 20p 20p 40p 1)
.options method=trap

.tran 5p 12n 0 5p
.control
run
meas tran iosc avg i(vosc) from=6n to=12n
meas tran idiv avg i(vdiv) from=6n to=12n
meas tran iout avg i(vout) from=6n to=12n
meas tran imeas avg i(vmeas) from=6n to=12n
meas tran ipump avg i(vpump) from=6n to=12n
meas tran ilogic avg i(vsup) from=6n to=12n
meas tran tout1 when v(ck_out)={0.5*vdd} rise=4
meas tran tout2 when v(ck_out)={0.5*vdd} rise=12
let vsupply = v(vdd)[0]
let osc_mw = -1000*vsupply*iosc
let div_mw = -1000*vsupply*idiv
let out_mw = -1000*vsupply*iout
let meas_mw = -1000*vsupply*imeas
let pump_mw = -1000*vsupply*ipump
let drive_mw = -1000*vsupply*ilogic
let total_mw = osc_mw + div_mw + out_mw + meas_mw + pump_mw
let out_ghz = 8e-9/(tout2 - tout1)
echo "osc_mw = $&osc_mw"
echo "div_mw = $&div_mw"
echo "out_mw = $&out_mw"
echo "meas_mw = $&meas_mw"
echo "pump_mw = $&pump_mw"
echo "drive_mw = $&drive_mw"
echo "out_ghz = $&out_ghz"
echo "total_mw = $&total_mw"
.endc
.end
