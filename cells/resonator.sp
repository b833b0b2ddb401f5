* resonator -- single-op-amp active resonator of the achbpdsm loop filter (IHP SG13G2)
* Ports: inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq ibias vdda vddd vss
*   inp/inn : modulator input, through R_in to the virtual grounds xp/xn
*   xp/xn   : virtual grounds X (DAC current goes in here), CM ~0.72 V from the input CM
*   qp/qn   : quantizer tap Y' = V_o*sR_qC_q/(1+sR_q(C_q+C_in)), CM = vcmq
*   t7..t0  : static trim code (vddd logic), both banks together
*   vocm    : OTA output CM reference (~0.6 V); vcmq: quantizer CM (R_q ends here)
*   ibias   : 10 uA sourced by the bias block into the OTA's diode (shared here as a gate line)
* resonator = ota + resonet (cells/resonet.sp: the passive network with its banks, CM source and
* tap, between the amplifier's pins, Y brought out for probes). Benches put resonet around an ideal
* amplifier (same network, f0_ideal) to show what the real one pulls.
.subckt resonator inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq ibias vdda vddd vss
xota xn xp outp outn vocm ibias vdda vss ota
xnet inp inn xp xn outp outn yp yn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vcmq ibias vdda vddd vss resonet
.ends resonator
