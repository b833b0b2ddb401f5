* StrongARM comparator with SR latch
.subckt comparator inp inn refp refn clk q qb vddd vss
* q = 1 when inp - inn > refp - refn at clk rising; clk low resets, the SR latch holds
* Input CM is vcmq (0.65 V): the NMOS pairs keep 0.14 V of overdrive at ss, -40 C.

* tail switch
Xm0  tail clk  vss  vss  sg13_lv_nmos w=8u l=0.13u ng=4          ; wide: the pairs set the integration, not the switch

* input pairs: dl carries I(inp) + I(refn), dr carries I(inn) + I(refp)
Xm1a dl  inp  tail vss  sg13_lv_nmos w=9u l=0.28u ng=4          ; W*L 2.5 um2: sigma(Vt) 2.5 mV, ~5 mV for four devices
Xm2a dl  refn tail vss  sg13_lv_nmos w=9u l=0.28u ng=4          ; W/L 32: low Vov, gain before the latch fires
Xm1b dr  inn  tail vss  sg13_lv_nmos w=9u l=0.28u ng=4          ; L 0.28: dL mismatch 0.7 % of current
Xm2b dr  refp tail vss  sg13_lv_nmos w=9u l=0.28u ng=4

* cross-coupled latch
* The latch NMOS offset is divided only by the small gain of the integration phase.
Xm3a ol  or   dl   vss  sg13_lv_nmos w=8u l=0.24u ng=2          ; W*L 1.92 um2: sigma(Vt) 2.8 mV; dL 0.8 %
Xm3b or  ol   dr   vss  sg13_lv_nmos w=8u l=0.24u ng=2
Xm4a ol  or   vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2          ; short L: regeneration at ss, -40 C, 1.08 V
Xm4b or  ol   vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2

* reset switches: outputs and inner nodes to vddd while clk is low, no memory of the last decision
Xm5a ol  clk  vddd vddd sg13_lv_pmos w=0.6u l=0.13u            ; small load on ol, or
Xm5b or  clk  vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xm6a dl  clk  vddd vddd sg13_lv_pmos w=1u l=0.13u
Xm6b dr  clk  vddd vddd sg13_lv_pmos w=1u l=0.13u

* output inverters
* They trip at ~vddd/2, after the outputs have split, and load ol and or equally whatever the last
* decision was. A NAND latch here trips while both outputs still fall together.
Xi1p sl  ol   vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xi1n sl  ol   vss  vss  sg13_lv_nmos w=0.6u l=0.13u
Xi2p rl  or   vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xi2n rl  or   vss  vss  sg13_lv_nmos w=0.6u l=0.13u

* NOR SR latch: sl sets q, rl resets it, both low during reset (hold)
* nor A: qb = !(sl | q)
Xn1a qa  sl   vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2          ; 3 um stacks: the set path is part of the decision time
Xn1b qb  q    qa   vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xn1c qb  sl   vss  vss  sg13_lv_nmos w=1u l=0.13u
Xn1d qb  q    vss  vss  sg13_lv_nmos w=1u l=0.13u
* nor B: q = !(rl | qb)
Xn2a qc  rl   vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xn2b q   qb   qc   vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xn2c q   rl   vss  vss  sg13_lv_nmos w=1u l=0.13u
Xn2d q   qb   vss  vss  sg13_lv_nmos w=1u l=0.13u

.ends comparator
