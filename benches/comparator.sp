comparator bench: offset, decision time at 2 mV, input capacitance
* x1 is under test; x2..x12 are further instances, for the spread over 12 comparators

.include benches/drivers.sp

.param vcmq  = 0.65
.param tper  = 15.625n
.param te0   = 0.5n
.option method=gear reltol=1e-4
.csparam tper = {tper}
.csparam te0 = {te0}
.csparam vdc = {vddd}

Vdd   vddd 0 {vddd}
Vrp   refp 0 {vcmq}
Vrn   refn 0 {vcmq}

* x1: vd = Vd1 and steps after the bisection window
.param ts1 = {te0+0.75*tper}
.param ts2 = {te0+1.75*tper}
.param ts3 = {te0+2.75*tper}
.param ts4 = {te0+3.75*tper}
Vst   d1 d1s PWL(0 0 {ts1} 0 {ts1+0.1n} -52m {ts2} -52m {ts2+0.1n} 0
+                {ts3} 0 {ts3+0.1n} 48m {ts4} 48m {ts4+0.1n} -4m)
Vd1   d1s 0 0
Bp1   inx1 0 V = {vcmq} + v(d1)/2
Bn1   inn1 0 V = {vcmq} - v(d1)/2
* sensing source in x1's inp, AC drive for the capacitance
Vsen  inx1 inp1 DC 0 AC 1
x1    inp1 inn1 refp refn clk q1 qb1 vddd 0 comparator
* load of q and qb: one retiming flip-flop input
Cq1   q1  0 5f
Cqb1  qb1 0 5f

.subckt dut d vcm refp refn clk q qb vddd vss
Bp  inp 0 V = v(vcm) + v(d)/2
Bn  inn 0 V = v(vcm) - v(d)/2
x   inp inn refp refn clk q qb vddd vss comparator
.ends dut
Vcm  vcm 0 {vcmq}
Vd2  d2  0 0
Vd3  d3  0 0
Vd4  d4  0 0
Vd5  d5  0 0
Vd6  d6  0 0
Vd7  d7  0 0
Vd8  d8  0 0
Vd9  d9  0 0
Vd10 d10 0 0
Vd11 d11 0 0
Vd12 d12 0 0
x2   d2  vcm refp refn clk q2  qb2  vddd 0 dut
x3   d3  vcm refp refn clk q3  qb3  vddd 0 dut
x4   d4  vcm refp refn clk q4  qb4  vddd 0 dut
x5   d5  vcm refp refn clk q5  qb5  vddd 0 dut
x6   d6  vcm refp refn clk q6  qb6  vddd 0 dut
x7   d7  vcm refp refn clkb q7  qb7  vddd 0 dut
x8   d8  vcm refp refn clkb q8  qb8  vddd 0 dut
x9   d9  vcm refp refn clkb q9  qb9  vddd 0 dut
x10  d10 vcm refp refn clkb q10 qb10 vddd 0 dut
x11  d11 vcm refp refn clkb q11 qb11 vddd 0 dut
x12  d12 vcm refp refn clkb q12 qb12 vddd 0 dut

* clkc-like clock: two drivers on their own supply, six comparators and 20 fF of wire each
* The drivers come after the comparators, so that each comparator keeps its mismatch draw of a given
* seed. Vhi lifts the drivers' input to vddd for the resolved-state AC only.
Vclk  clk0 0 PULSE(0 {vddd} {te0-25p} 50p 50p {tper/2-50p} {tper})
Vhi   clkh clk0 0
Vddk  vddk 0 {vddd}
Xdrv  clkh clk  vddk 0 clkdriver croute=20f
Xdrvb clkh clkb vddk 0 clkdriver croute=20f

.control
set noaskquit
let nin = 12
let lo = 0*vector(12) - 40m
let hi = 0*vector(12) + 40m
save q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 qb1 clk vddd i(vdd) i(vsen)
* ---- 1) offset: bisection from +-40 mV in 10 steps, all instances in parallel
let tstop = te0 + 3n
let it = 0
while it < 10
  let mid = (lo + hi)/2
  let k = 0
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12
    let dk = mid[k]
    alter vd$i = $&dk
    let k = k + 1
  end
  tran 20p $&tstop
  let vh = 0.5*v(vddd)[0]
  let k = 0
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12
    let qv = v(q$i)
    let qe = qv[length(qv)-1]
    if qe > vh
      let hi[k] = mid[k]
    else
      let lo[k] = mid[k]
    end
    let k = k + 1
  end
  destroy all
  let it = it + 1
end
let offs = (lo + hi)/2
let off1 = offs[0]
let mo = mean(offs)
let so = sqrt(mean((offs - mo)^2)*nin/(nin - 1))
let offmv = 1000*off1
let somv = 1000*so
let momv = 1000*mo
let offsmv = 1000*offs
echo "offsets_mv: $&offsmv"
echo "offset_mv = $&offmv"
echo "offset_sigma_mv = $&somv"
echo "offset_mean_mv = $&momv"
* the spread over c4(12) = 0.9776, so that its mean over mismatch samples is unbiased
let sumv = somv/0.9776
echo "offset_sigma_u_mv = $&sumv"
* ---- 2) decision time of x1 at its offset +- 2 mV
* clk rise at the pins to q or qb at vddd/2, after a 50 mV cycle the other way; the slower one
let v1 = off1 + 2m
alter vd1 = $&v1
let tstop = te0 + 4*tper + 3n
tran 20p $&tstop
let vh = 0.5*v(vddd)[0]
let dq = v(q1) - vh
let dqb = v(qb1) - vh
let dck = v(clk) - vh
meas tran e2 when dck=0 rise=3
meas tran e4 when dck=0 rise=5
meas tran tq2 when dq=0 rise=1 td=$&e2
meas tran tqb4 when dqb=0 rise=1 td=$&e4
let tdr = tq2 - e2
let tdf = tqb4 - e4
let tdec = tdr
if tdf > tdr
  let tdec = tdf
end
let tdecns = 1e9*tdec
let tdrns = 1e9*tdr
let tdfns = 1e9*tdf
echo "tdec_rise_ns = $&tdrns"
echo "tdec_fall_ns = $&tdfns"
echo "tdec_ns = $&tdecns"
* power of one comparator over cycles 1..4 (all 12 decide every cycle)
meas tran e1 when dck=0 rise=2
meas tran iavg avg i(vdd) from=$&e1 to=$&e4
let pwuw = -1e6*iavg*v(vddd)[0]/nin
echo "power_uw = $&pwuw"
destroy all
* ---- 3) input capacitance a side of x1 at 16 MHz, reset and resolved; the larger one
alter vd1 = 0
ac lin 1 16meg 16meg
let crf = 1e15*abs(imag(i(vsen)))/(2*pi*16e6)
echo "cin_reset_ff = $&crf"
set crfs = $&crf

alter vd1 = 50m
alter vhi = $&vdc
ac lin 1 16meg 16meg
let cef = 1e15*abs(imag(i(vsen)))/(2*pi*16e6)
let crf = $crfs
let cin = crf
if cef > crf
  let cin = cef
end
echo "cin_eval_ff = $&cef"
echo "cin_ff = $&cin"
.endc
.end
