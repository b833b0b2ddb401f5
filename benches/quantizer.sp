quantizer bench: thresholds, bubbles and power on a slow ramp at 64 MHz
* levels above the leaf cells
.include cells/quantizer.sp
.include benches/drivers.sp

.param vcmq  = 0.65
.param tper  = 15.625n
.param te0   = 0.5n
.param ncyc  = 160
.param vfs   = 0.4
.option method=gear reltol=1e-4
.csparam tper = {tper}
.csparam te0 = {te0}
.csparam ncyc = {ncyc}
.csparam vfs = {vfs}

Vdd   vdda 0 {vdd}
Vddd  vddd 0 {vddd}
Vcmq  vcmq 0 {vcmq}
* clkc-like clock through the clock driver on its own supply, no wire
Vclk  clks 0 PULSE(0 {vddd} {te0-25p} 50p 50p {tper/2-50p} {tper})
Vddk  vddk 0 {vddd}
Xdrv  clks clk vddk 0 clkdriver croute=0

* bias block stand-in: I = V_ref/R_rppd, so the ladder's I R holds over the rppd corner
Vref  vr 0 0.2576
Vrm   vr vrr 0
Xrb   vrr 0 0 rppd w=1u l=100u
Fref  vdda iref Vrm 1

* differential ramp of +-0.4 V around vcmq over 160 cycles, 5 mV a cycle
Vd    vd 0 PWL(0 {-vfs} {te0} {-vfs} {te0+ncyc*tper} {vfs})
Bp    inp 0 V = v(vcmq) + v(vd)/2
Bn    inn 0 V = v(vcmq) - v(vd)/2

xq  inp inn clk q6 q5 q4 q3 q2 q1 q0 vcmq iref vddd vdda 0 quantizer
* load of each q: one retiming flip-flop input
Cq6 q6 0 5f
Cq5 q5 0 5f
Cq4 q4 0 5f
Cq3 q3 0 5f
Cq2 q2 0 5f
Cq1 q1 0 5f
Cq0 q0 0 5f

.control
set noaskquit
save q0 q1 q2 q3 q4 q5 q6 vddd vdda i(vdd) i(vddd) i(vrm) xq.r6 xq.r0 xq.r3
let tstop = te0 + (ncyc + 0.5)*tper
tran 50p $&tstop
let vh = 0.5*v(vddd)[0]
let step = 2*vfs/ncyc
let td0 = te0 + 0.5*tper
let ncy = 0*vector(7)
let thr = 0*vector(7)
let extra = 0
* trip point: mid-point between the last cycle at 0 and the first at 1
let k = 0
foreach i 0 1 2 3 4 5 6
  let dq = v(q$i) - vh
  meas tran tr1 when dq=0 rise=1 td=$&td0
  let n = floor((tr1 - te0)/tper + 0.001)
  let ncy[k] = n
  let thr[k] = -vfs + n*step - step/2
  * a second rise, or any fall, after the first decision is a bubble
  let s = dq gt 0
  let len = length(s)
  let ds = s[1,len-1] - s[0,len-2]
  let tm = time[1,len-1] gt td0
  let nr = mean((ds gt 0.5)*tm)*(len-1) - 1 + mean((ds lt -0.5)*tm)*(len-1)
  let extra = extra + nr
  let k = k + 1
end
* out-of-order trip cycles: each cycle between them holds a bubble
let bub = extra
let k = 0
while k < 6
  if ncy[k+1] < ncy[k]
    let bub = bub + ncy[k] - ncy[k+1]
  end
  let k = k + 1
end
* error against the ladder's own step, from its taps
let lsbv = 2*(v(xq.r6)[10] - v(xq.r0)[10])/6
let ideal = lsbv*(vector(7) - 3)
let err = thr - ideal
let errmax = 1000*vecmax(abs(err))
let thrmv = 1000*thr
let k = 0
foreach i 0 1 2 3 4 5 6
  let tk = thrmv[k]
  echo "thr_mv_$i = $&tk"
  let k = k + 1
end
echo "thr_err_max_mv = $&errmax"
let bub = floor(bub + 0.5)
echo "bubbles = $&bub"
* ladder LSB (differential) from the taps at the first sample
let lsb = 1000*2*(v(xq.r6)[10] - v(xq.r0)[10])/6
echo "lsb_mv = $&lsb"
let iv = 1e6*i(vrm)
let ivv = iv[10]
echo "iref_ua = $&ivv"
let e1 = te0 + tper
let e2 = te0 + ncyc*tper
meas tran ida avg i(vdd) from=$&e1 to=$&e2
meas tran idd avg i(vddd) from=$&e1 to=$&e2
let pw = -1e6*(ida*v(vdda)[0] + idd*v(vddd)[0])
let pwd = -1e6*idd*v(vddd)[0]
echo "power_vddd_uw = $&pwd"
echo "power_uw = $&pw"
.endc
.end
