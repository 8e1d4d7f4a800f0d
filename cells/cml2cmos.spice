.subckt cml2cmos vdd vss inp inn out outb

* two mirrored differential stages, dc coupled so the switching point
* is the crossing of inp and inn whatever the duty of the pattern
xta ta vss vss rppd w=1u l=3u $ 850 ohm, about 400 ua from the cml common mode
xa1 ad inn ta vss sg13_lv_nmos w=4u l=0.13u ng=1
xa2 ya inp ta vss sg13_lv_nmos w=4u l=0.13u ng=1
xa3 ad ad vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa4 ya ad vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xtb tb vss vss rppd w=1u l=3u
xb1 bd inp tb vss sg13_lv_nmos w=4u l=0.13u ng=1
xb2 yb inn tb vss sg13_lv_nmos w=4u l=0.13u ng=1
xb3 bd bd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xb4 yb bd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
cw_ta ta vss 0.5f $ wire estimate
cw_tb tb vss 0.5f $ wire estimate
cw_ad ad vss 1f $ wire estimate
cw_bd bd vss 1f $ wire estimate
cw_ya ya vss 1f $ wire estimate
cw_yb yb vss 1f $ wire estimate

* inverters, 200 ff at 2 ghz
xi1a_p za ya vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ light load keeps the stage edges fast
xi1a_n za ya vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xi1b_p zb yb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xi1b_n zb yb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xi2a_p wa za vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xi2a_n wa za vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xi2b_p wb zb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xi2b_n wb zb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xka_p wb wa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ a quarter of the stage, pulls both sides to 50 %
xka_n wb wa vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkb_p wa wb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xkb_n wa wb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cw_za za vss 1f $ wire estimate
cw_zb zb vss 1f $ wire estimate
cw_wa wa vss 1f $ wire estimate
cw_wb wb vss 1f $ wire estimate
xi3a_p out wa vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xi3a_n out wa vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xi3b_p outb wb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xi3b_n outb wb vss vss sg13_lv_nmos w=12u l=0.13u ng=2

.ends cml2cmos
