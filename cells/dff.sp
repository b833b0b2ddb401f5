* dff: positive-edge static master-slave flip-flop (C2MOS clocked inverters), on vddd.
* Ports: d clk q qb vddd vss
* Used by the DAC to retime q[6:0] on clkd rising (R6); q/qb are buffered so the
* storage nodes see no external load. Minimum-size logic: 64 MHz leaves ~15 ns of slack.
.subckt dff d clk q qb vddd vss
* local clock inverter: ckb = !clk (2x: it drives 4 clocked gates and gates the slave's PMOS)
XMckp ckb clk vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMckn ckb clk vss  vss  sg13_lv_nmos w=0.6u l=0.13u
* master input: clocked inverter d -> m, transparent while clk low
XMm1p m1p d   vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMm2p m   clk m1p  vddd sg13_lv_pmos w=0.6u l=0.13u
XMm2n m   ckb m1n  vss  sg13_lv_nmos w=0.3u l=0.13u
XMm1n m1n d   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* master storage inverter m -> mb
XMmip mb m vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMmin mb m vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* master keeper: clocked inverter mb -> m, on while clk high (long L: weak, never fights the input)
XMk1p k1p mb  vddd vddd sg13_lv_pmos w=0.3u l=0.3u
XMk2p m   ckb k1p  vddd sg13_lv_pmos w=0.3u l=0.13u
XMk2n m   clk k1n  vss  sg13_lv_nmos w=0.3u l=0.13u
XMk1n k1n mb  vss  vss  sg13_lv_nmos w=0.15u l=0.3u
* slave input: clocked inverter m -> s (s = d), transparent while clk high
* (2x: it is on the clk->q path)
XMs1p s1p m   vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMs2p s   ckb s1p  vddd sg13_lv_pmos w=1.2u l=0.13u
XMs2n s   clk s1n  vss  sg13_lv_nmos w=0.6u l=0.13u
XMs1n s1n m   vss  vss  sg13_lv_nmos w=0.6u l=0.13u
* slave storage inverter s -> sb
XMsip sb s vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMsin sb s vss  vss  sg13_lv_nmos w=0.6u l=0.13u
* slave keeper: clocked inverter sb -> s, on while clk low
XMj1p j1p sb  vddd vddd sg13_lv_pmos w=0.3u l=0.3u
XMj2p s   clk j1p  vddd sg13_lv_pmos w=0.3u l=0.13u
XMj2n s   ckb j1n  vss  sg13_lv_nmos w=0.3u l=0.13u
XMj1n j1n sb  vss  vss  sg13_lv_nmos w=0.15u l=0.3u
* output buffers (drive the DAC cell's decoder and the qr wire to the logic, ~20 fF)
XMqp q  sb vddd vddd sg13_lv_pmos w=1.2u l=0.13u
XMqn q  sb vss  vss  sg13_lv_nmos w=0.6u l=0.13u
* qb: minimum inverter, kept off the clk->q path (the DAC leaves it open)
XMbp qb s  vddd vddd sg13_lv_pmos w=0.3u l=0.13u
XMbn qb s  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
.ends dff
