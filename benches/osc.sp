oscillator band coverage and gain, every bank code at vtune 0.2, 0.4, 0.6 and 0.8 of vdd
.include cells/vco.spice
.include cells/coil.spice
.include cells/vbuf.spice
.param code=16 frac=0.5 tail=15 kick=6m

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

* a short differential current pulse starts every run. .ic stalled the step at vtune
ikick outp outn pulse(0 {kick} 20p 20p 20p 40p 1)

* the operating point's plain Newton start fails here after 100 iterations, so every run goes
* straight to gmin stepping. klu gives the same time points and iterations as sparse, faster.
.options method=trap noopiter klu

.control
setplot const
let supply = @vsup[dc]
let high = 0
let f2 = vector(32)*0
let f4 = vector(32)*0
let f6 = vector(32)*0
let f8 = vector(32)*0
let v2 = vector(32)*0
let v4 = vector(32)*0
let v6 = vector(32)*0
let v8 = vector(32)*0
let vds_max = 0
let vox_max = 0
let vgb_max = 0
let buf_swing = 10
let amp_min = 10
let buf_drop_min = 10
let buf_drop_max = 0
let swing_change_max = 0
let vtune_offset_max = 0
let reruns = 0
let tries = 0
let settled = 0
let late_from = 0
let kick = 18m
let kicks = vector(4)*0 + 18m

* every transistor as name, drain, gate, source, bulk
set devices = ( xosc.xm1 outp outn xosc.tail ground xosc.xm2 outn outp xosc.tail ground )
set devices = ( $devices xosc.xpr ibvco ibvco vdd vdd xosc.xpm xosc.vgn ibvco vdd vdd xosc.xnr xosc.vgn xosc.vgn ground ground )
set devices = ( $devices xosc.xs0 xosc.tail t0 xosc.d0 ground xosc.xs1 xosc.tail t1 xosc.d1 ground )
set devices = ( $devices xosc.xs2 xosc.tail t2 xosc.d2 ground xosc.xs3 xosc.tail t3 xosc.d3 ground )
set devices = ( $devices xosc.xn0 xosc.d0 xosc.vgf ground ground xosc.xn1 xosc.d1 xosc.vgf ground ground )
set devices = ( $devices xosc.xn2 xosc.d2 xosc.vgf ground ground xosc.xn3 xosc.d3 xosc.vgf ground ground )
set devices = ( $devices xosc.xfp vdd xosc.gp xosc.peak ground xosc.xfn vdd xosc.gn xosc.peak ground )
set devices = ( $devices xosc.xfr vdd xosc.vref xosc.level ground xosc.xfs vdd xosc.vref xosc.level ground )
set devices = ( $devices xosc.xkp xosc.peak xosc.vgn ground ground xosc.xkr xosc.level xosc.vgn ground ground )
set devices = ( $devices xosc.xpt xosc.cs ibvco vdd vdd xosc.xpa xosc.oa xosc.peak xosc.cs vdd )
set devices = ( $devices xosc.xpb xosc.ob xosc.level xosc.cs vdd xosc.xna xosc.oa xosc.oa ground ground xosc.xnb xosc.ob xosc.oa ground ground )
set devices = ( $devices xosc.xbank.xs0 xosc.xbank.xa0 b0 xosc.xbank.xb0 ground xosc.xbank.xs1 xosc.xbank.xa1 b1 xosc.xbank.xb1 ground )
set devices = ( $devices xosc.xbank.xs2 xosc.xbank.xa2 b2 xosc.xbank.xb2 ground xosc.xbank.xs3 xosc.xbank.xa3 b3 xosc.xbank.xb3 ground )
set devices = ( $devices xosc.xbank.xs4 xosc.xbank.xa4 b4 xosc.xbank.xb4 ground )
set devices = ( $devices xosc.xbank.xva0 vtune xosc.xbank.ga0 vtune ground xosc.xbank.xvb0 vtune xosc.xbank.gb0 vtune ground )
set devices = ( $devices xosc.xbank.xva1 vtune xosc.xbank.ga1 vtune ground xosc.xbank.xvb1 vtune xosc.xbank.gb1 vtune ground )
set devices = ( $devices xosc.xbank.xva2 vtune xosc.xbank.ga2 vtune ground xosc.xbank.xvb2 vtune xosc.xbank.gb2 vtune ground )
set devices = ( $devices xosc.xbank.xva3 vtune xosc.xbank.ga3 vtune ground xosc.xbank.xvb3 vtune xosc.xbank.gb3 vtune ground )
set devices = ( $devices xosc.xbank.xva4 vtune xosc.xbank.ga4 vtune ground xosc.xbank.xvb4 vtune xosc.xbank.gb4 vtune ground )
set devices = ( $devices xbuf.xm1 bn xbuf.gp xbuf.tail ground xbuf.xm2 bp xbuf.gn xbuf.tail ground xbuf.xt xbuf.tail vbn ground ground )
set vds_device = none
set vox_device = none
set vgb_device = none

* swing trim at code 16 and mid-supply
* the trim steps up from tail code 3 and stops at the first code whose swing trips amp_hi, so the
* pair never sees more tail current than the target swing needs. stress counts every trim step.
let tc = 3
let trimmed = 0
while tc le 15
  alterparam code=16
  alterparam frac=0.5
  alterparam tail=$&tc
  reset
  tran 5p 10n 0 5p
  let end = vecmax(time)
  if end lt 9.99n
    echo "error: trim run at tail $&tc stopped at $&end s"
    quit 1
  end
  meas tran swing_hi avg v(amp_hi) from=9n to=10n
  let const.high = swing_hi gt const.supply/2
  let const.late_from = 6n

  * stress after the kick has settled
  * gate oxide is taken from gate to source and to drain, and gate to bulk is printed apart,
  * because an inverted channel shields the bulk
  let late = time gt const.late_from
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
  destroy all
  if high = 1
    let trimmed = 1
    break
  end
  let tc = tc + 1
end
if trimmed = 0
  echo "error: the swing stays under amp_hi's trip at full tail"
  quit 1
end
echo "tail code $&tc"
alterparam tail=$&tc

* bands
* every run starts at its own operating point, and a kick sized from the runs before at the same
* level puts the swing within a few percent of its settled value. the band is read over rises 6 to 11, and a run whose
* swing moves more than 0.25 % between the first and the last cycle of that span is run again with
* its kick corrected. the swing is the rms of one cycle of the tank's differential voltage.
let c = 0
while c lt 32
  set swing_line = "swing $&c"
  foreach fraction 0.2 0.4 0.6 0.8
    if c = 0
      let slowest = 3.3e9
    else
      let slowest = 0.97e9*f2[c-1]
    end
    if $fraction > 0.2
      let slowest = 0.99e9*f2[c]
    end
    let stop = 11/slowest + 0.1n
    let level = $fraction*supply
    let index = floor($fraction*5 - 0.5)
    let kick = kicks[index]
    let const.tries = 0
    let const.settled = 0
    while settled = 0
      alterparam code=$&c
      alterparam frac=$fraction
      alterparam kick=$&kick
      reset
      tran 5p $&stop 0 5p
      let end = vecmax(time)
      let vd = v(outp)-v(outn)
      let amplitude = vecmax(abs(vd)*(time gt const.stop - 1n))/2
      if end lt const.stop - 1p
        echo "error: code $&c at vtune $fraction vdd stopped at $&end s"
        quit 1
      end
      if amplitude lt 0.1
        echo "error: code $&c at vtune $fraction vdd does not oscillate, $&amplitude V at the end"
        quit 1
      end

      * span and swing
      * rises are counted from the kick's full current, because the operating point leaves a
      * fraction of a millivolt of ringing on the tank that can cross zero before it
      let early_from = 0
      let early_to = 0
      let span_from = 0
      let first_to = 0
      let last_from = 0
      let span_to = 0
      meas tran early_from when vd=0 rise=2 td=40p
      meas tran early_to when vd=0 rise=3 td=40p
      meas tran span_from when vd=0 rise=6 td=40p
      meas tran first_to when vd=0 rise=7 td=40p
      meas tran last_from when vd=0 rise=10 td=40p
      meas tran span_to when vd=0 rise=11 td=40p
      let ordered = (early_from gt 0) * (early_to gt early_from) * (span_from gt early_to)
      let ordered = ordered * (first_to gt span_from) * (last_from gt first_to) * (span_to gt last_from)
      if ordered = 0
        echo "error: code $&c at vtune $fraction vdd has too few cycles"
        quit 1
      end
      meas tran swing_early rms vd from=$&early_from to=$&early_to
      meas tran swing_first rms vd from=$&span_from to=$&first_to
      meas tran swing_last rms vd from=$&last_from to=$&span_to
      meas tran vtune_mean avg v(vtune) from=$&span_from to=$&span_to
      let change = 100*abs(swing_last - swing_first)/swing_first
      let f = 5/(span_to - span_from)/1e9

      * the swing after the kick grows about as the square root of the kick
      let factor = (swing_last/swing_early)^2
      if factor gt 2
        let factor = 2
      end
      if factor lt 0.5
        let factor = 0.5
      end
      let const.kick = const.kick*factor
      let const.tries = const.tries + 1
      if change le 0.25
        let const.settled = 1
      else
        if const.tries ge 3
          echo "error: code $&c at vtune $fraction vdd, swing still moves $&change % over rises 6 to 11"
          quit 1
        end
        let const.reruns = const.reruns + 1
        destroy all
      end
    end
    let const.kicks[index] = const.kick
    if $fraction = 0.2
      let const.f2[c] = f
      let const.v2[c] = vtune_mean
    end
    if $fraction = 0.4
      let const.f4[c] = f
      let const.v4[c] = vtune_mean
    end
    if $fraction = 0.6
      let const.f6[c] = f
      let const.v6[c] = vtune_mean
    end
    if $fraction = 0.8
      let const.f8[c] = f
      let const.v8[c] = vtune_mean
    end
    if change gt const.swing_change_max
      let const.swing_change_max = change
    end
    set swing_line = "$swing_line $&change"

    * stress and amplitude over the settled span
    let late = time ge span_from
    let amplitude = vecmax(abs(vd)*late)/2
    if amplitude lt const.amp_min
      let const.amp_min = amplitude
    end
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

  * band at the levels
  * the starting swing lifts vtune a few millivolts above its level for tens of ns, so each point
  * is read at its span's mean vtune and moved to the level along the slope of a parabola through
  * it and its two neighbours
  let r2 = f2[c]
  let r4 = f4[c]
  let r6 = f6[c]
  let r8 = f8[c]
  let x2 = v2[c]
  let x4 = v4[c]
  let x6 = v6[c]
  let x8 = v8[c]
  let s24 = (r4 - r2)/(x4 - x2)
  let s26 = (r6 - r2)/(x6 - x2)
  let s46 = (r6 - r4)/(x6 - x4)
  let s48 = (r8 - r4)/(x8 - x4)
  let s68 = (r8 - r6)/(x8 - x6)
  let f2[c] = r2 - (x2 - 0.2*supply)*(s24 + s26 - s46)
  let f4[c] = r4 - (x4 - 0.4*supply)*(s24 + s46 - s26)
  let f6[c] = r6 - (x6 - 0.6*supply)*(s46 + s68 - s48)
  let f8[c] = r8 - (x8 - 0.8*supply)*(s68 + s48 - s46)
  let offsets = vector(4)*0
  let offsets[0] = 1000*(x2 - 0.2*supply)
  let offsets[1] = 1000*(x4 - 0.4*supply)
  let offsets[2] = 1000*(x6 - 0.6*supply)
  let offsets[3] = 1000*(x8 - 0.8*supply)
  if vecmax(abs(offsets)) gt vtune_offset_max
    let vtune_offset_max = vecmax(abs(offsets))
  end
  let low = f2[c]
  let high = f8[c]
  let mid_low = f4[c]
  let mid_high = f6[c]
  let o2 = offsets[0]
  let o4 = offsets[1]
  let o6 = offsets[2]
  let o8 = offsets[3]
  echo "band $&c $&low $&mid_low $&mid_high $&high GHz at 0.2 0.4 0.6 0.8 vdd"
  echo "vtune offset $&c $&o2 $&o4 $&o6 $&o8 mV from the level over rises 6 to 11 at 0.2 0.4 0.6 0.8 vdd"
  echo "$swing_line % swing change over rises 6 to 11 at 0.2 0.4 0.6 0.8 vdd"
  let c = c + 1
end

* kvco at 0.3, 0.5 and 0.7 of vdd
* each point is the central difference over 0.1 vdd either side, from the runs at 0.2 to 0.8 vdd
setplot const
let missing = (vecmin(f2) le 0) + (vecmin(f4) le 0) + (vecmin(f6) le 0) + (vecmin(f8) le 0)
if missing gt 0
  echo "error: a band frequency is missing"
  quit 1
end
let k3 = (f4 - f2)/(0.2*supply)*1000
let k5 = (f6 - f4)/(0.2*supply)*1000
let k7 = (f8 - f6)/(0.2*supply)*1000
let kmean = (k3 + k5 + k7)/3
let kvco_spread = 0
let c = 0
while c lt length(f2)
  let at_low = k3[c]
  let at_mid = k5[c]
  let at_high = k7[c]
  let spread = abs(at_low - kmean[c])
  if abs(at_mid - kmean[c]) gt spread
    let spread = abs(at_mid - kmean[c])
  end
  if abs(at_high - kmean[c]) gt spread
    let spread = abs(at_high - kmean[c])
  end
  let spread = 100*spread/kmean[c]
  echo "kvco $&c $&at_low $&at_mid $&at_high MHz/V at 0.3 0.5 0.7 vdd, spread $&spread %"
  if spread gt kvco_spread
    let kvco_spread = spread
  end
  let c = c + 1
end
let kvco_min = vecmin(k3)
if vecmin(k5) lt kvco_min
  let kvco_min = vecmin(k5)
end
if vecmin(k7) lt kvco_min
  let kvco_min = vecmin(k7)
end
let kvco_max = vecmax(k3)
if vecmax(k5) gt kvco_max
  let kvco_max = vecmax(k5)
end
if vecmax(k7) gt kvco_max
  let kvco_max = vecmax(k7)
end

* band figures
let gap = vector(31)
let c = 0
while c lt 31
  let gap[c] = (f8[c+1] - f2[c])*1000
  let c = c + 1
end
let fmin = vecmin(f2)
let fmax = vecmax(f8)
let overlap = vecmin(gap)
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_mhz = $&overlap"
echo "kvco_spread_pct = $&kvco_spread"
echo "kvco_min_mhz_per_v = $&kvco_min"
echo "kvco_max_mhz_per_v = $&kvco_max"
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
echo "swing_change_max_pct = $&swing_change_max"
echo "vtune_offset_max_mv = $&vtune_offset_max"
echo "band_reruns = $&reruns"
echo "tail_code = $&tc"
.endc
.end
