resonator_ac -- AC of the resonator: f0, signed Q, tap gain and phase, CM levels
* levels above the leaf cells
.include cells/capbank.sp
.include cells/resonet.sp
.include cells/resonator.sp
.include benches/drivers.sp

* drive through the IF driver and R_in; no DAC, the comparators' 0.10 pF a side on the tap
* trim code from .param, bit k = floor(code/2^k) mod 2
.param code = 128
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vocm vocm 0 0.6
vcmq vcmq 0 0.65
ib   vdda ibias 10u
vcm  vcm 0 0.72
vip  sp cm dc 0 ac 0.5
vin  sn cm dc 0 ac -0.5
xin  sp sn cm vcm inp inn 0 ifdriver
vt7 t7 0 {vddd*(floor(code/128)-2*floor(code/256))}
vt6 t6 0 {vddd*(floor(code/64)-2*floor(code/128))}
vt5 t5 0 {vddd*(floor(code/32)-2*floor(code/64))}
vt4 t4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vddd*(floor(code/1)-2*floor(code/2))}
xdut inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq ibias vdda vddd 0 resonator
cinp qp 0 0.1p
cinn qn 0 0.1p
.option method=gear reltol=1e-4
* Start the operating point near the intended CM: the DC solution has a second, latched root
* (V_o ~0.2 V) that gmin and source stepping can find.
.nodeset v(xdut.outp)=0.6 v(xdut.outn)=0.6 v(xp)=0.72 v(xn)=0.72 v(xdut.yp)=0.6 v(xdut.yn)=0.6
.control
op
let xcm = (v(xp)+v(xn))/2
let ycm = (v(xdut.yp)+v(xdut.yn))/2
let ocm = (v(xdut.outp)+v(xdut.outn))/2
let idd = -i(vdda)*1000
echo "op_x_cm = $&xcm"
echo "op_y_cm = $&ycm"
echo "op_vo_cm = $&ocm"
echo "idd_ma = $&idd"
ac lin 6401 8meg 40meg
let vo = v(xdut.outp)-v(xdut.outn)
* the bandpass signal s/D(s): the R_p current times R_p
let y  = (v(xdut.outp)-v(xdut.yp))-(v(xdut.outn)-v(xdut.yn))
let yq = v(qp)-v(qn)
let mvo = abs(vo)
let dm = deriv(mvo)
* f0 at the peak of |V_o|; Q from the phase slope of y there
meas ac f0_hz when dm=0 fall=1
let ph = unwrap(cph(y))
let dph = deriv(ph)
let w = 2*pi*frequency
let dw = deriv(w)
let slope = dph/dw
meas ac slope0 find slope at=f0_hz
let q = -(2*pi*f0_hz/2)*slope0
echo "q = $&q"
let gq = abs(yq/y)
let phq = 180/pi*cph(yq/y)
meas ac g_q find gq at=f0_hz
meas ac tap_phase_deg find phq at=f0_hz
let f0mhz = f0_hz/1e6
echo "f0_mhz = $&f0mhz"
.endc
.end
