pump charge against phase over +-0.6 ns, and pump and reference path noise
.param off=0 tref=3.2n pref=6.4n edge=25p
.include setup.spice
.csparam supply={vdd}

* supply and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold hold 0 0
vc0 icp0 0 {c0*vdd}
vc1 icp1 0 {c1*vdd}
vc2 icp2 0 {c2*vdd}
vc3 icp3 0 {c3*vdd}
vc4 icp4 0 {c4*vdd}
vc5 icp5 0 {c5*vdd}
vh0 hl0 0 0
vh1 hl1 0 0
vh2 hl2 0 0
vh3 hl3 0 {vdd}

* clocks, 156.25 mhz through kit buffers
vref refsrc 0 pulse(0 {vdd} {tref} {edge} {edge} {pref/2-edge} {pref})
vfb fbsrc 0 pulse(0 {vdd} {tref+off} {edge} {edge} {pref/2-edge} {pref})
xbref ref refsrc vdd 0 sg13g2_buf_2
xbfb fb fbsrc vdd 0 sg13g2_buf_2
cw_ref ref 0 5f  ; wire estimate
cw_fb fb 0 5f  ; wire estimate

* pump path
xbias vdd 0 en ibcp ibvco vbn bias
vvco vdd ibvco 0
xpfd vdd 0 ref fb upd upbd dnd dnbd win rst pfd
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hl0 hl1 hl2 hl3 hold ibcp en pumpout cp
vsense pumpout vctrl 0
xlpf vctrl vtune hold 0 vdd lpf
cvco vtune 0 0.2p
cwin win 0 5f

* probes between pfd and pump, 0 V except to force both switches on for the noise run
vpu upd up 0
vpub upbd upb 0
vpd dnd dn 0
vpdb dnbd dnb 0

* vctrl held at the lock level, as by a large settled filter
rfix vctrl force 1
vforce force 0 dc {level*vdd} ac 1

* noiseless pump current sense
hsense sense 0 vsense 1

* a copy of the reference buffer for its first inverter's noise at the switching point
vthr thr 0 dc {vdd/2} ac 1
xbthr throut thr vdd 0 sg13g2_buf_2
cthr throut 0 5f

.control
setplot const
let on = supply
let off = -supply
let half = supply / 2
let lower = 0.4 * supply
let upper = 0.6 * supply
let offsets = vector(7)
let offsets[0] = -0.6e-9
let offsets[1] = -0.3e-9
let offsets[2] = -0.1e-9
let offsets[3] = 0
let offsets[4] = 0.1e-9
let offsets[5] = 0.3e-9
let offsets[6] = 0.6e-9

* pump noise with both switches on, bias and mirrors included
alter vpu dc = $&const.off
alter vpub dc = $&const.on
alter vpd dc = $&const.off
alter vpdb dc = $&const.on
noise v(sense) vforce dec 10 1k 1g
setplot noise1
wrdata pumpnoise.txt onoise_spectrum

* reference buffer's first inverter at its switching point
alter vpu dc = 0
alter vpub dc = 0
alter vpd dc = 0
alter vpdb dc = 0
dc vthr 0.2 1.0 0.002
meas dc vswitch when v(xbthr.net1)=$&const.half
alter vthr dc = $&vswitch
noise v(xbthr.net1) vthr dec 10 1k 100g
setplot noise3
wrdata refnoise.txt onoise_spectrum

* charge into vctrl in the fourth reference cycle, three cycles settled, and in the third
* to show that it has settled; dn's mean level gives the reset overlap
setplot const
let k = 0
while k lt 7
  setplot const
  let shift = const.offsets[k]
  alterparam off = $&shift
  reset
  tran 10p 25.6n 0 10p
  meas tran q integ i(vsense) from=19.2n to=25.6n
  meas tran qe integ i(vsense) from=12.8n to=19.2n
  meas tran both avg v(dn) from=19.2n to=25.6n
  meas tran tlow when v(xbref.net1)=$&const.lower fall=3
  meas tran thigh when v(xbref.net1)=$&const.upper fall=3
  let slope = (const.upper - const.lower) / (tlow - thigh)
  echo "charge_point $&const.shift $&q $&qe $&both $&slope"
  setplot const
  let k = k + 1
end
quit
.endc
.end
