* clockgen: clock buffers and the DAC's delayed clock, on vddd.
* Ports: clk clkc clkd vddd vss
*   clkc: clk buffered (2 inverters) for the 7 comparators (~7 x 10 fF + wire).
*   clkd: clk delayed t_r ~ 1.0 ns (tt) through ONE inverter chain, so both edges see the
*         same delay and the DAC pulse stays T/2 wide; it drives 7 retiming flip-flops + wire.
* The chain is plain CMOS (no bias): its delay tracks the comparator's decision time over corners.
.subckt clockgen clk clkc clkd vddd vss
* --- input inverter shared by both paths (one small load on the clk pin)
XMi0p c0 clk vddd vddd sg13_lv_pmos w=2u l=0.13u
XMi0n c0 clk vss  vss  sg13_lv_nmos w=1u l=0.13u
* --- clkc = !c0: fan-out 3 from c0, drives ~120 fF in ~40 ps
XMc1p clkc c0 vddd vddd sg13_lv_pmos w=6u l=0.13u
XMc1n clkc c0 vss  vss  sg13_lv_nmos w=3u l=0.13u
XCwc clkc vss cparasitic c=40f
* --- clkd delay line: 5 slow inverters (long L, load of the next long-L gate), then 2 buffers
* (c0 + 7 stages: even, clkd in phase with clk). The slow stages' L sets t_r: 0.45u gives
* t_r ~ 0.9 ns at tt, ~1.1 ns at ss_cold, where the comparator decides at 2 mV in ~0.76 ns
* and the retiming flip-flop needs ~0.1 ns of set-up: t_r is the loop delay's largest term.
XMd1p d1 c0 vddd vddd sg13_lv_pmos w=0.6u l=0.45u
XMd1n d1 c0 vss  vss  sg13_lv_nmos w=0.3u l=0.45u
XMd2p d2 d1 vddd vddd sg13_lv_pmos w=0.6u l=0.45u
XMd2n d2 d1 vss  vss  sg13_lv_nmos w=0.3u l=0.45u
XMd3p d3 d2 vddd vddd sg13_lv_pmos w=0.6u l=0.45u
XMd3n d3 d2 vss  vss  sg13_lv_nmos w=0.3u l=0.45u
XMd4p d4 d3 vddd vddd sg13_lv_pmos w=0.6u l=0.45u
XMd4n d4 d3 vss  vss  sg13_lv_nmos w=0.3u l=0.45u
XMd5p d5 d4 vddd vddd sg13_lv_pmos w=0.6u l=0.45u
XMd5n d5 d4 vss  vss  sg13_lv_nmos w=0.3u l=0.45u
XMd7p d7 d5 vddd vddd sg13_lv_pmos w=1u l=0.13u
XMd7n d7 d5 vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* output stage: 7 flip-flops (~3 fF each on clk) + gating inverter + wire ~ 50 fF
XMd8p clkd d7 vddd vddd sg13_lv_pmos w=4u l=0.13u
XMd8n clkd d7 vss  vss  sg13_lv_nmos w=2u l=0.13u
XCwd clkd vss cparasitic c=30f
.ends clockgen
