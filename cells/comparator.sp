* comparator -- 4-input StrongARM + NAND SR latch (achbpdsm quantizer slice)
*
* Decision on (inp - inn) - (refp - refn) at the rising edge of clk:
*   q = 1 when (inp - inn) > (refp - refn).
* clk low  : reset; StrongARM outputs and inner nodes precharged to vddd,
*            the SR latch holds the last decision.
* clk high : evaluate; the side whose pair conducts more falls first and
*            sets (q) or resets (qb) the NAND latch.
* Input CM = vcmq (0.65 V): NMOS pairs keep Vgs - Vth >= 0.14 V at ss -40 C
* and the ladder top tap (vcmq + 0.15 V) leaves 0.28 V to its PMOS source.
*
* Ports: inp inn refp refn clk q qb vddd vss
.subckt comparator inp inn refp refn clk q qb vddd vss

* tail switch: wide so that the source node pulls to ground fast and the
* first (integration) phase is limited by the input pairs, not the switch
Xm0  tail clk  vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

* input pairs. Left node dl carries I(inp) + I(refn), right node dr
* carries I(inn) + I(refp): the halves balance when inp - inn = refp - refn,
* exactly, since signal and ladder are centred on the same vcmq.
* W*L = 2.0 um2 each: sigma(Vt) = 3.9 mV*um / sqrt(2.0) = 2.8 mV per device,
* four devices -> ~5.5 mV input-referred, leaving room for the latch.
* L = 0.5 um keeps the dL mismatch (2 nm abs.) at 0.4 % of current.
Xm1a dl  inp  tail vss  sg13_lv_nmos w=4u l=0.5u ng=2
Xm2a dl  refn tail vss  sg13_lv_nmos w=4u l=0.5u ng=2
Xm1b dr  inn  tail vss  sg13_lv_nmos w=4u l=0.5u ng=2
Xm2b dr  refp tail vss  sg13_lv_nmos w=4u l=0.5u ng=2

* cross-coupled latch: NMOS on the inner nodes, PMOS to vddd.
* Short L for regeneration speed (tau = C/gm); W sized for ss -40 C, 1.08 V
Xm3a ol  or   dl   vss  sg13_lv_nmos w=2u l=0.13u
Xm3b or  ol   dr   vss  sg13_lv_nmos w=2u l=0.13u
Xm4a ol  or   vddd vddd sg13_lv_pmos w=2u l=0.13u
Xm4b or  ol   vddd vddd sg13_lv_pmos w=2u l=0.13u

* reset switches: outputs and inner nodes to vddd while clk is low
* (inner-node precharge removes memory of the last decision)
Xm5a ol  clk  vddd vddd sg13_lv_pmos w=1u l=0.13u
Xm5b or  clk  vddd vddd sg13_lv_pmos w=1u l=0.13u
Xm6a dl  clk  vddd vddd sg13_lv_pmos w=1u l=0.13u
Xm6b dr  clk  vddd vddd sg13_lv_pmos w=1u l=0.13u

* NAND SR latch, active-low set (ol) / reset (or). ol falls -> q = 1.
* Both inputs high during reset -> hold. Small gates: light, equal load on
* ol / or (0.75 um of gate each side).
* nand A: q = !(ol & qb)
Xn1a q   ol   vddd vddd sg13_lv_pmos w=0.75u l=0.13u
Xn1b q   qb   vddd vddd sg13_lv_pmos w=0.75u l=0.13u
Xn1c q   ol   na   vss  sg13_lv_nmos w=0.75u l=0.13u
Xn1d na  qb   vss  vss  sg13_lv_nmos w=0.75u l=0.13u
* nand B: qb = !(or & q)
Xn2a qb  or   vddd vddd sg13_lv_pmos w=0.75u l=0.13u
Xn2b qb  q    vddd vddd sg13_lv_pmos w=0.75u l=0.13u
Xn2c qb  or   nb   vss  sg13_lv_nmos w=0.75u l=0.13u
Xn2d nb  q    vss  vss  sg13_lv_nmos w=0.75u l=0.13u

.ends comparator
