static phase error and up/down matching of the pump path
.param off=0 tref=3.2n pref=6.4n edge=25p

* supply and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold hold 0 0
vc0 icp0 0 {vdd}
vc1 icp1 0 0
vc2 icp2 0 0
vc3 icp3 0 {vdd}
vc4 icp4 0 {vdd}
vc5 icp5 0 0
vh0 hl0 0 0
vh1 hl1 0 0
vh2 hl2 0 0
vh3 hl3 0 {vdd}

* clocks, 156.25 mhz through kit buffers
vref refsrc 0 pulse(0 {vdd} {tref} {edge} {edge} {pref/2-edge} {pref})
vfb fbsrc 0 pulse(0 {vdd} {tref+off} {edge} {edge} {pref/2-edge} {pref})
xbref ref refsrc vdd 0 sg13g2_buf_2
xbfb fb fbsrc vdd 0 sg13g2_buf_2

* pump path
xbias vdd 0 en ibcp ibvco vbn bias
vvco vdd ibvco 0
xpfd vdd 0 ref fb upd upbd dnd dnbd win rst pfd
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hl0 hl1 hl2 hl3 hold ibcp en pumpout cp
vsense pumpout vctrl 0
xlpf vctrl vtune hold 0 vdd lpf
cvco vtune 0 0.2p
cwin win 0 5f

* the probes between pfd and pump stay at 0 V in the transients and force the pump's
* switches only for the static currents
vpu upd up 0
vpub upbd upb 0
vpd dnd dn 0
vpdb dnbd dnb 0

* vctrl held at the level under test, as by a large settled filter
rfix vctrl force 1
vforce force 0 {vdd/2}

.control
set wr_singlescale
setplot const
let vsup = 0
let icp = 0
let iup = 0
let idn = 0
let supply = 0
let spread = 0
let charge = vector(2)
let offsets = vector(2)

* static currents at 0.2, 0.5 and 0.8 of vdd
op
let const.vsup = v(vdd)
setplot const
let levels = vector(3)
let levels[0] = 0.2
let levels[1] = 0.5
let levels[2] = 0.8
let eps = vector(3)
let on = vsup
let off = -vsup
let k = 0
while k lt 3
  let level = levels[k] * vsup
  alter vforce dc = $&level
  alter vpu dc = $&off
  alter vpub dc = $&on
  alter vpd dc = 0
  alter vpdb dc = 0
  op
  let const.iup = i(vsense)
  alter vpu dc = 0
  alter vpub dc = 0
  alter vpd dc = $&off
  alter vpdb dc = $&on
  op
  let const.idn = -i(vsense)
  setplot const
  let eps[k] = 200 * abs(iup - idn) / (iup + idn)
  if k = 1
    let icp = (iup + idn) / 2
  end
  let level_v = level
  let iup_ua = iup * 1e6
  let idn_ua = idn * 1e6
  let epsk = eps[k]
  echo "vctrl $&level_v V: up $&iup_ua uA, down $&idn_ua uA, eps $&epsk %"
  let k = k + 1
end
let mid = vsup / 2
alter vforce dc = $&mid
alter vpu dc = 0
alter vpub dc = 0
alter vpd dc = 0
alter vpdb dc = 0

* net charge into vctrl per reference cycle at mid-supply, averaged over three cycles after
* two to settle, first at zero offset and then at the offset that the pump current predicts
* for lock. The dummy node settles to a state that depends on the offset, so both points are
* taken close to lock and the zero comes from their secant.
let k = 0
while k lt 2
  let shift = const.offsets[k] * 1e-12
  alterparam off = $&shift
  reset
  tran 100p 32n 0 20p
  meas tran qa integ i(vsense) from=12.8n to=19.2n
  meas tran qb integ i(vsense) from=19.2n to=25.6n
  meas tran qc integ i(vsense) from=25.6n to=32n
  let cycles = vector(3)
  let cycles[0] = qa
  let cycles[1] = qb
  let cycles[2] = qc
  let const.charge[k] = mean(cycles) * 1e15
  let width = (vecmax(cycles) - vecmin(cycles)) * 1e15
  if width gt const.spread
    let const.spread = width
  end
  if k = 0
    meas tran idd avg i(vdd) from=19.2n to=25.6n
    let const.supply = -idd * 1e6
    let step = -const.charge[0] / (const.icp * 1e3)
    if abs(step) lt 20
      if step lt 0
        let step = -20
      else
        let step = 20
      end
    end
    let const.offsets[1] = step
  end
  setplot const
  let k = k + 1
end
let slope = (charge[1] - charge[0]) / (offsets[1] - offsets[0])
let zero = offsets[0] - charge[0] / slope
let phase = abs(zero)
let slope_ua = slope * 1000
let icp_ua = icp * 1e6
let eps_max = vecmax(eps)
let eps_low = eps[0]
let eps_mid = eps[1]
let eps_high = eps[2]
let q_zero = charge[0]
let q_step = charge[1]
let step_ps = offsets[1]

echo "phase_error_ps = $&phase"
echo "zero_offset_ps = $&zero"
echo "charge_fc_at_0 = $&q_zero"
echo "second_offset_ps = $&step_ps"
echo "charge_fc_at_second = $&q_step"
echo "cycle_spread_fc = $&spread"
echo "charge_slope_ua = $&slope_ua"
echo "icp_ua = $&icp_ua"
echo "eps_low_pct = $&eps_low"
echo "eps_mid_pct = $&eps_mid"
echo "eps_high_pct = $&eps_high"
echo "eps_max_pct = $&eps_max"
echo "supply_ua = $&supply"
.endc
.end
