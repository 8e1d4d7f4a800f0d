coil noise with its ends held, and its differential admittance at the carrier
.include setup.spice
.csparam carrier={f0}

vsupply vdd 0 {vdd}
xcoil outp outn vdd coil
vp outp 0 dc {vp} ac 0.5
vn outn 0 dc {vn} ac -0.5

* noiseless differential current sense
hp sense half vp 0.5
hn half 0 vn -0.5

.control
noise v(sense) vp dec 10 1k 1g
setplot noise1
wrdata coilnoise.txt onoise_spectrum
ac lin 1 $&const.carrier $&const.carrier
wrdata coilac.txt v(sense)
quit
.endc
.end
