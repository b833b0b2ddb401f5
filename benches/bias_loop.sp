bias_loop -- stability of the bias block's two feedback loops, from their step responses

* bias cell from its supply, consumers' NMOS diodes as in bias_startup
vdda vdda 0 {vdd}
xb idac ilad iota vcm vocm vcmq vdda 0 bias
vmd idac idm 0
xdd idm idm 0 0 sg13_lv_nmos w=4u l=2u
vml ilad ilm 0
xdl ilm ilm 0 0 sg13_lv_nmos w=4u l=2u
vmo iota iom 0
xdo iom iom 0 0 sg13_lv_nmos w=4u l=2u

* 50 nA steps into the loops' inner nets by name, no element added to the cell
ivg xb.vg 0 pwl(0 0 2u 0 2.002u 50n)      ; ~30 mV on vg at 2 us
ipg xb.pg 0 pwl(0 0 4u 0 4.002u 50n)      ; pg at 4 us
.option method=gear reltol=1e-4 rshunt=1e12
.save v(xb.vg) v(xb.pg) i(vmd) i(vmo)
.control
tran 0.5n 6u 0 1n
meas tran idac_a find i(vmd) at=1.99u
meas tran iota_a find i(vmo) at=1.99u
let idac_ua = idac_a*1e6
let iota_ua = iota_a*1e6
echo "idac_ua = $&idac_ua"
echo "iota_ua = $&iota_ua"
* overshoot: the largest excursion past the final value over the change (second order: 4.3 % at
* 65 deg of phase margin, 16 % at 52 deg); settling: to 2 % of the change
* --- bandgap loop: vg before (1.99 us) and after (3.99 us) the step
meas tran g0 find v(xb.vg) at=1.99u
meas tran g1 find v(xb.vg) at=3.99u
meas tran gmin min v(xb.vg) from=2u to=3.99u
meas tran gmax max v(xb.vg) from=2u to=3.99u
let dg = g1 - g0
let over_g = (dg lt 0)*(g1 - gmin) + (dg ge 0)*(gmax - g1)
let bandgap_overshoot_pct = 100*over_g/abs(dg)
let bandgap_step_mv = dg*1000
let eg = abs(v(xb.vg) - g1)/abs(dg)
meas tran tg when eg=0.02 fall=last from=2u to=3.99u
let bandgap_settle_ns = (tg - 2u)*1e9
echo "bandgap_step_mv = $&bandgap_step_mv"
echo "bandgap_overshoot_pct = $&bandgap_overshoot_pct"
echo "bandgap_settle_ns = $&bandgap_settle_ns"
* --- constant-gm loop: pg before (3.99 us) and after (5.99 us) its step
meas tran p0 find v(xb.pg) at=3.99u
meas tran p1 find v(xb.pg) at=5.99u
meas tran pmin min v(xb.pg) from=4u to=5.99u
meas tran pmax max v(xb.pg) from=4u to=5.99u
let dp = p1 - p0
let over_p = (dp lt 0)*(p1 - pmin) + (dp ge 0)*(pmax - p1)
let cgm_overshoot_pct = 100*over_p/abs(dp)
let cgm_step_mv = dp*1000
let ep = abs(v(xb.pg) - p1)/abs(dp)
meas tran tp when ep=0.02 fall=last from=4u to=5.99u
let cgm_settle_ns = (tp - 4u)*1e9
echo "cgm_step_mv = $&cgm_step_mv"
echo "cgm_overshoot_pct = $&cgm_overshoot_pct"
echo "cgm_settle_ns = $&cgm_settle_ns"
.endc
.end
