ota_loop -- the OTA's differential and common-mode loops, closed in the resonator network, on the bias cell
* levels above the leaf cells
.include cells/capbank.sp
.include cells/resonet.sp
.include cells/resonator.sp
.include benches/drivers.sp

* resonator at code 128 on the bias cell
* Neither loop can be opened without editing the resonator, so both are judged by closed-loop steps.
* For a two-pole loop at 55 deg of phase margin, X's DM step overshoots 23 % and the CM step 13 %.
.param code = 128
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xb idac ilad iota vcm vocm_b vcmq vdda 0 bias
xdi idac idac 0 0 sg13_lv_nmos w=4u l=2u
xdl ilad ilad 0 0 sg13_lv_nmos w=4u l=2u
vmo iota ibias 0
vst vocm vocm_b pwl(0 0 15n 0 15.05n 10m)    ; CM step: 10 mV of vocm at 15 ns
vt7 t7 0 {vddd*(floor(code/128)-2*floor(code/256))}
vt6 t6 0 {vddd*(floor(code/64)-2*floor(code/128))}
vt5 t5 0 {vddd*(floor(code/32)-2*floor(code/64))}
vt4 t4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vddd*(floor(code/1)-2*floor(code/2))}
xdut inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq ibias vdda vddd 0 resonator
* IF driver holds inp, inn at vcm, buffered
vip sp cm 0
vin sn cm 0
xin sp sn cm vcm inp inn 0 ifdriver
cinp qp 0 0.1p
cinn qn 0 0.1p
* DM step: 10 uA into X at 5 ns, as the DAC disturbs it
ixp 0 xp pwl(0 0 5n 0 5.02n 10u)
ixn xn 0 pwl(0 0 5n 0 5.02n 10u)
.option method=gear reltol=1e-4
* the bias cell's operating point fails gmin and source stepping at ss_cold without these
.option rshunt=1e12 itl1=500
.nodeset v(xdut.outp)=0.6 v(xdut.outn)=0.6 v(xp)=0.72 v(xn)=0.72 v(xdut.yp)=0.72 v(xdut.yn)=0.72
.save v(xp) v(xn) v(xdut.outp) v(xdut.outn) v(vocm) i(vmo) v(vcm)
.tran 2p 60n 0 5p
.control
run
let xd = v(xp)-v(xn)
let ocm = (v(xdut.outp)+v(xdut.outn))/2
meas tran ibias_a find i(vmo) at=4n
meas tran vocm0 find v(vocm) at=4n
meas tran ocm0 find ocm at=4n
meas tran xd0 find xd at=4.9n
meas tran xd7 find xd at=7n
meas tran xd9 find xd at=9n
* the slow part (the network) as the line through 7 and 9 ns, extrapolated back; the overshoot is
* the largest excess of X over that line between 5.1 and 7 ns (0 for a monotonic response)
let slow = xd7 + (xd9-xd7)/2n*(time-7n)
let win = (time ge 5.1n)*(time le 7n)
let exc = (xd-slow)*win
let excmax = vecmax(exc)
let xdpl = xd7 - (xd9-xd7)/2n*1.5n
let ib = ibias_a*1e6
echo "ibias_ua = $&ib"
let cmerr = (ocm0-vocm0)*1000
echo "cm_err_mv = $&cmerr"
let dmov = 100*excmax/(xdpl-xd0)
let dmpl = (xdpl-xd0)*1000
echo "dm_plateau_mv = $&dmpl"
echo "dm_overshoot_pct = $&dmov"
* CM overshoot and settling to 10 % of the step
meas tran ocm1 find ocm at=14.9n
meas tran ocmf find ocm at=60n
meas tran ocmpk max ocm from=15n to=60n
let cmov = 100*(ocmpk-ocmf)/(ocmf-ocm1)
echo "cm_overshoot_pct = $&cmov"
let cmdev = abs(ocm-ocmf) gt 0.1*abs(ocmf-ocm1)
* last time the CM is outside +-10 % of its step
let tlast = vecmax(cmdev*time)
let cmst = (tlast-15n)*1e9
echo "cm_settle_ns = $&cmst"
* curves for the datasheet (benches/ota_plots.py), in the run folder
wrdata ota_loop_steps.txt xd ocm
.endc
.end
