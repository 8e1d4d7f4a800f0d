.subckt vbuf vdd vss inp inn vbn outp outn

* ac coupling from the tank, whose common mode is vdd
* the gates sit near 0.85 vdd so the tail keeps 0.25 v at ss
xcp inp gp cap_cmim w=10u l=10u  ; 150 fF
xcn inn gn cap_cmim w=10u l=10u
xrp gp vb vss rhigh w=0.5u l=20u
xrn gn vb vss rhigh w=0.5u l=20u
xdiv1 vdd vb vss rhigh w=0.5u l=6u
xdiv2 vb vss vss rhigh w=0.5u l=34u
cw_gp gp vss 1f  ; wire estimate
cw_gn gn vss 1f  ; wire estimate
cw_vb vb vss 1f  ; wire estimate

* cml stage
xm1 outn gp tail vss sg13_lv_nmos w=48u l=0.13u ng=24
xm2 outp gn tail vss sg13_lv_nmos w=48u l=0.13u ng=24
xt tail vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=24  ; 4.8 mA
xrlp vdd outp vss rppd w=4u l=1.55u  ; 0.55 v across at full switch
xrln vdd outn vss rppd w=4u l=1.55u
cw_tail tail vss 1f  ; wire estimate
.ends vbuf
