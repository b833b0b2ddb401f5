* ota -- two-stage Miller OTA for the achbpdsm resonator (IHP SG13G2, sg13_lv)
* Ports: inp inn outp outn vocm ibias vdda vss
*   inp/inn : virtual grounds X (CM ~0.72 V, set by the network)  -> NMOS pair (R5)
*   outp/outn: V_o, CM held at vocm (~0.6 V) by resistive sense + CMFB, swing +-0.3 V
*   ibias   : 10 uA sourced by the bias block into the diode mn_b here
* Stage 1: NMOS pair; PMOS loads = fixed mirror (60 uA) + CMFB-driven part (45 uA) + a small
*   cross-coupled pair (negative conductance, +gain). CM loop runs through both stages.
* Stage 2: NMOS common source, PMOS current-source loads from a fixed mirror.
* Miller Cc (cap_cmim) with an rppd nulling resistor per side.
* Start-up: with V_o ~0 V (X pulled to ~0.3 V by the network, pair off, nothing pulls the
* stage-1 outputs down, stage 2 fully on) the circuit latches (met at ss_cold). The detector
* mn_sd (gate = output CM sense cms) is off while cms < Vth, so the weak mp_sw pulls su high:
* mn_k1/2 pull the stage-1 outputs down (stage 2 off) and mp_su1/2 lift the outputs; once
* cms > ~Vth, mn_sd pulls su low and all start-up devices are off (~1 uA left in mp_sw).
* Currents at tt (design): 10 (diode) + 200 (pair) + 2x550 (stage 2) + 60 (CMFB) + 20 + 10
* (mirrors) ~1.4 mA; measured 1.59 mA in ota_ac (tt), stage 2 runs ~640 uA a side.
.subckt ota inp inn outp outn vocm ibias vdda vss
* --- bias: 10 uA in; the diode's gate line is the ibias pin itself
xmn_b   ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1       ; 10 uA reference diode, long L for matching
xmn_t1  tail  ibias vss vss sg13_lv_nmos w=40u l=1u ng=8      ; x20 -> 200 uA pair tail; wide: Vds ~0.12 V at ss_cold
xmn_t3  pb    ibias vss vss sg13_lv_nmos w=4u l=1u ng=1       ; x2 -> 20 uA into the PMOS bias diode
xmp_b   pb    pb    vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1   ; PMOS diode for the stage-2 loads
xmn_t4  pf    ibias vss vss sg13_lv_nmos w=2u l=1u ng=1       ; x1 -> 10 uA into the fixed-load diode
xmp_bf  pf    pf    vdda vdda sg13_lv_pmos w=4u l=1u ng=1     ; PMOS diode, same L as the stage-1 loads
* --- stage 1
xmn_1p  o1n inp tail vss sg13_lv_nmos w=24u l=0.5u ng=6       ; gm1 ~1.6 mS at 100 uA; L=0.5 for gds (gain), Cgs/2 ~50 fF on X
xmn_1n  o1p inn tail vss sg13_lv_nmos w=24u l=0.5u ng=6
xmp_l1  o1n cmc vdda vdda sg13_lv_pmos w=6u l=0.5u ng=2     ; CMFB-driven part: 45 uA = 1.5x the CMFB diode (30 uA); L 0.5:
*                                                              small gate area keeps the cmc pole (gm_c/C_cmc) fast
xmp_f1  o1n pf  vdda vdda sg13_lv_pmos w=24u l=1u ng=6      ; fixed part: 60 uA = 6x the 10 uA diode (+45 CMFB +~5 mp_x = pair ~110)
*  (splitting the load keeps the CM loop gain low; the all-CMFB 5x load with L = 1 um
*   oscillated in CM: its cmc node pole (~50 MHz) sat inside the CM loop)
xmp_l2  o1p cmc vdda vdda sg13_lv_pmos w=6u l=0.5u ng=2
xmp_f2  o1p pf  vdda vdda sg13_lv_pmos w=24u l=1u ng=6
* cross-coupled PMOS pair: negative conductance cancels part of the stage-1 output conductance
* (pair gds ~90-100 uS dominates at L = 0.5 um). W = 3u/L = 1u gave +13 dB of A0 but its CM
* current moves with o1 over corners (2.5 uA ss_cold .. ~40 uA ff_cold) and the CMFB ran out
* of range (V_o CM 0.29 V at ff_cold, Q < 0); this small one gives ~+2 dB.
xmp_x1  o1n o1p vdda vdda sg13_lv_pmos w=2u l=2u ng=1         ; ~5 uA at tt, gm ~40 uS; small: its CM current (o1-dependent) upsets the CMFB
xmp_x2  o1p o1n vdda vdda sg13_lv_pmos w=2u l=2u ng=1
* --- stage 2 (o1n drives outp: inp up -> o1n down -> outp up, non-inverting inp->outp)
xmn_2p  outp o1n vss vss sg13_lv_nmos w=40u l=0.5u ng=8       ; Vgs ~0.6 V lifts o1 so the pair keeps Vds >= 0.3 V; gm2 ~5 mS
xmn_2n  outn o1p vss vss sg13_lv_nmos w=40u l=0.5u ng=8
xmp_2p  outp pb vdda vdda sg13_lv_pmos w=110u l=0.5u ng=22    ; x27.5 of the 20 uA diode = 550 uA; low Vdsat for 0.9 V out
xmp_2n  outn pb vdda vdda sg13_lv_pmos w=110u l=0.5u ng=22
* --- Miller compensation: Cc 0.22 pF (GBW = gm1/2pi Cc ~0.8 GHz), Rz moves the RHP zero to the LHP
xcc1  o1n zp cap_cmim w=12u l=12u                             ; 0.22 pF
xcc2  o1p zn cap_cmim w=12u l=12u
xrz1  zp outp vss rppd w=0.5u l=1.2u b=0                      ; ~650 ohm > 1/gm2: LHP zero near p2
xrz2  zn outn vss rppd w=0.5u l=1.2u b=0
* --- CM sense: 2 x 40 k rppd between the outputs
xrs1  outp cms vss rppd w=0.5u l=75u b=0                      ; ~40 k: light load beside R_n = 10 k
xrs2  outn cms vss rppd w=0.5u l=75u b=0
* --- CMFB amplifier: cms vs vocm; cms up -> more current in mp_c -> cmc down -> loads up -> o1 up -> out down
xmn_ct  ct  ibias vss vss sg13_lv_nmos w=12u l=1u ng=3         ; 60 uA tail: CMFB part 0..90 uA per side
xmn_ca  cmc cms ct vss sg13_lv_nmos w=4u l=0.3u ng=1         ; wide: low Vgs leaves the tail some Vds at ss_cold
xmn_cb  vdda vocm ct vss sg13_lv_nmos w=4u l=0.3u ng=1
xmp_c   cmc cmc vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1      ; diode, 30 uA at balance -> 1.5x in mp_l1/2 (CM loop gain kept
*                                                              low: 2x and 3x oscillated in CM at ff_cold)
* --- start-up: active only while the output CM is below ~Vth
xmp_sw  su vss vdda vdda sg13_lv_pmos w=0.3u l=4u ng=1         ; weak pull-up of su (~2 uA)
xmn_sd  su cms vss vss sg13_lv_nmos w=2u l=0.5u ng=1           ; detector: cms > ~Vth pulls su to 0 (sized so that hot
*                                                                subthreshold current at cms ~0.2 V loses to mp_sw)
xmp_si  sb su vdda vdda sg13_lv_pmos w=1u l=0.3u ng=1          ; inverter: su low -> sb high
xmn_si  sb su vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
xmp_su1 outp sb vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1        ; sb low (cms < Vth) -> lift outputs
xmp_su2 outn sb vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1
xmn_k1  o1n su vss vss sg13_lv_nmos w=1u l=0.3u ng=1          ; su high (cms < Vth): pull stage-1 outputs down,
xmn_k2  o1p su vss vss sg13_lv_nmos w=1u l=0.3u ng=1          ; stage 2 off -> its PMOS loads lift V_o (latch of R5 case)
.ends ota
