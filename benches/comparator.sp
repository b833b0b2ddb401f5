comparator bench: offset, decision time at 2 mV, input capacitance
* One run draws one mismatch sample for each instance. x1 is the device
* under test; x2..x12 are further independent instances on the same inputs, so
* the run also prints the spread of offsets over 12 comparators.
*
* 1) offset: slow differential ramp (refp = refn = vcmq), one decision per
*    clock cycle; the trip point of each instance is the mid-point between
*    its last 0 and first 1.
* 2) decision time: x1 gets its own offset +2 mV after a -50 mV cycle (q
*    rises), then offset -2 mV after a +50 mV cycle (qb rises); clk rise to
*    q or qb crossing vddd/2, the slower of the two.
* 3) input capacitance of x1 per side at vcmq: AC current into inp with clk
*    low (reset) and clk high (resolved), at 16 MHz.
* Prints offset_mv, offset_sigma_mv, offset_mean_mv, tdec_ns, cin_ff,
* cin_reset_ff, cin_eval_ff, power_uw (one comparator at 64 MHz).

.param vcmq   = 0.65
.param tper   = 15.625n
.param tclk0  = 2n
.param ncyc   = 200
.param vspan  = 30m
.param tramp  = {tclk0 + ncyc*tper}
.param voff   = 0
.param ka     = 1
.param kb     = 0
.param khi    = 0
.option method=gear reltol=1e-4

Vdd   vddd 0 {vddd}
* clkc-like clock: 50 ps edges, 50 % duty; khi = 1 holds it high (AC only)
Vclk  clk0 0 PULSE(0 {vddd} {tclk0} 50p 50p {tper/2-50p} {tper})
Vhi   clk clk0 {khi*vddd}

* differential input vd = ka*ramp + kb*steps, centred on vcmq
Vr    vr 0 PWL(0 {-vspan} {tramp} {vspan})
Vs    vs 0 PWL(0 -50m {tclk0+0.75*tper} -50m {tclk0+0.75*tper+0.1n} {voff+2m}
+              {tclk0+1.75*tper} {voff+2m} {tclk0+1.75*tper+0.1n} 50m
+              {tclk0+2.75*tper} 50m {tclk0+2.75*tper+0.1n} {voff-2m})
Bp    inpx 0 V = {vcmq} + ({ka}*v(vr) + {kb}*v(vs))/2
Bn    inn  0 V = {vcmq} - ({ka}*v(vr) + {kb}*v(vs))/2
* x1's inp goes through a sensing source (AC drive for the capacitance)
Vsen  inpx inp1 DC 0 AC 1
Vrp   refp 0 {vcmq}
Vrn   refn 0 {vcmq}

x1  inp1 inn refp refn clk q1  qb1  vddd 0 comparator
x2  inpx inn refp refn clk q2  qb2  vddd 0 comparator
x3  inpx inn refp refn clk q3  qb3  vddd 0 comparator
x4  inpx inn refp refn clk q4  qb4  vddd 0 comparator
x5  inpx inn refp refn clk q5  qb5  vddd 0 comparator
x6  inpx inn refp refn clk q6  qb6  vddd 0 comparator
x7  inpx inn refp refn clk q7  qb7  vddd 0 comparator
x8  inpx inn refp refn clk q8  qb8  vddd 0 comparator
x9  inpx inn refp refn clk q9  qb9  vddd 0 comparator
x10 inpx inn refp refn clk q10 qb10 vddd 0 comparator
x11 inpx inn refp refn clk q11 qb11 vddd 0 comparator
x12 inpx inn refp refn clk q12 qb12 vddd 0 comparator
* load of q: one DAC retiming latch input (~5 fF), same on qb
Cq1  q1  0 5f
Cqb1 qb1 0 5f

.control
set noaskquit
let nin = 12
save clk q1 qb1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 vddd i(vdd)
* ---- 1) offset ramp
tran 20p {tramp+tper}
let vh = 0.5*v(vddd)[0]
let tp = {tper}
let t0 = {tclk0}
let sp = {vspan}
let tr = {tramp}
let step = 2*sp*tp/tr
let offs = vector(12)
let k = 0
foreach i 1 2 3 4 5 6 7 8 9 10 11 12
  let dq = v(q$i) - vh
  meas tran tq when dq=0 rise=1
  let n = floor((tq - t0)/tp)
  let ts = t0 + 25p + n*tp
  let offs[k] = -sp + 2*sp*ts/tr - step/2
  let k = k + 1
end
let off1 = offs[0]
let mo = mean(offs)
let so = sqrt(sum((offs - mo)^2)/(nin - 1))
* power of one comparator: mean supply current over the ramp, per instance
meas tran iavg avg i(vdd) from={tclk0} to={tramp}
let pw = -iavg*v(vddd)[0]/nin
let offmv = 1000*off1
let somv = 1000*so
let momv = 1000*mo
let pwuw = 1e6*pw
let stepmv = 1000*step
echo "offsets_mv: $&offs"
echo "ramp_step_mv = $&stepmv"
echo "offset_mv = $&offmv"
echo "offset_sigma_mv = $&somv"
echo "offset_mean_mv = $&momv"
echo "power_uw = $&pwuw"
* ---- 2) decision time at x1's offset +- 2 mV
alterparam ka = 0
alterparam kb = 1
alterparam voff = $&off1
reset
tran 5p {tclk0+4*tper}
let vh = 0.5*v(vddd)[0]
let dq = v(q1) - vh
let dqb = v(qb1) - vh
let e1 = {tclk0} + 25p + {tper}
let e3 = {tclk0} + 25p + 3*{tper}
meas tran tq1 when dq=0 rise=1 td=$&e1
meas tran tqb3 when dqb=0 rise=1 td=$&e3
let tdr = tq1 - e1
let tdf = tqb3 - e3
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
* ---- 3) input capacitance per side of x1 at vcmq (AC about an op)
alterparam kb = 0
reset
ac lin 1 16meg 16meg
let cr = abs(imag(i(vsen)))/(2*pi*16e6)
alterparam khi = 1
alterparam kb = 1
alterparam voff = 0
reset
ac lin 1 16meg 16meg
let ce = abs(imag(i(vsen)))/(2*pi*16e6)
let crf = 1e15*cr[0]
let cef = 1e15*ce[0]
let cin = crf
if cef > crf
  let cin = cef
end
echo "cin_reset_ff = $&crf"
echo "cin_eval_ff = $&cef"
echo "cin_ff = $&cin"
.endc
.end
