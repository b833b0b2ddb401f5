* Clock buffers and DAC delay line
.subckt clockgen clk clkc clkd vddd vss
* clkc: clk buffered, to the 7 comparators
* clkd: clk delayed by t_r, to the 7 retiming flip-flops
* The delay line is plain CMOS, unbiased, so its delay tracks the comparator's decision time over
* corners.

* --- input inverter shared by both paths, one small load on clk
XMi0p c0 clk vddd vddd sg13_lv_pmos w=2u l=0.13u
XMi0n c0 clk vss  vss  sg13_lv_nmos w=1u l=0.13u

* --- clkc = !c0: fan-out 3, ~120 fF in ~40 ps
XMc1p clkc c0 vddd vddd sg13_lv_pmos w=6u l=0.13u
XMc1n clkc c0 vss  vss  sg13_lv_nmos w=3u l=0.13u
XCwc clkc vss cparasitic c=40f

* --- clkd delay line: 5 slow inverters, then 2 buffers, even so clkd is in phase with clk
* Both edges take the same chain, so the DAC pulse stays T/2 wide. t_r is the loop delay's largest
* term; it must cover the comparator's decision and the flip-flop's set-up at ss_cold.
XMd1p d1 c0 vddd vddd sg13_lv_pmos w=0.6u l=0.45u    ; L 0.45 sets t_r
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
* output stage: 7 flip-flops, gating inverter and wire, ~50 fF
XMd8p clkd d7 vddd vddd sg13_lv_pmos w=4u l=0.13u
XMd8n clkd d7 vss  vss  sg13_lv_nmos w=2u l=0.13u
XCwd clkd vss cparasitic c=30f
.ends clockgen
