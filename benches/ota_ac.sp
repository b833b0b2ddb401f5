ota_ac -- open-loop AC of the OTA with a resonator-like load per side
* DC loop closed through 1 GH (outp -> inn with +0.12 V so inputs sit at ~0.72 V), open for AC.
* Load per side: 10 k to 0.72 V (R_n into X) and 1 pF (C_n, C_p, tap) to ground.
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
clp outp 0 1p
cln outn 0 1p
.option method=gear reltol=1e-4
.control
op
let vop = v(outp)
let von = v(outn)
let vx  = v(inn)
let itot = -i(vdda)
echo "vout_cm = $&vop $&von"
echo "ota_inn_dc = $&vx"
echo "idd_ma = $&itot" 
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
print pm
let b = 0.85
let lg = db(a*b)
meas ac f_loop when lg=0
meas ac ph_loop find ph at=f_loop
let pm085 = ph_loop + 180
echo "pm_beta085_deg = $&pm085"
.endc
.end
