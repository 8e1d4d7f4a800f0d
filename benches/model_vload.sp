varactors' load on vtune at five levels with the tank held at eight points of its cycle
.include setup.spice
.include cells/vco.spice
.csparam loadhz={fload}
.csparam supply={vdd}
.csparam low={l0}
.csparam next={l1}
.csparam middle={l2}
.csparam upper={l3}
.csparam high={l4}
.csparam p0={vp0}
.csparam n0={vn0}
.csparam p1={vp1}
.csparam n1={vn1}
.csparam p2={vp2}
.csparam n2={vn2}
.csparam p3={vp3}
.csparam n3={vn3}
.csparam p4={vp4}
.csparam n4={vn4}
.csparam p5={vp5}
.csparam n5={vn5}
.csparam p6={vp6}
.csparam n6={vn6}
.csparam p7={vp7}
.csparam n7={vn7}

vsupply vdd 0 {vdd}
vtune vtune 0 dc {l2*vdd} ac 1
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
cloadp bufp 0 55f
cloadn bufn 0 55f

* tank held at the bias points in turn
vp outp 0 {vp0}
vn outn 0 {vn0}

.control
setplot const
let levels = vector(5)
let levels[0] = low
let levels[1] = next
let levels[2] = middle
let levels[3] = upper
let levels[4] = high
let tankp = vector(8)
let tankn = vector(8)
let tankp[0] = p0
let tankn[0] = n0
let tankp[1] = p1
let tankn[1] = n1
let tankp[2] = p2
let tankn[2] = n2
let tankp[3] = p3
let tankn[3] = n3
let tankp[4] = p4
let tankn[4] = n4
let tankp[5] = p5
let tankn[5] = n5
let tankp[6] = p6
let tankn[6] = n6
let tankp[7] = p7
let tankn[7] = n7
let j = 0
while j lt 8
  setplot const
  let held = const.tankp[j]
  alter vp dc = $&held
  let held = const.tankn[j]
  alter vn dc = $&held
  let k = 0
  while k lt 5
    setplot const
    let level = const.levels[k]
    let volts = level * supply
    alter vtune dc = $&volts
    ac lin 1 $&const.loadhz $&const.loadhz
    let current = vtune#branch
    let quadrature = imag(current)
    let inphase = real(current)
    echo "load_point $&const.j $&level $&const.loadhz $&inphase $&quadrature"
    setplot const
    let k = k + 1
  end
  setplot const
  let j = j + 1
end
quit
.endc
.end
