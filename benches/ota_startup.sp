ota_startup -- the OTA in its resonator network reaches its operating point from a supply ramp
* levels above the leaf cells (the harness supplies the leaves)
.include cells/capbank.sp
.include cells/resonator.sp
* Supplies, bias current and the reference levels ramp from 0 V together in 1 us (the bias block
* brings vcm, vocm, vcmq up with the supply); no .ic, no uic: the t = 0 point is the all-zero
* state of zero supplies. Code 128. Figures at 5 us: V_o, X, Y common modes and the error of
* the V_o CM against vocm.
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vocm vocm 0 pwl(0 0 1u 0.6)
vcmq vcmq 0 pwl(0 0 1u 0.65)
vcm  cm   0 pwl(0 0 1u 0.72)
ib   vdda ibias pwl(0 0 1u 10u)
rip  cm inp 1m
rin  cm inn 1m
vt7 t7 0 pwl(0 0 1u {vddd})
xdut inp inn xp xn qp qn t7 0 0 0 0 0 0 0 vocm vcmq ibias vdda vddd 0 resonator
cinp qp 0 0.1p
cinn qn 0 0.1p
.option method=gear reltol=1e-4
.save v(xp) v(xn) v(xdut.outp) v(xdut.outn) v(xdut.yp) v(xdut.yn) v(qp) v(qn) i(vdda)
.tran 2n 5u 0 2n
.control
run
let ocm = (v(xdut.outp)+v(xdut.outn))/2
let xcm = (v(xp)+v(xn))/2
let ycm = (v(xdut.yp)+v(xdut.yn))/2
let odm = v(xdut.outp)-v(xdut.outn)
meas tran vo_cm find ocm at=5u
meas tran x_cm find xcm at=5u
meas tran y_cm find ycm at=5u
meas tran vo_dm_mv find odm at=5u
meas tran t_settle when ocm=0.55 rise=1
let err = (vo_cm-0.6)*1000
echo "startup_vocm_err_mv = $&err"
let tset = t_settle*1e6
echo "startup_t_us = $&tset"
.endc
.end
