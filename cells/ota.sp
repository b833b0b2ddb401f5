* Two-stage Miller OTA, folded cascode
.subckt ota inp inn outp outn vocm ibias vdda vss
* inp, inn: virtual grounds X (CM ~0.72 V)
* outp, outn: V_o, CM at vocm (~0.6 V)
* ibias: 10 uA from the bias cell's constant-gm core into mn_b

* --- bias (NMOS mirrors: 2 um fingers, L 1 um)
xmn_b   ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1       ; 10 uA reference diode, long L for matching
xmn_t1  tail  ibias vss vss sg13_lv_nmos w=40u l=1u ng=20     ; x20: 200 uA pair tail
xmn_t4  pf    ibias vss vss sg13_lv_nmos w=2u l=1u ng=1       ; x1: 10 uA into the top-source diode
xmp_bf  pf    pf    vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1   ; PMOS diode, fingers and L of the fixed top sources
xmn_t5  vcp   ibias vss vss sg13_lv_nmos w=2u l=1u ng=1       ; x1: 10 uA into the cascode-gate diode
xmp_cb  vcp   vcp   vdda vdda sg13_lv_pmos w=0.9u l=1u ng=1    ; weak diode: top sources keep 0.2-0.3 V; w trades ss_hot against ff_hot_lv gain
xmp_t7  vcn   pf    vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1     ; 10 uA into the NMOS cascode-gate diode
xmn_cn  vcn   vcn   vss vss sg13_lv_nmos w=0.7u l=1.5u ng=1    ; weak diode: sinks keep 0.15-0.3 V (narrower: cascode in triode at 105 C; wider: sinks at -40 C)
xmp_t6  nb    pf    vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2     ; x2: 20 uA into the stage-2 sink diode
xmn_sb  nb    nb    vss vss sg13_lv_nmos w=5u l=1.5u ng=1     ; stage-2 sink diode, same L and finger

* --- stage 1: NMOS pair into the fold nodes, PMOS cascodes down to o1, NMOS cascoded sinks
* The fold keeps the pair at Vds ~0.5 V at every corner, where a telescopic stack at 1.08 V does not.
xmn_1p  fn  inp tail vss sg13_lv_nmos w=32u l=0.5u ng=8       ; 100 uA, weak/moderate inversion for gm; Cgs/2 ~60 fF on X
xmn_1n  fp  inn tail vss sg13_lv_nmos w=32u l=0.5u ng=8       ; Cgd to the low-impedance fold node: no Miller on X
xmp_f1  fn  pf  vdda vdda sg13_lv_pmos w=30u l=0.5u ng=15      ; fixed top source: 150 uA, 15x the diode; L 0.5 for the fold-node pole
xmp_l1  fn  cmc vdda vdda sg13_lv_pmos w=10u l=0.5u ng=5      ; CMFB part: 50 uA at balance, 5/3 x the CMFB diode
xmp_f2  fp  pf  vdda vdda sg13_lv_pmos w=30u l=0.5u ng=15
xmp_l2  fp  cmc vdda vdda sg13_lv_pmos w=10u l=0.5u ng=5
xmp_c1  o1n vcp fn vdda sg13_lv_pmos w=24u l=0.3u ng=6        ; PMOS cascodes, 100 uA
xmp_c2  o1p vcp fp vdda sg13_lv_pmos w=24u l=0.3u ng=6
xmn_c1  o1n vcn bn vss sg13_lv_nmos w=16u l=0.5u ng=4         ; NMOS cascodes
xmn_c2  o1p vcn bp vss sg13_lv_nmos w=16u l=0.5u ng=4
xmn_s1  bn  ibias vss vss sg13_lv_nmos w=20u l=1u ng=10       ; sinks: 100 uA, 10x mn_b, same finger and L
xmn_s2  bp  ibias vss vss sg13_lv_nmos w=20u l=1u ng=10

* --- stage 2: PMOS common source, NMOS sinks (inp to outp non-inverting)
xmp_2p  outp o1n vdda vdda sg13_lv_pmos w=64u l=0.15u ng=16   ; 500 uA; L 0.15: less Cgs on o1, for phase margin
xmp_2n  outn o1p vdda vdda sg13_lv_pmos w=64u l=0.15u ng=16
xmn_2p  outp nb vss vss sg13_lv_nmos w=120u l=1.5u ng=24        ; x24 of the 20 uA diode; L 1.5 for gds; Vdsat < 0.25 V for 0.3 V out
xmn_2n  outn nb vss vss sg13_lv_nmos w=120u l=1.5u ng=24

* --- Miller compensation, zero in the LHP
xcc1  o1n zp cap_cmim w=13u l=13u                             ; 0.25 pF: GBW = gm1/(2 pi Cc), a MIM like C_n
xcc2  o1p zn cap_cmim w=13u l=13u
xrz1  zp outp vss rppd w=0.5u l=2.0u b=0                      ; ~1.1 k > 1/gm2: zero near p2, and answers C_f
xrz2  zn outn vss rppd w=0.5u l=2.0u b=0

* --- CM sense between the outputs
xrs1  outp cms vss rppd w=0.5u l=75u b=0                      ; ~40 k: light load beside R_n = 10 k
xrs2  outn cms vss rppd w=0.5u l=75u b=0

* --- MIM across each sense resistor
* Without C_f, the wiring on cms and R_s (~40 k) put a pole inside the CM loop. With C_f the sense
* is a capacitive divider above ~25 MHz (pole ~23 MHz, zero ~27 MHz). Top plate on cms.
xcf1  cms outp cap_cmim w=10u l=10u                           ; C_f 150 fF
xcf2  cms outn cap_cmim w=10u l=10u

* --- CMFB amplifier: cms against vocm, cms up lowers cmc and out
xmn_ct  ct  ibias vss vss sg13_lv_nmos w=12u l=1u ng=6         ; 60 uA tail, 6x mn_b
xmn_ca  cmc cms ct vss sg13_lv_nmos w=8u l=0.3u ng=2          ; gm ~0.45 mS: G_cm ~0.37 mS a side
xmn_cb  cmd vocm ct vss sg13_lv_nmos w=8u l=0.3u ng=2
xmp_c   cmc cmc vdda vdda sg13_lv_pmos w=6u l=0.5u ng=3        ; diode, 30 uA at balance
xmp_cd  cmd cmd vdda vdda sg13_lv_pmos w=6u l=0.5u ng=3        ; same diode on the vocm side: equal Vds in the pair

* --- start-up, active only while the output CM is below ~Vth
* With V_o near 0 V the pair is off and the stage-1 outputs sit high, so the OTA can latch there.
* While cms is below Vth, su is high: mn_k pulls the stage-1 outputs down and mp_su lifts V_o.
xmp_sw  su vss vdda vdda sg13_lv_pmos w=0.3u l=4u ng=1         ; weak pull-up of su (~2 uA)
xmn_sd  su cms vss vss sg13_lv_nmos w=2u l=0.5u ng=1           ; detector; its hot subthreshold current at cms ~0.2 V loses to mp_sw
xmp_si  sb su vdda vdda sg13_lv_pmos w=1u l=0.3u ng=1          ; inverter
xmn_si  sb su vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
xmp_su1 outp sb vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1        ; lift the outputs
xmp_su2 outn sb vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1
xmn_k1  o1n su vss vss sg13_lv_nmos w=1u l=0.3u ng=1          ; pull the stage-1 outputs down
xmn_k2  o1p su vss vss sg13_lv_nmos w=1u l=0.3u ng=1
.ends ota
