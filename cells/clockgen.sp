* clockgen: clock buffers and the DAC's delayed clock, on vddd.
* Ports: clk clkc clkd vddd vss
*   clkc: clk buffered (2 inverters) for the 7 comparators (~7 x 10 fF + wire).
*   clkd: clk delayed t_r ~ 1.0 ns (tt) through ONE inverter chain, so both edges see the
*         same delay and the DAC pulse stays T/2 wide; it drives 7 retiming flip-flops + wire.
* The chain is plain CMOS (no bias): its delay tracks the comparator's decision time over corners.
.subckt clockgen clk clkc clkd vddd vss
* --- input inverter shared by both paths (one small load on the clk pin)
Mi0p c0 clk vddd vddd sg13_lv_pmos w=2u l=0.13u
Mi0n c0 clk vss  vss  sg13_lv_nmos w=1u l=0.13u
* --- clkc = !c0: fan-out 3 from c0, drives ~120 fF in ~40 ps
Mc1p clkc c0 vddd vddd sg13_lv_pmos w=6u l=0.13u
Mc1n clkc c0 vss  vss  sg13_lv_nmos w=3u l=0.13u
Cwc clkc vss cparasitic c=40f
* --- clkd delay line: 5 slow inverters (long L, load of the next long-L gate), then 2 buffers
* (c0 + 7 stages: even, clkd in phase with clk). The slow stages' L sets t_r.
Md1p d1 c0 vddd vddd sg13_lv_pmos w=0.6u l=0.5u
Md1n d1 c0 vss  vss  sg13_lv_nmos w=0.3u l=0.5u
Md2p d2 d1 vddd vddd sg13_lv_pmos w=0.6u l=0.5u
Md2n d2 d1 vss  vss  sg13_lv_nmos w=0.3u l=0.5u
Md3p d3 d2 vddd vddd sg13_lv_pmos w=0.6u l=0.5u
Md3n d3 d2 vss  vss  sg13_lv_nmos w=0.3u l=0.5u
Md4p d4 d3 vddd vddd sg13_lv_pmos w=0.6u l=0.5u
Md4n d4 d3 vss  vss  sg13_lv_nmos w=0.3u l=0.5u
Md5p d5 d4 vddd vddd sg13_lv_pmos w=0.6u l=0.5u
Md5n d5 d4 vss  vss  sg13_lv_nmos w=0.3u l=0.5u
Md7p d7 d5 vddd vddd sg13_lv_pmos w=1u l=0.13u
Md7n d7 d5 vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* output stage: 7 flip-flops (~3 fF each on clk) + gating inverter + wire ~ 50 fF
Md8p clkd d7 vddd vddd sg13_lv_pmos w=4u l=0.13u
Md8n clkd d7 vss  vss  sg13_lv_nmos w=2u l=0.13u
Cwd clkd vss cparasitic c=30f
.ends clockgen
