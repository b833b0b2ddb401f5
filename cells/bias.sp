* bias: reference currents and common-mode references of achbpdsm, on vdda.
* Ports: idac ilad iota vcm vocm vcmq vdda vss
*   idac, ilad: 10 uA each, SOURCED (PMOS from vdda) into the consumer's NMOS diode.
*               I = (V_EB1 + (R2/R1) V_T ln 8)/R2: a temperature-flat voltage over an rppd
*               resistor, so I*R_rppd is constant over corners and temperature (R4) and the
*               full scale (7 k_p I_u R_in) follows V_ref alone. A bandgap (not the supply)
*               because a supply-ratiometric V_ref moves full scale by exactly +-10 %.
*   iota:       10 uA SOURCED, constant-gm (beta multiplier) with an rppd resistor: the OTA's
*               gm follows 1/R like the resonator's conductances.
*   vcm, vocm, vcmq: 0.72 / 0.60 / 0.65 V, a copy of the bandgap current in one rppd string
*               (I*R constant again); high-impedance references, decoupled by MIMs.
*               vcmq is the tap between R_vo and R_q: move it with the ratio of those two.
.subckt bias idac ilad iota vcm vocm vcmq vdda vss
* ===== bandgap current core (current-mode, Banba) with the kit's vertical PNP =====
* pnpMPA: base and collector on vss, emitter up. Q1 = 2 units, Q2 = 16 units (ln 8 = 2.08);
* two units for Q1 lower V_EB by 18 mV: at ss -40 C, 1.08 V the mirror needs that headroom.
XQ1 vss vss ea pnpMPA a=2p p=6u m=2
XQ2 vss vss eb pnpMPA a=2p p=6u m=16
* R1 sets the PTAT part (V_T ln 8 / R1 ~ 4 uA); R2 in parallel with each side sets the
* CTAT part (V_EB / R2 ~ 6 uA). R2/R1 ~ 9.5 cancels dV_EB/dT. rppd w = 1u, ~260 ohm/sq.
XR1  nb eb vss rppd w=1u l=51u
XR2a na vss vss rppd w=1u l=486u
* R2 on the b side is 2 % short on purpose: with both PNPs off (a false state of this core,
* both sides then pure resistors) the amplifier sees v(nb) < v(na) and raises the current.
XR2b nb vss vss rppd w=1u l=476u
Vsa na ea 0
* PMOS mirror: all at 10 uA, L = 2u for output resistance; W/L = 20/2 keeps Vdsat < 0.1 V
* (the core drains sit at V_EB ~ 0.85 V at -40 C: ~0.2 V of Vsd at 1.08 V; 10/2 left the
* core in triode there and idac fell 18 %: failures)
XMpa na  vg vdda vdda sg13_lv_pmos w=20u l=2u
XMpb nb  vg vdda vdda sg13_lv_pmos w=20u l=2u
XMpd idac vg vdda vdda sg13_lv_pmos w=20u l=2u
XMpl ilad vg vdda vdda sg13_lv_pmos w=20u l=2u
XMpr vcm  vg vdda vdda sg13_lv_pmos w=20u l=2u
XMpt ot   vg vdda vdda sg13_lv_pmos w=5u l=2u
* amplifier: NMOS pair (input CM = V_EB, 0.6-0.9 V), PMOS mirror load, 2.5 uA tail
* from a copy of the core current. Non-inverting input nb: v(nb) > v(na) means too much current.
XMt  ot   ot   vss vss sg13_lv_nmos w=1u l=2u
XMtl tl   ot   vss vss sg13_lv_nmos w=1u l=2u
XMi1 o1   nb   tl  vss sg13_lv_nmos w=4u l=1u
XMi2 vg   na   tl  vss sg13_lv_nmos w=4u l=1u
XMl1 o1   o1   vdda vdda sg13_lv_pmos w=2u l=1u
XMl2 vg   o1   vdda vdda sg13_lv_pmos w=2u l=1u
* dominant pole on vg (the PMOS gates), 0.6 pF
XCg vdda vg cap_cmim w=20u l=20u
* start-up: a weak PMOS pulls s up while the core is dead; Ms2 senses v(na) and releases it
* once the emitter node passes ~Vth; Ms3 pulls vg (and the amplifier tail via Mpt) down.
XMs1 s   vss  vdda vdda sg13_lv_pmos w=0.15u l=10u
XMs2 s   na   vss  vss  sg13_lv_nmos w=1u l=0.5u
XMs3 vg  s    vss  vss  sg13_lv_nmos w=0.5u l=0.5u
* ===== common-mode references: 10 uA through one rppd string (I*R constant) =====
* vocm = 10 uA * R_vo, vcmq = vocm + 10 uA * R_q, vcm = vcmq + 10 uA * R_c
XRvo vocm vss  vss rppd w=1u l=230u
XRq  vcmq vocm vss rppd w=1u l=19u
XRc  vcm  vcmq vss rppd w=1u l=27u
XCvcm  vcm  vss cap_cmim w=20u l=20u
XCvocm vocm vss cap_cmim w=20u l=20u
XCvcmq vcmq vss cap_cmim w=20u l=20u
* ===== constant-gm core for the OTA: I = 2(1 - 1/sqrt(4))^2 / (uCox (W/L)1 Rs^2) =====
XMg1 g1 g1 vss vss sg13_lv_nmos w=2u l=1u
XMg2 pg g1 gs  vss sg13_lv_nmos w=8u l=1u
XRs  gs vss vss rppd w=1u l=47u
XMh1 g1 pg vdda vdda sg13_lv_pmos w=10u l=2u
XMh2 pg pg vdda vdda sg13_lv_pmos w=10u l=2u
XMo  iota pg vdda vdda sg13_lv_pmos w=10u l=2u
* its start-up: same scheme, sensing g1
XMs4 s2  vss  vdda vdda sg13_lv_pmos w=0.15u l=10u
XMs5 s2  g1   vss  vss  sg13_lv_nmos w=1u l=0.5u
XMs6 pg  s2   vss  vss  sg13_lv_nmos w=0.5u l=0.5u
.ends bias
