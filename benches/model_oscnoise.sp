oscillator device noise with the tank held at one point of its cycle
.include setup.spice
.include cells/vco.spice

vsupply vdd 0 {vdd}
vtune vtune 0 dc {vtune} ac 1
vb0 b0 0 {b0*vdd}
vb1 b1 0 {b1*vdd}
vb2 b2 0 {b2*vdd}
vb3 b3 0 {b3*vdd}
vb4 b4 0 {b4*vdd}
vt0 t0 0 {t0*vdd}
vt1 t1 0 {t1*vdd}
vt2 t2 0 {t2*vdd}
vt3 t3 0 {t3*vdd}

* the bias block sinks from ibvco for its noise, and a noiseless source tops its current up
* to the 50 ua of the transient runs so that the tank keeps their bias
xbias vdd 0 vdd vdd ibsink vbnb bias
vsink ibvco ibsink 0
itop ibvco 0 0
cw_vbnb vbnb 0 5f  ; wire estimate

* buffer bias as the bias block's output
ivbn vdd vbn 100u
xmvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
cw_vbn vbn 0 5f  ; wire estimate

xvco vdd 0 vtune b0 b1 b2 b3 b4 t0 t1 t2 t3 ibvco outp outn amp_hi vco
xbuf vdd 0 outp outn vbn bufp bufn vbuf
xamp amp amp_hi vdd 0 sg13g2_buf_2
cloadp bufp 0 55f
cloadn bufn 0 55f

* tank held at the bias point
vp outp 0 {vp}
vn outn 0 {vn}

* noiseless differential current sense
hp sense half vp 0.5
hn half 0 vn -0.5

.control
op
let top = 50e-6 - vsink#branch
let sunk = vsink#branch
echo "bias_sink $&sunk"
alter itop dc = $&top
noise v(sense) vtune dec 10 1k 1g
setplot noise1
wrdata noise.txt onoise_spectrum
quit
.endc
.end
