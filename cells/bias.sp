* Bandgap currents and CM references
.subckt bias idac ilad iota vcm vocm vcmq vdda vss
* idac, ilad: 10 uA each, sourced into the consumer's NMOS diode, I*R_rppd constant
* iota: 10 uA sourced, constant-gm: the OTA's gm follows 1/R like the network
* vcm, vocm, vcmq: 0.72, 0.60, 0.65 V from one rppd string, MIM-decoupled
* V_ref comes from a bandgap, not the supply: a supply-ratiometric full scale moves by +-10 %.

* --- bandgap current core (Banba), kit's vertical PNP
XQ1 vss vss ea pnpMPA a=2p p=6u m=2                         ; two units: V_EB 18 mV lower, mirror headroom at ss, -40 C, 1.08 V
XQ2 vss vss eb pnpMPA a=2p p=6u m=16                        ; ratio 8
XR1  nb eb vss rppd w=1u l=51u                              ; PTAT part, V_T ln 8 / R1 ~4 uA
XR2a na vss vss rppd w=1u l=486u                            ; CTAT part, V_EB / R2 ~6 uA; R2/R1 ~9.5 cancels dV_EB/dT
* R2 on the b side is 2 % short on purpose: with both PNPs off, a false state of this core, the
* amplifier then sees v(nb) < v(na) and raises the current.
XR2b nb vss vss rppd w=1u l=476u
Vsa na ea 0
* PMOS mirror, 10 uA each
XMpa na  vg vdda vdda sg13_lv_pmos w=20u l=2u               ; L 2 for output resistance; Vdsat < 0.1 V for ~0.2 V of Vsd at -40 C
XMpb nb  vg vdda vdda sg13_lv_pmos w=20u l=2u
XMpd idac vg vdda vdda sg13_lv_pmos w=20u l=2u
XMpl ilad vg vdda vdda sg13_lv_pmos w=20u l=2u
XMpr vcm  vg vdda vdda sg13_lv_pmos w=20u l=2u
XMpt ot   vg vdda vdda sg13_lv_pmos w=5u l=2u
* amplifier: NMOS pair at V_EB, 2.5 uA tail from a copy of the core current; nb non-inverting
XMt  ot   ot   vss vss sg13_lv_nmos w=1u l=2u
XMtl tl   ot   vss vss sg13_lv_nmos w=1u l=2u
XMi1 o1   nb   tl  vss sg13_lv_nmos w=4u l=1u
XMi2 vg   na   tl  vss sg13_lv_nmos w=4u l=1u
XMl1 o1   o1   vdda vdda sg13_lv_pmos w=2u l=1u
XMl2 vg   o1   vdda vdda sg13_lv_pmos w=2u l=1u
* dominant pole on vg, 0.6 pF
XCg vdda vg cap_cmim w=20u l=20u
* start-up: s pulls vg down while the core is dead, released once na passes ~Vth
XMs1 s   vss  vdda vdda sg13_lv_pmos w=0.15u l=10u
XMs2 s   na   vss  vss  sg13_lv_nmos w=1u l=0.5u
XMs3 vg  s    vss  vss  sg13_lv_nmos w=0.5u l=0.5u

* --- CM references: 10 uA through one rppd string
* vocm = 10 uA * R_vo, vcmq = vocm + 10 uA * R_q, vcm = vcmq + 10 uA * R_c
XRvo vocm vss  vss rppd w=1u l=230u
XRq  vcmq vocm vss rppd w=1u l=19u
XRc  vcm  vcmq vss rppd w=1u l=27u
XCvcm  vcm  vss cap_cmim w=20u l=20u
XCvocm vocm vss cap_cmim w=20u l=20u
XCvcmq vcmq vss cap_cmim w=20u l=20u

* --- constant-gm core for the OTA: I = 2(1 - 1/sqrt(4))^2 / (uCox (W/L)1 Rs^2)
XMg1 g1 g1 vss vss sg13_lv_nmos w=2u l=1u
XMg2 pg g1 gs  vss sg13_lv_nmos w=8u l=1u
XRs  gs vss vss rppd w=1u l=47u
XMh1 g1 pg vdda vdda sg13_lv_pmos w=10u l=2u
XMh2 pg pg vdda vdda sg13_lv_pmos w=10u l=2u
XMo  iota pg vdda vdda sg13_lv_pmos w=10u l=2u
* start-up, sensing g1
XMs4 s2  vss  vdda vdda sg13_lv_pmos w=0.15u l=10u
XMs5 s2  g1   vss  vss  sg13_lv_nmos w=1u l=0.5u
XMs6 pg  s2   vss  vss  sg13_lv_nmos w=0.5u l=0.5u
.ends bias
