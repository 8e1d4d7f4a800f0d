Hold buffer levels and settling of the filter
.param vstart=0.5 code=0 thold=5n hdc=0

* supply and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vholdsrc holdsrc 0 pwl(0 {hdc*vdd} {thold} {hdc*vdd} {thold+25p} {vdd})
xbhold hold holdsrc vdd 0 sg13g2_buf_2
vc0 icp0 0 {vdd}
vc1 icp1 0 0
vc2 icp2 0 0
vc3 icp3 0 {vdd}
vc4 icp4 0 {vdd}
vc5 icp5 0 0
vh0 hl0 0 {vdd*(code-2*floor(code/2))}
vh1 hl1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vh2 hl2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vh3 hl3 0 {vdd*floor(code/8)}

* pump switches idle
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* pump, bias and filter, oscillator input as load
xbias vdd 0 en ibcp ibvco vbn bias
vvco vdd ibvco 0
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hl0 hl1 hl2 hl3 hold ibcp en vctrl cp
xlpf vctrl vtune hold 0 vdd lpf
cvco vtune 0 0.2p

.ic v(vctrl)={vstart*vdd} v(xlpf.zero)={vstart*vdd} v(vtune)={vstart*vdd}

.control
set wr_singlescale
setplot const
let vsup = 0
let worst = 0
let settle = 0
let tol = 2e-3
let level = 0
let final = 0
let late = 0

* ladder levels in hold, every code
alterparam hdc = 1
reset
op
let const.vsup = v(vdd)
setplot const
let k = 0
while k lt 16
  alterparam code = $&k
  reset
  op
  let const.level = v(vctrl)
  setplot const
  let ideal = vsup * (0.3 + k * 0.4 / 15)
  let error = (level - ideal) * 1e3
  if abs(error) gt worst
    let worst = abs(error)
  end
  let level_v = level
  echo "code $&k: vctrl $&level_v V, error $&error mV"
  let k = k + 1
end

* settling after hold from both window edges to the far ladder ends
let starts = vector(2)
let starts[0] = 0.2
let starts[1] = 0.8
let codes = vector(2)
let codes[0] = 15
let codes[1] = 0
alterparam hdc = 0
let k = 0
while k lt 2
  let start = starts[k]
  let target = codes[k]
  alterparam vstart = $&start
  alterparam code = $&target
  reset
  tran 100p 200n 0 200p
  let const.final = v(vctrl)[length(v(vctrl)) - 1]
  let const.late = 0
  let n = 0
  while n lt length(time)
    if abs(v(vctrl)[n] - const.final) gt const.tol
      let const.late = time[n]
    end
    if abs(v(xlpf.zero)[n] - const.final) gt const.tol
      let const.late = time[n]
    end
    let n = n + 1
  end
  setplot const
  let ideal = vsup * (0.3 + target * 0.4 / 15)
  let drift = abs(final - ideal) * 1e3
  let last = (late - 5e-9) * 1e9
  if drift gt worst
    let worst = drift
  end
  if last gt settle
    let settle = last
  end
  echo "from $&start of vdd to code $&target: settled within 2 mV after $&last ns"
  let k = k + 1
end

echo "hold_error_mv = $&worst"
echo "hold_settle_ns = $&settle"
.endc
.end
