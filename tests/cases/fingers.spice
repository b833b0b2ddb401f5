* a made-up flat netlist in Magic's form: three equal fingers of one NMOS (the middle one drawn the
* other way round), an end finger with other junctions, a shorted dummy, two unit MIMs in parallel,
* a dummy MIM, a resistor and a coupling capacitance; two fingers on other nets, one with a drain
* perimeter under w
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.4u w=1u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.4u w=1u l=0.5u pre_layout=0
X8 a g b vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.4u w=1u l=0.5u pre_layout=0
X9 a g vss vss sg13_lv_nmos ad=0.05p pd=0.6u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X10 a g vss vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X4 a b cap_cmim l=4.6u w=4.6u
X5 a b cap_cmim l=4.6u w=4.6u
X6 vss vss cap_cmim l=4.6u w=4.6u
X7 a g vss rppd l=1.6u w=0.5u b=0
Cw0 a b 1e-15
.ends cell
