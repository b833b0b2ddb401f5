* capbank -- 8-bit binary trim bank: one MIM a bit, switched at its a end (IHP SG13G2)
* Ports: a b t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss
*   a     : switched end, a virtual ground X in both banks of the resonator (CM ~0.72 V, quiet).
*   b     : plain end (C_n bank: V_o; C_p bank: Y, between R_p and C_p).
*   t7..t0: static trim code, vddd logic levels, t = 1 switches the bit in.
*   tb7..tb0: their complements, made once in the resonator for all four banks.
*   vddd/vss: the switch gates' rails (tb = vddd: off); the PMOS wells sit on a (capbank_bit).
* Parameters:
*   cu   : capacitance of the LSB in fF (C_n bank 2.35 fF = 0.35 % of C_n(0), the old 1.2 x 1.2 um
*          unit); bit k holds 2^k cu, one MIM whose width is sqrt(area) (>= 1.2 um) and whose
*          length solves C = 1.5 fF/um2 * w*l + 0.04 fF/um * 2(w + l) (the kit's cmim area and
*          perimeter terms), so every bit is an exact binary share and a C_p bit can be an exact
*          non-integer multiple (the ratio) of its C_n bit.
*   wpu  : PMOS switch width per fF of bit (R_on scales as 1/C: the same omega*R_on*C for
*          every bit); the small bits floor at minimum width.
*   wdu  : always-off dummy PMOS per fF of bit (junction and overlap of the floating plate to a
*          only), to give a bank the same off-state share as another bank (see resonator.sp); it
*          floors at 0.15 um (wdu = 0: a minimum dummy on every bit).
.subckt capbank a b t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss
+ cu=2.35 wpu=0.05u wdu=0
xb0 a b t0 tb0 vddd vss capbank_bit cw={max(1.2,sqrt(cu*1/1.5))*1u} cl={(cu*1-0.08*max(1.2,sqrt(cu*1/1.5)))/(1.5*max(1.2,sqrt(cu*1/1.5))+0.08)*1u} wp={max(0.3u,cu*1*wpu)} wd={max(0.15u,cu*1*wdu)}
xb1 a b t1 tb1 vddd vss capbank_bit cw={max(1.2,sqrt(cu*2/1.5))*1u} cl={(cu*2-0.08*max(1.2,sqrt(cu*2/1.5)))/(1.5*max(1.2,sqrt(cu*2/1.5))+0.08)*1u} wp={max(0.3u,cu*2*wpu)} wd={max(0.15u,cu*2*wdu)}
xb2 a b t2 tb2 vddd vss capbank_bit cw={max(1.2,sqrt(cu*4/1.5))*1u} cl={(cu*4-0.08*max(1.2,sqrt(cu*4/1.5)))/(1.5*max(1.2,sqrt(cu*4/1.5))+0.08)*1u} wp={max(0.3u,cu*4*wpu)} wd={max(0.15u,cu*4*wdu)}
xb3 a b t3 tb3 vddd vss capbank_bit cw={max(1.2,sqrt(cu*8/1.5))*1u} cl={(cu*8-0.08*max(1.2,sqrt(cu*8/1.5)))/(1.5*max(1.2,sqrt(cu*8/1.5))+0.08)*1u} wp={max(0.3u,cu*8*wpu)} wd={max(0.15u,cu*8*wdu)}
xb4 a b t4 tb4 vddd vss capbank_bit cw={max(1.2,sqrt(cu*16/1.5))*1u} cl={(cu*16-0.08*max(1.2,sqrt(cu*16/1.5)))/(1.5*max(1.2,sqrt(cu*16/1.5))+0.08)*1u} wp={max(0.3u,cu*16*wpu)} wd={max(0.15u,cu*16*wdu)}
xb5 a b t5 tb5 vddd vss capbank_bit cw={max(1.2,sqrt(cu*32/1.5))*1u} cl={(cu*32-0.08*max(1.2,sqrt(cu*32/1.5)))/(1.5*max(1.2,sqrt(cu*32/1.5))+0.08)*1u} wp={max(0.3u,cu*32*wpu)} wd={max(0.15u,cu*32*wdu)}
xb6 a b t6 tb6 vddd vss capbank_bit cw={max(1.2,sqrt(cu*64/1.5))*1u} cl={(cu*64-0.08*max(1.2,sqrt(cu*64/1.5)))/(1.5*max(1.2,sqrt(cu*64/1.5))+0.08)*1u} wp={max(0.3u,cu*64*wpu)} wd={max(0.15u,cu*64*wdu)}
xb7 a b t7 tb7 vddd vss capbank_bit cw={max(1.2,sqrt(cu*128/1.5))*1u} cl={(cu*128-0.08*max(1.2,sqrt(cu*128/1.5)))/(1.5*max(1.2,sqrt(cu*128/1.5))+0.08)*1u} wp={max(0.3u,cu*128*wpu)} wd={max(0.15u,cu*128*wdu)}
.ends capbank
