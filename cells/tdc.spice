.subckt tdc_tap a b clk qa qb vdd vss
xlinep b a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ equal rise and fall
xlinen b a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sets the tap delay
xlocalp ab a vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ local inverse of a for the sampler
xlocaln ab a vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1

* sense amplifier with a clocked tail
* It regenerates from the tail current rather than a keeper, so it samples on the clock edge
* instead of over a write pulse.
xtail tail clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xinp dp a tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on the line
xinn dn ab tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcrossnp outp outn dp vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcrossnn outn outp dn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcrosspp outp outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcrosspn outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xprep outp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpren outn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* set-reset latch holds the decision while the amplifier precharges
xnandap1 qa outp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnandap2 qa qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnandan1 qa outp nanda vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnandan2 nanda qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnandbp1 qb outn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnandbp2 qb qa vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnandbn1 qb outn nandb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnandbn2 nandb qa vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* wire estimates
cw_b b vss 1f
cw_ab ab vss 1f
cw_tail tail vss 0.5f
cw_dp dp vss 0.5f
cw_dn dn vss 0.5f
cw_outp outp vss 1f
cw_outn outn vss 1f
cw_qa qa vss 1f
cw_qb qb vss 1f
.ends

.subckt tdc vdd vss dck en smp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39

* line input, held high while disabled
xgatepd a0 dck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xgatepe a0 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xgatend a0 dck stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked, twice the tap width
xgatene stack en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* sampling clock
xalign1p align1 smp vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 $ length sets the sample instant
xalign1n align1 smp vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xalign2p align2 align1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xalign2n align2 align1 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xdrive1p clkb align2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrive1n clkb align2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrive2p clk clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ 40 tails and 80 precharge gates
xdrive2n clk clkb vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* taps, even taps inverted by the line so they read the other latch output
xtap0 a0 a1 clk ta0 t0 vdd vss tdc_tap
xtap1 a1 a2 clk t1 tb1 vdd vss tdc_tap
xtap2 a2 a3 clk ta2 t2 vdd vss tdc_tap
xtap3 a3 a4 clk t3 tb3 vdd vss tdc_tap
xtap4 a4 a5 clk ta4 t4 vdd vss tdc_tap
xtap5 a5 a6 clk t5 tb5 vdd vss tdc_tap
xtap6 a6 a7 clk ta6 t6 vdd vss tdc_tap
xtap7 a7 a8 clk t7 tb7 vdd vss tdc_tap
xtap8 a8 a9 clk ta8 t8 vdd vss tdc_tap
xtap9 a9 a10 clk t9 tb9 vdd vss tdc_tap
xtap10 a10 a11 clk ta10 t10 vdd vss tdc_tap
xtap11 a11 a12 clk t11 tb11 vdd vss tdc_tap
xtap12 a12 a13 clk ta12 t12 vdd vss tdc_tap
xtap13 a13 a14 clk t13 tb13 vdd vss tdc_tap
xtap14 a14 a15 clk ta14 t14 vdd vss tdc_tap
xtap15 a15 a16 clk t15 tb15 vdd vss tdc_tap
xtap16 a16 a17 clk ta16 t16 vdd vss tdc_tap
xtap17 a17 a18 clk t17 tb17 vdd vss tdc_tap
xtap18 a18 a19 clk ta18 t18 vdd vss tdc_tap
xtap19 a19 a20 clk t19 tb19 vdd vss tdc_tap
xtap20 a20 a21 clk ta20 t20 vdd vss tdc_tap
xtap21 a21 a22 clk t21 tb21 vdd vss tdc_tap
xtap22 a22 a23 clk ta22 t22 vdd vss tdc_tap
xtap23 a23 a24 clk t23 tb23 vdd vss tdc_tap
xtap24 a24 a25 clk ta24 t24 vdd vss tdc_tap
xtap25 a25 a26 clk t25 tb25 vdd vss tdc_tap
xtap26 a26 a27 clk ta26 t26 vdd vss tdc_tap
xtap27 a27 a28 clk t27 tb27 vdd vss tdc_tap
xtap28 a28 a29 clk ta28 t28 vdd vss tdc_tap
xtap29 a29 a30 clk t29 tb29 vdd vss tdc_tap
xtap30 a30 a31 clk ta30 t30 vdd vss tdc_tap
xtap31 a31 a32 clk t31 tb31 vdd vss tdc_tap
xtap32 a32 a33 clk ta32 t32 vdd vss tdc_tap
xtap33 a33 a34 clk t33 tb33 vdd vss tdc_tap
xtap34 a34 a35 clk ta34 t34 vdd vss tdc_tap
xtap35 a35 a36 clk t35 tb35 vdd vss tdc_tap
xtap36 a36 a37 clk ta36 t36 vdd vss tdc_tap
xtap37 a37 a38 clk t37 tb37 vdd vss tdc_tap
xtap38 a38 a39 clk ta38 t38 vdd vss tdc_tap
xtap39 a39 a40 clk t39 tb39 vdd vss tdc_tap

* last node loaded like the others
xendp end a40 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xendn end a40 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire estimates
cw_a0 a0 vss 1f
cw_stack stack vss 1f
cw_align1 align1 vss 1f
cw_align2 align2 vss 1f
cw_clkb clkb vss 1f
cw_clk clk vss 10f
cw_end end vss 1f
.ends
