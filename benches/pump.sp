static phase error and charge against phase of the pump path at lock
.param code=20 level=0.5 edge=25p pref=6.4n tfb=3.5n tck={pref/13} tlaunch=0.21n
.param p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 p8=0 p9=0 p10=0 p11=0

* supply and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold hold 0 0
vc0 icp0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 icp3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 icp4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 icp5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vh0 hl0 0 0
vh1 hl1 0 0
vh2 hl2 0 0
vh3 hl3 0 {vdd}

* reference through a kit buffer, each edge at its own phase
vref ref_source 0 pwl(0 0
+ {tfb-p0} 0 {tfb-p0+edge} {vdd} {tfb-p0+pref/2} {vdd} {tfb-p0+pref/2+edge} 0
+ {tfb+1*pref-p1} 0 {tfb+1*pref-p1+edge} {vdd} {tfb+1*pref-p1+pref/2} {vdd} {tfb+1*pref-p1+pref/2+edge} 0
+ {tfb+2*pref-p2} 0 {tfb+2*pref-p2+edge} {vdd} {tfb+2*pref-p2+pref/2} {vdd} {tfb+2*pref-p2+pref/2+edge} 0
+ {tfb+3*pref-p3} 0 {tfb+3*pref-p3+edge} {vdd} {tfb+3*pref-p3+pref/2} {vdd} {tfb+3*pref-p3+pref/2+edge} 0
+ {tfb+4*pref-p4} 0 {tfb+4*pref-p4+edge} {vdd} {tfb+4*pref-p4+pref/2} {vdd} {tfb+4*pref-p4+pref/2+edge} 0
+ {tfb+5*pref-p5} 0 {tfb+5*pref-p5+edge} {vdd} {tfb+5*pref-p5+pref/2} {vdd} {tfb+5*pref-p5+pref/2+edge} 0
+ {tfb+6*pref-p6} 0 {tfb+6*pref-p6+edge} {vdd} {tfb+6*pref-p6+pref/2} {vdd} {tfb+6*pref-p6+pref/2+edge} 0
+ {tfb+7*pref-p7} 0 {tfb+7*pref-p7+edge} {vdd} {tfb+7*pref-p7+pref/2} {vdd} {tfb+7*pref-p7+pref/2+edge} 0
+ {tfb+8*pref-p8} 0 {tfb+8*pref-p8+edge} {vdd} {tfb+8*pref-p8+pref/2} {vdd} {tfb+8*pref-p8+pref/2+edge} 0
+ {tfb+9*pref-p9} 0 {tfb+9*pref-p9+edge} {vdd} {tfb+9*pref-p9+pref/2} {vdd} {tfb+9*pref-p9+pref/2+edge} 0
+ {tfb+10*pref-p10} 0 {tfb+10*pref-p10+edge} {vdd} {tfb+10*pref-p10+pref/2} {vdd} {tfb+10*pref-p10+pref/2+edge} 0
+ {tfb+11*pref-p11} 0 {tfb+11*pref-p11+edge} {vdd} {tfb+11*pref-p11+pref/2} {vdd} {tfb+11*pref-p11+pref/2+edge} 0)
xbref ref ref_source vdd 0 sg13g2_buf_2
cw_ref ref 0 5f  ; wire estimate

* fb from a copy of the divider's retiming flop and driver
.subckt launch vdd vss ckp ckn mo1 rst fb
xc vdd vss ckp ckn ck1 ck1b cml2cmos
cw_ck1 ck1 vss 5f $ wire estimate
cw_ck1b ck1b vss 1f $ wire estimate
cl_ck1 ck1 vss 6f $ tspc cell and reset gates
xfr_p rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xfr_n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf1_c f1x ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf1_p f1 mo1 f1x vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf1_n f1 mo1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xf2_p f2 ck1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf2_n1 f2 f1 f2z vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf2_n2 f2z ck1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf3_p fbb f2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf3_n1 fbb ck1 f3z vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3_n2 f3z f2 f3r vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3_n3 f3r rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3_r fbb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xfo_p fb fbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the pfd and the logic
xfo_n fb fbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
cw_f1 f1 vss 0.5f $ wire estimate
cw_f1x f1x vss 0.5f $ wire estimate
cw_f2 f2 vss 0.5f $ wire estimate
cw_f2z f2z vss 0.5f $ wire estimate
cw_f3z f3z vss 0.5f $ wire estimate
cw_fbb fbb vss 1f $ wire estimate
cw_f3r f3r vss 0.5f $ wire estimate
cw_rstb rstb vss 1f $ wire estimate
.ends launch

* ck1 through the divider's cml2cmos
* ck1 gets two cycles a reference period, one that loads mo1 and one that clears it, so that fb
* is high for one ck1 cycle as in the divider. The pfd's reset falls inside that cycle.
vckp1 ckp_a 0 pulse({vdd-0.45} {vdd-0.05} {tfb-tlaunch} 30p 30p {tck/2-30p} {pref})
vckp2 ckp_b ckp_a pulse(0 0.4 {tfb-tlaunch+tck} 30p 30p {tck/2-30p} {pref})
vckn1 ckn_a 0 pulse({vdd-0.05} {vdd-0.45} {tfb-tlaunch} 30p 30p {tck/2-30p} {pref})
vckn2 ckn_b ckn_a pulse(0 -0.4 {tfb-tlaunch+tck} 30p 30p {tck/2-30p} {pref})
rckp ckp_b ckp 150
rckn ckn_b ckn 150
vmo mo_source 0 pulse(0 {vdd} {tfb-tlaunch-tck/2} 50p 50p {tck-50p} {pref})
xmo mo1 mo_source vdd 0 sg13g2_buf_1
xlaunch vdd 0 ckp ckn mo1 rst fb launch
cw_fb fb 0 10f  ; wire estimate
xlogic fb_logic fb vdd 0 sg13g2_buf_2

* pump path
xbias vdd 0 en ibcp ibvco vbn bias
vvco vdd ibvco 0
xpfd vdd 0 ref fb up upb dn dnb win rst pfd
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hl0 hl1 hl2 hl3 hold ibcp en pumpout cp
vsense pumpout vctrl 0
xlpf vctrl vtune hold 0 vdd lpf
cvco vtune 0 0.2p
cwin win 0 5f
cw_up up 0 3f  ; wire estimate
cw_upb upb 0 3f  ; wire estimate
cw_dn dn 0 3f  ; wire estimate
cw_dnb dnb 0 3f  ; wire estimate

* vctrl held at the level under test, as by a large settled filter
rfix vctrl force 1
vforce force 0 {level*vdd}

.options noopiter
.control
set wr_singlescale
setplot const
let vmid = 0
let lag = 0
let supply = 0
compose codes values 20 43
let phases = vector(12)
let phases[0] = -600
let phases[1] = -300
let phases[2] = -150
let phases[3] = -60
let phases[4] = -20
let phases[5] = -5
let phases[6] = 5
let phases[7] = 20
let phases[8] = 60
let phases[9] = 150
let phases[10] = 300
let phases[11] = 600
let charge = vector(12)
let phase = vector(12)

* launch lag at source phase 0
tran 10p 4.2n 0 50p
meas tran vsup find v(vdd) at=1n
let const.vmid = vsup / 2
meas tran tr when v(ref)=$&vmid rise=1
meas tran tf when v(fb)=$&vmid rise=1
let const.lag = tf - tr
setplot const

* charge a cycle against phase at mid level and the smallest code, each cycle for one
* reference period from 2 ns before its fb edge
let shift = phases[0] * 1e-12 - lag
alterparam p0 = $&shift
let shift = phases[1] * 1e-12 - lag
alterparam p1 = $&shift
let shift = phases[2] * 1e-12 - lag
alterparam p2 = $&shift
let shift = phases[3] * 1e-12 - lag
alterparam p3 = $&shift
let shift = phases[4] * 1e-12 - lag
alterparam p4 = $&shift
let shift = phases[5] * 1e-12 - lag
alterparam p5 = $&shift
let shift = phases[6] * 1e-12 - lag
alterparam p6 = $&shift
let shift = phases[7] * 1e-12 - lag
alterparam p7 = $&shift
let shift = phases[8] * 1e-12 - lag
alterparam p8 = $&shift
let shift = phases[9] * 1e-12 - lag
alterparam p9 = $&shift
let shift = phases[10] * 1e-12 - lag
alterparam p10 = $&shift
let shift = phases[11] * 1e-12 - lag
alterparam p11 = $&shift
reset
tran 10p 78.5n 0 50p
set curve = $curplot
setplot const
let k = 0
while k lt 12
  let n = k + 1
  setplot $curve
  meas tran tr when v(ref)=$&vmid rise=$&n
  meas tran tf when v(fb)=$&vmid rise=$&n
  let from = tf - 2n
  let to = from + 6.4n
  meas tran q integ i(vsense) from=$&from to=$&to
  let const.phase[k] = (tf - tr) * 1e12
  let const.charge[k] = q * 1e15
  if k = 6
    meas tran idd avg i(vdd) from=$&from to=$&to
    let const.supply = -idd * 1e6
  end
  setplot const
  let k = k + 1
end
let k = 0
while k lt 12
  let pk = phase[k]
  let qk = charge[k]
  echo "phase $&pk ps: $&qk fC"
  let k = k + 1
end
let slope = (charge[7] - charge[4]) / (phase[7] - phase[4])
let zero = phase[5] - charge[5] / slope
let k = 0
while k lt 11
  if charge[k] le 0
    if charge[k+1] gt 0
      let zero = phase[k] - charge[k] * (phase[k+1] - phase[k]) / (charge[k+1] - charge[k])
    end
  end
  let k = k + 1
end
let rise = (charge[11] - charge[7]) / (phase[11] - phase[7])
let fall = (charge[4] - charge[0]) / (phase[4] - phase[0])
let eps_window = 200 * (rise - fall) / (rise + fall)

* static phase at the other levels for the smallest code and at mid level for the largest,
* from one cycle near the zero and the slope there, scaled with the code
compose other_codes values 20 20 43
compose other_levels values 0.3 0.7 0.5
let zeros = vector(4)
let zeros[0] = zero
let shift = zero * 1e-12 - lag
alterparam p0 = $&shift
let m = 0
while m lt 3
  let c = other_codes[m]
  let lv = other_levels[m]
  alterparam code = $&c
  alterparam level = $&lv
  reset
  tran 10p 8n 0 50p
  meas tran tr when v(ref)=$&vmid rise=1
  meas tran tf when v(fb)=$&vmid rise=1
  let from = tf - 2n
  let to = from + 6.4n
  meas tran qa integ i(vsense) from=$&from to=$&to
  let pa = (tf - tr) * 1e12
  let const.zeros[m+1] = pa - qa * 1e15 / (slope * c / codes[0])
  setplot const
  let m = m + 1
end

compose all_codes values 20 20 20 43
compose all_levels values 0.5 0.3 0.7 0.5
let m = 0
while m lt 4
  let c = all_codes[m]
  let lv = all_levels[m]
  let z = zeros[m]
  let e = abs(z)
  echo "code $&c at $&lv vdd: zero at $&z ps"
  echo "phase_error_ps = $&e"
  let m = m + 1
end
let slope_ua = slope * 1000
let rise_ua = rise * 1000
let fall_ua = fall * 1000
let lag_ps = lag * 1e12
echo "lag_ps = $&lag_ps"
echo "slope_at_zero_ua = $&slope_ua"
echo "up_gain_ua = $&rise_ua"
echo "down_gain_ua = $&fall_ua"
echo "eps_window_pct = $&eps_window"
echo "supply_ua = $&supply"
.endc
.end
