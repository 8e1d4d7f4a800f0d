.subckt cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hl0 hl1 hl2 hl3 hold ibcp en vctrl

* control
xenb enb en vdd vss sg13g2_inv_1
xrun run enb hold vdd vss sg13g2_nor2_1
xpoff vbpc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpoffr ibcp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnoff vbnf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* start-up kick
* for about 20 ns after en rises, ibcp is pulled down through 3 kohm. The node carries several
* picofarads of mirror gates, mostly the hold buffer's tail, which the 10 ua reference alone takes
* over 100 ns to bring down, and the hold buffer waits on it.
xkr en kdl vss rhigh w=0.5u l=34u    ; 100 kohm
xkc kdl vss cap_cmim w=14u l=14u
xki kdlb kdl vdd vss sg13g2_inv_1
xkg kickb en kdlb vdd vss sg13g2_nand2_1
xkk kick kickb vdd vss sg13g2_inv_1
xkd ibcp kick kr vss sg13_lv_nmos w=2u l=0.13u ng=1
xkrs kr vss vss rppd w=1u l=11u    ; 3 kohm

* reference and amplifier bias
xpref ibcp ibcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2      ; two units for 10 ua
xpbl vbnl ibcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2
xnbl vbnl vbnl vss vss sg13_lv_nmos w=4u l=1u ng=1
xpbf vbnf ibcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2
xnbf vbnf vbnf vss vss sg13_lv_nmos w=12.7u l=6u ng=2 m=2    ; 6 % wider than a unit, sets 5 ua units at vctrl

* current arrays, 5 ua units
xbit0 pen0 icp0 run vdd vss sg13g2_nand2_1
xbitn0 nen0 pen0 vdd vss sg13g2_inv_1
xpsw0 psrc0 pen0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpu0 top vbpc psrc0 vdd sg13_lv_pmos w=16u l=2u ng=2 m=1
xnu0 bot vbnf nsrc0 vss sg13_lv_nmos w=12u l=6u ng=2 m=1
xnsw0 nsrc0 nen0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbit1 pen1 icp1 run vdd vss sg13g2_nand2_1
xbitn1 nen1 pen1 vdd vss sg13g2_inv_1
xpsw1 psrc1 pen1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xpu1 top vbpc psrc1 vdd sg13_lv_pmos w=16u l=2u ng=2 m=2
xnu1 bot vbnf nsrc1 vss sg13_lv_nmos w=12u l=6u ng=2 m=2
xnsw1 nsrc1 nen1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xbit2 pen2 icp2 run vdd vss sg13g2_nand2_1
xbitn2 nen2 pen2 vdd vss sg13g2_inv_1
xpsw2 psrc2 pen2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xpu2 top vbpc psrc2 vdd sg13_lv_pmos w=16u l=2u ng=2 m=4
xnu2 bot vbnf nsrc2 vss sg13_lv_nmos w=12u l=6u ng=2 m=4
xnsw2 nsrc2 nen2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xbit3 pen3 icp3 run vdd vss sg13g2_nand2_1
xbitn3 nen3 pen3 vdd vss sg13g2_inv_1
xpsw3 psrc3 pen3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1
xpu3 top vbpc psrc3 vdd sg13_lv_pmos w=16u l=2u ng=2 m=8
xnu3 bot vbnf nsrc3 vss sg13_lv_nmos w=12u l=6u ng=2 m=8
xnsw3 nsrc3 nen3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1
xbit4 pen4 icp4 run vdd vss sg13g2_nand2_1
xbitn4 nen4 pen4 vdd vss sg13g2_inv_1
xpsw4 psrc4 pen4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=1
xpu4 top vbpc psrc4 vdd sg13_lv_pmos w=16u l=2u ng=2 m=16
xnu4 bot vbnf nsrc4 vss sg13_lv_nmos w=12u l=6u ng=2 m=16
xnsw4 nsrc4 nen4 vss vss sg13_lv_nmos w=16u l=0.13u ng=1
xbit5 pen5 icp5 run vdd vss sg13g2_nand2_1
xbitn5 nen5 pen5 vdd vss sg13g2_inv_1
xpsw5 psrc5 pen5 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1
xpu5 top vbpc psrc5 vdd sg13_lv_pmos w=16u l=2u ng=2 m=32
xnu5 bot vbnf nsrc5 vss sg13_lv_nmos w=12u l=6u ng=2 m=32
xnsw5 nsrc5 nen5 vss vss sg13_lv_nmos w=32u l=0.13u ng=1

* steering
xsup top upb vctrl vdd sg13_lv_pmos w=12u l=0.13u ng=3    ; up headroom
xsud top up dummy vdd sg13_lv_pmos w=12u l=0.13u ng=3
xsdn bot dn vctrl vss sg13_lv_nmos w=16u l=0.13u ng=4    ; injection balances the pmos
xsdd bot dnb dummy vss sg13_lv_nmos w=16u l=0.13u ng=4

* replica of the arrays
xrinv0 ren0 icp0 vdd vss sg13g2_inv_1
xrpsw0 rpsrc0 ren0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrpu0 rtop vbpc rpsrc0 vdd sg13_lv_pmos w=16u l=2u ng=2 m=1
xrnu0 rbot vbnf rnsrc0 vss sg13_lv_nmos w=12u l=6u ng=2 m=1
xrnsw0 rnsrc0 icp0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrinv1 ren1 icp1 vdd vss sg13g2_inv_1
xrpsw1 rpsrc1 ren1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrpu1 rtop vbpc rpsrc1 vdd sg13_lv_pmos w=16u l=2u ng=2 m=2
xrnu1 rbot vbnf rnsrc1 vss sg13_lv_nmos w=12u l=6u ng=2 m=2
xrnsw1 rnsrc1 icp1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrinv2 ren2 icp2 vdd vss sg13g2_inv_1
xrpsw2 rpsrc2 ren2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xrpu2 rtop vbpc rpsrc2 vdd sg13_lv_pmos w=16u l=2u ng=2 m=4
xrnu2 rbot vbnf rnsrc2 vss sg13_lv_nmos w=12u l=6u ng=2 m=4
xrnsw2 rnsrc2 icp2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xrinv3 ren3 icp3 vdd vss sg13g2_inv_1
xrpsw3 rpsrc3 ren3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1
xrpu3 rtop vbpc rpsrc3 vdd sg13_lv_pmos w=16u l=2u ng=2 m=8
xrnu3 rbot vbnf rnsrc3 vss sg13_lv_nmos w=12u l=6u ng=2 m=8
xrnsw3 rnsrc3 icp3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1
xrinv4 ren4 icp4 vdd vss sg13g2_inv_1
xrpsw4 rpsrc4 ren4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=1
xrpu4 rtop vbpc rpsrc4 vdd sg13_lv_pmos w=16u l=2u ng=2 m=16
xrnu4 rbot vbnf rnsrc4 vss sg13_lv_nmos w=12u l=6u ng=2 m=16
xrnsw4 rnsrc4 icp4 vss vss sg13_lv_nmos w=16u l=0.13u ng=1
xrinv5 ren5 icp5 vdd vss sg13g2_inv_1
xrpsw5 rpsrc5 ren5 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1
xrpu5 rtop vbpc rpsrc5 vdd sg13_lv_pmos w=16u l=2u ng=2 m=32
xrnu5 rbot vbnf rnsrc5 vss sg13_lv_nmos w=12u l=6u ng=2 m=32
xrnsw5 rnsrc5 icp5 vss vss sg13_lv_nmos w=32u l=0.13u ng=1
xrsp rtop vss rep vdd sg13_lv_pmos w=12u l=0.13u ng=3
xrsn rbot vdd rep vss sg13_lv_nmos w=16u l=0.13u ng=4

* replica amplifier, sets vbpc so that rep sits at vctrl
* both pairs fold into diode loads, so their drains stay near a gate-source voltage from the rail
* at any vctrl and the output never starves an input device
xan1 pud rep asn vss sg13_lv_nmos w=24u l=2u ng=4
xan2 pd2 vctrl asn vss sg13_lv_nmos w=24u l=2u ng=4
xap1 pdd rep asp vdd sg13_lv_pmos w=12u l=2u ng=2
xap2 nd2 vctrl asp vdd sg13_lv_pmos w=12u l=2u ng=2
xal1 pud pud vdd vdd sg13_lv_pmos w=40u l=2u ng=8    ; low vsg, nmos pair saturated near vdd
xal2 pd2 pd2 vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xal3 pdd pd2 vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xal4 vbpc pud vdd vdd sg13_lv_pmos w=5u l=2u ng=1    ; an eighth of its diode, see xmc
xam1 pdd pdd vss vss sg13_lv_nmos w=40u l=2u ng=8
xam2 nd2 nd2 vss vss sg13_lv_nmos w=40u l=2u ng=8
xam3 pud nd2 vss vss sg13_lv_nmos w=40u l=2u ng=8
xam4 vbpc pdd vss vss sg13_lv_nmos w=5u l=2u ng=1    ; an eighth of its diode, see xmc
xatn asn vbnl vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xatp asp ibcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2
* miller compensation around the replica array
* vbpc and rep are both high-impedance nodes, so without it the loop rings at about 11 mhz.
* the output mirrors run at an eighth so that the crossover, gm/8 over 10 pf, stays near
* 0.3 mhz, under the right-half-plane zero of a one-unit code. xmz moves that zero out.
xmz vbpc mz vss rppd w=1u l=37.45u    ; 10 kohm
xmc mz rep cap_cmim w=81.65u l=81.65u    ; 10 pf

* dummy buffer, holds dummy at vctrl
* its offset is stepped onto the top and bottom nodes, about 0.3 pf together, at every switch
* edge, so it sets most of the static phase error. Lower tail currents keep the tails saturated.
xbn1 bdn1 vctrl bsn vss sg13_lv_nmos w=20u l=1u ng=4
xbn2 dummy dummy bsn vss sg13_lv_nmos w=20u l=1u ng=4
xbl1 bdn1 bdn1 vdd vdd sg13_lv_pmos w=80u l=1u ng=16    ; low vsg, xbn1 saturated at 0.7 vdd
xbl2 dummy bdn1 vdd vdd sg13_lv_pmos w=80u l=1u ng=16
xbp1 bdp1 vctrl bsp vdd sg13_lv_pmos w=40u l=1u ng=8
xbp2 dummy dummy bsp vdd sg13_lv_pmos w=40u l=1u ng=8
xbm1 bdp1 bdp1 vss vss sg13_lv_nmos w=40u l=1u ng=8    ; low vgs, xbp1 saturated at 0.3 vdd
xbm2 dummy bdp1 vss vss sg13_lv_nmos w=40u l=1u ng=8
xbtn bsn vbnl vss vss sg13_lv_nmos w=4u l=1u ng=1 m=8    ; absorbs a one-sided pulse
xbtp bsp ibcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=16
xcd dummy vss cap_cmim w=60u l=60u     ; 5.4 pf, holds dummy within 20 mv through a 0.6 ns pulse

* hold buffer, drives vctrl and c1 to the ladder level, off outside hold
xhen henb hold en vdd vss sg13g2_nand2_1
xhenp hen henb vdd vss sg13g2_inv_1
xhn1 hpu level hsn vss sg13_lv_nmos w=40u l=0.25u ng=8
xhn2 hp2 vctrl hsn vss sg13_lv_nmos w=40u l=0.25u ng=8
xhp1 hpd level hsp vdd sg13_lv_pmos w=80u l=0.25u ng=16
xhp2 hn2 vctrl hsp vdd sg13_lv_pmos w=80u l=0.25u ng=16
xhl1 hpu hpu vdd vdd sg13_lv_pmos w=80u l=1u ng=8    ; low vsg, nmos pair saturated at the top levels
xhl2 hp2 hp2 vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xhl3 hpd hp2 vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xhl4 vctrl hpu hsu vdd sg13_lv_pmos w=80u l=1u ng=8 m=10    ; 10x for slew into c1
xhm1 hpd hpd vss vss sg13_lv_nmos w=20u l=1u ng=2
xhm2 hn2 hn2 vss vss sg13_lv_nmos w=20u l=1u ng=2
xhm3 hpu hn2 vss vss sg13_lv_nmos w=20u l=1u ng=2
xhm4 vctrl hpd hsd vss sg13_lv_nmos w=20u l=1u ng=2 m=10
* source switches stack with the off output devices, so their leakage into vctrl stays far below
* a microampere at 125 c
xhsu hsu henb vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
xhsd hsd hen vss vss sg13_lv_nmos w=120u l=0.13u ng=24
* the tails stay on outside hold, because switching them kicks vbnl and ibcp far enough
* to upset the replica loop for over 100 ns
xhtn hsn vbnl vss vss sg13_lv_nmos w=4u l=1u ng=1 m=20
xhtp hsp ibcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=40
xhoffp hpu hen vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4    ; outruns both input branches
xhoffn hpd henb vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* hold ladder, vdd*(0.3 + code*0.412/15)
* the span is 3 % wide so that the hold buffer's systematic error, which grows with the level
* as its output devices leave their diode voltages, lands the taps on vdd*(0.3 + code*0.4/15)
xlon ladtop enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xlrt ladtop t15 vss rppd w=1u l=72.85u    ; 10.8 units
xlr0 t1 t0 vss rppd w=1u l=6.7u    ; unit step, 1.79 kohm
xlr1 t2 t1 vss rppd w=1u l=6.7u
xlr2 t3 t2 vss rppd w=1u l=6.7u
xlr3 t4 t3 vss rppd w=1u l=6.7u
xlr4 t5 t4 vss rppd w=1u l=6.7u
xlr5 t6 t5 vss rppd w=1u l=6.7u
xlr6 t7 t6 vss rppd w=1u l=6.7u
xlr7 t8 t7 vss rppd w=1u l=6.7u
xlr8 t9 t8 vss rppd w=1u l=6.7u
xlr9 t10 t9 vss rppd w=1u l=6.7u
xlr10 t11 t10 vss rppd w=1u l=6.7u
xlr11 t12 t11 vss rppd w=1u l=6.7u
xlr12 t13 t12 vss rppd w=1u l=6.7u
xlr13 t14 t13 vss rppd w=1u l=6.7u
xlr14 t15 t14 vss rppd w=1u l=6.7u
xlrb t0 vss vss rppd w=1u l=75.9u

* level select, nmos tree for the lower half, pmos tree for the upper half
xhlb0 hlb0 hl0 vdd vss sg13g2_inv_1
xhlb1 hlb1 hl1 vdd vss sg13g2_inv_1
xhlb2 hlb2 hl2 vdd vss sg13g2_inv_1
xhlb3 hlb3 hl3 vdd vss sg13g2_inv_1
xns0 na0 hlb0 t0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xns1 na0 hl0 t1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xns2 na1 hlb0 t2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xns3 na1 hl0 t3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xns4 na2 hlb0 t4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xns5 na2 hl0 t5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xns6 na3 hlb0 t6 vss sg13_lv_nmos w=1u l=0.13u ng=1
xns7 na3 hl0 t7 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb0 nb0 hlb1 na0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb1 nb0 hl1 na1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb2 nb1 hlb1 na2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb3 nb1 hl1 na3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnc0 nlow hlb2 nb0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnc1 nlow hl2 nb1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xps0 pa0 hl0 t8 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xps1 pa0 hlb0 t9 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xps2 pa1 hl0 t10 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xps3 pa1 hlb0 t11 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xps4 pa2 hl0 t12 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xps5 pa2 hlb0 t13 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xps6 pa3 hl0 t14 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xps7 pa3 hlb0 t15 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb0 pb0 hl1 pa0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb1 pb0 hlb1 pa1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb2 pb1 hl1 pa2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb3 pb1 hlb1 pa3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpc0 phigh hl2 pb0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpc1 phigh hlb2 pb1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlsn level hlb3 nlow vss sg13_lv_nmos w=1u l=0.13u ng=1
xlsp level hlb3 phigh vdd sg13_lv_pmos w=2u l=0.13u ng=1

cw_top top vss 5f ; wire estimate
cw_bot bot vss 5f ; wire estimate
cw_dummy dummy vss 5f ; wire estimate
cw_rep rep vss 2f ; wire estimate
cw_rtop rtop vss 2f ; wire estimate
cw_rbot rbot vss 2f ; wire estimate
cw_vbpc vbpc vss 10f ; wire estimate
cw_mz mz vss 2f ; wire estimate
cw_vbnl vbnl vss 3f ; wire estimate
cw_vbnf vbnf vss 10f ; wire estimate
cw_run run vss 5f ; wire estimate
cw_kdl kdl vss 1f ; wire estimate
cw_kdlb kdlb vss 1f ; wire estimate
cw_kickb kickb vss 1f ; wire estimate
cw_kick kick vss 1f ; wire estimate
cw_kr kr vss 1f ; wire estimate
cw_enb enb vss 3f ; wire estimate
cw_asn asn vss 1f ; wire estimate
cw_asp asp vss 1f ; wire estimate
cw_bdn1 bdn1 vss 1f ; wire estimate
cw_bsn bsn vss 1f ; wire estimate
cw_bsp bsp vss 1f ; wire estimate
cw_bdp1 bdp1 vss 1f ; wire estimate
cw_level level vss 3f ; wire estimate
cw_ladtop ladtop vss 1f ; wire estimate
cw_pen0 pen0 vss 1f ; wire estimate
cw_nen0 nen0 vss 1f ; wire estimate
cw_psrc0 psrc0 vss 1f ; wire estimate
cw_nsrc0 nsrc0 vss 1f ; wire estimate
cw_ren0 ren0 vss 1f ; wire estimate
cw_rpsrc0 rpsrc0 vss 1f ; wire estimate
cw_rnsrc0 rnsrc0 vss 1f ; wire estimate
cw_pen1 pen1 vss 1f ; wire estimate
cw_nen1 nen1 vss 1f ; wire estimate
cw_psrc1 psrc1 vss 1f ; wire estimate
cw_nsrc1 nsrc1 vss 1f ; wire estimate
cw_ren1 ren1 vss 1f ; wire estimate
cw_rpsrc1 rpsrc1 vss 1f ; wire estimate
cw_rnsrc1 rnsrc1 vss 1f ; wire estimate
cw_pen2 pen2 vss 1f ; wire estimate
cw_nen2 nen2 vss 1f ; wire estimate
cw_psrc2 psrc2 vss 1f ; wire estimate
cw_nsrc2 nsrc2 vss 1f ; wire estimate
cw_ren2 ren2 vss 1f ; wire estimate
cw_rpsrc2 rpsrc2 vss 1f ; wire estimate
cw_rnsrc2 rnsrc2 vss 1f ; wire estimate
cw_pen3 pen3 vss 1f ; wire estimate
cw_nen3 nen3 vss 1f ; wire estimate
cw_psrc3 psrc3 vss 1f ; wire estimate
cw_nsrc3 nsrc3 vss 1f ; wire estimate
cw_ren3 ren3 vss 1f ; wire estimate
cw_rpsrc3 rpsrc3 vss 1f ; wire estimate
cw_rnsrc3 rnsrc3 vss 1f ; wire estimate
cw_pen4 pen4 vss 1f ; wire estimate
cw_nen4 nen4 vss 1f ; wire estimate
cw_psrc4 psrc4 vss 1f ; wire estimate
cw_nsrc4 nsrc4 vss 1f ; wire estimate
cw_ren4 ren4 vss 1f ; wire estimate
cw_rpsrc4 rpsrc4 vss 1f ; wire estimate
cw_rnsrc4 rnsrc4 vss 1f ; wire estimate
cw_pen5 pen5 vss 1f ; wire estimate
cw_nen5 nen5 vss 1f ; wire estimate
cw_psrc5 psrc5 vss 1f ; wire estimate
cw_nsrc5 nsrc5 vss 1f ; wire estimate
cw_ren5 ren5 vss 1f ; wire estimate
cw_rpsrc5 rpsrc5 vss 1f ; wire estimate
cw_rnsrc5 rnsrc5 vss 1f ; wire estimate
cw_pud pud vss 1f ; wire estimate
cw_pd2 pd2 vss 1f ; wire estimate
cw_pdd pdd vss 1f ; wire estimate
cw_nd2 nd2 vss 1f ; wire estimate
cw_henb henb vss 5f ; wire estimate
cw_hen hen vss 5f ; wire estimate
cw_hpu hpu vss 3f ; wire estimate
cw_hpd hpd vss 3f ; wire estimate
cw_hp2 hp2 vss 2f ; wire estimate
cw_hn2 hn2 vss 2f ; wire estimate
cw_hsn hsn vss 2f ; wire estimate
cw_hsu hsu vss 3f ; wire estimate
cw_hsd hsd vss 3f ; wire estimate
cw_hsp hsp vss 2f ; wire estimate
cw_nlow nlow vss 2f ; wire estimate
cw_phigh phigh vss 2f ; wire estimate
cw_hlb0 hlb0 vss 2f ; wire estimate
cw_hlb1 hlb1 vss 2f ; wire estimate
cw_hlb2 hlb2 vss 2f ; wire estimate
cw_hlb3 hlb3 vss 2f ; wire estimate
cw_t0 t0 vss 1f ; wire estimate
cw_t1 t1 vss 1f ; wire estimate
cw_t2 t2 vss 1f ; wire estimate
cw_t3 t3 vss 1f ; wire estimate
cw_t4 t4 vss 1f ; wire estimate
cw_t5 t5 vss 1f ; wire estimate
cw_t6 t6 vss 1f ; wire estimate
cw_t7 t7 vss 1f ; wire estimate
cw_t8 t8 vss 1f ; wire estimate
cw_t9 t9 vss 1f ; wire estimate
cw_t10 t10 vss 1f ; wire estimate
cw_t11 t11 vss 1f ; wire estimate
cw_t12 t12 vss 1f ; wire estimate
cw_t13 t13 vss 1f ; wire estimate
cw_t14 t14 vss 1f ; wire estimate
cw_t15 t15 vss 1f ; wire estimate
cw_na0 na0 vss 1f ; wire estimate
cw_pa0 pa0 vss 1f ; wire estimate
cw_na1 na1 vss 1f ; wire estimate
cw_pa1 pa1 vss 1f ; wire estimate
cw_na2 na2 vss 1f ; wire estimate
cw_pa2 pa2 vss 1f ; wire estimate
cw_na3 na3 vss 1f ; wire estimate
cw_pa3 pa3 vss 1f ; wire estimate
cw_nb0 nb0 vss 1f ; wire estimate
cw_pb0 pb0 vss 1f ; wire estimate
cw_nb1 nb1 vss 1f ; wire estimate
cw_pb1 pb1 vss 1f ; wire estimate
.ends cp
