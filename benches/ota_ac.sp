ota_ac -- open-loop AC of the OTA with a resonator-like load per side
* DC loop closed through 1 GH (outp -> inn with +0.12 V so inputs sit at ~0.72 V), open for AC.
* Load per side: 10 k to 0.72 V (R_n into X) and 0.4 pF to ground: what V_o sees at GHz in the
* resonator (C_n in series with C_x ~0.17 pF, tap C_q in series with C_in ~0.11 pF, Y and wires).
vdda vdda 0 {vdd}
vocm vocm 0 0.6
vcmx xcm 0 0.72
ib vdda ibias 10u
xdut inp inn outp outn vocm ibias vdda 0 ota
vin inp xcm dc 0 ac 1
lfb  fbn inn 1g
vsh  fbn outp 0.12
cfb  inn xcm 1
rlp outp xcm 10k
rln outn xcm 10k
clp outp 0 0.4p
cln outn 0 0.4p
* Swing: a second OTA as an inverting amplifier, R_i = R_f = 10 k per side, X CM held at
* ~0.72 V by 12 uA into each input (as the resonator's PMOS sources do); vd swept by DC.
* Swing per side = the largest |outp - CM| where the small-signal gain is still >= 90 % of
* its value at vd = 0.
vd  vdd_sw 0 dc 0
bsp sp 0 v = 0.72 + v(vdd_sw)/2
bsn sn 0 v = 0.72 - v(vdd_sw)/2
rip2 sp xa 10k
rin2 sn xb 10k
rfp  outp2 xa 10k
rfn  outn2 xb 10k
ixa  0 xa 12u
ixb  0 xb 12u
vdda2 vdda2 0 {vdd}
xsw xb xa outp2 outn2 vocm ibias2 vdda2 0 ota
ib2 vdda2 ibias2 10u
.option method=gear reltol=1e-4
.control
op
let vop = v(outp)
let von = v(outn)
let vx  = v(inn)
let itot = -i(vdda)
echo "vout_cm = $&vop $&von"
echo "ota_inn_dc = $&vx"
let idd = itot*1000
echo "idd_ma = $&idd"
ac dec 40 1k 10g
let a = (v(outp)-v(outn))
let adb = db(a)
let ph = 180/pi*cph(a)
meas ac a0_db find adb at=1k
meas ac gbw_hz when adb=0
meas ac ph_ugf find ph at=gbw_hz
let pm = ph_ugf + 180
echo "pm_unity_deg = $&pm"
let b = 0.85
let lg = db(a*b)
meas ac f_loop when lg=0
meas ac ph_loop find ph at=f_loop
let pm085 = ph_loop + 180
echo "pm_beta085_deg = $&pm085"
dc vd -1.2 1.2 0.005
let od = v(outp2)-v(outn2)
let g = -deriv(od)
let g0v = g[240]
let ok = g ge 0.9*g0v
let sw = abs(v(outp2)-0.6)*ok
let swmax = vecmax(sw)*1000
echo "swing_mv_per_side = $&swmax"
.endc
.end
