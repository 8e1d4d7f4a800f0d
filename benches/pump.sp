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
* a sample draws mismatch for every device, so two equal devices agree exactly in the nominal run alone
iprobe_a vdd probe_a 1u
iprobe_b vdd probe_b 1u
xprobe_a probe_a probe_a 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xprobe_b probe_b probe_b 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

* a 100 ps step limit with trtol=1 reads the charge within about 0.1 fc of a 10 ps limit, and
* each side's gain within 0.3 %. The default trtol of 7 moved a gain by up to 2.5 %, trtol=3 by
* 1 %, and a 200 ps limit moved the charge by 0.3 fc.
.options noopiter trtol=1
.control
setplot const
save v(ref) v(fb) vsense#branch vdd#branch v(probe_a) v(probe_b)
let vmid = vsupply / 2
compose codes values 20 43
compose all_codes values 20 20 20 43
compose all_levels values 0.5 0.3 0.7 0.5

* a figure that cannot be computed stays far outside its limit
let zeros = vector(4) * 0 + 1e6
let eps = vector(4) * 0 + 1e3
let up_gains = vector(4) * 0
let down_gains = vector(4) * 0
let lag = 0
let slope = 0
let sample = 1
let supply = 0

* runs and the phases that their cycles are aimed at, in ps
* run 0 takes two cycles 25 ps either side of zero at mid level and the smallest code, and runs 1
* to 3 one cycle each at that zero for the other levels and the largest code. In the nominal run,
* runs 4 to 11 take the charge curves, each level and code as two ramps from zero outward in
* 25 ps steps. Each ramp starts from the operating point, which near zero differs from the
* settled state only by two short and equal pulses, and each cycle follows one 25 ps closer to
* zero. The dummy node keeps about half of each cycle's disturbance into the next, so the ends
* of the window read 0.1 to 0.2 fc larger than after six cycles at one phase, on both sides alike.
let runs = 12
let points = 41
let half = 20
let run_pair = vector(runs) * 0
let run_first = vector(runs) * 0
let run_count = vector(runs) * 0
let targets = vector(5 + 4 * points) * 0
let phases = vector(5 + 4 * points) * 0
let charges = vector(5 + 4 * points) * 0
let targets[0] = -25
let targets[1] = 25
let run_count[0] = 2
let r = 1
while r lt 4
  let run_pair[r] = r
  let run_first[r] = r + 1
  let run_count[r] = 1
  let r = r + 1
end
let m = 0
while m lt 4
  let up = 4 + 2 * m
  let down = up + 1
  let run_pair[up] = m
  let run_pair[down] = m
  let run_first[up] = 5 + points * m
  let run_first[down] = run_first[up] + half + 1
  let run_count[up] = half + 1
  let run_count[down] = half
  let i = 0
  while i le half
    let at = run_first[up] + i
    let targets[at] = 25 * i
    let i = i + 1
  end
  let i = 0
  while i lt half
    let at = run_first[down] + i
    let targets[at] = -25 * (i + 1)
    let i = i + 1
  end
  let m = m + 1
end

let r = 0
while r lt runs
  if r ge 4
    if sample = 1
      break
    end
  end

  * code and level of the run
  let c = all_codes[run_pair[r]]
  let lv = all_levels[run_pair[r]]
  let bit = vsupply * (c - 2 * floor(c / 2))
  alter @vc0[dc] = bit
  let bit = vsupply * (floor(c / 2) - 2 * floor(c / 4))
  alter @vc1[dc] = bit
  let bit = vsupply * (floor(c / 4) - 2 * floor(c / 8))
  alter @vc2[dc] = bit
  let bit = vsupply * (floor(c / 8) - 2 * floor(c / 16))
  alter @vc3[dc] = bit
  let bit = vsupply * (floor(c / 16) - 2 * floor(c / 32))
  alter @vc4[dc] = bit
  let bit = vsupply * (floor(c / 32) - 2 * floor(c / 64))
  alter @vc5[dc] = bit
  let force = lv * vsupply
  alter @vforce[dc] = force

  * reference edges, each cycle at its own phase
  let cycles = run_count[r]
  let pwl = vector(2 + 8 * cycles) * 0
  let k = 0
  while k lt cycles
    let j = 2 + 8 * k
    let t = tfb + k * pref - (targets[run_first[r] + k] * 1e-12 - lag)
    let pwl[j] = t
    let pwl[j+2] = t + edge
    let pwl[j+3] = vsupply
    let pwl[j+4] = t + pref / 2
    let pwl[j+5] = vsupply
    let pwl[j+6] = t + pref / 2 + edge
    let k = k + 1
  end
  alter @vref[pwl] = pwl
  let stop = tfb + (cycles - 1) * pref + 4.5n
  tran 10p $&stop 0 100p
  set run_plot = $curplot

  * charge a cycle, for one reference period from 2 ns before its fb edge
  let k = 0
  while k lt cycles
    let n = k + 1
    meas tran tr when v(ref)=$&vmid rise=$&n
    meas tran tf when v(fb)=$&vmid rise=$&n
    let from = tf - 2n
    let to = from + pref
    meas tran q integ i(vsense) from=$&from to=$&to
    let at = run_first[r] + k
    let const.phases[at] = (tf - tr) * 1e12
    let const.charges[at] = q * 1e15
    let k = k + 1
  end
  if r = 0
    meas tran idd avg i(vdd) from=$&from to=$&to
    meas tran probe_a find v(probe_a) at=1n
    meas tran probe_b find v(probe_b) at=1n
    let const.supply = -idd * 1e6
    let const.sample = abs(probe_a - probe_b) gt 1e-6
  end
  setplot const
  destroy $run_plot

  * zero and slope from the two cycles of run 0
  if r = 0
    let pair_phase = phases[0,1]
    let pair_charge = charges[0,1]
    let zero_pair = 1e6
    let slope_pair = 0
    if abs(pair_phase[1] - pair_phase[0]) gt 1
      let slope_pair = (pair_charge[1] - pair_charge[0]) / (pair_phase[1] - pair_phase[0])
    end
    if slope_pair gt 0
      let zero_pair = pair_phase[0] - pair_charge[0] / slope_pair
    end
    let zeros[0] = zero_pair
    let slope = slope_pair
    let lag = (phases[1] - targets[1]) * 1e-12
    let i = 1
    while i lt 4
      let targets[i + 1] = zero_pair
      let i = i + 1
    end
  end

  * zero of a single cycle from run 0's slope, scaled with the code
  if r ge 1
    if r le 3
      if slope gt 0
        let zeros[r] = phases[r + 1] - charges[r + 1] / (slope * c / codes[0])
      end
    end
  end

  * charge against phase once both ramps of a level and code are in
  if r ge 5
    if r - 2 * floor(r / 2) = 1
      let m = run_pair[r]
      let up = r - 1
      let curve_phase = vector(points)
      let curve_charge = vector(points)
      let i = 0
      while i lt half
        let curve_phase[i] = phases[run_first[r] + half - 1 - i]
        let curve_charge[i] = charges[run_first[r] + half - 1 - i]
        let i = i + 1
      end
      while i lt points
        let curve_phase[i] = phases[run_first[up] + i - half]
        let curve_charge[i] = charges[run_first[up] + i - half]
        let i = i + 1
      end
      echo "charge against phase, code $&c at $&lv vdd"
      let i = 0
      while i lt points
        let p = curve_phase[i]
        let q = curve_charge[i]
        echo "curve $&c $&lv: $&p ps $&q fC"
        let i = i + 1
      end

      * gain each side of the middle point by least squares
      let gains = vector(2)
      let side = 0
      while side lt 2
        let lo = side * half
        let hi = lo + half
        let x = curve_phase[lo,hi]
        let y = curve_charge[lo,hi]
        let gains[side] = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x)) * (x - mean(x)))
        let side = side + 1
      end
      let eps_curve = 1e3
      if gains[0] gt 0
        if gains[1] gt 0
          let eps_curve = 200 * (gains[1] - gains[0]) / (gains[1] + gains[0])
        end
      end
      let eps[m] = eps_curve
      let down_gains[m] = gains[0] * 1000
      let up_gains[m] = gains[1] * 1000

      * zero of the curve between the points either side
      let zero_curve = 1e6
      let i = 0
      while i lt points - 1
        if curve_charge[i] le 0
          if curve_charge[i + 1] gt 0
            let zero_curve = curve_phase[i] - curve_charge[i] * (curve_phase[i + 1] - curve_phase[i]) / (curve_charge[i + 1] - curve_charge[i])
          end
        end
        let i = i + 1
      end
      echo "code $&c at $&lv vdd: curve crosses zero at $&zero_curve ps"
    end
  end
  let r = r + 1
end

* figures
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
if sample = 0
  let m = 0
  while m lt 4
    let c = all_codes[m]
    let lv = all_levels[m]
    let u = up_gains[m]
    let d = down_gains[m]
    let g = eps[m]
    echo "code $&c at $&lv vdd: up $&u ua, down $&d ua"
    echo "eps_window_pct = $&g"
    let m = m + 1
  end
end
let slope_ua = slope * 1000
let lag_ps = lag * 1e12
echo "lag_ps = $&lag_ps"
echo "slope_at_zero_ua = $&slope_ua"
echo "supply_ua = $&supply"
.endc
.end
