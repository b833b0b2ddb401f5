bias_startup -- bias block on a supply ramp: currents, references, start-up
* supplies ramp from 0 V in 1 us, no .ic; the currents flow into NMOS diodes like the consumers'
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
xb idac ilad iota vcm vocm vcmq vdda 0 bias
vmd idac idm 0
xrt idm idr 0 rppd w=1u l=100u        ; ~26 k: idac R_rppd, which the full scale follows
xdd idr idr 0 0 sg13_lv_nmos w=4u l=2u
vml ilad ilm 0
xdl ilm ilm 0 0 sg13_lv_nmos w=4u l=2u
vmo iota iom 0
xdo iom iom 0 0 sg13_lv_nmos w=4u l=2u
.option method=gear reltol=1e-4
.save i(vmd) i(vml) i(vmo) v(vcm) v(vocm) v(vcmq) v(idm) v(idr) i(vdda) v(vdda) v(idac) v(ilad) v(iota)
.control
tran 2n 6u 0 5n
meas tran idac_a find i(vmd) at=5.9u
meas tran ilad_a find i(vml) at=5.9u
meas tran iota_a find i(vmo) at=5.9u
meas tran vcm find v(vcm) at=5.9u
meas tran vocm find v(vocm) at=5.9u
meas tran vcmq find v(vcmq) at=5.9u
let virv = v(idm) - v(idr)
meas tran vir find virv at=5.9u
meas tran vpin_dac find v(idac) at=5.9u
meas tran idd find i(vdda) at=5.9u
let idac_ua = idac_a*1e6
let ilad_ua = ilad_a*1e6
let iota_ua = iota_a*1e6
let ir_mv = vir*1000
let power_uw = -idd*v(vdda)[length(v(vdda))-1]*1e6
echo "idac_ua = $&idac_ua"
echo "ilad_ua = $&ilad_ua"
echo "iota_ua = $&iota_ua"
echo "vcm_v = $&vcm"
echo "vocm_v = $&vocm"
echo "vcmq_v = $&vcmq"
echo "ir_mv = $&ir_mv"
echo "vpin_dac_v = $&vpin_dac"
echo "power_uw = $&power_uw"
* start-up: all three currents within 10 uA +-30 % and the references within +-50 mV
let ok = (idac_ua gt 7)*(idac_ua lt 13)*(ilad_ua gt 7)*(ilad_ua lt 13)*(iota_ua gt 7)*(iota_ua lt 13)
let ok = ok*(abs(vcm - 0.72) lt 0.05)*(abs(vocm - 0.6) lt 0.05)*(abs(vcmq - 0.65) lt 0.05)
echo "startup_ok = $&ok"
* time to settle: idac within 1 % of its final value
let ed = abs(i(vmd) - idac_a)/idac_a
meas tran tset when ed=0.01 fall=last
let tstart_us = tset*1e6
echo "tstart_us = $&tstart_us"
.endc
.end
