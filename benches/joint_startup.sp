joint_startup -- the top cell from a supply ramp: every bias loop against a forced start
* levels above the leaf cells
.include cells/capbank.sp
.include cells/resonet.sp
.include cells/resonator.sp
.include cells/quantizer.sp
.include cells/dac.sp
.include cells/bpdsm.sp
.include benches/drivers.sp

* top cell on its own bias, clock held low, code 128; supplies from 0 V, no .ic
vdda vdda 0 pwl(0 0 200n {vdd})
vddd vddd 0 pwl(0 0 200n {vddd})
* drivers on their own supply, ramped with vddd (out of idle_supply_ua)
vddk vddk 0 pwl(0 0 200n {vddd})
vt7 t7 0 pwl(0 0 200n {vddd})
vclk clks 0 0
xck clks clk vddk 0 clkdriver
vip sp cm 0
vin sn cm 0
xin sp sn cm vcm inp inn 0 ifdriver
xdut inp inn clk t7 0 0 0 0 0 0 0 q6 q5 q4 q3 q2 q1 q0 vcm vdda vddd 0 bpdsm
.csparam vdd_a = {vdd}
.csparam vdd_d = {vddd}

* forced start, the reference: 20 uA drawn from each loop's PMOS mirror gate for 0.5 us after the
* ramp (bandgap vg, constant-gm pg, the DAC's vbp), then released. Zero in the own-start runs.
ikvg xdut.xbias.vg 0 pwl(0 0 200n 0 210n 20u 700n 20u 710n 0)
ikpg xdut.xbias.pg 0 pwl(0 0 200n 0 210n 20u 700n 20u 710n 0)
ikvbp xdut.xdac.vbp 0 pwl(0 0 200n 0 210n 20u 700n 20u 710n 0)
* Put 1 Tohm on every node: without it the clock driver's inner node stops the time step at ss_cold
* while its supply ramps.
.option method=gear reltol=1e-4 rshunt=1e12 itl1=500
.save v(vcm) v(xdut.vocm) v(xdut.vcmq) v(xdut.xp) v(xdut.xn) v(xdut.xres.outp) v(xdut.xres.outn)
.save v(xdut.xbias.vg) v(xdut.xbias.pg) v(xdut.idac) v(xdut.ilad) v(xdut.iota) v(xdut.xq.xlad.pd)
.save v(xdut.xdac.vbc) v(xdut.xdac.vbp) i(vdda) i(vddd)
.save v(xdut.xbias.s) v(xdut.xbias.s2) v(xdut.xdac.su)
.save @n.xdut.xdac.xmpd.nsg13_lv_pmos[ids] @n.xdut.xdac.xmvp.nsg13_lv_pmos[ids]
.save @n.xdut.xdac.xmxp.nsg13_lv_pmos[ids] @n.xdut.xdac.xmxn.nsg13_lv_pmos[ids]
.control
* Bias nodes, in order: bandgap and constant-gm mirror gates; the DAC's, the ladder's and the OTA's
* input diodes; the ladder's PMOS diode; the DAC's cascode and PMOS gates; vcm, vocm, vcmq; the V_o
* and X common modes. Each run is read 7 us after the supplies reach their value.
set okall = 1
set worst = 0
* run 0 is the forced start, the others the own start with ramps of 200 ns, 1 us and 20 us
foreach run 0 200 1000 20000
  let tr = max($run, 200)*1e-9
  if $run > 0
    alter @ikvg[pwl] = [ 0 0 1 0 ]
    alter @ikpg[pwl] = [ 0 0 1 0 ]
    alter @ikvbp[pwl] = [ 0 0 1 0 ]
  end
  let tend = tr + 7e-6
  alter @vdda[pwl] = [ 0 0 $&tr $&vdd_a ]
  alter @vddd[pwl] = [ 0 0 $&tr $&vdd_d ]
  alter @vddk[pwl] = [ 0 0 $&tr $&vdd_d ]
  alter @vt7[pwl] = [ 0 0 $&tr $&vdd_d ]
  tran 5n $&tend 0 10n
  let last = length(time) - 1
  let done = time[last] gt tend - 1e-9
  let now = vector(13)
  let now[0] = v(xdut.xbias.vg)[last]
  let now[1] = v(xdut.xbias.pg)[last]
  let now[2] = v(xdut.idac)[last]
  let now[3] = v(xdut.ilad)[last]
  let now[4] = v(xdut.iota)[last]
  let now[5] = v(xdut.xq.xlad.pd)[last]
  let now[6] = v(xdut.xdac.vbc)[last]
  let now[7] = v(xdut.xdac.vbp)[last]
  let now[8] = v(vcm)[last]
  let now[9] = v(xdut.vocm)[last]
  let now[10] = v(xdut.vcmq)[last]
  let now[11] = (v(xdut.xres.outp)[last] + v(xdut.xres.outn)[last])/2
  let now[12] = (v(xdut.xp)[last] + v(xdut.xn)[last])/2
* the DAC's current from vdda: its PMOS diode, the cascode bias source and the cancelling sources
  let dac = abs(@n.xdut.xdac.xmpd.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xmvp.nsg13_lv_pmos[ids])
  let dac = dac + abs(@n.xdut.xdac.xmxp.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xmxn.nsg13_lv_pmos[ids])
  let dac_ua = dac[last]*1e6
  let vbc_v = now[6]
  let vo_dm_mv = (v(xdut.xres.outp)[last] - v(xdut.xres.outn)[last])*1000
  let idle_ua = -(i(vdda)[last] + i(vddd)[last])*1e6
* the start-up nodes of the bandgap, the constant-gm core and the DAC, released when low
  let su_max_mv = max(max(v(xdut.xbias.s)[last], v(xdut.xbias.s2)[last]), v(xdut.xdac.su)[last])*1000
  if $run = 0
    echo "dac_ua_forced = $&dac_ua"
    echo "vbc_v_forced = $&vbc_v"
    echo "vo_dm_mv_forced = $&vo_dm_mv"
    echo "idle_supply_ua_forced = $&idle_ua"
    echo "startup_node_mv_forced = $&su_max_mv"
    let ref = now
    let dac_ref_ua = dac_ua
    set refplot = $curplot
* the forced start is itself the biased state: the DAC carries more than its 3.5 I_u a side
    let okr = done*(dac_ua gt 30)*(abs(vo_dm_mv) lt 50)
  else
    let dac_err_pct = (dac_ua - {$refplot}.dac_ref_ua)/{$refplot}.dac_ref_ua*100
    let err_mv = abs(now - {$refplot}.ref)*1000
    let err_max_mv = vecmax(err_mv)
    echo "dac_ua_ramp$run = $&dac_ua"
    echo "vbc_v_ramp$run = $&vbc_v"
    echo "vo_dm_mv_ramp$run = $&vo_dm_mv"
    echo "idle_supply_ua_ramp$run = $&idle_ua"
    echo "startup_node_mv_ramp$run = $&su_max_mv"
    echo "dac_err_pct_ramp$run = $&dac_err_pct"
    echo "bias_err_mv_ramp$run = $&err_max_mv"
    let ref_err_mv = max(max(abs(now[9] - 0.60), abs(now[10] - 0.65)), abs(now[8] - 0.72))*1000
    let cm_err_mv = max(abs(now[11] - now[9]), abs(now[12] - now[8]))*1000
    echo "ref_err_mv_ramp$run = $&ref_err_mv"
    echo "cm_err_mv_ramp$run = $&cm_err_mv"
* started: every bias node within 20 mV of the forced start, the DAC's current within 5 % of it,
* the references within 50 mV of 0.60, 0.65 and 0.72 V, V_o CM within 100 mV of vocm and X CM of
* vcm, |V_o,dm| < 50 mV, and every start-up node below 100 mV
    let okr = (err_max_mv lt 20)*(abs(dac_err_pct) lt 5)*(ref_err_mv lt 50)*(cm_err_mv lt 100)
    let okr = okr*done*(abs(vo_dm_mv) lt 50)*(su_max_mv lt 100)
    let wr = max($worst, err_max_mv)
    set worst = $&wr
  end
  let okr = $okall*okr
  set okall = $&okr
end
echo "bias_err_max_mv = $worst"
echo "startup_ok = $okall"
.endc
.end
