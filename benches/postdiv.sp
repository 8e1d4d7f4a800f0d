postdiv ratios 2, 3, 5 and 6 at 4.0 ghz into the output buffer
.include cells/postdiv.spice
.param sel0=0 sel1=0

* supplies and bias
vdd vdd 0 {vdd}
vdut vddp 0 {vdd}
vss vss 0 0
ib vdd vbn 100u
xbias vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* cml clock, vdd-0.25 common mode, 0.4 v differential peak
vckp sckp 0 pulse({vdd-0.45} {vdd-0.05} 0 30p 30p 95p 250p)
vckn sckn 0 pulse({vdd-0.05} {vdd-0.45} 0 30p 30p 95p 250p)
rckp sckp ckp 150
rckn sckn ckn 150

* controls from the logic
vs0 ss0 0 {sel0*vdd}
vs1 ss1 0 {sel1*vdd}
ven sen 0 {vdd}
xb0 s0 ss0 vdd vss sg13g2_buf_2
xb1 s1 ss1 vdd vss sg13g2_buf_2
xbe en sen vdd vss sg13g2_buf_2

xdut vddp vss ckp ckn s0 s1 en vbn outp outn postdiv
xout vdd vss outp outn out outb cml2cmos
cout out vss 200f
coutb outb vss 200f

.control
let sel0 = vector(4)*0
let sel1 = vector(4)*0
let ratio = vector(4)
let freq = vector(4)
let dutyc = vector(4)
let current = 0
let sel0[1] = 1
let sel1[2] = 1
let sel0[3] = 1
let sel1[3] = 1
let ratio[0] = 2
let ratio[1] = 3
let ratio[2] = 5
let ratio[3] = 6
let j = 0
while j lt 4
  let a = sel0[j]
  let b = sel1[j]
  let n = ratio[j]
  alterparam sel0=$&a
  alterparam sel1=$&b
  reset
  let tstop = 21e-9 + 9*n*250e-12
  tran 1p $&tstop 0 5p
  meas tran vsup avg v(vdd) from=1n to=2n
  let half = vsup/2
  meas tran tr1 when v(out)=$&half rise=1 td=20e-9
  meas tran tr2 when v(out)=$&half rise=9 td=20e-9
  meas tran tf1 when v(out)=$&half fall=1 td=$&tr1
  let period = (tr2 - tr1)/8
  let fout = 1e-9/period
  let duty = 100*(tf1 - tr1)/period
  let freq[j] = fout
  let dutyc[j] = duty
  if n eq 2
    meas tran isup avg i(vdut) from=$&tr1 to=$&tr2
    let current = -isup*1e3
  end
  let j = j + 1
end
let f2 = freq[0]
let f3 = freq[1]
let f5 = freq[2]
let f6 = freq[3]
let d2 = dutyc[0]
let d3 = dutyc[1]
let d5 = dutyc[2]
let d6 = dutyc[3]
echo "fout2_ghz = $&f2"
echo "fout3_ghz = $&f3"
echo "fout5_ghz = $&f5"
echo "fout6_ghz = $&f6"
echo "duty2_pct = $&d2"
echo "duty3_pct = $&d3"
echo "duty5_pct = $&d5"
echo "duty6_pct = $&d6"
echo "postdiv_ma = $&current"
.endc
.end
