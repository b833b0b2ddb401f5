joint_startup -- the whole analog core from one supply ramp: bias and resonator start together
* levels above the leaf cells
.include cells/capbank.sp
.include cells/resonet.sp
.include cells/resonator.sp
.include cells/quantizer.sp
.include cells/dac.sp
.include cells/bpdsm.sp
.include benches/drivers.sp

* top cell on its own bias, supplies from 0 V in 1 us, no .ic; clock held low; code 128
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
* drivers on their own supply, ramped with vddd (out of idle_supply_ua)
vddk vddk 0 pwl(0 0 1u {vddd})
vclk clks 0 0
xck clks clk vddk 0 clkdriver
vip sp cm 0
vin sn cm 0
xin sp sn cm vcm inp inn 0 ifdriver
xdut inp inn clk t7 0 0 0 0 0 0 0 q6 q5 q4 q3 q2 q1 q0 vcm vdda vddd 0 bpdsm
vt7 t7 0 pwl(0 0 1u {vddd})
* Put 1 Tohm on every node: without it the clock driver's inner node stops the time step at ss_cold
* while its supply ramps.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(vcm) v(xdut.vocm) v(xdut.vcmq) v(xdut.xp) v(xdut.xn) v(xdut.xres.outp) v(xdut.xres.outn) i(vdda) i(vddd)
.control
tran 5n 8u 0 10n
let ocm = (v(xdut.xres.outp) + v(xdut.xres.outn))/2
let xcm = (v(xdut.xp) + v(xdut.xn))/2
let odm = v(xdut.xres.outp) - v(xdut.xres.outn)
meas tran vocm find v(xdut.vocm) at=8u
meas tran vcmq find v(xdut.vcmq) at=8u
meas tran vcm find v(vcm) at=8u
meas tran vo_cm find ocm at=8u
meas tran x_cm find xcm at=8u
meas tran vo_dm find odm at=8u
meas tran ia find i(vdda) at=8u
meas tran id find i(vddd) at=8u
let vo_cm_err_mv = (vo_cm - vocm)*1000
let x_cm_err_mv = (x_cm - vcm)*1000
let vo_dm_mv = vo_dm*1000
let idle_ua = -(ia + id)*1e6
echo "vocm_v = $&vocm"
echo "vcmq_v = $&vcmq"
echo "vcm_v = $&vcm"
echo "vo_cm_v = $&vo_cm"
echo "x_cm_v = $&x_cm"
echo "vo_cm_err_mv = $&vo_cm_err_mv"
echo "x_cm_err_mv = $&x_cm_err_mv"
echo "vo_dm_mv = $&vo_dm_mv"
echo "idle_supply_ua = $&idle_ua"
* start-up: references within 50 mV, V_o CM and X CM within 100 mV, |V_o,dm| < 50 mV
let ok = (abs(vocm - 0.60) lt 0.05)*(abs(vcmq - 0.65) lt 0.05)*(abs(vcm - 0.72) lt 0.05)
let ok = ok*(abs(vo_cm_err_mv) lt 100)*(abs(x_cm_err_mv) lt 100)*(abs(vo_dm_mv) lt 50)
echo "startup_ok = $&ok"
* time at which the V_o CM last entered 20 mV of its final value
let eo = abs(ocm - vo_cm)
meas tran tset when eo=0.02 fall=last
let tstart_us = tset*1e6
echo "tstart_us = $&tstart_us"
.endc
.end
