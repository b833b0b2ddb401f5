* Bandpass delta-sigma modulator, top cell
.subckt bpdsm inp inn clk t7 t6 t5 t4 t3 t2 t1 t0 q6 q5 q4 q3 q2 q1 q0 vcm vdda vddd vss
* inp, inn: input around vcm, full scale 0.8 V differential peak
* clk: 64 MHz sampling clock
* t7..t0: capacitor-bank trim code, static, vddd logic
* q6..q0: thermometer output, level = 2 popcount - 7
* vcm: input CM reference for the driver
* The DAC's outputs cross to the opposite X: that sign makes the loop negative at the sampling
* instants.

Xbias idac ilad iota vcm vocm vcmq vdda vss bias
Xclk clk clkc clkd vddd vss clockgen
Xres inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq iota vdda vddd vss resonator
Xq qp qn clkc d6 d5 d4 d3 d2 d1 d0 vcmq ilad vddd vdda vss quantizer
Xdac xn xp d6 d5 d4 d3 d2 d1 d0 q6 q5 q4 q3 q2 q1 q0 clkd idac vddd vdda vss dac

* route to the logic and its pins, an estimate until the top is drawn (upper end of 20-50 fF)
Xcq6 q6 vss cparasitic c=50f
Xcq5 q5 vss cparasitic c=50f
Xcq4 q4 vss cparasitic c=50f
Xcq3 q3 vss cparasitic c=50f
Xcq2 q2 vss cparasitic c=50f
Xcq1 q1 vss cparasitic c=50f
Xcq0 q0 vss cparasitic c=50f
.ends bpdsm
