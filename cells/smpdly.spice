.subckt smpdly vdd vss smp late0 late1 smpd

* select inverses
xlate0bp late0b late0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xlate0bn late0b late0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlate1bp late1b late1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xlate1bn late1b late1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* input stage
xinp smpb smp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinn smpb smp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* quarter period, added by late0
xq1p quarter1 smpb vdd vdd sg13_lv_pmos w=0.3u l=0.16u ng=1 $ length sets the delay
xq1n quarter1 smpb vss vss sg13_lv_nmos w=0.15u l=0.16u ng=1
xq2p quarter quarter1 vdd vdd sg13_lv_pmos w=0.3u l=0.16u ng=1
xq2n quarter quarter1 vss vss sg13_lv_nmos w=0.15u l=0.16u ng=1
xpick0an first late0b smpb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpick0ap first late0 smpb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpick0bn first late0 quarter vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpick0bp first late0b quarter vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* half period, added by late1
xh1p half1 first vdd vdd sg13_lv_pmos w=0.3u l=0.21u ng=1
xh1n half1 first vss vss sg13_lv_nmos w=0.15u l=0.21u ng=1
xh2p half2 half1 vdd vdd sg13_lv_pmos w=0.3u l=0.21u ng=1
xh2n half2 half1 vss vss sg13_lv_nmos w=0.15u l=0.21u ng=1
xh3p half3 half2 vdd vdd sg13_lv_pmos w=0.3u l=0.21u ng=1
xh3n half3 half2 vss vss sg13_lv_nmos w=0.15u l=0.21u ng=1
xh4p half half3 vdd vdd sg13_lv_pmos w=0.3u l=0.21u ng=1
xh4n half half3 vss vss sg13_lv_nmos w=0.15u l=0.21u ng=1
xpick1an second late1b first vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpick1ap second late1 first vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpick1bn second late1 half vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpick1bp second late1b half vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* output, drives the counter and the tdc
xoutp smpd second vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoutn smpd second vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire estimates
cw_late0b late0b vss 1f
cw_late1b late1b vss 1f
cw_smpb smpb vss 1f
cw_quarter1 quarter1 vss 1f
cw_quarter quarter vss 1f
cw_first first vss 1f
cw_half1 half1 vss 1f
cw_half2 half2 vss 1f
cw_half3 half3 vss 1f
cw_half half vss 1f
cw_second second vss 1f
.ends
