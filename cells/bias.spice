.subckt bias vdd vss en ibcp ibvco vbn vbc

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
xcoff vbc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xgoff gset en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdoff dbot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1    ; 0.1 % of the divider

* pump and oscillator references from the core
xcp ibcp ngate vss vss sg13_lv_nmos w=4u l=1u ng=1           ; 10 ua
xvco ibvco ngate vss vss sg13_lv_nmos w=4u l=1u ng=1 m=5     ; 50 ua

* The counter's cml-to-cmos stage needs the core's rise in current when slow and hot,
* where a share of vdd over wcs rppd leaves its edges too slow for the tdc.
xpc vbc pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=12      ; 100 ua at tt
xdioc vbc vbc vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* The cml tails take vbn, and their loads are rppd, so vbn is set for a current of
* 0.35 vdd over rppd. A replica of the diode drops that share across xrset, and the
* amplifier holds its drain on the divider, so every cml swing is a fixed share of vdd.
xd1 vdd d1 vss rppd w=0.5u l=10u     ; twenty equal units, 0.65 vdd at vref
xd2 d1 d2 vss rppd w=0.5u l=10u
xd3 d2 d3 vss rppd w=0.5u l=10u
xd4 d3 d4 vss rppd w=0.5u l=10u
xd5 d4 d5 vss rppd w=0.5u l=10u
xd6 d5 d6 vss rppd w=0.5u l=10u
xd7 d6 vref vss rppd w=0.5u l=10u
xd8 vref d8 vss rppd w=0.5u l=10u
xd9 d8 d9 vss rppd w=0.5u l=10u
xd10 d9 d10 vss rppd w=0.5u l=10u
xd11 d10 d11 vss rppd w=0.5u l=10u
xd12 d11 d12 vss rppd w=0.5u l=10u
xd13 d12 d13 vss rppd w=0.5u l=10u
xd14 d13 d14 vss rppd w=0.5u l=10u
xd15 d14 d15 vss rppd w=0.5u l=10u
xd16 d15 d16 vss rppd w=0.5u l=10u
xd17 d16 d17 vss rppd w=0.5u l=10u
xd18 d17 d18 vss rppd w=0.5u l=10u
xd19 d18 d19 vss rppd w=0.5u l=10u
xd20 d19 dbot vss rppd w=0.5u l=10u
xrset vdd vset vss rppd w=0.5u l=7.75u    ; 100 ua at tt, the loads' width
xset vset vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1     ; replica of xdio

* amplifier, nmos pair at 0.65 vdd
xat atail ngate vss vss sg13_lv_nmos w=4u l=1u ng=1 m=2     ; 20 ua
xa1 adio vref atail vss sg13_lv_nmos w=8u l=1u ng=1
xa2 gset vset atail vss sg13_lv_nmos w=8u l=1u ng=1
xa3 adio adio vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xa4 gset adio vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xcc gzero vdd cap_cmim w=26u l=26u    ; 1 pf, dominant pole on gset
xrz gset gzero vss rppd w=1u l=12u    ; zero for 60 to 75 degrees of margin with the ip's load on vbn

* output
xpt vbn gset vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=12
xdio vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1

cw_ngate ngate vss 3f   ; wire estimate
cw_pgate pgate vss 3f   ; wire estimate
cw_src src vss 1f       ; wire estimate
cw_st st vss 1f         ; wire estimate
cw_enb enb vss 1f       ; wire estimate
cw_vref vref vss 2f     ; wire estimate
cw_vset vset vss 2f     ; wire estimate
cw_atail atail vss 1f   ; wire estimate
cw_adio adio vss 1f     ; wire estimate
cw_gset gset vss 5f     ; wire estimate
cw_vbn vbn vss 5f       ; wire estimate
cw_vbc vbc vss 2f       ; wire estimate
cw_d1 d1 vss 0.5f      ; wire estimate
cw_d2 d2 vss 0.5f      ; wire estimate
cw_d3 d3 vss 0.5f      ; wire estimate
cw_d4 d4 vss 0.5f      ; wire estimate
cw_d5 d5 vss 0.5f      ; wire estimate
cw_d6 d6 vss 0.5f      ; wire estimate
cw_d8 d8 vss 0.5f      ; wire estimate
cw_d9 d9 vss 0.5f      ; wire estimate
cw_d10 d10 vss 0.5f      ; wire estimate
cw_d11 d11 vss 0.5f      ; wire estimate
cw_d12 d12 vss 0.5f      ; wire estimate
cw_d13 d13 vss 0.5f      ; wire estimate
cw_d14 d14 vss 0.5f      ; wire estimate
cw_d15 d15 vss 0.5f      ; wire estimate
cw_d16 d16 vss 0.5f      ; wire estimate
cw_d17 d17 vss 0.5f      ; wire estimate
cw_d18 d18 vss 0.5f      ; wire estimate
cw_d19 d19 vss 0.5f      ; wire estimate
cw_dbot dbot vss 0.5f    ; wire estimate
.ends bias
