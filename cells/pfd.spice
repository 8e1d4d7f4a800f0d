.subckt pfd vdd vss ref fb up upb dn dnb win rst

* clock hold
* each flop's clock is held high by its own output until the reset clears it. The kit flop
* resets about 40 ps later with its clock low, and fb from the divider falls after one ck1
* cycle, inside the reset, while ref stays high for half a reference period.
xrck refck ref qub vdd vss sg13g2_or2_1
xfck fbck fb qdb vdd vss sg13g2_or2_1

* state flops
xuq qu refck vdd rstb vdd vss sg13g2_dfrbpq_1
xdq qd fbck vdd rstb vdd vss sg13g2_dfrbpq_1

* output isolation
* the reset, clock-hold and window gates load each flop through its own buffer, because their
* input capacitance changes with the other output's state and moved the flop's edge by up to 10 %
xubuf qub qu vdd vss sg13g2_buf_1
xdbuf qdb qd vdd vss sg13g2_buf_1

* reset
xclr rstb qub qdb rst vdd vss sg13g2_a21oi_2    ; double drive, 50 ps less overlap at ss

* up driver
* up and dn leave through the same complementary splitter. The pass gate matches the inverting
* path to the two inverters of the true path, and the weak cross-coupled pair aligns the two.
* The output stages are skewed so that both switches of a steering pair conduct through every
* transition, the up outputs falling fast for the pmos pair and the dn outputs rising fast for
* the nmos pair. With equal edges both switches of a pair were off at the crossing near the
* window edges, and the stranded node's charge moved the zero by 30 to 50 ps.
xua_p ua qu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; light load on the flop
xua_n ua qu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xut_p ut ua vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xut_n ut ua vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xuc_p uc vss ua vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; always on, one inverter's delay
xuc_n uc vdd ua vss sg13_lv_nmos w=1u l=0.13u ng=1
xux1_p ut uc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; weak, aligns ut and uc
xux1_n ut uc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xux2_p uc ut vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xux2_n uc ut vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xuo_p up uc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1    ; slow rise
xuo_n up uc vss vss sg13_lv_nmos w=6u l=0.13u ng=2    ; fast fall into the 24 um switch
xuob_p upb ut vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xuob_n upb ut vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* dn driver
xda_p da qd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xda_n da qd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdt_p dt da vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdt_n dt da vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdc_p dc vss da vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdc_n dc vdd da vss sg13_lv_nmos w=1u l=0.13u ng=1
xdx1_p dt dc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdx1_n dt dc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdx2_p dc dt vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdx2_n dc dt vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdo_p dn dc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3    ; fast rise into the 32 um switch
xdo_n dn dc vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; slow fall
xdob_p dnb dt vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xdob_n dnb dt vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* lock window
* win samples the pulse width of up or dn at its falling edge, so a pulse longer than
* the rc delay (about 1.45 ns, less the reset width of 0.34 ns) clears it
xany any qub qdb vdd vss sg13g2_or2_1
xrw any late vss rhigh w=0.5u l=9.8u     ; 29 kohm, window edge near 1 ns
xcw late vss cap_cmim w=5.8u l=5.8u
xlate lateb late vdd vss sg13g2_inv_1
xend anyb any vdd vss sg13g2_inv_1
xwin win anyb lateb vdd vdd vss sg13g2_dfrbpq_1

cw_refck refck vss 2f ; wire estimate
cw_fbck fbck vss 2f   ; wire estimate
cw_qu qu vss 1f       ; wire estimate
cw_qd qd vss 1f       ; wire estimate
cw_qub qub vss 2f     ; wire estimate
cw_qdb qdb vss 2f     ; wire estimate
cw_rstb rstb vss 2f   ; wire estimate
cw_ua ua vss 1f       ; wire estimate
cw_ut ut vss 1f       ; wire estimate
cw_uc uc vss 1f       ; wire estimate
cw_da da vss 1f       ; wire estimate
cw_dt dt vss 1f       ; wire estimate
cw_dc dc vss 1f       ; wire estimate
cw_any any vss 1f     ; wire estimate
cw_late late vss 1f   ; wire estimate
cw_lateb lateb vss 1f ; wire estimate
cw_anyb anyb vss 1f   ; wire estimate
.ends pfd
