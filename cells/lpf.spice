.subckt lpf vctrl vtune hold vss vdd

* filter
xr1 vctrl zero vss rppd w=1u l=52.8u    ; 13 kohm
xc1 zero vss cap_cmim w=70.7u l=70.7u m=8    ; 60 pf
xc2 vctrl vss cap_cmim w=31.5u l=31.5u    ; 1.5 pf
xr3 vctrl vtune vss rppd w=1u l=31.7u    ; 8 kohm
xc3 vtune vss cap_cmim w=25.8u l=25.8u    ; 1.0 pf

* r1 short in hold
xholdb holdb hold vdd vss sg13g2_inv_2
xsn vctrl hold zero vss sg13_lv_nmos w=80u l=0.13u ng=16    ; hold buffer settles c1 through this
xsp vctrl holdb zero vdd sg13_lv_pmos w=160u l=0.13u ng=32

cw_zero zero vss 10f    ; wire estimate
cw_holdb holdb vss 3f   ; wire estimate
.ends lpf
