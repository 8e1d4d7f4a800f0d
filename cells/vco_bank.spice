.subckt vco_bank ta tb vtune b0 b1 b2 b3 b4 vdd vss

* the wire loads (cw_) are the drawn bank's extracted capacitances. Couplings across the tank
* stay between their nodes, and the rest of each net's load goes to vss. make layout strips
* them for LVS.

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
cw_xa0 xa0 vss 4.0f
cw_xb0 xb0 vss 4.0f
cw_xab0 xa0 xb0 0.8f
cw_txa0 ta xa0 0.7f
cw_txb0 tb xb0 0.7f
cw_bn0 bn0 vss 6.2f
cw_b0 b0 vss 2.8f

xca1 ta xa1 cap_cmim w=7.01u l=7.01u
xcb1 tb xb1 cap_cmim w=7.01u l=7.01u
xs1 xa1 b1 xb1 vss sg13_lv_nmos w=16u l=0.13u ng=2
xi1 bn1 b1 vdd vss sg13g2_inv_1
xra1 xa1 bn1 vss rhigh w=0.5u l=20u
xrb1 xb1 bn1 vss rhigh w=0.5u l=20u
xqa1 xa1 vss vss rhigh w=0.5u l=40u
xqb1 xb1 vss vss rhigh w=0.5u l=40u
cw_xa1 xa1 vss 4.5f
cw_xb1 xb1 vss 5.1f
cw_xab1 xa1 xb1 1.7f
cw_txa1 ta xa1 0.9f
cw_txb1 tb xb1 0.9f
cw_bn1 bn1 vss 6.3f
cw_b1 b1 vss 6.8f

xca2 ta xa2 cap_cmim w=9.77u l=9.77u
xcb2 tb xb2 cap_cmim w=9.77u l=9.77u
xs2 xa2 b2 xb2 vss sg13_lv_nmos w=32u l=0.13u ng=4
xi2 bn2 b2 vdd vss sg13g2_inv_1
xra2 xa2 bn2 vss rhigh w=0.5u l=20u
xrb2 xb2 bn2 vss rhigh w=0.5u l=20u
xqa2 xa2 vss vss rhigh w=0.5u l=40u
xqb2 xb2 vss vss rhigh w=0.5u l=40u
cw_xa2 xa2 vss 5.8f
cw_xb2 xb2 vss 5.7f
cw_xab2 xa2 xb2 3.7f
cw_txa2 ta xa2 1.1f
cw_txb2 tb xb2 1.1f
cw_bn2 bn2 vss 6.5f
cw_b2 b2 vss 12.4f

xca3 ta xa3 cap_cmim w=13.70u l=13.70u
xcb3 tb xb3 cap_cmim w=13.70u l=13.70u
xs3 xa3 b3 xb3 vss sg13_lv_nmos w=64u l=0.13u ng=8
xi3 bn3 b3 vdd vss sg13g2_inv_1
xra3 xa3 bn3 vss rhigh w=0.5u l=20u
xrb3 xb3 bn3 vss rhigh w=0.5u l=20u
xqa3 xa3 vss vss rhigh w=0.5u l=40u
xqb3 xb3 vss vss rhigh w=0.5u l=40u
cw_xa3 xa3 vss 7.5f
cw_xb3 xb3 vss 7.4f
cw_xab3 xa3 xb3 7.0f
cw_txa3 ta xa3 1.5f
cw_txb3 tb xb3 1.5f
cw_bn3 bn3 vss 6.8f
cw_b3 b3 vss 19.6f

xca4 ta xa4 cap_cmim w=19.30u l=19.30u
xcb4 tb xb4 cap_cmim w=19.30u l=19.30u
xs4 xa4 b4 xb4 vss sg13_lv_nmos w=128u l=0.13u ng=16
xi4 bn4 b4 vdd vss sg13g2_inv_1
xra4 xa4 bn4 vss rhigh w=0.5u l=20u
xrb4 xb4 bn4 vss rhigh w=0.5u l=20u
xqa4 xa4 vss vss rhigh w=0.5u l=40u
xqb4 xb4 vss vss rhigh w=0.5u l=40u
cw_xa4 xa4 vss 10.6f
cw_xb4 xb4 vss 10.4f
cw_xab4 xa4 xb4 13.7f
cw_txa4 ta xa4 2.3f
cw_txb4 tb xb4 2.3f
cw_bn4 bn4 vss 6.8f
cw_b4 b4 vss 20.3f

* fixed part
xcf ta tb cap_cmim w=21.0u l=21.0u  ; 0.67 pF, trimmed for the drawn bank's wiring
cw_ta ta vss 31.9f
cw_tb tb vss 36.5f
cw_tab ta tb 3.7f
cw_vtune vtune vss 52.6f
cw_vdd vdd vss 18.4f

* varactors
* five pairs on a ladder at 0.5, 0.63, 0.77, 0.9 and 1 of vdd place their capacitance steps about
* 0.16 V apart across the vtune window, so the gain stays near flat from 0.3 to 0.7 of vdd
* each coupling cap is a third of its varactor's gate capacitance, so the gates swing about a
* quarter of the tank and the steps stay sharp at every code's swing
xl0 vg1 vss vss rhigh w=1u l=9u  ; about 45 uA through the ladder
xl1 vg2 vg1 vss rhigh w=1u l=2.4u
xl2 vg3 vg2 vss rhigh w=1u l=2.4u
xl3 vg4 vg3 vss rhigh w=1u l=2.4u
xl4 vdd vg4 vss rhigh w=1u l=1.8u
cw_vg1 vg1 vss 2.4f
cw_vg2 vg2 vss 3.1f
cw_vg3 vg3 vss 3.1f
cw_vg4 vg4 vss 3.2f

xcva0 ta ga0 cap_cmim w=5.60u l=5.60u
xcvb0 tb gb0 cap_cmim w=5.60u l=5.60u
xva0 vtune ga0 vtune vss sg13_lv_nmos w=18u l=0.5u ng=9 rfmode=1
xvb0 vtune gb0 vtune vss sg13_lv_nmos w=18u l=0.5u ng=9 rfmode=1
xrva0 ga0 vg1 vss rhigh w=0.5u l=4u  ; 13 kohm, so the gates settle within a few ns
xrvb0 gb0 vg1 vss rhigh w=0.5u l=4u
cw_ga0 ga0 vss 10.6f
cw_gb0 gb0 vss 10.6f

xcva1 ta ga1 cap_cmim w=6.47u l=6.47u
xcvb1 tb gb1 cap_cmim w=6.47u l=6.47u
xva1 vtune ga1 vtune vss sg13_lv_nmos w=24u l=0.5u ng=12 rfmode=1
xvb1 vtune gb1 vtune vss sg13_lv_nmos w=24u l=0.5u ng=12 rfmode=1
xrva1 ga1 vg2 vss rhigh w=0.5u l=4u
xrvb1 gb1 vg2 vss rhigh w=0.5u l=4u
cw_ga1 ga1 vss 11.9f
cw_gb1 gb1 vss 11.9f

xcva2 ta ga2 cap_cmim w=4.94u l=4.94u
xcvb2 tb gb2 cap_cmim w=4.94u l=4.94u
xva2 vtune ga2 vtune vss sg13_lv_nmos w=14u l=0.5u ng=7 rfmode=1
xvb2 vtune gb2 vtune vss sg13_lv_nmos w=14u l=0.5u ng=7 rfmode=1
xrva2 ga2 vg3 vss rhigh w=0.5u l=4u
xrvb2 gb2 vg3 vss rhigh w=0.5u l=4u
cw_ga2 ga2 vss 10.2f
cw_gb2 gb2 vss 10.2f

xcva3 ta ga3 cap_cmim w=5.28u l=5.28u
xcvb3 tb gb3 cap_cmim w=5.28u l=5.28u
xva3 vtune ga3 vtune vss sg13_lv_nmos w=16u l=0.5u ng=8 rfmode=1
xvb3 vtune gb3 vtune vss sg13_lv_nmos w=16u l=0.5u ng=8 rfmode=1
xrva3 ga3 vg4 vss rhigh w=0.5u l=4u
xrvb3 gb3 vg4 vss rhigh w=0.5u l=4u
cw_ga3 ga3 vss 11.0f
cw_gb3 gb3 vss 11.0f

xcva4 ta ga4 cap_cmim w=7.23u l=7.23u
xcvb4 tb gb4 cap_cmim w=7.23u l=7.23u
xva4 vtune ga4 vtune vss sg13_lv_nmos w=30u l=0.5u ng=15 rfmode=1
xvb4 vtune gb4 vtune vss sg13_lv_nmos w=30u l=0.5u ng=15 rfmode=1
xrva4 ga4 vdd vss rhigh w=0.5u l=4u
xrvb4 gb4 vdd vss rhigh w=0.5u l=4u
cw_ga4 ga4 vss 13.2f
cw_gb4 gb4 vss 13.2f
.ends vco_bank
