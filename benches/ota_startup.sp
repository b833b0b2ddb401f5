ota_startup -- the OTA in its resonator network reaches its operating point from a supply ramp
* levels above the leaf cells
.include cells/capbank.sp
.include cells/resonet.sp
.include cells/resonator.sp
.include benches/drivers.sp

* supplies ramp from 0 V in 1 us, no .ic: the bias cell starts the OTA as in the circuit; code 128
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
xb idac ilad iota vcm vocm vcmq vdda 0 bias
xdi idac idac 0 0 sg13_lv_nmos w=4u l=2u
xdl ilad ilad 0 0 sg13_lv_nmos w=4u l=2u
vmo iota ibias 0
vip  sp cm 0
vin  sn cm 0
xin  sp sn cm vcm inp inn 0 ifdriver
vt7 t7 0 pwl(0 0 1u {vddd})
xdut inp inn xp xn qp qn t7 0 0 0 0 0 0 0 vocm vcmq ibias vdda vddd 0 resonator
cinp qp 0 0.1p
cinn qn 0 0.1p
.option method=gear reltol=1e-4
.save i(vmo) v(vocm) v(xp) v(xn) v(xdut.outp) v(xdut.outn) v(xdut.yp) v(xdut.yn) v(qp) v(qn) i(vdda)
.tran 2n 5u 0 2n
.control
run
* common modes and the V_o CM error at 5 us
let ocm = (v(xdut.outp)+v(xdut.outn))/2
let xcm = (v(xp)+v(xn))/2
let ycm = (v(xdut.yp)+v(xdut.yn))/2
let odm = v(xdut.outp)-v(xdut.outn)
meas tran vo_cm find ocm at=5u
meas tran x_cm find xcm at=5u
meas tran y_cm find ycm at=5u
meas tran vo_dm_mv find odm at=5u
meas tran t_settle when ocm=0.55 rise=1
meas tran vocm_ref find v(vocm) at=5u
meas tran ib_a find i(vmo) at=5u
let ibu = ib_a*1e6
echo "startup_ibias_ua = $&ibu"
let err = (vo_cm-vocm_ref)*1000
echo "startup_vocm_err_mv = $&err"
let tset = t_settle*1e6
echo "startup_t_us = $&tset"
.endc
.end
