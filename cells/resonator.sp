* Single-op-amp resonator
.subckt resonator inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq ibias vdda vddd vss
* inp, inn: input, through R_in to X
* xp, xn: virtual grounds X, the DAC's current goes in here
* qp, qn: quantizer tap, CM at vcmq
* t7..t0: static trim code, vddd logic, both banks
* vocm: V_o CM reference; vcmq: quantizer CM; ibias: 10 uA into the OTA's diode

xota xn xp outp outn vocm ibias vdda vss ota
xnet inp inn xp xn outp outn yp yn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vcmq ibias vdda vddd vss resonet
.ends resonator
