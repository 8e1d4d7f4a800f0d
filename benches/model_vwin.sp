vctrl window assert and release levels, for the model's plant
.param ramp=20u
.include setup.spice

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
let half = mean(v(vdd)) / 2
meas tran hi_on when v(vc_hi)=$&half rise=1
meas tran hi_off when v(vc_hi)=$&half fall=1
meas tran lo_off when v(vc_lo)=$&half fall=1
meas tran lo_on when v(vc_lo)=$&half rise=1
meas tran high_on_v find v(vctrl) at=hi_on
meas tran high_off_v find v(vctrl) at=hi_off
meas tran low_on_v find v(vctrl) at=lo_on
meas tran low_off_v find v(vctrl) at=lo_off
quit
.endc
.end
