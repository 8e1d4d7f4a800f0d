.subckt div23_tspc vdd vss ck p mi rst o mo

* reset inverse
xri_p rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xri_n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
cw_rstb rstb vss 1f $ wire estimate

* toggle flop, next q = not q and not (mo and p), stored inverted on qb
xa1_c a1x ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xa1_p1 a1 qb a1x vdd sg13_lv_pmos w=2u l=0.13u ng=1
xa1_p2 a1 nmp a1x vdd sg13_lv_pmos w=2u l=0.13u ng=1
xa1_n1 a1 qb a1y vss sg13_lv_nmos w=1u l=0.13u ng=1
xa1_n2 a1y nmp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xa2_p a2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa2_n1 a2 a1 a2z vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa2_n2 a2z ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa2_r a2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeps qb high while ck is held high
xa3_p qb a2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xa3_n1 qb ck a3z vss sg13_lv_nmos w=2u l=0.13u ng=1
xa3_n2 a3z a2 a3r vss sg13_lv_nmos w=2u l=0.13u ng=1
xa3_n3 a3r rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xa3_r qb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
cw_a1 a1 vss 1f $ wire estimate
cw_a1x a1x vss 0.5f $ wire estimate
cw_a1y a1y vss 0.5f $ wire estimate
cw_a2 a2 vss 1f $ wire estimate
cw_a2z a2z vss 0.5f $ wire estimate
cw_a3z a3z vss 0.5f $ wire estimate
cw_a3r a3r vss 0.5f $ wire estimate
cw_qb qb vss 1f $ wire estimate

* state and divided clock, o rises when q falls
xq_p q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xq_n q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo_p o q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the next cell clock
xo_n o q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
cw_q q vss 1f $ wire estimate

* modulus flop, next mo = mi and q, stored inverted on mob
xb1_c b1x ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb1_p1 b1 mi b1x vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb1_p2 b1 q b1x vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb1_n1 b1 mi b1y vss sg13_lv_nmos w=1u l=0.13u ng=1
xb1_n2 b1y q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xb2_p b2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb2_n1 b2 b1 b2z vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xb2_n2 b2z ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xb2_r b2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb3_p mob b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb3_n1 mob ck b3z vss sg13_lv_nmos w=2u l=0.13u ng=1
xb3_n2 b3z b2 b3r vss sg13_lv_nmos w=2u l=0.13u ng=1
xb3_n3 b3r rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb3_r mob rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
cw_b1 b1 vss 1f $ wire estimate
cw_b1x b1x vss 0.5f $ wire estimate
cw_b1y b1y vss 0.5f $ wire estimate
cw_b2 b2 vss 1f $ wire estimate
cw_b2z b2z vss 0.5f $ wire estimate
cw_b3z b3z vss 0.5f $ wire estimate
cw_b3r b3r vss 0.5f $ wire estimate
cw_mob mob vss 1f $ wire estimate

* modulus out and swallow request
xm_p mo mob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_n mo mob vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs_p1 nmp mo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs_p2 nmp p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs_n1 nmp mo nsy vss sg13_lv_nmos w=1u l=0.13u ng=1
xs_n2 nsy p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cw_nmp nmp vss 1f $ wire estimate
cw_nsy nsy vss 0.5f $ wire estimate

.ends div23_tspc
