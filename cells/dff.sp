* dff: positive-edge static master-slave flip-flop (C2MOS clocked inverters), on vddd.
* Ports: d clk q qb vddd vss
* Used by the DAC to retime q[6:0] on clkd rising (R6); q/qb are buffered so the
* storage nodes see no external load. Minimum-size logic: 64 MHz leaves ~15 ns of slack.
.subckt dff d clk q qb vddd vss
* local clock inverter: ckb = !clk
Mckp ckb clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Mckn ckb clk vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* master input: clocked inverter d -> m, transparent while clk low
Mm1p m1p d   vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Mm2p m   clk m1p  vddd sg13_lv_pmos w=0.6u l=0.13u
Mm2n m   ckb m1n  vss  sg13_lv_nmos w=0.3u l=0.13u
Mm1n m1n d   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* master storage inverter m -> mb
Mmip mb m vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Mmin mb m vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* master keeper: clocked inverter mb -> m, on while clk high (long L: weak, never fights the input)
Mk1p k1p mb  vddd vddd sg13_lv_pmos w=0.3u l=0.3u
Mk2p m   ckb k1p  vddd sg13_lv_pmos w=0.3u l=0.13u
Mk2n m   clk k1n  vss  sg13_lv_nmos w=0.3u l=0.13u
Mk1n k1n mb  vss  vss  sg13_lv_nmos w=0.15u l=0.3u
* slave input: clocked inverter m -> s (s = d), transparent while clk high
Ms1p s1p m   vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Ms2p s   ckb s1p  vddd sg13_lv_pmos w=0.6u l=0.13u
Ms2n s   clk s1n  vss  sg13_lv_nmos w=0.3u l=0.13u
Ms1n s1n m   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* slave storage inverter s -> sb
Msip sb s vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Msin sb s vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* slave keeper: clocked inverter sb -> s, on while clk low
Mj1p j1p sb  vddd vddd sg13_lv_pmos w=0.3u l=0.3u
Mj2p s   clk j1p  vddd sg13_lv_pmos w=0.3u l=0.13u
Mj2n s   ckb j1n  vss  sg13_lv_nmos w=0.3u l=0.13u
Mj1n j1n sb  vss  vss  sg13_lv_nmos w=0.15u l=0.3u
* output buffers (drive the DAC cell's decoder and the qr wire to the logic, ~20 fF)
Mqp q  sb vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Mqn q  sb vss  vss  sg13_lv_nmos w=0.6u l=0.13u
Mbp qb s  vddd vddd sg13_lv_pmos w=1.2u l=0.13u
Mbn qb s  vss  vss  sg13_lv_nmos w=0.6u l=0.13u
.ends dff
