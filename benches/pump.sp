static phase error and charge against phase of the pump path at lock
.param code=20 level=0.5 edge=25p pref=6.4n tfb=3.5n tck={pref/13} tlaunch=0.21n
.csparam pref={pref}
.csparam tfb={tfb}
.csparam edge={edge}
.csparam vsupply={vdd}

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

* reference through a kit buffer
* its edges are written by the control section, each cycle at its own phase
vref ref_source 0 pwl(0 0 1n 0)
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

* mismatch probe
* the kit draws mismatch for every device, so two equal devices agree exactly in the nominal run alone
iprobe_a vdd probe_a 1u
iprobe_b vdd probe_b 1u
xprobe_a probe_a probe_a 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xprobe_b probe_b probe_b 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

* the default truncation tolerance moved the zero by about 4 ps against a 10 ps step limit. With
* trtol=1 a 100 ps limit reads the same charge as a 50 ps one within 0.01 fc, and 200 ps does not
.options noopiter trtol=1
.control
setplot const
let vmid = vsupply / 2
let lag = 0
let sample = 0
compose codes values 20 43
compose all_codes values 20 20 20 43
compose all_levels values 0.5 0.3 0.7 0.5
* a figure that cannot be computed stays far outside its limit
let zeros = vector(4) * 0 + 1e6
let eps = vector(4) * 0 + 1e3
let slopes = vector(4)
let supply = 0

* zero crossing at every level and code, from two cycles 25 ps either side of zero
* the first starts from the operating point with both pulses off, which near zero differs from
* the settled state only by two short and equal pulses
let m = 0
while m lt 4
  let c = all_codes[m]
  let lv = all_levels[m]
  alterparam code = $&c
  alterparam level = $&lv
  reset
  compose shifts values -25e-12 25e-12
  let cycles = 2
  let pwl = vector(2 + 8 * cycles)
  let pwl[0] = 0
  let pwl[1] = 0
  let k = 0
  while k lt cycles
    let j = 2 + 8 * k
    let t = tfb + k * pref - shifts[k]
    let pwl[j] = t
    let pwl[j+1] = 0
    let pwl[j+2] = t + edge
    let pwl[j+3] = vsupply
    let pwl[j+4] = t + pref / 2
    let pwl[j+5] = vsupply
    let pwl[j+6] = t + pref / 2 + edge
    let pwl[j+7] = 0
    let k = k + 1
  end
  alter @vref[pwl] = pwl
  let stop = tfb + (cycles - 1) * pref + 4.5n
  tran 10p $&stop 0 100p
  let phase = vector(2)
  let charge = vector(2)
  let k = 0
  while k lt 2
    let n = k + 1
    meas tran tr when v(ref)=$&vmid rise=$&n
    meas tran tf when v(fb)=$&vmid rise=$&n
    let from = tf - 2n
    let to = from + pref
    meas tran q integ i(vsense) from=$&from to=$&to
    let phase[k] = (tf - tr) * 1e12
    let charge[k] = q * 1e15
    let k = k + 1
  end
  let slope = 0
  if abs(phase[1] - phase[0]) gt 1
    let slope = (charge[1] - charge[0]) / (phase[1] - phase[0])
  end
  if slope gt 0
    let const.zeros[m] = phase[0] - charge[0] / slope
  end
  let const.slopes[m] = slope * 1000
  if m = 0
    meas tran idd avg i(vdd) from=$&from to=$&to
    meas tran probe_a find v(probe_a) at=1n
    meas tran probe_b find v(probe_b) at=1n
    let const.supply = -idd * 1e6
    let const.lag = (phase[0] - shifts[0] * 1e12) * 1e-12
    let const.sample = abs(probe_a - probe_b) gt 1e-6
  end
  setplot const
  let m = m + 1
end

* charge against phase at every level and code, in the nominal run alone
* each phase runs for two cycles and the second is read, so every read cycle follows one at its
* own phase. A ramp of single cycles carried the dummy node's recovery from one phase into the
* next, and its zero lay 17 ps from the settled one.
if sample = 0
  let points = 41
  let per = 2
  let m = 0
  while m lt 4
    let c = all_codes[m]
    let lv = all_levels[m]
    alterparam code = $&c
    alterparam level = $&lv
    reset
    let cycles = per * points + 1
    let pwl = vector(2 + 8 * cycles)
    let pwl[0] = 0
    let pwl[1] = 0
    let k = 0
    while k lt cycles
      let step = floor((k - 1 + per) / per) - 1
      if step lt 0
        let step = 0
      end
      let j = 2 + 8 * k
      let t = tfb + k * pref - (step * 25e-12 - 500e-12) + lag
      let pwl[j] = t
      let pwl[j+1] = 0
      let pwl[j+2] = t + edge
      let pwl[j+3] = vsupply
      let pwl[j+4] = t + pref / 2
      let pwl[j+5] = vsupply
      let pwl[j+6] = t + pref / 2 + edge
      let pwl[j+7] = 0
      let k = k + 1
    end
    alter @vref[pwl] = pwl
    let stop = tfb + (cycles - 1) * pref + 4.5n
    tran 10p $&stop 0 100p
    set curve = $curplot
    setplot const
    let phase = vector(points)
    let charge = vector(points)
    let i = 0
    while i lt points
      let n = per * (i + 1) + 1
      setplot $curve
      meas tran tr when v(ref)=$&vmid rise=$&n
      meas tran tf when v(fb)=$&vmid rise=$&n
      let from = tf - 2n
      let to = from + pref
      meas tran q integ i(vsense) from=$&from to=$&to
      let const.phase[i] = (tf - tr) * 1e12
      let const.charge[i] = q * 1e15
      setplot const
      let i = i + 1
    end
    echo "charge against phase, code $&c at $&lv vdd"
    let i = 0
    while i lt points
      let pk = phase[i]
      let qk = charge[i]
      echo "curve $&c $&lv: $&pk ps $&qk fC"
      let i = i + 1
    end

    * gain each side of the middle point by least squares
    let half = (points - 1) / 2
    let side = 0
    let gains = vector(2) * 0
    while side lt 2
      let x = vector(half + 1)
      let y = vector(half + 1)
      let i = 0
      while i le half
        let x[i] = phase[side * half + i]
        let y[i] = charge[side * half + i]
        let i = i + 1
      end
      let gains[side] = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x)) * (x - mean(x)))
      let side = side + 1
    end
    let complete = (length(phase) = points) * (length(charge) = points)
    if complete
      if gains[0] gt 0
        if gains[1] gt 0
          let eps[m] = 200 * (gains[1] - gains[0]) / (gains[1] + gains[0])
        end
      end
    end
    let down_ua = gains[0] * 1000
    let up_ua = gains[1] * 1000
    echo "code $&c at $&lv vdd: up $&up_ua ua, down $&down_ua ua"
    let m = m + 1
  end
end

let m = 0
while m lt 4
  let c = all_codes[m]
  let lv = all_levels[m]
  let z = zeros[m]
  let e = abs(z)
  let s = slopes[m]
  echo "code $&c at $&lv vdd: zero at $&z ps, slope $&s ua"
  echo "phase_error_ps = $&e"
  if sample = 0
    let g = eps[m]
    echo "eps_window_pct = $&g"
  end
  let m = m + 1
end
let lag_ps = lag * 1e12
echo "lag_ps = $&lag_ps"
echo "supply_ua = $&supply"
.endc
.end
