* ota -- two-stage Miller OTA for the achbpdsm resonator (IHP SG13G2, sg13_lv)
* Ports: inp inn outp outn vocm ibias vdda vss
*   inp/inn : virtual grounds X (CM ~0.72 V, set by the network)  -> NMOS pair (R5)
*   outp/outn: V_o, CM held at vocm (~0.6 V) by resistive sense + CMFB, swing +-0.3 V
*   ibias   : 10 uA sourced by the bias block into the diode mn_b here
* Stage 1: NMOS pair, PMOS loads driven by the CMFB amplifier (CM loop through both stages).
* Stage 2: NMOS common source, PMOS current-source loads from a fixed mirror.
* Miller Cc (cap_cmim) with an rppd nulling resistor per side.
* Start-up: if the output CM is near 0 V at power-up, a detector (mn_sd) lets the pull-down
* (mp_sw weak) drop node su, and mp_su1/2 lift both outputs; above ~Vth it releases them.
* Currents at tt: 10 (diode) + 200 (pair) + 2x550 (stage 2) + 40 (CMFB) + 20 (p mirror) ~ 1.37 mA.
.subckt ota inp inn outp outn vocm ibias vdda vss
* --- bias: 10 uA in; the diode sets the NMOS gate line nb
xmn_b   ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1       ; 10 uA reference diode, long L for matching
xmn_t1  tail  ibias vss vss sg13_lv_nmos w=40u l=1u ng=8      ; x20 -> 200 uA pair tail; wide: Vds ~0.12 V at ss_cold
xmn_t3  pb    ibias vss vss sg13_lv_nmos w=4u l=1u ng=1       ; x2 -> 20 uA into the PMOS bias diode
xmp_b   pb    pb    vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1   ; PMOS diode for the stage-2 loads
* --- stage 1
xmn_1p  o1n inp tail vss sg13_lv_nmos w=24u l=0.5u ng=6       ; gm1 ~1.6 mS at 100 uA; L=0.5 for gds (gain), Cgs/2 ~50 fF on X
xmn_1n  o1p inn tail vss sg13_lv_nmos w=24u l=0.5u ng=6
xmp_l1  o1n cmc vdda vdda sg13_lv_pmos w=40u l=1u ng=8      ; load, 100 uA = 5x the CMFB diode (20 uA at balance)
xmp_l2  o1p cmc vdda vdda sg13_lv_pmos w=40u l=1u ng=8
* --- stage 2 (o1n drives outp: inp up -> o1n down -> outp up, non-inverting inp->outp)
xmn_2p  outp o1n vss vss sg13_lv_nmos w=60u l=0.3u ng=12      ; gm2 ~7 mS at 550 uA; L=0.3 for gds; Vgs sets o1 CM ~0.45 V
xmn_2n  outn o1p vss vss sg13_lv_nmos w=60u l=0.3u ng=12
xmp_2p  outp pb vdda vdda sg13_lv_pmos w=110u l=0.5u ng=22    ; x27.5 of the 20 uA diode = 550 uA; low Vdsat for 0.9 V out
xmp_2n  outn pb vdda vdda sg13_lv_pmos w=110u l=0.5u ng=22
* --- Miller compensation: Cc 0.28 pF (GBW = gm1/2pi Cc ~1 GHz), Rz moves the RHP zero to the LHP
xcc1  o1n zp cap_cmim w=12u l=12u                             ; 0.22 pF
xcc2  o1p zn cap_cmim w=12u l=12u
xrz1  zp outp vss rppd w=0.5u l=0.5u b=0                      ; ~260 ohm ~ 1.4/gm2
xrz2  zn outn vss rppd w=0.5u l=0.5u b=0
* --- CM sense: 2 x 40 k rppd between the outputs
xrs1  outp cms vss rppd w=0.5u l=75u b=0                      ; ~40 k: light load beside R_n = 10 k
xrs2  outn cms vss rppd w=0.5u l=75u b=0
* --- CMFB amplifier: cms vs vocm; cms up -> more current in mp_c -> cmc down -> loads up -> o1 up -> out down
xmn_ct  ct  ibias vss vss sg13_lv_nmos w=8u l=1u ng=2          ; 40 uA tail
xmn_ca  cmc cms ct vss sg13_lv_nmos w=4u l=0.3u ng=1
xmn_cb  vdda vocm ct vss sg13_lv_nmos w=4u l=0.3u ng=1
xmp_c   cmc cmc vdda vdda sg13_lv_pmos w=8u l=1u ng=2        ; diode, 20 uA at balance -> 5x in mp_l1/2
* --- start-up: active only while the output CM is below ~Vth
xmp_sw  su vss vdda vdda sg13_lv_pmos w=0.3u l=8u ng=1         ; weak pull-up of su (~1 uA)
xmn_sd  su cms vss vss sg13_lv_nmos w=4u l=0.3u ng=1           ; cms > Vth pulls su to 0 ... inverted below
xmp_si  sb su vdda vdda sg13_lv_pmos w=1u l=0.3u ng=1          ; inverter: su low -> sb high
xmn_si  sb su vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
xmp_su1 outp sb vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1        ; sb low (cms < Vth) -> lift outputs
xmp_su2 outn sb vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1
.ends ota
