post divider by 2 and output buffer at 4.0 ghz: edge slopes, and noise at the crossing
.include setup.spice
.csparam supply={vdd}

vdd vdd 0 {vdd}
ib vdd vbn 100u
xbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* oscillator buffer's level, vdd-0.25 common mode and 0.4 v differential peak, through its load
vckp sckp 0 dc {vdd-0.25} ac 1 pulse({vdd-0.45} {vdd-0.05} 0 30p 30p 95p 250p)
vckn sckn 0 dc {vdd-0.25} pulse({vdd-0.05} {vdd-0.45} 0 30p 30p 95p 250p)
rckp sckp ckp 150
rckn sckn ckn 150

* ratio 2, enabled
xb0 s0 0 vdd 0 sg13g2_buf_2
xb1 s1 0 vdd 0 sg13g2_buf_2
xbe en vdd vdd 0 sg13g2_buf_2

xdut vdd 0 ckp ckn s0 s1 en vbn outp outn postdiv
xout vdd 0 outp outn out outb cml2cmos
cout out 0 200f
coutb outb 0 200f

* a second output buffer with its inputs held at the crossing by noiseless sources
vcommon common 0 dc {vdd-0.3}
vheld heldd 0 dc 0 ac 1
eheldp heldp common heldd 0 0.5
eheldn heldn common heldd 0 -0.5
xheld vdd 0 heldp heldn hout houtb cml2cmos
chout hout 0 200f
choutb houtb 0 200f

* noiseless difference of the post divider's outputs
bdiff diff 0 v=v(outp)-v(outn)

.control
* the divider's latches start from balance, and at ss they take about 4.5 ns to toggle
tran 2p 8n 0 2p
meas tran swing pp v(diff) from=6.5n to=7.5n
meas tran cross when v(diff)=0 rise=1 td=6.5n
let before = cross - 10p
let after = cross + 10p
meas tran dlow find v(diff) at=$&before
meas tran dhigh find v(diff) at=$&after
meas tran ylow find v(xout.ya) at=$&before
meas tran yhigh find v(xout.ya) at=$&after
meas tran cm avg v(outp) from=6.5n to=7.5n
let sdiv = (dhigh - dlow) / 20p
let sbuf = abs(yhigh - ylow) / 20p
echo "output_edges $&sdiv $&sbuf $&cm $&swing"

alter vcommon dc = $&cm
noise v(xheld.ya) vheld dec 10 1k 20g
setplot noise1
wrdata outnoise.txt onoise_spectrum
noise v(outp,outn) vckp dec 10 1k 20g
setplot noise3
wrdata divnoise.txt onoise_spectrum
quit
.endc
.end
