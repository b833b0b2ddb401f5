* ota -- two-stage Miller OTA for the achbpdsm resonator (IHP SG13G2, sg13_lv)
* Ports: inp inn outp outn vocm ibias vdda vss
*   inp/inn : virtual grounds X (CM ~0.72 V, set by the network)  -> NMOS pair (R5)
*   outp/outn: V_o, CM held at vocm (~0.6 V) by resistive sense + CMFB, swing +-0.3 V
*   ibias   : 10 uA at tt sourced by the bias block (constant-gm, iota: 7.1-13.6 uA over the
*             locked and crossed corners, ota_ac) into the diode mn_b here
* Stage 1: folded cascode -- NMOS pair into PMOS top sources (fixed mirror + CMFB part), PMOS
*   cascodes down to o1, NMOS cascoded sinks. The pair keeps Vds ~0.5 V at every corner; a
*   telescopic stage left pair + cascode ~0.21 V at ss, 1.08 V (design failures, OTA: gain).
*   A1 = gm1 R_o1 ~45 dB at tt (ota_ac a1_db), 41 dB at ss_hot, 32-37 dB at the crossed hot corners.
* Stage 2: PMOS common source (o1 = vdda - Vsg2 ~0.45-0.65 V, inside the stage-1 stack's range),
*   NMOS sinks. A2 = gm2 (10 k || ro2p || ro2n || 80 k) ~20 dB. A0 = A1 + A2: 65.4 dB tt, 60.2
*   ss_hot, 66.0 ss_cold, 68.5 ff_cold; crossed 52.1 (ff_hot_lv) to 70.1 dB (ota_ac, bias cell).
* Miller Cc (cap_cmim, bottom plate on the Rz side) with an rppd nulling resistor per side.
* GBW = gm1/(2 pi Cc) with the resonator's load. gm1 follows iota, the constant-gm current
*   (gm ~ 1/R_rppd); with Cc a MIM like C_n, GBW moves with the resonator's own 1/(R C): the
*   ~2.1 f0/GBW pull keeps its sign and roughly its size over corners. Measured on the bias cell
*   (ota_ac gbw_hz): 0.79 GHz tt; 0.56 ss_hot, 0.65 ss_cold, 1.08 ff_cold; crossed 0.69-0.91.
*   Where GBW falls (ss_hot, -29 %) f0 untrimmed falls too (-21 %): f0/GBW moves by ~10 %, not 29 %.
*   The pair runs in weak/moderate inversion (gm ~ I/(n kT/q)), so hot corners lose more gm than
*   the constant-gm core restores: the spread 0.56-1.08 GHz is wider than 0.7-1.2 (pending).
* CM loop: resistive sense (2 x 40 k), CMFB pair against vocm with matched diode loads, CMFB
*   part of the top sources 5/3 x the CMFB diode. The CM error is (mirror mismatch current)/G_cm:
*   -34..+23 mV over the locked corners (ota_loop cm_err_mv); a larger CMFB share rings (failures note).
* Start-up: with V_o ~0 V (X pulled to ~0.3 V by the network, pair off, top sources pull the
*   stage-1 outputs up, stage 2 off) the circuit can latch. The detector mn_sd (gate = output CM
*   sense cms) is off while cms < Vth, so the weak mp_sw pulls su high: mn_k1/2 pull the stage-1
*   outputs down (stage 2 on) and mp_su1/2 lift the outputs; once cms > ~Vth, mn_sd pulls su
*   low and all start-up devices are off (~1 uA left in mp_sw).
* Currents at tt (10 uA in): 10 (diode) + 2x200 (top sources: pair + cascode branches)
*   + 2x500 (stage 2) + 60 (CMFB) + 10+10+10+20 (bias lines) ~1.52 mA; measured 1.55 mA,
*   1.86 mW at 1.2 V (ota_ac ota_power_mw). 45 devices (36 before).
.subckt ota inp inn outp outn vocm ibias vdda vss
* --- bias: 10 uA in; the diode's gate line is the ibias pin itself (all NMOS mirrors: 2 um fingers, L 1 um)
xmn_b   ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1       ; 10 uA reference diode, long L for matching
xmn_t1  tail  ibias vss vss sg13_lv_nmos w=40u l=1u ng=20     ; x20 -> 200 uA pair tail
xmn_t4  pf    ibias vss vss sg13_lv_nmos w=2u l=1u ng=1       ; x1 -> 10 uA into the PMOS top-source diode
xmp_bf  pf    pf    vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1   ; PMOS diode, 2 um fingers and L like the fixed top sources
xmn_t5  vcp   ibias vss vss sg13_lv_nmos w=2u l=1u ng=1       ; x1 -> 10 uA into the PMOS cascode-gate diode
xmp_cb  vcp   vcp   vdda vdda sg13_lv_pmos w=0.9u l=1u ng=1    ; weak PMOS diode: top sources keep 0.2-0.3 V (w 0.8-1.0 trades ss_hot against ff_hot_lv A0)
xmp_t7  vcn   pf    vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1     ; 10 uA into the NMOS cascode-gate diode
xmn_cn  vcn   vcn   vss vss sg13_lv_nmos w=0.7u l=1.5u ng=1    ; weak NMOS diode: sinks keep 0.15-0.3 V (w 0.5: cascode in triode at 105 C; w 1: sinks at -40 C)
xmp_t6  nb    pf    vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2     ; x2 of the PMOS diode -> 20 uA into the stage-2 sink diode
xmn_sb  nb    nb    vss vss sg13_lv_nmos w=5u l=1.5u ng=1     ; NMOS diode for the stage-2 sinks (same L and finger)
* --- stage 1: folded cascode. NMOS pair (100 uA a side) into the fold nodes f; PMOS top sources
* (200 uA a side: 150 fixed + 50 CMFB at balance); PMOS cascodes down to o1; NMOS cascoded sinks
* (100 uA). The pair sits at Vds ~0.5-0.6 V at every corner (fold nodes ~vdda - 0.25 V).
* R_o1 = (gm ro (ro_top || ro_pair)) || (gm ro ro_sink): ~120 k at tt by the operating point
* (top side ~200 k, bottom ~300 k; pair gds 65 uS at L 0.5 is the largest single term).
* Fold-node pole gm_pc/C_f ~0.85 mS / ~70 fF ~ 2 GHz: top sources at L 0.5 (L 1 cost 4 deg of PM).
xmn_1p  fn  inp tail vss sg13_lv_nmos w=32u l=0.5u ng=8       ; gm1 ~1.45 mS at 100 uA (weak/moderate inversion); Cgs/2 ~60 fF on X
xmn_1n  fp  inn tail vss sg13_lv_nmos w=32u l=0.5u ng=8       ; (Cgd goes to the low-impedance fold node: no Miller on X)
xmp_f1  fn  pf  vdda vdda sg13_lv_pmos w=30u l=0.5u ng=15      ; fixed top source: 150 uA = 15x the 10 uA diode
xmp_l1  fn  cmc vdda vdda sg13_lv_pmos w=10u l=0.5u ng=5      ; CMFB part: 50 uA at balance = 5/3 x the CMFB diode (30 uA)
xmp_f2  fp  pf  vdda vdda sg13_lv_pmos w=30u l=0.5u ng=15
xmp_l2  fp  cmc vdda vdda sg13_lv_pmos w=10u l=0.5u ng=5
xmp_c1  o1n vcp fn vdda sg13_lv_pmos w=24u l=0.3u ng=6        ; PMOS cascodes, 100 uA: gm ~0.85 mS, gm/gds ~24
xmp_c2  o1p vcp fp vdda sg13_lv_pmos w=24u l=0.3u ng=6
xmn_c1  o1n vcn bn vss sg13_lv_nmos w=16u l=0.5u ng=4         ; NMOS cascodes (gate vcn: sinks at Vds 0.17-0.3 V over corners)
xmn_c2  o1p vcn bp vss sg13_lv_nmos w=16u l=0.5u ng=4
xmn_s1  bn  ibias vss vss sg13_lv_nmos w=20u l=1u ng=10       ; bottom sinks: 100 uA = 10x mn_b, same finger and L
xmn_s2  bp  ibias vss vss sg13_lv_nmos w=20u l=1u ng=10
* --- stage 2 (o1n drives outp: inp up -> o1n down -> outp up, non-inverting inp->outp)
xmp_2p  outp o1n vdda vdda sg13_lv_pmos w=64u l=0.15u ng=16   ; gm2 ~5 mS at 500 uA; L 0.15 (not 0.2): less Cgs on o1, +7 deg PM, -1.3 dB A0
xmp_2n  outn o1p vdda vdda sg13_lv_pmos w=64u l=0.15u ng=16
xmn_2p  outp nb vss vss sg13_lv_nmos w=120u l=1.5u ng=24        ; x24 of the 20 uA diode = 480 uA; L 1.5 for gds; Vdsat < 0.25 V for 0.3 V out
xmn_2n  outn nb vss vss sg13_lv_nmos w=120u l=1.5u ng=24
* --- Miller compensation: Cc 0.25 pF (GBW = gm1/2pi Cc ~0.76 GHz at tt), Rz puts the zero in the LHP
xcc1  o1n zp cap_cmim w=13u l=13u                             ; 0.25 pF (0.22 pF: DM step overshoot 35 %)
xcc2  o1p zn cap_cmim w=13u l=13u
xrz1  zp outp vss rppd w=0.5u l=2.0u b=0                      ; ~1.1 k > 1/gm2 (~200 ohm): LHP zero near p2 (650 ohm: 49 deg, 870: 56 deg at tt; 1.1 k with C_f below: DM step 13-20 %)
xrz2  zn outn vss rppd w=0.5u l=2.0u b=0
* --- CM sense: 2 x 40 k rppd between the outputs
xrs1  outp cms vss rppd w=0.5u l=75u b=0                      ; ~40 k: light load beside R_n = 10 k
xrs2  outn cms vss rppd w=0.5u l=75u b=0
* --- a MIM across each sense resistor: with ~45 fF on cms (its wiring and the CMFB gate, drawn) the
*     sense had a pole at 1/(2 pi 20 k 45 fF) ~ 180 MHz inside the CM loop (CM step overshoot 27-36 %
*     on the drawn resonator, design failures); with C_f = 150 fF a side the sense is a capacitive
*     divider above ~25 MHz: its pole 1/(2 pi 20 k (2 C_f + 45 fF)) ~ 23 MHz and zero
*     1/(2 pi 40 k C_f) ~ 27 MHz form a close doublet (HF gain 2 C_f/(2 C_f + 45 fF) = 0.87). Top plate on cms, the
*     bottom plate's own parasitic on the driven output. For the DM signal cms is a virtual ground:
*     each V_o sees C_f more, which R_z (1.1 k, above) answers. 90 fF left 20 % at ff_cold; 150 fF
*     (10 x 10 um): CM step 0.4-9.2 %, DM step 13.4-19.7 % over the locked corners (drawn, ota_loop).
xcf1  cms outp cap_cmim w=10u l=10u
xcf2  cms outn cap_cmim w=10u l=10u
* --- CMFB amplifier: cms vs vocm; cms up -> more current in mp_c -> cmc down -> loads up -> o1 up
*     -> stage 2 less current -> out down
xmn_ct  ct  ibias vss vss sg13_lv_nmos w=12u l=1u ng=6         ; 60 uA tail (6x mn_b, same fingers)
xmn_ca  cmc cms ct vss sg13_lv_nmos w=8u l=0.3u ng=2          ; gm ~0.45 mS: G_cm per side ~0.37 mS (5/3 x gm/2)
xmn_cb  cmd vocm ct vss sg13_lv_nmos w=8u l=0.3u ng=2
xmp_c   cmc cmc vdda vdda sg13_lv_pmos w=6u l=0.5u ng=3        ; diode, 30 uA at balance
xmp_cd  cmd cmd vdda vdda sg13_lv_pmos w=6u l=0.5u ng=3        ; same diode on the vocm side: equal Vds in the pair
*                                                              (drain at vdda gave ~30 mV of systematic CM offset, DIBL at L 0.3)
* --- start-up: active only while the output CM is below ~Vth
xmp_sw  su vss vdda vdda sg13_lv_pmos w=0.3u l=4u ng=1         ; weak pull-up of su (~2 uA)
xmn_sd  su cms vss vss sg13_lv_nmos w=2u l=0.5u ng=1           ; detector: cms > ~Vth pulls su to 0 (sized so that hot
*                                                                subthreshold current at cms ~0.2 V loses to mp_sw)
xmp_si  sb su vdda vdda sg13_lv_pmos w=1u l=0.3u ng=1          ; inverter: su low -> sb high
xmn_si  sb su vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
xmp_su1 outp sb vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1        ; sb low (cms < Vth) -> lift outputs
xmp_su2 outn sb vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1
xmn_k1  o1n su vss vss sg13_lv_nmos w=1u l=0.3u ng=1          ; su high (cms < Vth): pull stage-1 outputs down,
xmn_k2  o1p su vss vss sg13_lv_nmos w=1u l=0.3u ng=1          ; stage 2 on -> V_o rises (latch of R5 case)
.ends ota
