.subckt pfd vdd vss ref fb up upb dn dnb win rst

* clock hold
* each flop's clock is held high by its own output until the reset clears it. The kit flop
* resets about 40 ps later with its clock low, and fb from the divider falls after one ck1
* cycle, inside the reset, while ref stays high for half a reference period.
xrck refck ref qu vdd vss sg13g2_or2_1
xfck fbck fb qd vdd vss sg13g2_or2_1

* state flops
xuq qu refck vdd rstb vdd vss sg13g2_dfrbpq_1
xdq qd fbck vdd rstb vdd vss sg13g2_dfrbpq_1

* reset
xclr rstb qu qd rst vdd vss sg13g2_a21oi_2    ; double drive, 50 ps less overlap at ss

* pump drivers
xupb upb qu vdd vss sg13g2_inv_2
xup up upb vdd vss sg13g2_inv_2
xdn dn qd vdd vss sg13g2_buf_2
xdnb dnb dn vdd vss sg13g2_inv_2

* lock window
* win samples the pulse width of up or dn at its falling edge, so a pulse longer than
* the rc delay (about 1.45 ns, less the reset width of 0.34 ns) clears it
xany any qu qd vdd vss sg13g2_or2_1
xrw any late vss rhigh w=0.5u l=9.8u     ; 29 kohm, window edge near 1 ns
xcw late vss cap_cmim w=5.8u l=5.8u
xlate lateb late vdd vss sg13g2_inv_1
xend anyb any vdd vss sg13g2_inv_1
xwin win anyb lateb vdd vdd vss sg13g2_dfrbpq_1

cw_refck refck vss 2f ; wire estimate
cw_fbck fbck vss 2f   ; wire estimate
cw_qu qu vss 2f       ; wire estimate
cw_qd qd vss 2f       ; wire estimate
cw_rstb rstb vss 2f   ; wire estimate
cw_any any vss 1f     ; wire estimate
cw_late late vss 1f   ; wire estimate
cw_lateb lateb vss 1f ; wire estimate
cw_anyb anyb vss 1f   ; wire estimate
.ends pfd
