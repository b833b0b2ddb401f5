loopdelay -- clk rise to DAC differential current settled within 2 % of a full-scale step
* Quantizer (cells/quantizer.sp) + clockgen + DAC, each on its own supply source; virtual
* grounds held at 0.72 V by 0 V sources (i(vop), i(von): currents the DAC draws from outp/outn).
* Input (inp - inn, around vcmq): the sample before each measured one is at the opposite full
* scale (-0.4 / +0.4 V), the measured one 2 mV past the OUTERMOST threshold (+/-(thr + 2 mV)),
* so all seven comparators make a fresh 2 mV decision and all seven cells reverse.
* delay = clk rise (50 %) to the last time |i_d - i_final| > 2 % of the full-scale step, where
* i_d = i(outp) - i(outn) and i_final is its value late in the same pulse (step from RZ zero).
vdda  vdda  0 {vdd}
vddq  vddq  0 {vddd}
vddc  vddc  0 {vddd}
vddl  vddl  0 {vddd}
vxp xp 0 0.72
vxn xn 0 0.72
vop xp outp 0
von xn outn 0
* references: vcmq ideal; the two 10 uA currents are V_ref/R_rppd as in the bias block
* (0.2576 V over an rppd of w 1u, l 100u, copied by CCCSs), so the ladder's thresholds and
* I_u*R hold over the rppd corner and temperature as they do with the real bias
vcq vcmq 0 0.65
vref rr 0 0.2576
vmr rr rr2 0
xrr rr2 0 0 rppd w=1u l=100u
fla vdda iladn vmr 1
fda vdda idacn vmr 1
* clock 64 MHz, first rising edge at 2 ns (edge n at 2 ns + n T)
vck clk 0 pulse(0 {vddd} 2n 50p 50p 7.7625n 15.625n)
* input: value of sample n set at t_(n-1) + 11 ns (clk low, comparators in reset)
* samples 0-2: -0.4, 3: +(thr + 2 mV) (rise measured), 4-5: +0.4, 6: -(thr + 2 mV) (fall
* measured), 7: -0.4. thr = v(r6) - v(r0), the outermost threshold as the ladder really makes it
* (a fixed 0.302 V missed it by the ladder's ~1 % error), low-passed so that comparator
* kickback on the taps does not reach the input.
vfs sfs 0 pwl(0 -0.4  44.875n -0.4 45.375n 0  60.5n 0 61n 0.4  91.75n 0.4 92.25n 0
+ 107.375n 0 107.875n -0.4)
vsl ssl 0 pwl(0 0  44.875n 0 45.375n 1  60.5n 1 61n 0  91.75n 0 92.25n -1
+ 107.375n -1 107.875n 0)
ethr thr0 0 xq.r6 xq.r0 1
rthr thr0 thr 1k
cthr thr 0 100p
bvd vd 0 v = v(sfs) + v(ssl)*(v(thr) + 0.002)
einp inp vcmq vd 0 0.5
einn inn vcmq vd 0 -0.5
xq inp inn clkc q6 q5 q4 q3 q2 q1 q0 vcmq iladn vddq vdda 0 quantizer
xck clk clkc clkd vddc 0 clockgen
xd outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd idacn vddl vdda 0 dac
.option method=gear reltol=1e-4 rshunt=1e12 itl1=500
.save v(thr) i(vop) i(von) v(clk) v(clkc) v(clkd) v(q6) v(q0) v(qr6) v(qr0) v(qr3) i(vddc) i(vddl) i(vdda) v(vddc)
.control
tran 5p 112n 0 20p
let vck = v(clk)/v(vddc)
let vcd = v(clkd)/v(vddc)
let vcc = v(clkc)/v(vddc)
let vq6 = v(q6)/v(vddc)
let vq0 = v(q0)/v(vddc)
let id = i(vop) - i(von)
* edges 3 (rise) and 6 (fall): rise numbers 4 and 7
meas tran t3 when vck=0.5 rise=4
meas tran t6 when vck=0.5 rise=7
meas tran td3 when vcd=0.5 rise=4
meas tran td6 when vcd=0.5 rise=7
meas tran tc3 when vcc=0.5 rise=4
meas tran tq6 when vq6=0.5 rise=1 from=$&t3
meas tran tq0 when vq0=0.5 fall=1 from=$&t6
let t3e = t3 + 7.5n
let t6e = t6 + 7.5n
meas tran if3 find id at=$&t3e
meas tran if6 find id at=$&t6e
let e3 = abs(id - if3)/abs(if3)
let e6 = abs(id - if6)/abs(if6)
meas tran ts3 when e3=0.02 fall=last from=$&t3 to=$&t3e
meas tran ts6 when e6=0.02 fall=last from=$&t6 to=$&t6e
let delay_rise_ns = (ts3 - t3)*1e9
let delay_fall_ns = (ts6 - t6)*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let tr_ns = (td3 - t3)*1e9
let tr_fall_edge_ns = (td6 - t6)*1e9
let tclkc_ns = (tc3 - t3)*1e9
let tdec_rise_ns = (tq6 - t3)*1e9
let tdec_fall_ns = (tq0 - t6)*1e9
let ifs_rise_ua = if3*1e6
let ifs_fall_ua = if6*1e6
meas tran thr_v find v(thr) at=40n
let thr_mv = thr_v*1000
echo "thr_mv = $&thr_mv"
echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "tr_ns = $&tr_ns"
echo "tclkc_ns = $&tclkc_ns"
echo "tdec_q6_ns = $&tdec_rise_ns"
echo "tdec_q0_ns = $&tdec_fall_ns"
echo "ifs_rise_ua = $&ifs_rise_ua"
echo "ifs_fall_ua = $&ifs_fall_ua"
* clkd pulse width (one chain for both edges) in the measured period
meas tran tdf3 when vcd=0.5 fall=4
let clkd_pw_ns = (tdf3 - td3)*1e9
echo "clkd_pw_ns = $&clkd_pw_ns"
* supply power over two whole periods (t3 .. t3 + 2T)
let t3p = t3 + 31.25n
let pck = -i(vddc)*v(vddc)
let pdl = -i(vddl)*v(vddc)
meas tran pclk avg pck from=$&t3 to=$&t3p
meas tran pdlog avg pdl from=$&t3 to=$&t3p
let clock_power_uw = pclk*1e6
let dac_logic_power_uw = pdlog*1e6
echo "clock_power_uw = $&clock_power_uw"
echo "dac_logic_power_uw = $&dac_logic_power_uw"
.endc
.end
