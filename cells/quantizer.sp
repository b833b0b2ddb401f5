* Seven-comparator flash quantizer
.subckt quantizer inp inn clk q6 q5 q4 q3 q2 q1 q0 vcmq iref vddd vdda vss
* q_k = 1 when inp - inn > (k - 3) 65 mV; inp and inn sit at vcmq
* clk: clkc, rise samples, low resets; q_k held while clk is low
* Seven separate comparators, no m: each draws its own mismatch.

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
