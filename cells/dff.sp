* dff: positive-edge true-single-phase-clock (TSPC) flip-flop, on vddd.
* Ports: d clk q qb vddd vss
* Used by the DAC to retime q[6:0] on clkd rising (R6). 11 devices, against 26 for the first
* cut's static master-slave: the whole-modulator transient evaluates every device at every time
* point (design review R9), and 7 flip-flops are the largest block of logic in it.
* Dynamic nodes: n1 (clk low), n2 and qb (clk high / low) hold for at most T/2 = 7.8 ns;
* leakage of minimum devices at 105 C moves a ~2 fF node by a few mV in that time.
* Known TSPC habit: for d = 0, qb dips for a few tens of ps at clk rising before n2 falls. In the
* DAC that edge is masked: the cells take qr only after the gating clock clke, which follows clkd
* by four stages (dac.sp), and the logic samples its buffered copy at clk falling.
.subckt dff d clk q qb vddd vss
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
* output buffer: q = d, drives the DAC cell's decoder only (~3 fF; the logic's copy has its own
* buffer in the DAC, from qb)
XMqp q  qb vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMqn q  qb vss  vss  sg13_lv_nmos w=0.6u l=0.13u
.ends dff
