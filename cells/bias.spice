.subckt bias vdd vss en ibcp ibvco vbn

* constant-gm core
xn1 ngate ngate vss vss sg13_lv_nmos w=4u l=1u ng=1
xn2 pgate ngate src vss sg13_lv_nmos w=4u l=1u ng=1 m=4    ; k = 4
xrs src vss vss rppd w=1u l=36u      ; 10 ua in the core
xp1 ngate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xp2 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* start-up
xsup st enb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1    ; weak pull-up
xsdn st ngate vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xsoff st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkick pgate st ngate vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* enable
xinv enb en vdd vss sg13g2_inv_1
xpoff pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnoff ngate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xvoff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* outputs
xcp ibcp ngate vss vss sg13_lv_nmos w=4u l=1u ng=1           ; 10 ua
xvco ibvco ngate vss vss sg13_lv_nmos w=4u l=1u ng=1 m=5     ; 50 ua
xpt vbn pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=12      ; 100 ua at the diode, lower vsd
xdio vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1

cw_ngate ngate vss 3f   ; wire estimate
cw_pgate pgate vss 3f   ; wire estimate
cw_src src vss 1f       ; wire estimate
cw_st st vss 1f         ; wire estimate
cw_enb enb vss 1f       ; wire estimate
.ends bias
