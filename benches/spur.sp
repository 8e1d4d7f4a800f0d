reference spur from pump ripple on vtune and the gain of the top band
.include cells/vco.spice
.param off=0 tref=3.2n pref=6.4n edge=25p
.param hsel=0 level=8 code=0 tail=6 vic={vdd/2}

* supply and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold hold 0 {hsel*vdd}
vc0 icp0 0 {vdd}
vc1 icp1 0 0
vc2 icp2 0 0
vc3 icp3 0 {vdd}
vc4 icp4 0 {vdd}
vc5 icp5 0 0
vh0 hl0 0 {vdd*(floor(level/1)-2*floor(level/2))}
vh1 hl1 0 {vdd*(floor(level/2)-2*floor(level/4))}
vh2 hl2 0 {vdd*(floor(level/4)-2*floor(level/8))}
vh3 hl3 0 {vdd*(floor(level/8)-2*floor(level/16))}

* bank and tail codes, 100 ohm like a logic driver
vb0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt0 s0 0 {vdd*(floor(tail/1)-2*floor(tail/2))}
vt1 s1 0 {vdd*(floor(tail/2)-2*floor(tail/4))}
vt2 s2 0 {vdd*(floor(tail/4)-2*floor(tail/8))}
vt3 s3 0 {vdd*(floor(tail/8)-2*floor(tail/16))}
rc0 c0 b0 100
rc1 c1 b1 100
rc2 c2 b2 100
rc3 c3 b3 100
rc4 c4 b4 100
rt0 s0 t0 100
rt1 s1 t1 100
rt2 s2 t2 100
rt3 s3 t3 100

* clocks, 156.25 mhz through kit buffers
vref refsrc 0 pulse(0 {vdd} {tref} {edge} {edge} {pref/2-edge} {pref})
vfb fbsrc 0 pulse(0 {vdd} {tref+off} {edge} {edge} {pref/2-edge} {pref})
xbref ref refsrc vdd 0 sg13g2_buf_2
xbfb fb fbsrc vdd 0 sg13g2_buf_2

* pump path and oscillator
xbias vdd 0 en ibcp ibvco vbn bias
xpfd vdd 0 ref fb up upb dn dnb win rst pfd
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hl0 hl1 hl2 hl3 hold ibcp en pumpout cp
vsense pumpout vctrl 0
xlpf vctrl vtune hold 0 vdd lpf
xosc vdd 0 vtune b0 b1 b2 b3 b4 t0 t1 t2 t3 ibvco outp outn amp_hi vco
xbuf vdd 0 outp outn vbn bp bn vbuf
cbp bp 0 55f  ; three cml inputs and wire
cbn bn 0 55f
xlogic amp_hi_buf amp_hi vdd 0 sg13g2_buf_2
cwin win 0 5f

.ic v(vctrl)={vic} v(xlpf.zero)={vic} v(vtune)={vic} v(pumpout)={vic}

* start-up kick of about 40 fC. An initial condition across the tank would force a dc current
* of 0.1 V over the coil's few ohms through the operating point, and at ff that stored energy
* rings the tank to about 1.6 V and stalls the step at vtune.
ikick outp outn pulse(0 1m 20p 20p 20p 40p 1)

.control
set wr_singlescale
setplot const
let fref = 156.25e6
let vsup = 0
op
let const.vsup = v(vdd)
setplot const
let amplitude = 0
let freq = vector(2)
let tune = vector(2)

* ripple on vtune with the loop path running and the oscillator's tail off, so the time step
* follows the pump. The filter starts settled at mid-supply. A first run at zero offset gives
* the net charge a cycle, and the ripple is taken at the offset that cancels it, as in lock,
* with any residual drift removed before the fundamental is taken over three cycles.
let lock = 0
alterparam tail = 0
alterparam hsel = 0
reset
tran 20p 19.2n 0 20p
meas tran q integ i(vsense) from=12.8n to=19.2n
let const.lock = -q / 125e-6
setplot const
alterparam off = $&lock
reset
tran 20p 32n 0 20p
linearize v(vtune)
let t = time
let v = v(vtune)
let first = (t ge 12.8e-9) * (t lt 19.2e-9)
let last = (t ge 25.6e-9) * (t lt 32e-9)
let window = (t ge 12.8e-9) * (t lt 32e-9)
let drift = (mean(v * last) / mean(last) - mean(v * first) / mean(first)) / 12.8e-9
let flat = v - drift * (t - 22.4e-9)
let w = 2 * pi * fref
let cosine = 2 * mean(flat * cos(w * t) * window) / mean(window)
let sine = 2 * mean(flat * sin(w * t) * window) / mean(window)
let const.amplitude = sqrt(cosine^2 + sine^2)
setplot const

* top band gain between 0.4 and 0.6 of vdd, the filter holding each level
let k = 0
alterparam off = 0
foreach fraction 0.4 0.6
  alterparam tail = 8
  let start = $fraction * vsup
  alterparam vic = $&start
  reset
  tran 5p 10n 0 5p
  let vd = v(outp) - v(outn)
  meas tran first when vd=0 rise=12
  meas tran last when vd=0 rise=30
  meas tran vt avg v(vtune) from=3n to=10n
  let const.freq[k] = 18 / (last - first)
  let const.tune[k] = vt
  setplot const
  let k = k + 1
end
let kvco = (freq[1] - freq[0]) / (tune[1] - tune[0])
let kvco_mhz = kvco / 1e6
let ripple_uv = amplitude * 1e6
let spur = 20 * log10(abs(kvco) * amplitude / (2 * fref))
let f_low = freq[0] / 1e9
let f_high = freq[1] / 1e9

echo "ripple_uv = $&ripple_uv"
echo "kvco_mhz_per_v = $&kvco_mhz"
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "spur_dbc = $&spur"
.endc
.end
