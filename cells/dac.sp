* dac: 7-level-step feedback DAC (7 split RZ cells), retiming flip-flops, bias, cancelling sources.
* Ports: outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd iref vddd vdda vss
*   q[6:0]  : quantizer decisions (SR latch outputs), retimed on clkd rising into qr[6:0];
*             qr[6:0] also leave the block for the logic and the bitstream (R6).
*   iref    : 10 uA = V_ref/R_rppd SOURCED by the bias into this block's cascoded NMOS diode.
*   outp/outn: to the virtual grounds (~0.72 V). Cell k sinks I_u from outp when qr_k = 1
*             while clkd is high; zero differential while clkd is low.
* I_u/2 = 10 uA * 3u/WDIO: the mirror ratio is the width of Mdm alone (9.09u -> I_u = 6.6 uA).
.subckt dac outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd iref vddd vdda vss
* --- retiming flip-flops, one per bit (separate instances)
Xf6 q6 clkd qr6 qrb6 vddd vss dff
Xf5 q5 clkd qr5 qrb5 vddd vss dff
Xf4 q4 clkd qr4 qrb4 vddd vss dff
Xf3 q3 clkd qr3 qrb3 vddd vss dff
Xf2 q2 clkd qr2 qrb2 vddd vss dff
Xf1 q1 clkd qr1 qrb1 vddd vss dff
Xf0 q0 clkd qr0 qrb0 vddd vss dff
* --- cell gating clock clke: clkd through 4 inverters, a little slower than the flip-flop's
* clk->q (3 gates + local clock inverter), so a cell never shows the old qr at the pulse start.
* Both edges go through the same inverters: the pulse stays T/2 wide.
Mg1p g1 clkd vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Mg1n g1 clkd vss  vss  sg13_lv_nmos w=0.3u l=0.13u
Mg2p g2 g1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Mg2n g2 g1 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
Mg3p g3 g2 vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Mg3n g3 g2 vss  vss  sg13_lv_nmos w=0.6u l=0.13u
* last stage drives 14 NAND inputs (~14 x 1.5 fF) plus wire
Mg4p clke g3 vddd vddd sg13_lv_pmos w=3u l=0.13u
Mg4n clke g3 vss  vss  sg13_lv_nmos w=1.5u l=0.13u
Cwe clke vss cparasitic c=15f
* --- the seven cells (no m: each draws its own mismatch)
Xc6 outp outn qr6 clke vbn vbc vddd vdda vss dac_cell
Xc5 outp outn qr5 clke vbn vbc vddd vdda vss dac_cell
Xc4 outp outn qr4 clke vbn vbc vddd vdda vss dac_cell
Xc3 outp outn qr3 clke vbn vbc vddd vdda vss dac_cell
Xc2 outp outn qr2 clke vbn vbc vddd vdda vss dac_cell
Xc1 outp outn qr1 clke vbn vbc vddd vdda vss dac_cell
Xc0 outp outn qr0 clke vbn vbc vddd vdda vss dac_cell
* --- bias: cascoded diode replica of one half-cell sink. vbn is the iref pin itself
* (low-voltage cascode mirror: the gate of Mdm is tied to the top of the cascode).
* MIRROR RATIO: I_u/2 = 10 uA * (3u / w of Mdm). 9.09u -> I_u = 6.6 uA.
Mdc iref vbc nd vss sg13_lv_nmos w=6.06u l=0.5u
Mdm nd iref vss vss sg13_lv_nmos w=9.09u l=12u
* vbn is iref; decoupled against clock feedthrough into the 14 sink gates
Xdn iref vss cap_cmim w=10u l=10u
* I_u copy (two half units) into the PMOS diode that biases the cancelling sources
Mpc pdc vbc pdm vss sg13_lv_nmos w=4u l=0.5u
Mpm pdm iref vss vss sg13_lv_nmos w=6u l=12u
Mpd vbp vbp vdda vdda sg13_lv_pmos w=4u l=4u m=2
* cascode bias branch: I_u/2 from a PMOS unit into a weak diode (Mvc, W/L 1/4 of the
* cascode) stacked on a sink replica (Mvr): the sinks sit ~0.1 V above their saturation edge
Mvp vbc vbp vdda vdda sg13_lv_pmos w=4u l=4u
Mvc vbc vbc nvr vss sg13_lv_nmos w=0.5u l=0.5u
Mvr nvr iref vss vss sg13_lv_nmos w=3u l=12u
Xdc vbc vss cap_cmim w=10u l=10u
* cancelling sources: 3.5 I_u per side = 7 PMOS units (the mean sink current of 7 cells)
Mxp outp vbp vdda vdda sg13_lv_pmos w=4u l=4u m=7
Mxn outn vbp vdda vdda sg13_lv_pmos w=4u l=4u m=7
.ends dac
