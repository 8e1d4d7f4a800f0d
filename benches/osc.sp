oscillator band coverage, every bank code at vtune 0.2 and 0.8 of vdd
.include cells/vco.spice
.param code=16 frac=0.5 tail=15

* supply and bias
vsup vdd 0 {vdd}
ibias ibvco 0 50u
ivbn vdd vbn 100u
xbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* ground as a node, so the stress loop can name it
vground ground 0 0

* vtune through the loop filter's last section
vtn vctrl 0 {frac*vdd}
rtn vctrl vtune 8k
ctn vtune 0 1p

* static bank and tail codes, 100 ohm like a logic driver
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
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

* oscillator, buffer and loads
xosc vdd 0 vtune b0 b1 b2 b3 b4 t0 t1 t2 t3 ibvco outp outn amp_hi vco
xbuf vdd 0 outp outn vbn bp bn vbuf

* buffer loads, estimated from the inputs of the mmd's first cell, the post divider and the counter
xlmp bp lmp cap_cmim w=16u l=16u
xlmn bn lmn cap_cmim w=16u l=16u
clmp lmp 0 60f  ; mmd clock gates
clmn lmn 0 60f
xrmp lmp vbn 0 rhigh w=0.5u l=3.5u
xrmn lmn vbn 0 rhigh w=0.5u l=3.5u
xlpp bp lpp cap_cmim w=16u l=16u
xlpn bn lpn cap_cmim w=16u l=16u
clpp lpp 0 130f  ; post divider clock gates
clpn lpn 0 130f
xrpp lpp vbn 0 rhigh w=0.5u l=3.5u
xrpn lpn vbn 0 rhigh w=0.5u l=3.5u
clcp bp 0 25f  ; counter clock gates
clcn bn 0 25f
cw_bp bp 0 10f  ; wire estimate
cw_bn bn 0 10f  ; wire estimate
xlogic amp_hi_buf amp_hi vdd 0 sg13g2_buf_2

* a short differential current pulse starts every run, about 50 mV on the tank, because a
* large kick leaves slow offsets on the ac-coupled nodes and .ic stalled the step at vtune
ikick outp outn pulse(0 1m 20p 20p 20p 40p 1)
.options method=trap

.control
setplot const
let supply = 0
let high = 0
let low = 0
let flo = vector(32)
let fhi = vector(32)
let vds_max = 0
let vox_max = 0
let buf_swing = 10
let amp_min = 10
let buf_drop_min = 10
let buf_drop_max = 0

* every transistor as name, drain, gate, source, bulk
set devices = ( xosc.xm1 outp outn xosc.tail ground xosc.xm2 outn outp xosc.tail ground )
set devices = ( $devices xosc.xpr ibvco ibvco vdd vdd xosc.xpm xosc.vgn ibvco vdd vdd xosc.xnr xosc.vgn xosc.vgn ground ground )
set devices = ( $devices xosc.xs0 xosc.tail t0 xosc.d0 ground xosc.xs1 xosc.tail t1 xosc.d1 ground )
set devices = ( $devices xosc.xs2 xosc.tail t2 xosc.d2 ground xosc.xs3 xosc.tail t3 xosc.d3 ground )
set devices = ( $devices xosc.xn0 xosc.d0 xosc.vgn ground ground xosc.xn1 xosc.d1 xosc.vgn ground ground )
set devices = ( $devices xosc.xn2 xosc.d2 xosc.vgn ground ground xosc.xn3 xosc.d3 xosc.vgn ground ground )
set devices = ( $devices xosc.xfp vdd xosc.gp xosc.peak ground xosc.xfn vdd xosc.gn xosc.peak ground )
set devices = ( $devices xosc.xfr vdd xosc.vref xosc.level ground xosc.xfs vdd xosc.vref xosc.level ground )
set devices = ( $devices xosc.xkp xosc.peak xosc.vgn ground ground xosc.xkr xosc.level xosc.vgn ground ground )
set devices = ( $devices xosc.xpt xosc.cs ibvco vdd vdd xosc.xpa xosc.oa xosc.peak xosc.cs vdd )
set devices = ( $devices xosc.xpb xosc.ob xosc.level xosc.cs vdd xosc.xna xosc.oa xosc.oa ground ground xosc.xnb xosc.ob xosc.oa ground ground )
set devices = ( $devices xosc.xbank.xs0 xosc.xbank.xa0 b0 xosc.xbank.xb0 ground xosc.xbank.xs1 xosc.xbank.xa1 b1 xosc.xbank.xb1 ground )
set devices = ( $devices xosc.xbank.xs2 xosc.xbank.xa2 b2 xosc.xbank.xb2 ground xosc.xbank.xs3 xosc.xbank.xa3 b3 xosc.xbank.xb3 ground )
set devices = ( $devices xosc.xbank.xs4 xosc.xbank.xa4 b4 xosc.xbank.xb4 ground )
set devices = ( $devices xosc.xbank.xva vtune xosc.xbank.ga vtune ground xosc.xbank.xvb vtune xosc.xbank.gb vtune ground )
set devices = ( $devices xbuf.xm1 bn xbuf.gp xbuf.tail ground xbuf.xm2 bp xbuf.gn xbuf.tail ground xbuf.xt xbuf.tail vbn ground ground )
set vds_device = none
set vox_device = none
set vgb_device = none
let vgb_max = 0

* swing trim at code 16 and mid-supply, full tail first
let tc = 15
while tc gt 1
  alterparam code=16
  alterparam frac=0.5
  alterparam tail=$&tc
  reset
  tran 5p 12n 0 5p
  let stop = vecmax(time)
  if stop lt 11.99n
    echo "error: trim run at tail $&tc stopped at $&stop s"
    quit 1
  end
  meas tran swing_hi avg v(amp_hi) from=11n to=12n
  meas tran supply avg v(vdd) from=11n to=12n
  let const.supply = supply
  let const.high = swing_hi gt supply/2
  destroy all
  if high = 0
    break
  end
  let tc = tc - 1
end
echo "tail code $&tc"
alterparam tail=$&tc

* bands
let c = 0
while c lt 32
  foreach fraction 0.2 0.8
    alterparam code=$&c
    alterparam frac=$fraction
    reset
    tran 5p 10n 0 5p
    let stop = vecmax(time)
    let vd = v(outp)-v(outn)
    let amplitude = vecmax(abs(vd)*(time gt 8n))/2
    if stop lt 9.99n
      echo "error: code $&c at vtune $fraction vdd stopped at $&stop s"
      quit 1
    end
    if amplitude lt 0.1
      echo "error: code $&c at vtune $fraction vdd does not oscillate, $&amplitude V after 8 ns"
      quit 1
    end
    if amplitude lt const.amp_min
      let const.amp_min = amplitude
    end
    let first = 0
    let last = 0
    meas tran first when vd=0 rise=12
    meas tran last when vd=0 rise=30
    if last le first
      echo "error: code $&c at vtune $fraction vdd has too few cycles"
      quit 1
    end
    let f = 18/(last-first)/1e9
    if $fraction = 0.2
      let const.flo[c] = f
    else
      let const.fhi[c] = f
    end

    * stress after the kick has settled
    * gate oxide is taken from gate to source and to drain, and gate to bulk is printed apart,
    * because an inverted channel shields the bulk
    let late = time gt 6n
    let n = 0
    while n lt $#devices
      let i = n + 1
      set name = $devices[$&i]
      let i = n + 2
      set d = $devices[$&i]
      let i = n + 3
      set g = $devices[$&i]
      let i = n + 4
      set s = $devices[$&i]
      let i = n + 5
      set b = $devices[$&i]
      let peak = vecmax(abs(v($d)-v($s))*late)
      if peak gt const.vds_max
        let const.vds_max = peak
        set vds_device = $name
      end
      let peak = vecmax(abs(v($g)-v($s))*late)
      let peak_gd = vecmax(abs(v($g)-v($d))*late)
      if peak_gd gt peak
        let peak = peak_gd
      end
      if peak gt const.vox_max
        let const.vox_max = peak
        set vox_device = $name
      end
      let peak = vecmax(abs(v($g)-v($b))*late)
      if peak gt const.vgb_max
        let const.vgb_max = peak
        set vgb_device = $name
      end
      let n = n + 5
    end

    * buffer output, worst over every run
    let swing = vecmax(abs(v(bp)-v(bn))*late)
    let drop = const.supply - mean((v(bp)+v(bn))/2*late)/mean(late)
    if swing lt const.buf_swing
      let const.buf_swing = swing
    end
    if drop lt const.buf_drop_min
      let const.buf_drop_min = drop
    end
    if drop gt const.buf_drop_max
      let const.buf_drop_max = drop
    end
    destroy all
  end
  let low = flo[c]
  let high = fhi[c]
  echo "band $&c $&low to $&high GHz"
  let c = c + 1
end

* figures
let kvco = (fhi - flo)/(0.6*supply)*1000
let gap = vector(31)
let c = 0
while c lt 31
  let gap[c] = (fhi[c+1] - flo[c])*1000
  let c = c + 1
end
let fmin = vecmin(flo)
let fmax = vecmax(fhi)
let overlap = vecmin(gap)
let kmax = vecmax(kvco)
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_mhz = $&overlap"
echo "kvco_max_mhz_per_v = $&kmax"
echo "vds_max_v = $&vds_max"
echo "vox_max_v = $&vox_max"
echo "worst drain-source: $vds_device"
echo "worst gate oxide: $vox_device"
echo "vgb_max_v = $&vgb_max"
echo "worst gate to bulk: $vgb_device"
echo "amplitude_min_v = $&amp_min"
echo "vbuf_swing_v = $&buf_swing"
echo "vbuf_cm_drop_min_v = $&buf_drop_min"
echo "vbuf_cm_drop_max_v = $&buf_drop_max"
echo "tail_code = $&tc"
.endc
.end
