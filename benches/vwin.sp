vctrl window thresholds and hysteresis
.param ramp=20u

vdd vdd 0 {vdd}
vsweep sweep 0 pwl(0 {0.1*vdd} {ramp} {0.9*vdd} {2*ramp} {0.1*vdd})
rsweep sweep vctrl 1k
cvctrl vctrl 0 1p
xwin vdd 0 vctrl vc_hi vc_lo vwin

* logic inputs
xbhi hi_buf vc_hi vdd 0 sg13g2_buf_2
xblo lo_buf vc_lo vdd 0 sg13g2_buf_2
chi hi_buf 0 5f
clo lo_buf 0 5f

.control
tran 5n 40u 0 5n
let vsup = mean(v(vdd))
let half = vsup / 2
meas tran hi_on when v(vc_hi)=$&half rise=1
meas tran hi_off when v(vc_hi)=$&half fall=1
meas tran lo_off when v(vc_lo)=$&half fall=1
meas tran lo_on when v(vc_lo)=$&half rise=1
meas tran hi_on_v find v(vctrl) at=hi_on
meas tran hi_off_v find v(vctrl) at=hi_off
meas tran lo_on_v find v(vctrl) at=lo_on
meas tran lo_off_v find v(vctrl) at=lo_off
meas tran idd avg i(vdd) from=0 to=40u
let hi_on_pct = 100 * hi_on_v / vsup
let lo_on_pct = 100 * lo_on_v / vsup
let hi_hyst_mv = 1000 * (hi_on_v - hi_off_v)
let lo_hyst_mv = 1000 * (lo_off_v - lo_on_v)
let supply_ua = -idd * 1e6

echo "hi_on_v = $&hi_on_v"
echo "hi_off_v = $&hi_off_v"
echo "lo_on_v = $&lo_on_v"
echo "lo_off_v = $&lo_off_v"
echo "hi_on_pct = $&hi_on_pct"
echo "lo_on_pct = $&lo_on_pct"
echo "hi_hyst_mv = $&hi_hyst_mv"
echo "lo_hyst_mv = $&lo_hyst_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
