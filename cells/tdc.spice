.subckt tdc_tap_even a b pulse t vdd vss
xlinep b a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ equal rise and fall
xlinen b a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sets the tap delay
xkeeppx x y vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 $ weak, so the set path wins
xkeepnx x y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkeeppy y x vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
xkeepny y x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Both sides read node a, one through a local inverter, so the cell turns as a crosses
* the same level in either direction. The pulse device sits next to the cell so that,
* between samples, the line never connects a held node to a floating one.
xopenx x pulse setx vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xsetx setx a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gate load only on the line
xopeny y pulse sety vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xsety sety ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlocalp ab a vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ fast local inverse of a
xlocaln ab a vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xoutp t y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small, keeps the latch fast
xoutn t y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* wire estimates
cw_b b vss 1f
cw_x x vss 1f
cw_y y vss 1f
cw_setx setx vss 1f
cw_sety sety vss 1f
cw_ab ab vss 1f
.ends

.subckt tdc_tap_odd a b pulse t vdd vss
xlinep b a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ equal rise and fall
xlinen b a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sets the tap delay
xkeeppx x y vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 $ weak, so the set path wins
xkeepnx x y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkeeppy y x vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
xkeepny y x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Both sides read node a, one through a local inverter, so the cell turns as a crosses
* the same level in either direction. The pulse device sits next to the cell so that,
* between samples, the line never connects a held node to a floating one.
xopenx x pulse setx vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xsetx setx a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gate load only on the line
xopeny y pulse sety vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xsety sety ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlocalp ab a vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ fast local inverse of a
xlocaln ab a vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xoutp t x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small, keeps the latch fast
xoutn t x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* wire estimates
cw_b b vss 1f
cw_x x vss 1f
cw_y y vss 1f
cw_setx setx vss 1f
cw_sety sety vss 1f
cw_ab ab vss 1f
.ends

.subckt tdc vdd vss dck en smp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39

* line input, held high while disabled
xgatepd a0 dck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xgatepe a0 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xgatend a0 dck stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked, twice the tap width
xgatene stack en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* sampling pulse
xsmpbp smpb smp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsmpbn smpb smp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdelay1p delay1 smpb vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 $ length sets the pulse width
xdelay1n delay1 smpb vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xdelay2p delay2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xdelay2n delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xdelay3p delay3 delay2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xdelay3n delay3 delay2 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xnorpa nor smpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ series pair
xnorpb pulseb delay3 nor vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnorna pulseb smpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnornb pulseb delay3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdrive1p pulsea pulseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrive1n pulsea pulseb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrive2p pulse pulsea vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ 80 gates
xdrive2n pulse pulsea vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* taps
xtap0 a0 a1 pulse t0 vdd vss tdc_tap_even
xtap1 a1 a2 pulse t1 vdd vss tdc_tap_odd
xtap2 a2 a3 pulse t2 vdd vss tdc_tap_even
xtap3 a3 a4 pulse t3 vdd vss tdc_tap_odd
xtap4 a4 a5 pulse t4 vdd vss tdc_tap_even
xtap5 a5 a6 pulse t5 vdd vss tdc_tap_odd
xtap6 a6 a7 pulse t6 vdd vss tdc_tap_even
xtap7 a7 a8 pulse t7 vdd vss tdc_tap_odd
xtap8 a8 a9 pulse t8 vdd vss tdc_tap_even
xtap9 a9 a10 pulse t9 vdd vss tdc_tap_odd
xtap10 a10 a11 pulse t10 vdd vss tdc_tap_even
xtap11 a11 a12 pulse t11 vdd vss tdc_tap_odd
xtap12 a12 a13 pulse t12 vdd vss tdc_tap_even
xtap13 a13 a14 pulse t13 vdd vss tdc_tap_odd
xtap14 a14 a15 pulse t14 vdd vss tdc_tap_even
xtap15 a15 a16 pulse t15 vdd vss tdc_tap_odd
xtap16 a16 a17 pulse t16 vdd vss tdc_tap_even
xtap17 a17 a18 pulse t17 vdd vss tdc_tap_odd
xtap18 a18 a19 pulse t18 vdd vss tdc_tap_even
xtap19 a19 a20 pulse t19 vdd vss tdc_tap_odd
xtap20 a20 a21 pulse t20 vdd vss tdc_tap_even
xtap21 a21 a22 pulse t21 vdd vss tdc_tap_odd
xtap22 a22 a23 pulse t22 vdd vss tdc_tap_even
xtap23 a23 a24 pulse t23 vdd vss tdc_tap_odd
xtap24 a24 a25 pulse t24 vdd vss tdc_tap_even
xtap25 a25 a26 pulse t25 vdd vss tdc_tap_odd
xtap26 a26 a27 pulse t26 vdd vss tdc_tap_even
xtap27 a27 a28 pulse t27 vdd vss tdc_tap_odd
xtap28 a28 a29 pulse t28 vdd vss tdc_tap_even
xtap29 a29 a30 pulse t29 vdd vss tdc_tap_odd
xtap30 a30 a31 pulse t30 vdd vss tdc_tap_even
xtap31 a31 a32 pulse t31 vdd vss tdc_tap_odd
xtap32 a32 a33 pulse t32 vdd vss tdc_tap_even
xtap33 a33 a34 pulse t33 vdd vss tdc_tap_odd
xtap34 a34 a35 pulse t34 vdd vss tdc_tap_even
xtap35 a35 a36 pulse t35 vdd vss tdc_tap_odd
xtap36 a36 a37 pulse t36 vdd vss tdc_tap_even
xtap37 a37 a38 pulse t37 vdd vss tdc_tap_odd
xtap38 a38 a39 pulse t38 vdd vss tdc_tap_even
xtap39 a39 a40 pulse t39 vdd vss tdc_tap_odd

* last node loaded like the others
xendp end a40 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xendn end a40 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire estimates
cw_a0 a0 vss 1f
cw_stack stack vss 1f
cw_smpb smpb vss 1f
cw_delay1 delay1 vss 1f
cw_delay2 delay2 vss 1f
cw_delay3 delay3 vss 1f
cw_nor nor vss 1f
cw_pulseb pulseb vss 1f
cw_pulsea pulsea vss 1f
cw_pulse pulse vss 10f
cw_end end vss 1f
.ends
