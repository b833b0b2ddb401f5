* capbank -- 8-bit binary trim bank of unit MIMs with transmission-gate switches (IHP SG13G2)
* Ports: a b t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss
*   a     : switched end (the switches sit here). C_n bank: a = X (quiet, ~0.72 V CM);
*           C_p bank: a = V_o (driven by the OTA, so the off units' junctions hang on the
*           OTA output and reach Y only through their own MIM in series: small off load).
*   b     : plain end (C_n bank: V_o; C_p bank: Y).
*   t7..t0: static trim code, vddd logic levels, t = 1 switches the bit in.
*   tb7..tb0: their complements, made once in the resonator for all four banks (static: one
*           inverter per bit serves every bank; fewer devices in the whole-modulator run).
*   vddd/vss: switch-driver supply; PMOS switch wells on vddd.
* Parameters: n0..n7 = unit MIMs per bit (unit cu = 1.2 x 1.2 um ~ 2.35 fF incl. perimeter);
*   wpu/wnu = PMOS/NMOS switch width per unit (switch R_on scales as 1/units: the same
*   omega*R_on*C for every bit); the small bits floor at minimum width.
* C_n bank: n = 1,2,4,..,128 (LSB 2.35 fF = 0.35 % of C_n(0)); C_p bank: 2,4,..,256 (exactly 2x;
* the fixed parts set C_p/C_n at 41:20, see resonator.sp). Switches: a TG at the a end; at
* ss_cold (1.08 V, -40 C) no placement gives overdrive: R_on of the C_p MSB peaks at ~10 k
* near 0.55 V (bank_ron), the known open problem of R3.
* Each unit is its own MIM with the same shape, so the perimeter term scales with the count.
.subckt capbank a b t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss
+ n0=1 n1=2 n2=4 n3=8 n4=16 n5=32 n6=64 n7=128 wpu=0.08u wnu=0.04u
xb0 a b t0 tb0 vddd vss capbank_bit n={n0} wp={max(0.3u,n0*wpu)} wn={max(0.15u,n0*wnu)}
xb1 a b t1 tb1 vddd vss capbank_bit n={n1} wp={max(0.3u,n1*wpu)} wn={max(0.15u,n1*wnu)}
xb2 a b t2 tb2 vddd vss capbank_bit n={n2} wp={max(0.3u,n2*wpu)} wn={max(0.15u,n2*wnu)}
xb3 a b t3 tb3 vddd vss capbank_bit n={n3} wp={max(0.3u,n3*wpu)} wn={max(0.15u,n3*wnu)}
xb4 a b t4 tb4 vddd vss capbank_bit n={n4} wp={max(0.3u,n4*wpu)} wn={max(0.15u,n4*wnu)}
xb5 a b t5 tb5 vddd vss capbank_bit n={n5} wp={max(0.3u,n5*wpu)} wn={max(0.15u,n5*wnu)}
xb6 a b t6 tb6 vddd vss capbank_bit n={n6} wp={max(0.3u,n6*wpu)} wn={max(0.15u,n6*wnu)}
xb7 a b t7 tb7 vddd vss capbank_bit n={n7} wp={max(0.3u,n7*wpu)} wn={max(0.15u,n7*wnu)}
.ends capbank
