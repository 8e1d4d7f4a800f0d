.subckt vwin vdd vss vctrl vc_hi vc_lo

* references at 0.8 and 0.2 of vdd
xra vdd refhi vss rppd w=1u l=30.1u    ; 8.3 kohm, assert levels at 0.8 and 0.2 of vdd
xrm refhi reflo vss rppd w=1u l=90u    ; 24 kohm
xrb reflo vss vss rppd w=1u l=30.1u

* hysteresis, about 30 mv
* each flag pulls its reference toward the inside of the window once asserted, so the
* assert level stays near 0.8 or 0.2 of vdd and the release level moves inward
xfhi refhi hib vss rhigh w=0.5u l=82u
xflo reflo vc_lo vss rhigh w=0.5u l=82u

* tail bias, about 7 ua
xrbn vdd nbias vss rhigh w=0.5u l=34u
xnb nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1
xrbp pbias vss vss rhigh w=0.5u l=34u
xpb pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* high comparator, nmos pair
xh1 hd1 vctrl hs vss sg13_lv_nmos w=4u l=0.5u ng=1
xh2 ho refhi hs vss sg13_lv_nmos w=4u l=0.5u ng=1
xhl1 hd1 hd1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1    ; low vsg, pair saturated at 0.8 vdd
xhl2 ho hd1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xht hs nbias vss vss sg13_lv_nmos w=2u l=1u ng=1

* second stage sized to balance at the mirror's own voltage, so there is no systematic offset
xhg hg ho vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xhgn hg nbias vss vss sg13_lv_nmos w=2u l=1u ng=1
xhout vc_hi hg vdd vss sg13g2_inv_1
xhinv hib vc_hi vdd vss sg13g2_inv_1

* low comparator, pmos pair
xl1 ld1 reflo ls vdd sg13_lv_pmos w=8u l=0.5u ng=1
xl2 lo vctrl ls vdd sg13_lv_pmos w=8u l=0.5u ng=1
xll1 ld1 ld1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xll2 lo ld1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xlt ls pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1

xlg lg lo vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xlgp lg pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xlout vc_lo lg vdd vss sg13g2_inv_1

cw_refhi refhi vss 3f   ; wire estimate
cw_reflo reflo vss 3f   ; wire estimate
cw_hib hib vss 1f       ; wire estimate
cw_nbias nbias vss 3f   ; wire estimate
cw_pbias pbias vss 3f   ; wire estimate
cw_hd1 hd1 vss 1f       ; wire estimate
cw_ho ho vss 1f         ; wire estimate
cw_hs hs vss 1f         ; wire estimate
cw_hg hg vss 1f         ; wire estimate
cw_ld1 ld1 vss 1f       ; wire estimate
cw_lo lo vss 1f         ; wire estimate
cw_ls ls vss 1f         ; wire estimate
cw_lg lg vss 1f         ; wire estimate
.ends vwin
