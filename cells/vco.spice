.subckt vco vdd vss vtune b0 b1 b2 b3 b4 t0 t1 t2 t3 ibvco outp outn amp_hi

* tank
xcoil outp outn vdd coil
xbank outp outn vtune b0 b1 b2 b3 b4 vdd vss vco_bank
cw_outp outp vss 10f  ; wire estimate
cw_outn outn vss 10f  ; wire estimate

* cross-coupled pair
xm1 outp outn tail vss sg13_lv_nmos w=96u l=0.26u ng=48  ; twice minimum length for flicker, wide for start-up at ss
xm2 outn outp tail vss sg13_lv_nmos w=96u l=0.26u ng=48
cw_tail tail vss 5f  ; wire estimate

* reference from ibvco
* the bias block sinks 50 uA from ibvco, so the diode is a pmos from vdd
xpr ibvco ibvco vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xpm vgn ibvco vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5  ; 125 uA
xnr vgn vgn vss vss sg13_lv_nmos w=8u l=0.5u ng=2
cw_ibvco ibvco vss 3f  ; wire estimate
cw_vgn vgn vss 5f  ; wire estimate

* tail mirror gate filter
* the mirror gates sit behind a low-pass near 90 kHz, far under the loop bandwidth, which keeps
* the reference's noise off the tail. vgf settles to 1 % about 8.5 us after ibvco comes up, so
* the swing trim waits that long after enable
xrf vgn vgf vss rhigh w=0.5u l=110u  ; 360 kohm
xcf vgf vss cap_cmim w=36u l=36u  ; 2 pF, and the mirror gates add about 3 pF
cw_vgf vgf vss 5f  ; wire estimate

* tail dac, 0.75 mA a step, 11.25 mA at full code
* the step reaches the target swing at code 12 or less at ss
xs0 tail t0 d0 vss sg13_lv_nmos w=12u l=0.13u ng=3
xs1 tail t1 d1 vss sg13_lv_nmos w=24u l=0.13u ng=6
xs2 tail t2 d2 vss sg13_lv_nmos w=48u l=0.13u ng=12
xs3 tail t3 d3 vss sg13_lv_nmos w=96u l=0.13u ng=24
xn0 d0 vgf vss vss sg13_lv_nmos w=48u l=0.5u ng=12
xn1 d1 vgf vss vss sg13_lv_nmos w=96u l=0.5u ng=24
xn2 d2 vgf vss vss sg13_lv_nmos w=192u l=0.5u ng=48
xn3 d3 vgf vss vss sg13_lv_nmos w=384u l=0.5u ng=96
cw_d0 d0 vss 1f  ; wire estimate
cw_d1 d1 vss 1f  ; wire estimate
cw_d2 d2 vss 1f  ; wire estimate
cw_d3 d3 vss 1f  ; wire estimate

* peak detector
xdiv1 vdd vref vss rhigh w=0.5u l=19.9u
xdiv2 vref vbias vss rhigh w=0.5u l=7.6u  ; trip near 0.35 V swing
xdiv3 vbias vss vss rhigh w=0.5u l=22.5u
xcdp outp gp cap_cmim w=4u l=4u
xcdn outn gn cap_cmim w=4u l=4u
xrdp gp vbias vss rhigh w=0.5u l=20u
xrdn gn vbias vss rhigh w=0.5u l=20u
xfp vdd gp peak vss sg13_lv_nmos w=2u l=0.13u
xfn vdd gn peak vss sg13_lv_nmos w=2u l=0.13u
xfr vdd vref level vss sg13_lv_nmos w=2u l=0.13u
xfs vdd vref level vss sg13_lv_nmos w=2u l=0.13u  ; pair like the detector
xkp peak vgn vss vss sg13_lv_nmos w=1.28u l=0.5u  ; 20 uA, droops 25 mV a half cycle
xkr level vgn vss vss sg13_lv_nmos w=1.28u l=0.5u
xcl level vss cap_cmim w=8u l=8u
xch peak vss cap_cmim w=8u l=8u  ; 100 fF hold
cw_vref vref vss 1f  ; wire estimate
cw_vbias vbias vss 3f  ; wire estimate
cw_gp gp vss 1f  ; wire estimate
cw_gn gn vss 1f  ; wire estimate
cw_peak peak vss 1f  ; wire estimate
cw_level level vss 1f  ; wire estimate

* comparator
xpt cs ibvco vdd vdd sg13_lv_pmos w=2u l=0.5u  ; 12.5 uA
xpa oa peak cs vdd sg13_lv_pmos w=4u l=0.5u
xpb ob level cs vdd sg13_lv_pmos w=4u l=0.5u
xna oa oa vss vss sg13_lv_nmos w=1u l=1u
xnb ob oa vss vss sg13_lv_nmos w=1u l=1u
xbo amp_hi ob vdd vss sg13g2_buf_1
cw_cs cs vss 1f  ; wire estimate
cw_oa oa vss 1f  ; wire estimate
cw_ob ob vss 1f  ; wire estimate
.ends vco
