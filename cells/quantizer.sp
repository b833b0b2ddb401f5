* quantizer -- 7-level flash quantizer of achbpdsm: 7 comparators + ladder
*
* q_k = 1 when v(inp) - v(inn) > (k - 3) * 65 mV, k = 0..6 (thermometer), from a
* source of low impedance. On the resonator's tap (R_q, C_q: ~1 pF) each comparator
* that resolves kicks the tap against its decision, so in the loop every step is
* wider by twice one kick (the ladder's comment; design review V7).
* Comparator k: refp = ladder tap k, refn = tap (6 - k). inp/inn sit at vcmq
* (the resonator's quantizer tap ends on vcmq through R_q).
* Seven separate instances (no m): each draws its own mismatch.
* clk is clkc from the clock generator: rise samples, low resets; q_k are
* valid 0.1-0.6 ns after the rise and held while clk is low.
*
* Ports: inp inn clk q6 q5 q4 q3 q2 q1 q0 vcmq iref vddd vdda vss
.subckt quantizer inp inn clk q6 q5 q4 q3 q2 q1 q0 vcmq iref vddd vdda vss

xlad r6 r5 r4 r3 r2 r1 r0 vcmq iref vdda vss ladder

*      inp inn refp refn clk q  qb   vddd vss
xc6    inp inn r6   r0   clk q6 qb6  vddd vss comparator
xc5    inp inn r5   r1   clk q5 qb5  vddd vss comparator
xc4    inp inn r4   r2   clk q4 qb4  vddd vss comparator
xc3    inp inn r3   r3   clk q3 qb3  vddd vss comparator
xc2    inp inn r2   r4   clk q2 qb2  vddd vss comparator
xc1    inp inn r1   r5   clk q1 qb1  vddd vss comparator
xc0    inp inn r0   r6   clk q0 qb0  vddd vss comparator

.ends quantizer
