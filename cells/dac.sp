* Seven-cell RZ feedback DAC with retiming
.subckt dac outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd iref vddd vdda vss
* q[6:0]: quantizer decisions, retimed on clkd rising (qd, to the cells)
* qr[6:0]: the retimed bits, buffered for the logic
* iref: 10 uA from the bias cell into this block's cascoded NMOS diode
* outp, outn: to the virtual grounds; cell k sinks I_u from outp while qd_k = 1 and clkd is high

* --- retiming flip-flops, one a bit
* qd drives only its cell's decoder. The logic's copy is buffered from qb, so that the route to the
* logic does not slow qd, on which the gating clock's small margin rests.
Xf6 q6 clkd qd6 qdb6 vddd vss dff
Xf5 q5 clkd qd5 qdb5 vddd vss dff
Xf4 q4 clkd qd4 qdb4 vddd vss dff
Xf3 q3 clkd qd3 qdb3 vddd vss dff
Xf2 q2 clkd qd2 qdb2 vddd vss dff
Xf1 q1 clkd qd1 qdb1 vddd vss dff
Xf0 q0 clkd qd0 qdb0 vddd vss dff

* --- logic buffers, qr = !qb: 50 fF in ~0.1 ns, sampled mid-window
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

* --- cell gating clock clke
* clkd goes through four stages that copy the flip-flop's clk-to-q path (two stacked inverters, then
* two plain ones), so that clke lands after qd and no cell starts its pulse with the old bit. Both
* edges take the same path, so the pulse stays T/2 wide.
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
* last stage: 14 NAND inputs (~14 x 1.5 fF) and wire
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

* --- bias: cascoded diode replica of one half-cell sink, low-voltage cascode mirror
* The ratio is the width of Mdm alone, I_u/2 = 10 uA x 5u/(3 w), in units of about the sink's own
* width: the kit's narrow-width Vth shift spoils a ratio of unlike widths.
XMdc iref vbc nd vss sg13_lv_nmos w=2u l=0.5u m=3
XMdm nd iref vss vss sg13_lv_nmos w=5.05u l=21u m=3              ; I_u = 6.6 uA
* vbn (iref) decoupled against feedthrough from the 14 sink gates
Xdn iref vss cap_cmim w=10u l=10u

* --- I_u copy into the cancelling sources' PMOS diode
XMpc vbp vbc pdm vss sg13_lv_nmos w=2u l=0.5u m=2
XMpm pdm iref vss vss sg13_lv_nmos w=5u l=21u m=2
XMpd vbp vbp vdda vdda sg13_lv_pmos w=4u l=4u m=2

* --- cascode bias: a cascode replica on an rppd resistor R_x
* vbc = Vgs(I_u/2) + (I_u/2) R_x puts every sink's drain at (I_u/2) R_x = V_ref R_x/(2 R_ref),
* ~0.25 V at every corner and temperature, since I_u follows V_ref/R_rppd.
XMvp vbc vbp vdda vdda sg13_lv_pmos w=4u l=4u
XMvc vbc vbc rx vss sg13_lv_nmos w=2u l=0.5u
XRvc rx vss vss rppd w=1u l=292u                                ; R_x: 0.25 V / 3.3 uA = 76 k
Xdc vbc vss cap_cmim w=36u l=36u                                ; 1.9 pF: the 14 cascode gates kick vbc at each clke edge

* --- start-up: the cascode bias loop also rests with no current (vbc at 0 V, vbp at vdda)
* While vbc is low, su is high and XMs3 draws vbp down, so that XMvp lifts vbc; vbc at its ~0.6 V
* holds su near 0 V and XMs3 off.
XMs1 su vss vdda vdda sg13_lv_pmos w=0.15u l=10u                ; weak pull-up, ~0.2 uA
XMs2 su vbc vss vss sg13_lv_nmos w=1u l=0.5u                    ; sense: its uA at vbc ~Vth overrides XMs1
XMs3 vbp su vss vss sg13_lv_nmos w=0.5u l=4u                    ; ~5 uA pull-down: vbc up in ~0.5 us on its 1.9 pF

* --- cancelling sources: 3.5 I_u a side, the mean sink current of 7 cells
XMxp outp vbp vdda vdda sg13_lv_pmos w=4u l=4u m=7
XMxn outn vbp vdda vdda sg13_lv_pmos w=4u l=4u m=7
.ends dac
