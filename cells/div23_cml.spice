.subckt div23_cml vdd vss ckp ckn p mi vbn op on mo

* clock pairs biased at vbn over a resistive tail, which leaves room for three levels at 1.14 v
xcp ckp ckip cap_cmim w=16u l=16u $ 380 ff against 60 ff of gates
xcn ckn ckin cap_cmim w=16u l=16u
xbp vbn ckip vss rhigh w=0.5u l=3.5u $ 10 kohm, 40 mhz corner
xbn vbn ckin vss rhigh w=0.5u l=3.5u
cw_ckip ckip vss 3f $ wire estimate
cw_ckin ckin vss 3f $ wire estimate

* swallow request, cmos
xnp1 mpb mi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnp2 mpb p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnn1 mpb mi nand vss sg13_lv_nmos w=1u l=0.13u ng=1
xnn2 nand p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cw_mpb mpb vss 1f $ wire estimate
cw_nand nand vss 0.5f $ wire estimate

* toggle flop, d = not o and not mo
xtam amt vss vss rppd w=1u l=1.0u $ 330 ohm, about 300 ua with the clock pair at vbn
xcam1 amd ckin amt vss sg13_lv_nmos w=8u l=0.13u ng=2
xcam2 amh ckip amt vss sg13_lv_nmos w=8u l=0.13u ng=2
xdam1 amb on amd vss sg13_lv_nmos w=6u l=0.13u ng=1
xdam2 am op amd vss sg13_lv_nmos w=6u l=0.13u ng=1
xoam am mo amd vss sg13_lv_nmos w=18u l=0.13u ng=3 $ three times the pair, wins a tie
xkam1 amb am amh vss sg13_lv_nmos w=3u l=0.13u ng=1
xkam2 am amb amh vss sg13_lv_nmos w=3u l=0.13u ng=1
xram1 vdd am vss rppd w=0.5u l=3.6u $ 2 kohm, about 0.5 v swing, gain to spare at ss
xram2 vdd amb vss rppd w=0.5u l=3.6u
cw_amt amt vss 0.5f $ wire estimate
cw_amd amd vss 0.5f $ wire estimate
cw_amh amh vss 0.5f $ wire estimate
cw_am am vss 1f $ wire estimate
cw_amb amb vss 1f $ wire estimate
xtas ast vss vss rppd w=1u l=1.0u
xcas1 asd ckip ast vss sg13_lv_nmos w=8u l=0.13u ng=2
xcas2 ash ckin ast vss sg13_lv_nmos w=8u l=0.13u ng=2
xdas1 on am asd vss sg13_lv_nmos w=6u l=0.13u ng=1
xdas2 op amb asd vss sg13_lv_nmos w=6u l=0.13u ng=1
xkas1 on op ash vss sg13_lv_nmos w=3u l=0.13u ng=1
xkas2 op on ash vss sg13_lv_nmos w=3u l=0.13u ng=1
xras1 vdd op vss rppd w=0.5u l=3.6u
xras2 vdd on vss rppd w=0.5u l=3.6u
cw_ast ast vss 0.5f $ wire estimate
cw_asd asd vss 0.5f $ wire estimate
cw_ash ash vss 0.5f $ wire estimate
cw_op op vss 2f $ wire estimate
cw_on on vss 2f $ wire estimate

* swallow flop, d = o and mi and p, mo high for the swallowed cycle
xtbm bmt vss vss rppd w=1u l=1.0u
xcbm1 bmd ckin bmt vss sg13_lv_nmos w=8u l=0.13u ng=2
xcbm2 bmh ckip bmt vss sg13_lv_nmos w=8u l=0.13u ng=2
xdbm1 bmb op bmd vss sg13_lv_nmos w=6u l=0.13u ng=1
xdbm2 bm on bmd vss sg13_lv_nmos w=6u l=0.13u ng=1
xobm bm mpb bmd vss sg13_lv_nmos w=18u l=0.13u ng=3 $ three times the pair, wins a tie
xkbm1 bmb bm bmh vss sg13_lv_nmos w=3u l=0.13u ng=1
xkbm2 bm bmb bmh vss sg13_lv_nmos w=3u l=0.13u ng=1
xrbm1 vdd bm vss rppd w=0.5u l=3.6u
xrbm2 vdd bmb vss rppd w=0.5u l=3.6u
cw_bmt bmt vss 0.5f $ wire estimate
cw_bmd bmd vss 0.5f $ wire estimate
cw_bmh bmh vss 0.5f $ wire estimate
cw_bm bm vss 1f $ wire estimate
cw_bmb bmb vss 1f $ wire estimate
xtbs bst vss vss rppd w=1u l=1.0u
xcbs1 bsd ckip bst vss sg13_lv_nmos w=8u l=0.13u ng=2
xcbs2 bsh ckin bst vss sg13_lv_nmos w=8u l=0.13u ng=2
xdbs1 mob bm bsd vss sg13_lv_nmos w=6u l=0.13u ng=1
xdbs2 mo bmb bsd vss sg13_lv_nmos w=6u l=0.13u ng=1
xkbs1 mob mo bsh vss sg13_lv_nmos w=3u l=0.13u ng=1
xkbs2 mo mob bsh vss sg13_lv_nmos w=3u l=0.13u ng=1
xrbs1 vdd mo vss rppd w=0.5u l=3.6u
xrbs2 vdd mob vss rppd w=0.5u l=3.6u
cw_bst bst vss 0.5f $ wire estimate
cw_bsd bsd vss 0.5f $ wire estimate
cw_bsh bsh vss 0.5f $ wire estimate
cw_mo mo vss 1f $ wire estimate
cw_mob mob vss 1f $ wire estimate

.ends div23_cml
