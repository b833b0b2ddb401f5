loopdelay -- clk rise to DAC differential current settled within 2 % of a full-scale step
* levels above the leaf cells
.include cells/quantizer.sp
.include cells/dac.sp
.include benches/drivers.sp

* quantizer, clockgen and DAC, each on its own supply; virtual grounds held at 0.72 V
vdda  vdda  0 {vdd}
vddq  vddq  0 {vddd}
vddc  vddc  0 {vddd}
vddl  vddl  0 {vddd}
vxp xp 0 0.72
vxn xn 0 0.72
vop xp outp 0
von xn outn 0

* references: vcmq ideal, the two 10 uA currents V_ref/R_rppd as the bias block makes them
vcq vcmq 0 0.65
vref rr 0 0.2576
vmr rr rr2 0
xrr rr2 0 0 rppd w=1u l=100u
fla vdda iladn vmr 1
fda vdda idacn vmr 1

* input: four measured samples, each after the opposite full scale (two samples of it before edges 7, 10)
* Edges 2 and 4 take +-2 mV past the middle threshold, a fresh decision on the middle tap; edges 7
* and 10 take thr + 20 mV past the outermost, so that all seven cells reverse, since the outer
* thresholds sit a few mV outside r6 - r0 here. Sample n moves 4 ns before edge n.
vfs sfs 0 pwl(0 -0.4 29.250n -0.4 29.750n 0 44.875n 0 45.375n 0.4 60.500n 0.4 61.000n 0 76.125n 0 76.625n -0.4 107.375n -0.4 107.875n 0 123.000n 0 123.500n 0.4 154.250n 0.4 154.750n 0)
vsl ssl 0 pwl(0 0 107.375n 0 107.875n 1 123.000n 1 123.500n 0 154.250n 0 154.750n -1)
vsm smd 0 pwl(0 0 29.250n 0 29.750n 1 44.875n 1 45.375n 0 60.500n 0 61.000n -1 76.125n -1 76.625n 0)
ethr thr 0 xq.r6 xq.r0 1
bvd vd 0 v = v(sfs) + v(ssl)*(v(thr) + 0.020) + v(smd)*0.002
einp inp vcmq vd 0 0.5
einn inn vcmq vd 0 -0.5
xq inp inn clkc q6 q5 q4 q3 q2 q1 q0 vcmq iladn vddq vdda 0 quantizer
xck clk clkc clkd vddc 0 clockgen
xd outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd idacn vddl vdda 0 dac

* clock: edge n at 2 ns + n T, after the blocks so that they keep their mismatch draws
vck clks 0 pulse(0 {vddd} 2n 50p 50p 7.7625n 15.625n)
vddk vddk 0 {vddd}
xdrv clks clk vddk 0 clkdriver
* the logic's load on qr, as in the top cell
xcq6 qr6 0 cparasitic c=50f
xcq5 qr5 0 cparasitic c=50f
xcq4 qr4 0 cparasitic c=50f
xcq3 qr3 0 cparasitic c=50f
xcq2 qr2 0 cparasitic c=50f
xcq1 qr1 0 cparasitic c=50f
xcq0 qr0 0 cparasitic c=50f
.option method=gear reltol=1e-4 rshunt=1e12 itl1=500
.save v(xd.clke) v(xd.qd3) v(xd.qd6) v(xd.qd0) v(thr) i(vop) i(von) v(clk) v(clkc) v(clkd) v(q6) v(q3) v(q0) v(qr6) v(qr0) v(qr3) i(vddc) i(vddl) i(vdda) v(vddc)
.control
tran 5p 174.875n 0 20p
let vck = v(clk)/v(vddc)
let vcd = v(clkd)/v(vddc)
let vcc = v(clkc)/v(vddc)
let vq3 = v(q3)/v(vddc)
let id = i(vop) - i(von)
* delay: clk rise to the last time |i_d - i_final| > 2 % of the full-scale step, the worst of four
* clock edges 2, 4, 7, 10 are rising crossings 3, 5, 8, 11
meas tran ta when vck=0.5 rise=3
meas tran tb when vck=0.5 rise=5
meas tran tc when vck=0.5 rise=8
meas tran td when vck=0.5 rise=11
meas tran tda when vcd=0.5 rise=3
meas tran tca when vcc=0.5 rise=3
meas tran tqa when vq3=0.5 rise=1 from=$&ta
meas tran tqb when vq3=0.5 fall=1 from=$&tb
let tae = ta + 7.5n
let tbe = tb + 7.5n
let tce = tc + 7.5n
let tde = td + 7.5n
meas tran ifa find id at=$&tae
meas tran ifb find id at=$&tbe
meas tran ifc find id at=$&tce
meas tran ifd find id at=$&tde
let ifs = (abs(ifc) + abs(ifd))/2
let ea = abs(id - ifa)/ifs
let eb = abs(id - ifb)/ifs
let ec = abs(id - ifc)/ifs
let ed = abs(id - ifd)/ifs
meas tran tsa when ea=0.02 fall=last from=$&ta to=$&tae
meas tran tsb when eb=0.02 fall=last from=$&tb to=$&tbe
meas tran tsc when ec=0.02 fall=last from=$&tc to=$&tce
meas tran tsd when ed=0.02 fall=last from=$&td to=$&tde
let delay_mid_rise_ns = (tsa - ta)*1e9
let delay_mid_fall_ns = (tsb - tb)*1e9
let delay_rise_ns = (tsc - tc)*1e9
let delay_fall_ns = (tsd - td)*1e9
let delay_ns = max(max(delay_mid_rise_ns, delay_mid_fall_ns), max(delay_rise_ns, delay_fall_ns))
let tr_ns = (tda - ta)*1e9
let tclkc_ns = (tca - ta)*1e9
let tdec_rise_ns = (tqa - ta)*1e9
let tdec_fall_ns = (tqb - tb)*1e9
let ifs_ua = ifs*1e6
let imid_rise_ua = ifa*1e6
let imid_fall_ua = ifb*1e6
echo "delay_ns = $&delay_ns"
echo "delay_mid_rise_ns = $&delay_mid_rise_ns"
echo "delay_mid_fall_ns = $&delay_mid_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "tr_ns = $&tr_ns"
echo "tclkc_ns = $&tclkc_ns"
echo "tdec_2mv_rise_ns = $&tdec_rise_ns"
echo "tdec_2mv_fall_ns = $&tdec_fall_ns"
echo "ifs_ua = $&ifs_ua"
echo "imid_rise_ua = $&imid_rise_ua"
echo "imid_fall_ua = $&imid_fall_ua"
* gating-clock margin: clke rising after the qd that the cell takes, the smallest of four edges
let vce = v(xd.clke)/v(vddc)
let vd3 = v(xd.qd3)/v(vddc)
let vd6 = v(xd.qd6)/v(vddc)
let vd0 = v(xd.qd0)/v(vddc)
meas tran tea when vce=0.5 rise=1 from=$&ta
meas tran teb when vce=0.5 rise=1 from=$&tb
meas tran tec when vce=0.5 rise=1 from=$&tc
meas tran ted when vce=0.5 rise=1 from=$&td
meas tran tka when vd3=0.5 rise=1 from=$&ta
meas tran tkb when vd3=0.5 fall=1 from=$&tb
meas tran tkc when vd6=0.5 rise=1 from=$&tc
meas tran tkd when vd0=0.5 fall=1 from=$&td
let clke_qd_skew_ns = min(min(tea - tka, teb - tkb), min(tec - tkc, ted - tkd))*1e9
echo "clke_qd_skew_ns = $&clke_qd_skew_ns"
* clkd pulse width (one chain for both edges) in the first measured period
meas tran tdfa when vcd=0.5 fall=3
let clkd_pw_ns = (tdfa - tda)*1e9
echo "clkd_pw_ns = $&clkd_pw_ns"
* supply power over two whole periods
let tap = ta + 31.25n
let pck = -i(vddc)*v(vddc)
let pdl = -i(vddl)*v(vddc)
meas tran pclk avg pck from=$&ta to=$&tap
meas tran pdlog avg pdl from=$&ta to=$&tap
let clock_power_uw = pclk*1e6
let dac_logic_power_uw = pdlog*1e6
echo "clock_power_uw = $&clock_power_uw"
echo "dac_logic_power_uw = $&dac_logic_power_uw"
.endc
.end
