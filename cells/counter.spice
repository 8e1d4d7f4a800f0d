.subckt counter_latch ck ckb dp dn op on vbn vdd vss
xtail tail vbn vss vss sg13_lv_nmos w=6u l=0.5u ng=1 $ 300 uA, three bias units
xtrack track ck tail vss sg13_lv_nmos w=8u l=0.13u ng=1 $ wide for headroom, clock at vdd - 0.25 V
xhold hold ckb tail vss sg13_lv_nmos w=8u l=0.13u ng=1
xdp on dp track vss sg13_lv_nmos w=8u l=0.13u ng=1 $ wide for headroom
xdn op dn track vss sg13_lv_nmos w=8u l=0.13u ng=1
xhp on op hold vss sg13_lv_nmos w=8u l=0.13u ng=1
xhn op on hold vss sg13_lv_nmos w=8u l=0.13u ng=1
xloadp vdd op vss rppd w=0.5u l=3u $ 0.45 V swing
xloadn vdd on vss rppd w=0.5u l=3u

* wire estimates
cw_tail tail vss 1f
cw_track track vss 1f
cw_hold hold vss 1f
.ends

.subckt counter_tspc d ck qb vdd vss
xp1 s1 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stacked pmos, sized for ss at 2.25 GHz
xp2 a ck s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xn3 a d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xp4 b ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xn5 b a s2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn6 s2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp7 qb b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn8 qb ck s3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn9 s3 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire estimates
cw_s1 s1 vss 1f
cw_a a vss 1f
cw_b b vss 1f
cw_s2 s2 vss 1f
cw_s3 s3 vss 1f
.ends

.subckt counter_hold d db pulse q vdd vss
xkeeppx x q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ weak, so the set path wins at ss
xkeepnx x q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkeeppq q x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the output wire
xkeepnq q x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xopenx x pulse setx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsetx setx d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xopenq q pulse setq vss sg13_lv_nmos w=1u l=0.13u ng=1
xsetq setq db vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire estimates
cw_x x vss 1f
cw_setx setx vss 1f
cw_setq setq vss 1f
.ends

.subckt counter_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt counter_mux a b sel selb y vdd vss
xan y sel a vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xap y selb a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xbn y selb b vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbp y sel b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends

.subckt counter vdd vss ckp ckn en smp q0 q1 q2 q3 q4 q5 q6 q7 dck vbn

* divide by two
xmaster ckp ckn slaven slavep masterp mastern vbn vdd vss counter_latch
xslave ckn ckp masterp mastern slavep slaven vbn vdd vss counter_latch

* to cmos, stopped while en is low
xcvtail cvtail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 $ 200 uA
xcvinp mirror slavep cvtail vss sg13_lv_nmos w=2u l=0.13u ng=1
xcvinn cvout slaven cvtail vss sg13_lv_nmos w=2u l=0.13u ng=1
xcvdiode mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcvload cvout mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xgatepd dckb cvout vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xgatepe dckb en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xgatend dckb cvout gatestack vss sg13_lv_nmos w=3u l=0.13u ng=1
xgatene gatestack en vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xdckp dck dckb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 $ eleven flops and the tdc
xdckn dck dckb vss vss sg13_lv_nmos w=6u l=0.13u ng=1

* low nibble, bit j toggles when bits below it are all high
xbit0 c0 dck b0 vdd vss counter_tspc
xbit1 d1 dck b1 vdd vss counter_tspc
xbit2 d2 dck b2 vdd vss counter_tspc
xbit3 d3 dck b3 vdd vss counter_tspc
xnext1 c1 n1 b0 n0 d1 vdd vss counter_mux
xnext2 c2 n2 carry2 carryb2 d2 vdd vss counter_mux
xnext3 c3 n3 carry3 carryb3 d3 vdd vss counter_mux
xc2a carryb2 b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc2b carryb2 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc2c carryb2 b0 c2s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc2d c2s b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc2i carryb2 carry2 vdd vss counter_inv
xc3a carryb3 b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc3b carryb3 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc3c carryb3 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc3d carryb3 b0 c3s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xc3e c3s1 b1 c3s2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xc3f c3s2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc3i carryb3 carry3 vdd vss counter_inv

* The high nibble steps on a carry registered one period early (low nibble at
* 1110), so that no carry path is longer than three gates.
xwrapa wrapb n0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xwrapb wrapb b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xwrapc wrapb b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xwrapd wrapb b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xwrape wrapb n0 w1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xwrapf w1 b1 w2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xwrapg w2 b2 w3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xwraph w3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xwrap wrapb dck carry4 vdd vss counter_tspc
xc4i carry4 carryb4 vdd vss counter_inv

* high nibble
xbit4 d4 dck b4 vdd vss counter_tspc
xbit5 d5 dck b5 vdd vss counter_tspc
xbit6 d6 dck b6 vdd vss counter_tspc
xbit7 d7 dck b7 vdd vss counter_tspc
xnext4 c4 n4 carry4 carryb4 d4 vdd vss counter_mux
xnext5 c5 n5 carry5 carryb5 d5 vdd vss counter_mux
xnext6 c6 n6 carry6 carryb6 d6 vdd vss counter_mux
xnext7 c7 n7 carry7 carryb7 d7 vdd vss counter_mux
xc5a carryb5 carry4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc5b carryb5 b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc5c carryb5 carry4 c5s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc5d c5s b4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc5i carryb5 carry5 vdd vss counter_inv
* Bits 6 and 7 take carry4 through one nand, as bit 5 does, with the bits above bit 3 gathered
* in h6 and h7 beforehand, because a nand3 and nand4 after carry4 let bit 6 miss its dck edge
* at ss. Bits 4 to 6 hold for fifteen periods before carry4 rises.
xh6a h6b b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xh6b h6b b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xh6c h6b b4 h6s vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xh6d h6s b5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xh6i h6b h6 vdd vss counter_inv
xc6a carryb6 carry4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc6b carryb6 h6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc6c carryb6 carry4 c6s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc6d c6s h6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc6i carryb6 carry6 vdd vss counter_inv
xh7a h7b b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xh7b h7b b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xh7c h7b b6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xh7d h7b b4 h7s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xh7e h7s1 b5 h7s2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xh7f h7s2 b6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xh7i h7b h7 vdd vss counter_inv
xc7a carryb7 carry4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc7b carryb7 h7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc7c carryb7 carry4 c7s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc7d c7s h7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc7i carryb7 carry7 vdd vss counter_inv

* static copies of the bits for the muxes and the capture
xnot0 b0 n0 vdd vss counter_inv
xnot1 b1 n1 vdd vss counter_inv
xnot2 b2 n2 vdd vss counter_inv
xnot3 b3 n3 vdd vss counter_inv
xnot4 b4 n4 vdd vss counter_inv
xnot5 b5 n5 vdd vss counter_inv
xnot6 b6 n6 vdd vss counter_inv
xnot7 b7 n7 vdd vss counter_inv
xbuf0 n0 c0 vdd vss counter_inv
xbuf1 n1 c1 vdd vss counter_inv
xbuf2 n2 c2 vdd vss counter_inv
xbuf3 n3 c3 vdd vss counter_inv
xbuf4 n4 c4 vdd vss counter_inv
xbuf5 n5 c5 vdd vss counter_inv
xbuf6 n6 c6 vdd vss counter_inv
xbuf7 n7 c7 vdd vss counter_inv

* sample edge into the dck domain, delayed to line up with tdc tap 0
xalign1p align1 smp vdd vdd sg13_lv_pmos w=0.3u l=0.55u ng=1 $ length sets the delay
xalign1n align1 smp vss vss sg13_lv_nmos w=0.15u l=0.55u ng=1
xalign2p align2 align1 vdd vdd sg13_lv_pmos w=0.3u l=0.55u ng=1
xalign2n align2 align1 vss vss sg13_lv_nmos w=0.15u l=0.55u ng=1
xretime1 align2 dck seen1b vdd vss counter_tspc
xretime2 seen1b dck seen2 vdd vss counter_tspc
xretime3 seen2 dck seen3b vdd vss counter_tspc

* Capture in the low half after the second dck edge past smp, so that only the
* second retiming flop, never the first, can open it.
xwina windowb seen2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xwinb windowb seen3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xwinc windowb seen2 winda vss sg13_lv_nmos w=2u l=0.13u ng=1 $ opens the capture early at ss
xwind winda seen3b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcapa capa windowb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xcapb capture dck capa vdd sg13_lv_pmos w=5u l=0.13u ng=1
xcapc capture windowb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcapd capture dck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ closes fast on the dck edge
xhold0 c0 n0 capture q0 vdd vss counter_hold
xhold1 c1 n1 capture q1 vdd vss counter_hold
xhold2 c2 n2 capture q2 vdd vss counter_hold
xhold3 c3 n3 capture q3 vdd vss counter_hold
xhold4 c4 n4 capture q4 vdd vss counter_hold
xhold5 c5 n5 capture q5 vdd vss counter_hold
xhold6 c6 n6 capture q6 vdd vss counter_hold
xhold7 c7 n7 capture q7 vdd vss counter_hold

* wire estimates
cw_masterp masterp vss 3f
cw_mastern mastern vss 3f
cw_slavep slavep vss 5f
cw_slaven slaven vss 5f
cw_cvtail cvtail vss 1f
cw_mirror mirror vss 1f
cw_cvout cvout vss 1f
cw_dckb dckb vss 1f
cw_gatestack gatestack vss 1f
cw_b0 b0 vss 1f
cw_n0 n0 vss 3f
cw_c0 c0 vss 3f
cw_b1 b1 vss 1f
cw_n1 n1 vss 3f
cw_c1 c1 vss 3f
cw_b2 b2 vss 1f
cw_n2 n2 vss 3f
cw_c2 c2 vss 3f
cw_b3 b3 vss 1f
cw_n3 n3 vss 3f
cw_c3 c3 vss 3f
cw_b4 b4 vss 1f
cw_n4 n4 vss 3f
cw_c4 c4 vss 3f
cw_b5 b5 vss 1f
cw_n5 n5 vss 3f
cw_c5 c5 vss 3f
cw_b6 b6 vss 1f
cw_n6 n6 vss 3f
cw_c6 c6 vss 3f
cw_b7 b7 vss 1f
cw_n7 n7 vss 3f
cw_c7 c7 vss 3f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_d3 d3 vss 1f
cw_d4 d4 vss 1f
cw_d5 d5 vss 1f
cw_d6 d6 vss 1f
cw_d7 d7 vss 1f
cw_carry2 carry2 vss 1f
cw_carryb2 carryb2 vss 1f
cw_carry3 carry3 vss 1f
cw_carryb3 carryb3 vss 1f
cw_carry4 carry4 vss 1f
cw_carryb4 carryb4 vss 1f
cw_carry5 carry5 vss 1f
cw_carryb5 carryb5 vss 1f
cw_carry6 carry6 vss 1f
cw_carryb6 carryb6 vss 1f
cw_carry7 carry7 vss 1f
cw_carryb7 carryb7 vss 1f
cw_c2s c2s vss 1f
cw_c3s1 c3s1 vss 1f
cw_c3s2 c3s2 vss 1f
cw_wrapb wrapb vss 1f
cw_w1 w1 vss 1f
cw_w2 w2 vss 1f
cw_w3 w3 vss 1f
cw_c5s c5s vss 1f
cw_h6b h6b vss 1f
cw_h6s h6s vss 1f
cw_h6 h6 vss 1f
cw_c6s c6s vss 1f
cw_h7b h7b vss 1f
cw_h7s1 h7s1 vss 1f
cw_h7s2 h7s2 vss 1f
cw_h7 h7 vss 1f
cw_c7s c7s vss 1f
cw_align1 align1 vss 1f
cw_align2 align2 vss 1f
cw_seen1b seen1b vss 1f
cw_seen2 seen2 vss 1f
cw_winda winda vss 1f
cw_seen3b seen3b vss 1f
cw_windowb windowb vss 1f
cw_capa capa vss 1f
cw_capture capture vss 5f
.ends
