* dac: 7-level-step feedback DAC (7 split RZ cells), retiming flip-flops, bias, cancelling sources.
* Ports: outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd iref vddd vdda vss
*   q[6:0]  : quantizer decisions (SR latch outputs), retimed on clkd rising (qd[6:0], to the cells);
*   qr[6:0] : the same bits through buffers of their own, for the logic and the bitstream (R6, V10).
*   iref    : 10 uA = V_ref/R_rppd SOURCED by the bias into this block's cascoded NMOS diode.
*   outp/outn: to the virtual grounds (~0.72 V). Cell k sinks I_u from outp when qr_k = 1
*             while clkd is high; zero differential while clkd is low.
* I_u/2 = 10 uA * 5u/(3 x w of Mdm): the mirror ratio is the width of Mdm alone
* (3 units of 5.05u -> I_u = 6.6 uA; units of (almost) the sink's width, because the kit's
* narrow-width shift made a 9.09u:3u pair miss its ratio by ~15 %).
.subckt dac outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd iref vddd vdda vss
* --- retiming flip-flops, one per bit (separate instances). Each flip-flop's q (qd) drives only its
* DAC cell's decoder; the logic's copy qr is buffered from qb by an inverter of its own, so the route
* to the logic and its pins (20-50 fF, a cparasitic in the top cell) do not slow qd, on which the
* gating-clock margin rests (design review V10: clke lands only 0.08-0.14 ns after qd).
Xf6 q6 clkd qd6 qdb6 vddd vss dff
Xf5 q5 clkd qd5 qdb5 vddd vss dff
Xf4 q4 clkd qd4 qdb4 vddd vss dff
Xf3 q3 clkd qd3 qdb3 vddd vss dff
Xf2 q2 clkd qd2 qdb2 vddd vss dff
Xf1 q1 clkd qd1 qdb1 vddd vss dff
Xf0 q0 clkd qd0 qdb0 vddd vss dff
* logic buffers: qr = !qb; 1.2/0.6 um drives 50 fF in ~0.1 ns (the logic samples qr at clk falling,
* mid-window, so only a settled level matters); their gates add ~2 fF to the flip-flop's qb.
XMo6p qr6 qdb6 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMo6n qr6 qdb6 vss  vss  sg13_lv_nmos w=0.6u l=0.13u
XMo5p qr5 qdb5 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMo5n qr5 qdb5 vss  vss  sg13_lv_nmos w=0.6u l=0.13u
XMo4p qr4 qdb4 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMo4n qr4 qdb4 vss  vss  sg13_lv_nmos w=0.6u l=0.13u
XMo3p qr3 qdb3 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMo3n qr3 qdb3 vss  vss  sg13_lv_nmos w=0.6u l=0.13u
XMo2p qr2 qdb2 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMo2n qr2 qdb2 vss  vss  sg13_lv_nmos w=0.6u l=0.13u
XMo1p qr1 qdb1 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMo1n qr1 qdb1 vss  vss  sg13_lv_nmos w=0.6u l=0.13u
XMo0p qr0 qdb0 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMo0n qr0 qdb0 vss  vss  sg13_lv_nmos w=0.6u l=0.13u
* --- cell gating clock clke: clkd through 4 stages that copy the flip-flop's clk->q path
* (two stacked-device inverters like its clocked inverters, then two plain ones),
* so the gating edge lands after qd (loopdelay prints the skew, clke_qd_skew_ns) and a cell never starts its
* pulse with the old bit (first cut with 4 plain inverters: clke 0.07-0.12 ns BEFORE qr, failures).
* Both edges go through the same stages: the pulse stays T/2 wide.
XMg1p g1 clkd g1p  vddd sg13_lv_pmos w=0.6u l=0.13u
XMg1q g1p vss vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMg1n g1 clkd g1n  vss  sg13_lv_nmos w=0.3u l=0.13u
XMg1m g1n vddd vss vss  sg13_lv_nmos w=0.3u l=0.13u
XMg2p g2 g1 g2p  vddd sg13_lv_pmos w=0.6u l=0.13u
XMg2q g2p vss vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMg2n g2 g1 g2n  vss  sg13_lv_nmos w=0.3u l=0.13u
XMg2m g2n vddd vss vss  sg13_lv_nmos w=0.3u l=0.13u
XMg5p g5 g2 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMg5n g5 g2 vss  vss  sg13_lv_nmos w=0.6u l=0.13u
* last stage drives 14 NAND inputs (~14 x 1.5 fF) plus wire
XMg6p clke g5 vddd vddd sg13_lv_pmos w=3u l=0.13u
XMg6n clke g5 vss  vss  sg13_lv_nmos w=1.5u l=0.13u
XCwe clke vss cparasitic c=15f
* --- the seven cells (no m: each draws its own mismatch)
Xc6 outp outn qd6 clke iref vbc vddd vdda vss dac_cell
Xc5 outp outn qd5 clke iref vbc vddd vdda vss dac_cell
Xc4 outp outn qd4 clke iref vbc vddd vdda vss dac_cell
Xc3 outp outn qd3 clke iref vbc vddd vdda vss dac_cell
Xc2 outp outn qd2 clke iref vbc vddd vdda vss dac_cell
Xc1 outp outn qd1 clke iref vbc vddd vdda vss dac_cell
Xc0 outp outn qd0 clke iref vbc vddd vdda vss dac_cell
* --- bias: cascoded diode replica of one half-cell sink. vbn is the iref pin itself
* (low-voltage cascode mirror: the gate of Mdm is tied to the top of the cascode).
* MIRROR RATIO: I_u/2 = 10 uA * 5u / (3 * w of Mdm). w = 5.05u -> I_u = 6.6 uA.
XMdc iref vbc nd vss sg13_lv_nmos w=2u l=0.5u m=3
XMdm nd iref vss vss sg13_lv_nmos w=5.05u l=21u m=3
* vbn is iref; decoupled against clock feedthrough into the 14 sink gates
Xdn iref vss cap_cmim w=10u l=10u
* I_u copy (two half units) into the PMOS diode that biases the cancelling sources
XMpc vbp vbc pdm vss sg13_lv_nmos w=2u l=0.5u m=2
XMpm pdm iref vss vss sg13_lv_nmos w=5u l=21u m=2
XMpd vbp vbp vdda vdda sg13_lv_pmos w=4u l=4u m=2
* cascode bias: I_u/2 from a PMOS unit into a replica of one cascode (2u/0.5u, diode) standing on an
* rppd resistor R_x: vbc = Vgs_cascode(I_u/2) + (I_u/2) R_x, so every sink's drain sits at
* (I_u/2) R_x = V_ref R_x/(2 R_ref), ~0.25 V at every corner and temperature (I_u = V_ref/R_rppd:
* the product follows V_ref alone). The first cut's weak diode (0.5u/4.5u) set the sink drain at
* 0.21 V at ss_cold but 0.355 V at slow MOS / fast passives / 105 C, where the cascode was left
* with 0.15 V of Vds; a 50 mV dip of the switch node at each switching then took it out of
* saturation, and its drain (~40 fF of the long sink) recovered with tau ~0.5 ns: loop delay
* 2.52 ns there (design review V9; design failures).
* R_x: 0.25 V / 3.3 uA = 76 k = 292 squares of w = 1u rppd.
XMvp vbc vbp vdda vdda sg13_lv_pmos w=4u l=4u
XMvc vbc vbc rx vss sg13_lv_nmos w=2u l=0.5u
XRvc rx vss vss rppd w=1u l=292u
* vbc decoupling 1.9 pF: the 14 cascode gates kick vbc at each clke edge (4.7 mV with 0.15 pF)
* and the 3.3 uA diode (~33 kohm) let it recover in ~2 ns, a +3 % tail on the pulse at ss_hot
Xdc vbc vss cap_cmim w=36u l=36u
* cancelling sources: 3.5 I_u per side = 7 PMOS units (the mean sink current of 7 cells)
XMxp outp vbp vdda vdda sg13_lv_pmos w=4u l=4u m=7
XMxn outn vbp vdda vdda sg13_lv_pmos w=4u l=4u m=7
.ends dac
