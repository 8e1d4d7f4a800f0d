sample delay added by each late code, for the model's plant
.param late0=0 late1=0 edge=25p
.include setup.spice

vdd vdd 0 {vdd}
vsmp smpsource 0 pulse(0 {vdd} 1n {edge} {edge} 2n 6.4n)
xsmpbuf smp smpsource vdd 0 sg13g2_buf_2
vlate0 late0source 0 {late0*vdd}
xlate0buf late0in late0source vdd 0 sg13g2_buf_2
vlate1 late1source 0 {late1*vdd}
xlate1buf late1in late1source vdd 0 sg13g2_buf_2
xdelay vdd 0 smp late0in late1in smpd smpdly

* the counter's and the tdc's input inverters
xcounterp countera smpd vdd vdd sg13_lv_pmos w=0.3u l=0.55u ng=1
xcountern countera smpd 0 0 sg13_lv_nmos w=0.15u l=0.55u ng=1
xtdcp tdca smpd vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xtdcn tdca smpd 0 0 sg13_lv_nmos w=0.3u l=0.3u ng=1
cw_smpd smpd 0 10f    ; wire estimate to both blocks
cw_countera countera 0 2f    ; wire estimate
cw_tdca tdca 0 2f    ; wire estimate

.control
setplot const
let delay = 0
let k = 0
while k lt 4
  let first = k - 2 * floor(k / 2)
  let second = floor(k / 2)
  alterparam late0 = $&first
  alterparam late1 = $&second
  reset
  tran 2p 2.5n 0 2p
  let half = mean(v(vdd)) / 2
  meas tran start when v(smp)=$&half rise=1
  meas tran done when v(smpd)=$&half rise=1
  let const.delay = done - start
  setplot const
  echo "sample_delay_$&k = $&delay"
  let k = k + 1
end
quit
.endc
.end
