* 8-bit binary trim bank
.subckt capbank a b t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss
+ cu=2.35 wpu=0.05u wdu=0
* a: switched end, a virtual ground X; b: plain end (V_o or Y)
* t7..t0: static trim code, t = 1 switches the bit in; tb7..tb0: complements
* cu: LSB in fF; wpu: switch width per fF; wdu: dummy width per fF (0: minimum dummy)
* Bit k is one MIM of 2^k cu, its length solved from the kit's area and perimeter terms
* (1.5 fF/um2, 0.04 fF/um), so a C_p bit can be an exact non-integer multiple of its C_n bit.
* The switch width scales with the bit, so omega R_on C is the same for every bit.
xb0 a b t0 tb0 vddd vss capbank_bit cw={max(1.2,sqrt(cu*1/1.5))*1u} cl={(cu*1-0.08*max(1.2,sqrt(cu*1/1.5)))/(1.5*max(1.2,sqrt(cu*1/1.5))+0.08)*1u} wp={max(0.3u,cu*1*wpu)} wd={max(0.15u,cu*1*wdu)}
xb1 a b t1 tb1 vddd vss capbank_bit cw={max(1.2,sqrt(cu*2/1.5))*1u} cl={(cu*2-0.08*max(1.2,sqrt(cu*2/1.5)))/(1.5*max(1.2,sqrt(cu*2/1.5))+0.08)*1u} wp={max(0.3u,cu*2*wpu)} wd={max(0.15u,cu*2*wdu)}
xb2 a b t2 tb2 vddd vss capbank_bit cw={max(1.2,sqrt(cu*4/1.5))*1u} cl={(cu*4-0.08*max(1.2,sqrt(cu*4/1.5)))/(1.5*max(1.2,sqrt(cu*4/1.5))+0.08)*1u} wp={max(0.3u,cu*4*wpu)} wd={max(0.15u,cu*4*wdu)}
xb3 a b t3 tb3 vddd vss capbank_bit cw={max(1.2,sqrt(cu*8/1.5))*1u} cl={(cu*8-0.08*max(1.2,sqrt(cu*8/1.5)))/(1.5*max(1.2,sqrt(cu*8/1.5))+0.08)*1u} wp={max(0.3u,cu*8*wpu)} wd={max(0.15u,cu*8*wdu)}
xb4 a b t4 tb4 vddd vss capbank_bit cw={max(1.2,sqrt(cu*16/1.5))*1u} cl={(cu*16-0.08*max(1.2,sqrt(cu*16/1.5)))/(1.5*max(1.2,sqrt(cu*16/1.5))+0.08)*1u} wp={max(0.3u,cu*16*wpu)} wd={max(0.15u,cu*16*wdu)}
xb5 a b t5 tb5 vddd vss capbank_bit cw={max(1.2,sqrt(cu*32/1.5))*1u} cl={(cu*32-0.08*max(1.2,sqrt(cu*32/1.5)))/(1.5*max(1.2,sqrt(cu*32/1.5))+0.08)*1u} wp={max(0.3u,cu*32*wpu)} wd={max(0.15u,cu*32*wdu)}
xb6 a b t6 tb6 vddd vss capbank_bit cw={max(1.2,sqrt(cu*64/1.5))*1u} cl={(cu*64-0.08*max(1.2,sqrt(cu*64/1.5)))/(1.5*max(1.2,sqrt(cu*64/1.5))+0.08)*1u} wp={max(0.3u,cu*64*wpu)} wd={max(0.15u,cu*64*wdu)}
xb7 a b t7 tb7 vddd vss capbank_bit cw={max(1.2,sqrt(cu*128/1.5))*1u} cl={(cu*128-0.08*max(1.2,sqrt(cu*128/1.5)))/(1.5*max(1.2,sqrt(cu*128/1.5))+0.08)*1u} wp={max(0.3u,cu*128*wpu)} wd={max(0.15u,cu*128*wdu)}
.ends capbank
