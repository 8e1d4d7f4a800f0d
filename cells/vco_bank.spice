.subckt vco_bank ta tb vtune b0 b1 b2 b3 b4 vdd vss

* binary switched capacitors
* each switched node sits on an rhigh divider from the bit's complement, at 0 v when on and
* 2/3 vdd when off, so an off switch stays shut and its gate oxide keeps the rating with the tank
* swing on top
xca0 ta xa0 cap_cmim w=5.13u l=5.13u  ; 40 fF, small bits sized up for their switches' parasitics
xcb0 tb xb0 cap_cmim w=5.13u l=5.13u
xs0 xa0 b0 xb0 vss sg13_lv_nmos w=8u l=0.13u ng=1  ; about 70 ohm on
xi0 bn0 b0 vdd vss sg13g2_inv_1
xra0 xa0 bn0 vss rhigh w=0.5u l=20u  ; 60 kohm
xrb0 xb0 bn0 vss rhigh w=0.5u l=20u
xqa0 xa0 vss vss rhigh w=0.5u l=40u  ; 120 kohm
xqb0 xb0 vss vss rhigh w=0.5u l=40u
cw_xa0 xa0 vss 1f  ; wire estimate
cw_xb0 xb0 vss 1f  ; wire estimate
cw_bn0 bn0 vss 1f  ; wire estimate

xca1 ta xa1 cap_cmim w=7.01u l=7.01u
xcb1 tb xb1 cap_cmim w=7.01u l=7.01u
xs1 xa1 b1 xb1 vss sg13_lv_nmos w=16u l=0.13u ng=2
xi1 bn1 b1 vdd vss sg13g2_inv_1
xra1 xa1 bn1 vss rhigh w=0.5u l=20u
xrb1 xb1 bn1 vss rhigh w=0.5u l=20u
xqa1 xa1 vss vss rhigh w=0.5u l=40u
xqb1 xb1 vss vss rhigh w=0.5u l=40u
cw_xa1 xa1 vss 1f  ; wire estimate
cw_xb1 xb1 vss 1f  ; wire estimate
cw_bn1 bn1 vss 1f  ; wire estimate

xca2 ta xa2 cap_cmim w=9.77u l=9.77u
xcb2 tb xb2 cap_cmim w=9.77u l=9.77u
xs2 xa2 b2 xb2 vss sg13_lv_nmos w=32u l=0.13u ng=4
xi2 bn2 b2 vdd vss sg13g2_inv_1
xra2 xa2 bn2 vss rhigh w=0.5u l=20u
xrb2 xb2 bn2 vss rhigh w=0.5u l=20u
xqa2 xa2 vss vss rhigh w=0.5u l=40u
xqb2 xb2 vss vss rhigh w=0.5u l=40u
cw_xa2 xa2 vss 1f  ; wire estimate
cw_xb2 xb2 vss 1f  ; wire estimate
cw_bn2 bn2 vss 1f  ; wire estimate

xca3 ta xa3 cap_cmim w=13.70u l=13.70u
xcb3 tb xb3 cap_cmim w=13.70u l=13.70u
xs3 xa3 b3 xb3 vss sg13_lv_nmos w=64u l=0.13u ng=8
xi3 bn3 b3 vdd vss sg13g2_inv_1
xra3 xa3 bn3 vss rhigh w=0.5u l=20u
xrb3 xb3 bn3 vss rhigh w=0.5u l=20u
xqa3 xa3 vss vss rhigh w=0.5u l=40u
xqb3 xb3 vss vss rhigh w=0.5u l=40u
cw_xa3 xa3 vss 1f  ; wire estimate
cw_xb3 xb3 vss 1f  ; wire estimate
cw_bn3 bn3 vss 1f  ; wire estimate

xca4 ta xa4 cap_cmim w=19.30u l=19.30u
xcb4 tb xb4 cap_cmim w=19.30u l=19.30u
xs4 xa4 b4 xb4 vss sg13_lv_nmos w=128u l=0.13u ng=16
xi4 bn4 b4 vdd vss sg13g2_inv_1
xra4 xa4 bn4 vss rhigh w=0.5u l=20u
xrb4 xb4 bn4 vss rhigh w=0.5u l=20u
xqa4 xa4 vss vss rhigh w=0.5u l=40u
xqb4 xb4 vss vss rhigh w=0.5u l=40u
cw_xa4 xa4 vss 1f  ; wire estimate
cw_xb4 xb4 vss 1f  ; wire estimate
cw_bn4 bn4 vss 1f  ; wire estimate

* fixed part
xcf ta tb cap_cmim w=22.3u l=22.3u  ; 0.76 pF

* varactors
* the gates sit at vdd through rhigh and the channel at vtune, so the capacitance falls as vtune rises
xcva ta ga cap_cmim w=14u l=14u  ; coupling, 0.3 pF
xcvb tb gb cap_cmim w=14u l=14u
xva vtune ga vtune vss sg13_lv_nmos w=20u l=0.5u ng=10 rfmode=1
xvb vtune gb vtune vss sg13_lv_nmos w=20u l=0.5u ng=10 rfmode=1
xrva ga vdd vss rhigh w=0.5u l=20u
xrvb gb vdd vss rhigh w=0.5u l=20u
cw_ga ga vss 1f  ; wire estimate
cw_gb gb vss 1f  ; wire estimate
.ends vco_bank
