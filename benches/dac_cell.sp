dac_cell -- one split RZ DAC cell: currents in both phases, settling after clkd edges, headroom
.include benches/drivers.sp

* outputs held at 0.72 V; i(vop) is the current drawn from outp
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vxp xp 0 0.72
vxn xn 0 0.72
vop xp outp 0
von xn outn 0

* bias replica of the DAC's
iref vdda vbn 10u
xmdc vbn vbc nd 0 sg13_lv_nmos w=2u l=0.5u m=3
xmdm nd vbn 0 0 sg13_lv_nmos w=5.05u l=21u m=3
* vbc branch: cascode replica on R_x
* The 3.3 uA here is ideal, so I R_x follows the rppd corner, where in the DAC it is constant.
ivc vdda vbc 3.3u
xmvc vbc vbc rx 0 sg13_lv_nmos w=2u l=0.5u
xrvc rx 0 0 rppd w=1u l=292u

* clkd through the clock driver; 70 fF gives the edge of the DAC's clke
* d changes ~1 ns before each clkd rise: 1, 1, 0, 0, 1, ...
vck clks 0 pulse(0 {vddd} 4n 50p 50p 7.7625n 15.625n)
vddk vddk 0 {vddd}
xdrv clks clkd vddk 0 clkdriver croute=70f
vd  d 0 pulse(0 {vddd} 2.5n 50p 50p 31.2n 62.5n)
xdut outp outn d clkd vbn vbc vddd vdda 0 dac_cell
.option method=gear reltol=1e-4
.save i(vop) i(von) v(clkd) v(vddd) v(d) v(xdut.sa) v(xdut.sb) v(xdut.ca) v(xdut.cb) v(vbn) v(vbc)
.control
tran 5p 70n 0 20p
let ip = i(vop)
let in = i(von)
let idf = ip - in
let isum = ip + in
* clkd high, d = 1 (pulse from 19.625 n): sample at 26 n; d = 0 (pulse from 35.25 n): at 42 n
meas tran ip_d1 find ip at=26n
meas tran in_d1 find in at=26n
meas tran ip_d0 find ip at=42n
meas tran in_d0 find in at=42n
* clkd low (RZ): halves to opposite sides
meas tran ip_rz find ip at=32n
meas tran in_rz find in at=32n
meas tran isum_hi find isum at=26n
meas tran isum_lo find isum at=32n
let iu = ip_d1 + in_d1
let iu_ua = iu*1e6
let rz_diff_ua = (ip_rz - in_rz)*1e6
let cm_step_pct = 100*(isum_hi - isum_lo)/isum_hi
echo "iu_ua = $&iu_ua"
echo "rz_diff_ua = $&rz_diff_ua"
echo "cm_step_pct = $&cm_step_pct"
let ipd1 = ip_d1*1e6
let ind1 = in_d1*1e6
let ipd0 = ip_d0*1e6
let ind0 = in_d0*1e6
let iprz = ip_rz*1e6
let inrz = in_rz*1e6
echo "ip_d1_ua = $&ipd1"
echo "in_d1_ua = $&ind1"
echo "ip_d0_ua = $&ipd0"
echo "in_d0_ua = $&ind0"
echo "ip_rz_ua = $&iprz"
echo "in_rz_ua = $&inrz"
* settling of the differential current to 2 % of iu after clkd's second rise and fall, from 50 %
let vcd = v(clkd)/v(vddd)
meas tran tcr when vcd=0.5 rise=2
meas tran tcf when vcd=0.5 fall=2
let tcr_end = tcr + 7n
let tcf_end = tcf + 6n
let err1 = abs(idf - ip_d1 + in_d1)/iu
meas tran tr1 when err1=0.02 fall=last from=$&tcr to=$&tcr_end
let err2 = abs(idf - ip_rz + in_rz)/iu
meas tran tf1 when err2=0.02 fall=last from=$&tcf to=$&tcf_end
let settle_rise_ns = (tr1 - tcr)*1e9
let settle_fall_ns = (tf1 - tcf)*1e9
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
* headroom: switch source node (whole cascoded sink) and the sink's own drain
meas tran vsa find v(xdut.sa) at=26n
meas tran vca find v(xdut.ca) at=26n
meas tran vbn_v find v(vbn) at=26n
meas tran vbc_v find v(vbc) at=26n
echo "headroom_v = $&vsa"
echo "sink_vds_v = $&vca"
.endc
.end
