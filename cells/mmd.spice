.subckt mmd vdd vss ckp ckn p0 p1 p2 p3 rst vbn fb

* after rst falls, fb first rises 30 input cycles plus its clock-to-output delay
* after the first rising edge of ck1 that samples rst low. ck1 runs at half the
* input rate during reset, so from rst itself this is 30 to 33 input cycles.
* p is pipelined: a value written after an fb edge sets the division cycle that
* starts at the next fb edge, and must settle inside the window that the mmd
* testbench prints.

* first cell at the oscillator rate
x0 vdd vss ckp ckn p0 mo1 vbn op0 on0 mo0 div23_cml
cw_op0 op0 vss 2f $ wire estimate
cw_on0 on0 vss 2f $ wire estimate

* the next cell is clocked on the falling edge of the first, so its modulus
* output reaches the first cell two input cycles before it is sampled
xc vdd vss on0 op0 ck1 ck1b cml2cmos
cw_ck1 ck1 vss 5f $ wire estimate
cw_ck1b ck1b vss 1f $ wire estimate

* tspc cells
x1 vdd vss ck1 p1 mo2 rsts o1 mo1 div23_tspc
x2 vdd vss o1 p2 mo3 rsts o2 mo2 div23_tspc
x3 vdd vss o2 p3 vdd rsts o3 mo3 div23_tspc
cw_mo1 mo1 vss 3f $ wire estimate
cw_mo2 mo2 vss 1f $ wire estimate
cw_mo3 mo3 vss 1f $ wire estimate
cw_o1 o1 vss 1f $ wire estimate
cw_o2 o2 vss 1f $ wire estimate
cw_o3 o3 vss 1f $ wire estimate

* reset, released just after a rising edge of ck1
xr1_c r1x ck1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1_p r1 rst r1x vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1_n r1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xr2_p r2 ck1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr2_n1 r2 r1 r2z vss sg13_lv_nmos w=1u l=0.13u ng=1
xr2_n2 r2z ck1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xr3_p rstsb r2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr3_n1 rstsb ck1 r3z vss sg13_lv_nmos w=1u l=0.13u ng=1
xr3_n2 r3z r2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xri_p rsts rstsb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ three cells of reset gates
xri_n rsts rstsb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
cw_r1 r1 vss 0.5f $ wire estimate
cw_r1x r1x vss 0.5f $ wire estimate
cw_r2 r2 vss 0.5f $ wire estimate
cw_r2z r2z vss 0.5f $ wire estimate
cw_r3z r3z vss 0.5f $ wire estimate
cw_rstsb rstsb vss 1f $ wire estimate
cw_rsts rsts vss 5f $ wire estimate

* retiming flop, fb follows mo1 one ck1 cycle later, held low by rst directly
* so that the first ck1 edges after power-up give no stray fb edge
xfr_p rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xfr_n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf1_c f1x ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf1_p f1 mo1 f1x vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf1_n f1 mo1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xf2_p f2 ck1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf2_n1 f2 f1 f2z vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf2_n2 f2z ck1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf3_p fbb f2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf3_n1 fbb ck1 f3z vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3_n2 f3z f2 f3r vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3_n3 f3r rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3_r fbb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xfo_p fb fbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the pfd and the logic
xfo_n fb fbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
cw_f1 f1 vss 0.5f $ wire estimate
cw_f1x f1x vss 0.5f $ wire estimate
cw_f2 f2 vss 0.5f $ wire estimate
cw_f2z f2z vss 0.5f $ wire estimate
cw_f3z f3z vss 0.5f $ wire estimate
cw_fbb fbb vss 1f $ wire estimate
cw_f3r f3r vss 0.5f $ wire estimate
cw_rstb rstb vss 1f $ wire estimate

.ends mmd
