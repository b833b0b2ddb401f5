* a small extracted resonator for dsm/wiring.py: two C_n MIMs a side, couplings in fF
.subckt resonator inp inn xp xn qp qn vss
X1 xp outp cap_cmim l=4.6u w=4.6u
X2 xn outn cap_cmim l=4.6u w=4.6u m=2
X3 yn xp cap_cmim l=4.6u w=4.6u
Cw0 outp xp 4f
Cw1 outp xn 1.5f
Cw2 outn xn 2e-15
Cw3 outn xp 3e-15
Cw4 yp xn 6f
Cw5 yn xp 7f
Cw6 yp vss 10f
Cw7 yp xnet_tb3 2f
Cw8 yp outp 5f
Cw9 qp vss 12f
Cw10 qp outp 3f
Cw11 xp vss 40f
.ends resonator
