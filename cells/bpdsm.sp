* bpdsm: the whole continuous-time bandpass delta-sigma modulator (top cell).
* Loop: input -> R_in -> X (virtual ground) of the single-op-amp resonator; the quantizer samples
* the tap Y' on clkc rising; its SR latches feed the DAC's retiming flip-flops (clkd rising, t_r
* after clk), whose outputs qr drive the seven RZ DAC cells into X and also leave as q[6:0]
* (stable from t_r to T + t_r, design review R6). The DAC's outputs cross to the opposite X:
* the sign that makes the loop negative at the sampling instants (README, "Loop: DAC sign and gain").
* Ports: inp inn    differential input around vcm (full scale 0.8 V differential peak)
*        clk        64 MHz sampling clock
*        t7..t0     capacitor-bank code (static, vddd logic)
*        q6..q0     thermometer output (qr), level = 2*popcount - 7
*        vcm        input common-mode reference (output of the bias block, for the driver)
.subckt bpdsm inp inn clk t7 t6 t5 t4 t3 t2 t1 t0 q6 q5 q4 q3 q2 q1 q0 vcm vdda vddd vss
Xbias idac ilad iota vcm vocm vcmq vdda vss bias
Xclk clk clkc clkd vddd vss clockgen
Xres inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq iota vdda vddd vss resonator
Xq qp qn clkc d6 d5 d4 d3 d2 d1 d0 vcmq ilad vddd vdda vss quantizer
Xdac xn xp d6 d5 d4 d3 d2 d1 d0 q6 q5 q4 q3 q2 q1 q0 clkd idac vddd vdda vss dac
* route to the logic and its input pins, an estimate until the top is drawn (design review V10:
* 20-50 fF; the upper end taken), on the DAC's logic buffers
Xcq6 q6 vss cparasitic c=50f
Xcq5 q5 vss cparasitic c=50f
Xcq4 q4 vss cparasitic c=50f
Xcq3 q3 vss cparasitic c=50f
Xcq2 q2 vss cparasitic c=50f
Xcq1 q1 vss cparasitic c=50f
Xcq0 q0 vss cparasitic c=50f
.ends bpdsm
