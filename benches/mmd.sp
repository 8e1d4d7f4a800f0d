mmd moduli 16 to 31, reset latency and p timing
.include cells/mmd.spice
.param fin=4.1g mode=0 dlys=2n dlyh=7n

* supplies and bias
vdd vdd 0 {vdd}
vdut vddm 0 {vdd}
vss vss 0 0
ib vdd vbn 100u
xbias vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* cml clock, vdd-0.25 common mode, 0.4 v differential peak
* The trapezoid of a pulse source with 30 ps edges, written as a behavioural
* source, which sets no breakpoint at each corner. Those cost about a quarter
* more time points.
bckp sckp 0 v={vdd-0.45}+0.4*min(1,max(0,min((time-floor(time*{fin})*{1/fin})/30p,({0.5/fin+30p}-(time-floor(time*{fin})*{1/fin}))/30p)))
bckn sckn 0 v={vdd-0.05}-0.4*min(1,max(0,min((time-floor(time*{fin})*{1/fin})/30p,({0.5/fin+30p}-(time-floor(time*{fin})*{1/fin}))/30p)))
rckp sckp ckp 150
rckn sckn ckn 150

* reset from the logic
vrst srst 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
xbr rst srst vdd vss sg13g2_buf_2

xdut vddm vss ckp ckn p0 p1 p2 p3 rst vbn fb mmd

* fb loads, the pfd flop and the buffer to the logic
xpfd q fb vss vdd vdd vss sg13g2_dfrbpq_1
xfbb fbb fb vdd vss sg13g2_buf_2

* logic side
aadc [fbb rst modea] [fbd rstd md] adcb
vmode modea 0 {mode}
aone one pullup
azero zero pulldown
.model adcb adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model pullup d_pullup(load=1f)
.model pulldown d_pulldown(load=1f)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.model xor d_xor(rise_delay=10p fall_delay=10p)
.model and d_and(rise_delay=10p fall_delay=10p)
.model or d_or(rise_delay=10p fall_delay=10p)
.model dffc d_dff(clk_delay=300p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model dffq d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model dffs d_dff(clk_delay={dlys} set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model dffh d_dff(clk_delay={dlyh} set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* sequence, a counter on fb mixed so that p jumps across the range
ac0 n0 fbd zero rstd c0 c0b dffc
ac1 n1 fbd zero rstd c1 c1b dffc
ac2 n2 fbd zero rstd c2 c2b dffc
ac3 n3 fbd zero rstd c3 c3b dffc
an0 c0 n0 inv
ax1 [c0 c1] n1 xor
aa1 [c0 c1] c01 and
ax2 [c01 c2] n2 xor
aa2 [c01 c2] c012 and
ax3 [c012 c3] n3 xor
as0 [c0 c2] s0 xor
as1 [c0 c1] s1 xor
as2 [c2 c3] s2 xor
as3 [c3 zero] s3 or

* timing test, p steps 0 to 15 after the first fb edge and back before the fourth
aarms one fbd zero rstd arms armsb dffs
ae1 one fbd zero rstd e1 e1b dffq
ae2 e1 fbd zero rstd e2 e2b dffq
aarmh e2 fbd zero rstd armh armhb dffh
aw [arms armh] w xor

* mode select and drivers
amdb md mdb inv
ay0 [md w] y0 and
ay1 [md w] y1 and
ay2 [md w] y2 and
ay3 [md w] y3 and
az0 [mdb s0] z0 and
az1 [mdb s1] z1 and
az2 [mdb s2] z2 and
az3 [mdb s3] z3 and
ao0 [y0 z0] d0 or
ao1 [y1 z1] d1 or
ao2 [y2 z2] d2 or
ao3 [y3 z3] d3 or
adac [d0 d1 d2 d3] [pa0 pa1 pa2 pa3] dacb
xpb0 p0 pa0 vdd vss sg13g2_buf_2
xpb1 p1 pa1 vdd vss sg13g2_buf_2
xpb2 p2 pa2 vdd vss sg13g2_buf_2
xpb3 p3 pa3 vdd vss sg13g2_buf_2

* klu, since this deck runs no .noise
.options klu

.control
* the xspice bridges would lower trtol to 1 for the whole deck, so the default
* is kept and the step limit of 50 points a cycle sets the step
set xtrtol=7
let freqs = vector(2)
let freqs[0] = 4.1e9
let freqs[1] = 3.9e9
let errors = 0
let checked = 0
let seen = vector(16)*0
let latency = 0
let latency_ck1 = 0
let current = 0
let first = 0
let fnow = 0
let tin = 0
let tstop = 0
let tmax = 0
let setup_pass = 0
let setup_fail = 0
let hold_pass = 0
let hold_fail = 0
let setup_seen = 0
let hold_seen = 0
let setup_ns = 0
let hold_ns = 0
let ds = 0
let dh = 0
let step = 0
let j = 0

* every modulus at both frequencies, p changed about 0.5 ns after each fb edge
while j lt 2
  let fnow = freqs[j]
  let tin = 1/fnow
  let tstop = 2.5e-9 + 412*tin
  let tmax = tin/50
  alterparam fin=$&fnow
  alterparam mode=0
  reset
  tran 1p $&tstop 0 $&tmax
  meas tran vsup avg v(vdd) from=1n to=2n
  let half = vsup/2
  meas tran trst when v(rst)=$&half fall=1
  meas tran tck when v(xdut.ck1)=$&half rise=1 td=$&trst
  let k = 1
  while k le 16
    let kn = k + 1
    meas tran ta when v(fb)=$&half rise=$&k td=$&trst
    meas tran tb when v(fb)=$&half rise=$&kn td=$&trst
    let ts = ta - 50e-12
    meas tran b0 find v(p0) at=$&ts
    meas tran b1 find v(p1) at=$&ts
    meas tran b2 find v(p2) at=$&ts
    meas tran b3 find v(p3) at=$&ts
    let p = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
    let count = (tb - ta)/tin
    if abs(count - 16 - p) gt 0.3
      let errors = errors + 1
    end
    let seen[$&p] = 1
    let checked = checked + 1
    if k eq 1
      let first = ta
    end
    let k = k + 1
  end
  if j eq 0
    let latency = (first - trst)/tin
    let latency_ck1 = (first - tck)/tin
    meas tran isup avg i(vdut) from=$&first to=$&tb
    let current = -isup*1e3
  end
  let j = j + 1
end

* timing window at 4.1 ghz, both limits bisected together in three runs
let tin = 1/4.1e9
let tstop = 2.5e-9 + 145*tin
let tmax = tin/50
let setup_pass = 9*tin
let setup_fail = 12*tin
let hold_fail = 28.5*tin
let hold_pass = 31.5*tin
alterparam fin=4.1e9
alterparam mode=1
while step lt 3
  let ds = (setup_pass + setup_fail)/2
  let dh = (hold_pass + hold_fail)/2
  alterparam dlys=$&ds
  alterparam dlyh=$&dh
  reset
  tran 1p $&tstop 0 $&tmax
  meas tran vsup avg v(vdd) from=1n to=2n
  let half = vsup/2
  meas tran trst when v(rst)=$&half fall=1
  meas tran t1 when v(fb)=$&half rise=1 td=$&trst
  meas tran t2 when v(fb)=$&half rise=2 td=$&trst
  meas tran t3 when v(fb)=$&half rise=3 td=$&trst
  meas tran t4 when v(fb)=$&half rise=4 td=$&trst
  meas tran t5 when v(fb)=$&half rise=5 td=$&trst
  meas tran tup when v(p3)=$&half rise=1
  meas tran tdown when v(p3)=$&half fall=1
  let first_ok = abs((t2 - t1)/tin - 16) lt 0.3
  if first_ok & (abs((t3 - t2)/tin - 31) lt 0.3)
    let setup_pass = ds
    let setup_ns = (tup - t1)*1e9
    let setup_seen = setup_seen + 1
  else
    let setup_fail = ds
  end
  if abs((t5 - t4)/tin - 31) lt 0.3
    let hold_pass = dh
    let hold_ns = (tdown - t4)*1e9
    let hold_seen = hold_seen + 1
  else
    let hold_fail = dh
  end
  let step = step + 1
end

let moduli = 16*mean(seen)
echo "count_errors = $&errors"
echo "cycles_checked = $&checked"
echo "moduli_covered = $&moduli"
echo "rst_latency_cycles = $&latency"
echo "rst_latency_ck1_cycles = $&latency_ck1"
echo "mmd_ma = $&current"
if (setup_seen gt 0) & (setup_seen lt 3)
  echo "p_setup_ns = $&setup_ns"
else
  echo "setup search did not bracket the limit"
end
if (hold_seen gt 0) & (hold_seen lt 3)
  echo "p_hold_ns = $&hold_ns"
else
  echo "hold search did not bracket the limit"
end
.endc
.end
