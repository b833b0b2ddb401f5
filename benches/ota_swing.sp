ota_swing -- output swing per side of the OTA, on the bias cell
* the OTA itself: the configuration lists only the drawn resonator as a leaf
.include cells/ota.sp

* OTA as an inverting amplifier, 10 k in and out a side, X CM held by 1.2 x ibias, on the bias cell
vdda vdda 0 {vdd}
xb idac ilad iota vcm vocm vcmq vdda 0 bias
xdi idac idac 0 0 sg13_lv_nmos w=4u l=2u
xdl ilad ilad 0 0 sg13_lv_nmos w=4u l=2u
vmo iota ibias 0
ecm xcm 0 vcm 0 1
vd  vdd_sw 0 dc 0
esp sp xcm vdd_sw 0 0.5
esn sn xcm vdd_sw 0 -0.5
rip sp xa 10k
rin sn xb 10k
rfp outp xa 10k
rfn outn xb 10k
fxa 0 xa vmo 1.2
fxb 0 xb vmo 1.2
xsw xb xa outp outn vocm ibias vdda 0 ota
.option method=gear reltol=1e-4
* the bias cell's operating point needs these at ss_cold
.option rshunt=1e12 itl1=500
.nodeset v(outp)=0.6 v(outn)=0.6 v(xa)=0.72 v(xb)=0.72 v(xsw.o1n)=0.5 v(xsw.o1p)=0.5 v(xsw.cms)=0.6
+ v(xsw.fn)=0.9 v(xsw.fp)=0.9 v(xsw.tail)=0.3
+ v(xb.na)=0.8 v(xb.nb)=0.8 v(xb.vg)=0.55 v(xb.pg)=0.5 v(xb.g1)=0.45 v(vcm)=0.72 v(vocm)=0.6 v(vcmq)=0.65
.control
op
let ib = i(vmo)*1e6
echo "ibias_ua = $&ib"

* sweep the differential input
dc vd -1.2 1.2 0.005
let od = v(outp)-v(outn)
let g = -deriv(od)
let g0v = g[240]
* swing a side: the largest |outp - vocm| with the gain still >= 90 % of its value at vd = 0
let ok = g ge 0.9*g0v
let sw = abs(v(outp)-v(vocm))*ok
let swmax = vecmax(sw)*1000
echo "swing_mv_per_side = $&swmax"
.endc
.end
