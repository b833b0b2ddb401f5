ota_ac -- open-loop AC of the OTA with a resonator-like load per side, on the bias cell
* the OTA itself: the configuration lists only the drawn resonator as a leaf
.include cells/ota.sp

* OTA on the bias cell, X level from vcm through a buffer
vdda vdda 0 {vdd}
xb idac ilad iota vcm vocm vcmq vdda 0 bias
xdi idac idac 0 0 sg13_lv_nmos w=4u l=2u
xdl ilad ilad 0 0 sg13_lv_nmos w=4u l=2u
vmo iota ibias 0
ecm xcm 0 vcm 0 1
* the OTA on its own supply source, so that idd_ma is the OTA's current alone
vddo vddo 0 {vdd}
xdut inp inn outp outn vocm ibias vddo 0 ota
* DC loop through 1 Mohm and 1 F, open for AC; +0.12 V puts the inputs at ~0.72 V
vin inp xcm dc 0 ac 1
rfb  fbn inn 1meg
vsh  fbn outp 0.12
cfb  inn xcm 1
* load a side: R_n to X, and 0.4 pF for what V_o sees at GHz in the resonator
rlp outp xcm 10k
rln outn xcm 10k
clp outp 0 0.4p
cln outn 0 0.4p
.option method=gear reltol=1e-4
* the bias cell's operating point fails gmin and source stepping at ss_cold without these
.option rshunt=1e12 itl1=500
* start the operating point near the intended levels (the open-loop DC has a second, latched root)
.nodeset v(outp)=0.6 v(outn)=0.6 v(inn)=0.72
+ v(xdut.o1n)=0.5 v(xdut.o1p)=0.5 v(xdut.cms)=0.6 v(fbn)=0.72
+ v(xdut.fn)=0.9 v(xdut.fp)=0.9 v(xdut.tail)=0.3 v(inp)=0.72 v(xcm)=0.72
+ v(xb.na)=0.8 v(xb.nb)=0.8 v(xb.vg)=0.55 v(xb.pg)=0.5 v(xb.g1)=0.45 v(vcm)=0.72 v(vocm)=0.6 v(vcmq)=0.65
.control
op
let vop = v(outp)
let von = v(outn)
let vx  = v(inn)
let itot = -i(vddo)
let ib = i(vmo)*1e6
echo "ibias_ua = $&ib"
let vocmv = v(vocm)
echo "vocm_v = $&vocmv"
echo "vout_cm = $&vop $&von"
echo "ota_inn_dc = $&vx"
let idd = itot*1000
echo "idd_ma = $&idd"
let pw = itot*v(vddo)*1000
echo "ota_power_mw = $&pw"
ac dec 40 1k 10g
let a = (v(outp)-v(outn))
let adb = db(a)
let ph = 180/pi*cph(a)
meas ac a0_db find adb at=1k
* stage-1 gain (the rest of A0 is the second stage's)
let a1 = db(v(xdut.o1n)-v(xdut.o1p))
meas ac a1_db find a1 at=1k
meas ac gbw_hz when adb=0
meas ac ph_ugf find ph at=gbw_hz
let pm = ph_ugf + 180
* input capacitance at inp with inn held, at 100 MHz; a differential swing of X sees up to twice this
let yin = -i(vin)
let cin = imag(yin)/(2*pi*frequency)*1e15
meas ac cin_ff find cin at=100meg
echo "pm_unity_deg = $&pm"
let b = 0.85
let lg = db(a*b)
meas ac f_loop when lg=0
meas ac ph_loop find ph at=f_loop
let pm085 = ph_loop + 180
echo "pm_beta085_deg = $&pm085"
* curves for the datasheet (benches/ota_plots.py), in the run folder
wrdata ota_ac_bode.txt adb ph
.endc
.end
