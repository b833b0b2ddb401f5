* comparator -- 4-input StrongARM + SR latch (achbpdsm quantizer slice)
*
* Decision on (inp - inn) - (refp - refn) at the rising edge of clk:
*   q = 1 when (inp - inn) > (refp - refn).
* clk low  : reset; StrongARM outputs and inner nodes precharged to vddd,
*            the SR latch holds the last decision.
* clk high : evaluate; the side whose pair conducts more falls first and,
*            through an inverter, sets (q) or resets (qb) a NOR SR latch.
* Measured (benches/comparator.sp, 12 instances a run): offset sigma
* 5.2-6.6 mV; 2 mV decision 0.34 ns tt, 0.63 ns ss -40 C; Cin 8 fF (reset)
* to 23 fF (resolved) per side; 12 uW at 64 MHz, tt.
* Input CM = vcmq (0.65 V): NMOS pairs keep Vgs - Vth >= 0.14 V at ss -40 C
* and the ladder top tap (vcmq + 0.098 V) leaves 0.33 V to its PMOS source;
* 0.70 V bought no decision time at ss -40 C.
*
* Ports: inp inn refp refn clk q qb vddd vss
.subckt comparator inp inn refp refn clk q qb vddd vss

* tail switch: wide so that the source node pulls to ground fast and the
* first (integration) phase is limited by the input pairs, not the switch
Xm0  tail clk  vss  vss  sg13_lv_nmos w=8u l=0.13u ng=4

* input pairs. Left node dl carries I(inp) + I(refn), right node dr
* carries I(inn) + I(refp): the halves balance when inp - inn = refp - refn,
* exactly, since signal and ladder are centred on the same vcmq.
* W*L = 2.5 um2 each: sigma(Vt) = 3.9 mV*um / sqrt(2.5) = 2.5 mV per device,
* four devices -> ~5 mV input-referred. (8/0.25, 2.0 um2, with the latch
* below at 6/0.2 gave a mean sigma of 8.11 mV over 8 mismatch samples of 12
* comparators, over the 8 mV budget; 10/0.3 alone gave 7.1 mV but C_in on
* the tap 11-36 fF a comparator: design failures.)
* W/L = 32 for a low Vov (high gm/I, more gain before the latch fires);
* L = 0.28 um keeps the dL mismatch (2 nm abs.) at 0.7 % of current.
Xm1a dl  inp  tail vss  sg13_lv_nmos w=9u l=0.28u ng=4
Xm2a dl  refn tail vss  sg13_lv_nmos w=9u l=0.28u ng=4
Xm1b dr  inn  tail vss  sg13_lv_nmos w=9u l=0.28u ng=4
Xm2b dr  refp tail vss  sg13_lv_nmos w=9u l=0.28u ng=4

* cross-coupled latch: NMOS on the inner nodes, PMOS to vddd.
* NMOS: W*L = 1.92 um2 (sigma(Vt) 2.8 mV) and L = 0.24 um (dL 0.8 %): their
* offset is divided only by the small gain of the integration phase
* (2/0.13 gave 8 mV from these two alone; 4/0.13 and 10/0.2 were slower;
* 6/0.2, 1.2 um2, left the total at 8.11 mV).
* PMOS: short L for regeneration speed (tau = C/gm) at ss -40 C, 1.08 V,
* where they only turn on once ol / or have fallen to ~vddd/2
Xm3a ol  or   dl   vss  sg13_lv_nmos w=8u l=0.24u ng=2
Xm3b or  ol   dr   vss  sg13_lv_nmos w=8u l=0.24u ng=2
Xm4a ol  or   vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
Xm4b or  ol   vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2

* reset switches: outputs and inner nodes to vddd while clk is low
* (inner-node precharge removes memory of the last decision); 0.6 um on
* ol / or keeps their load small
Xm5a ol  clk  vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xm5b or  clk  vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xm6a dl  clk  vddd vddd sg13_lv_pmos w=1u l=0.13u
Xm6b dr  clk  vddd vddd sg13_lv_pmos w=1u l=0.13u

* output buffers: inverters (trip ~0.5 vddd) that switch once the
* StrongARM has split its outputs; both are reset to the same state
* (sl = rl = 0) every cycle, so they carry no memory and load ol / or
* equally whatever the last decision was. (A NAND latch on ol / or trips at
* vddd - |Vtp| while both outputs still fall together: 10 mV of offset.)
Xi1p sl  ol   vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xi1n sl  ol   vss  vss  sg13_lv_nmos w=0.6u l=0.13u
Xi2p rl  or   vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Xi2n rl  or   vss  vss  sg13_lv_nmos w=0.6u l=0.13u

* NOR SR latch, active-high set (sl) / reset (rl): ol falls -> sl rises ->
* q = 1. sl = rl = 0 during reset -> hold. PMOS stacks 3 um: the 2-gate
* set path is ~0.2 ns of the 0.63 ns decision at ss -40 C.
* nor A: qb = !(sl | q)
Xn1a qa  sl   vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xn1b qb  q    qa   vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xn1c qb  sl   vss  vss  sg13_lv_nmos w=1u l=0.13u
Xn1d qb  q    vss  vss  sg13_lv_nmos w=1u l=0.13u
* nor B: q = !(rl | qb)
Xn2a qc  rl   vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xn2b q   qb   qc   vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xn2c q   rl   vss  vss  sg13_lv_nmos w=1u l=0.13u
Xn2d q   qb   vss  vss  sg13_lv_nmos w=1u l=0.13u

.ends comparator
