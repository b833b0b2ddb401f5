* dac: 7-level-step feedback DAC (7 split RZ cells), retiming flip-flops, bias, cancelling sources.
* Ports: outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd iref vddd vdda vss
*   q[6:0]  : quantizer decisions (SR latch outputs), retimed on clkd rising into qr[6:0];
*             qr[6:0] also leave the block for the logic and the bitstream (R6).
*   iref    : 10 uA = V_ref/R_rppd SOURCED by the bias into this block's cascoded NMOS diode.
*   outp/outn: to the virtual grounds (~0.72 V). Cell k sinks I_u from outp when qr_k = 1
*             while clkd is high; zero differential while clkd is low.
* I_u/2 = 10 uA * 5u/(3 x w of Mdm): the mirror ratio is the width of Mdm alone
* (3 units of 5.05u -> I_u = 6.6 uA; units of (almost) the sink's width, because the kit's
* narrow-width shift made a 9.09u:3u pair miss its ratio by ~15 %).
.subckt dac outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd iref vddd vdda vss
* --- retiming flip-flops, one per bit (separate instances)
Xf6 q6 clkd qr6 qrb6 vddd vss dff
Xf5 q5 clkd qr5 qrb5 vddd vss dff
Xf4 q4 clkd qr4 qrb4 vddd vss dff
Xf3 q3 clkd qr3 qrb3 vddd vss dff
Xf2 q2 clkd qr2 qrb2 vddd vss dff
Xf1 q1 clkd qr1 qrb1 vddd vss dff
Xf0 q0 clkd qr0 qrb0 vddd vss dff
* --- cell gating clock clke: clkd through 4 stages that copy the flip-flop's clk->q path
* (two stacked-device inverters like its clocked inverters, then two plain ones),
* so the gating edge lands after qr (0.08 ns at tt, 0.14 ns at ss_hot) and a cell never starts its pulse
* with the old qr (first cut with 4 plain inverters: clke 0.07-0.12 ns BEFORE qr, failures).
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
Xc6 outp outn qr6 clke iref vbc vddd vdda vss dac_cell
Xc5 outp outn qr5 clke iref vbc vddd vdda vss dac_cell
Xc4 outp outn qr4 clke iref vbc vddd vdda vss dac_cell
Xc3 outp outn qr3 clke iref vbc vddd vdda vss dac_cell
Xc2 outp outn qr2 clke iref vbc vddd vdda vss dac_cell
Xc1 outp outn qr1 clke iref vbc vddd vdda vss dac_cell
Xc0 outp outn qr0 clke iref vbc vddd vdda vss dac_cell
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
* cascode bias: I_u/2 from a PMOS unit into one weak diode (W/L = 1/9). L = 4.5u chosen over
* corners (op sweep 2u..16u, then loop settling): sink drain 0.21 V at ss_cold (I_u -0.9 %),
* 0.35 V at ss_hot with cascode Vds 0.16 V. At L = 6u the ss_hot cascode sat at Vds 0.10 V and
* the cell settled with a 2 ns tail (+3 % of full scale): loop delay 2.31 ns
* there. (A sink replica under the diode left its drain undefined: failures.)
XMvp vbc vbp vdda vdda sg13_lv_pmos w=4u l=4u
XMvc vbc vbc vss vss sg13_lv_nmos w=0.5u l=4.5u
* vbc decoupling 1.9 pF: the 14 cascode gates kick vbc at each clke edge (4.7 mV with 0.15 pF)
* and the 3.3 uA diode (~33 kohm) let it recover in ~2 ns, a +3 % tail on the pulse at ss_hot
Xdc vbc vss cap_cmim w=36u l=36u
* cancelling sources: 3.5 I_u per side = 7 PMOS units (the mean sink current of 7 cells)
XMxp outp vbp vdda vdda sg13_lv_pmos w=4u l=4u m=7
XMxn outn vbp vdda vdda sg13_lv_pmos w=4u l=4u m=7
.ends dac
