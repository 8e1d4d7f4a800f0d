hold ladder levels and the filter's settling in hold, for the model's plant
.param code=15 vstart=0.2 thold=5n
.include setup.spice

* hold is asserted at the operating points, and after thold in the transient
vdd vdd 0 {vdd}
ven en 0 {vdd}
vholdsrc holdsrc 0 dc {vdd} pwl(0 0 {thold} 0 {thold+25p} {vdd})
xbhold hold holdsrc vdd 0 sg13g2_buf_2

* pump code 25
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

xbias vdd 0 en ibcp ibvco vbn bias
vvco vdd ibvco 0
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hl0 hl1 hl2 hl3 hold ibcp en vctrl cp
xlpf vctrl vtune hold 0 vdd lpf
cvar vtune 0 {cload}

.ic v(vctrl)={vstart*vdd} v(xlpf.zero)={vstart*vdd} v(vtune)={vstart*vdd}

.control
set wr_singlescale
setplot const
let level = 0

* four ladder codes, each operating point taking some seconds
let codes = vector(4) * 5
let k = 0
while k lt 4
  let code = codes[k]
  alterparam code = $&code
  reset
  op
  let const.level = v(vctrl)
  setplot const
  echo "ladder_$&code = $&level"
  let k = k + 1
end

* from the low window edge to the top code
alterparam code = 15
reset
tran 100p 200n 0 200p
wrdata hold.txt v(vctrl) v(xlpf.zero)
quit
.endc
.end
