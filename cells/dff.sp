* TSPC flip-flop, positive edge
.subckt dff d clk q qb vddd vss
* TSPC for its 11 devices: the whole-modulator transient evaluates every device at every point.
* n1, n2 and qb are dynamic for at most T/2 = 7.8 ns, a few mV of leakage at 105 C.
* For d = 0, qb dips for a few tens of ps at clk rising; the DAC's gating clock masks that edge.

* stage 1: p-C2MOS, n1 = !d while clk is low
XMa1 a1 d   vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMa2 n1 clk a1   vddd sg13_lv_pmos w=0.6u l=0.13u
XMa3 n1 d   vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* stage 2: n2 precharged high while clk is low, n2 = !n1 = d once clk rises
XMb1 n2 clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMb2 n2 n1  b2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMb3 b2 clk vss  vss  sg13_lv_nmos w=0.6u l=0.13u

* stage 3: qb = !n2 while clk is high, held while clk is low (n2 high, pull-down cut by clk)
XMc1 qb n2  vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMc2 qb n2  c2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMc3 c2 clk vss  vss  sg13_lv_nmos w=0.6u l=0.13u

* output buffer: q = d, to the DAC cell's decoder only (~3 fF)
XMqp q  qb vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMqn q  qb vss  vss  sg13_lv_nmos w=0.6u l=0.13u
.ends dff
