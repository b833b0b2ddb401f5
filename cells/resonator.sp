* resonator -- single-op-amp active resonator of the achbpdsm loop filter (IHP SG13G2)
* Ports: inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq ibias vdda vddd vss
*   inp/inn : modulator input, through R_in to the virtual grounds xp/xn
*   xp/xn   : virtual grounds X (DAC current goes in here), CM ~0.72 V from the input CM
*   qp/qn   : quantizer tap Y' = V_o*sR_qC_q/(1+sR_q(C_q+C_in)), CM = vcmq
*   t7..t0  : static trim code (vddd logic), both banks together
*   vocm    : OTA output CM reference (~0.6 V); vcmq: quantizer CM (R_q ends here)
*   ibias   : 10 uA sourced by the bias block into the OTA's diode (shared here as a gate line)
* Network per side (architecture and budgets, section 1): outp -> R_n || C_n(+bank) -> xp (same side),
*   outp -> C_p(+bank) -> yp -> R_p -> xn (cross-coupled, positive feedback), and the tap.
* OTA wiring: xp -> ota inn, xn -> ota inp, so outp is inverting from xp (negative feedback via R_n).
* Units: resistors from one rppd segment Ru = 1 x 19.2 um (~5.0 k at tt):
*   R_p = 1 Ru, R_n = 2 Ru in series, R_in = 7 Ru in series (35 k), R_q = 2 Ru (10 k).
* Capacitors from one MIM unit U = 4.6 x 4.6 um (~32.5 fF): C_n = 20 U, C_p = 41 U, C_q = 27 U
*   (0.877 pF: R_q(C_q + C_in) = 9.8 ns with C_in = 0.10 pF).
*   Bank units cu = 1.2 x 1.2 um inside capbank: C_n bank 1..128 cu, C_p bank 2..256 cu (2x).
*   Ratio: the planned 20:39 (delta = +2.5 %) gave Q = 15.5 at tt/128: the 25 fF wire load on Y
*   (~0.012 in 1/Q), the bank switches (R_on, off junctions) and 4.3/A0 add ~0.04 of damping.
*   41:20 with 2x banks (delta = -2.5 % at code 0, ~-1.3 % at 255) puts it back (design failures, "Capacitor banks and resonator").
*   Bottom plates (MINUS) on the OTA outputs for the fixed C_n and C_p, so their substrate
*   parasitic hangs on a driven node, not on X or Y.
.subckt resonator inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq ibias vdda vddd vss
xota xn xp outp outn vocm ibias vdda vss ota
* --- R_in: 7 units each side (35 k)
xrinp1 inp  ip1 vss rppd w=1u l=19.2u b=0
xrinp2 ip1  ip2 vss rppd w=1u l=19.2u b=0
xrinp3 ip2  ip3 vss rppd w=1u l=19.2u b=0
xrinp4 ip3  ip4 vss rppd w=1u l=19.2u b=0
xrinp5 ip4  ip5 vss rppd w=1u l=19.2u b=0
xrinp6 ip5  ip6 vss rppd w=1u l=19.2u b=0
xrinp7 ip6  xp  vss rppd w=1u l=19.2u b=0
xrinn1 inn  in1 vss rppd w=1u l=19.2u b=0
xrinn2 in1  in2 vss rppd w=1u l=19.2u b=0
xrinn3 in2  in3 vss rppd w=1u l=19.2u b=0
xrinn4 in3  in4 vss rppd w=1u l=19.2u b=0
xrinn5 in4  in5 vss rppd w=1u l=19.2u b=0
xrinn6 in5  in6 vss rppd w=1u l=19.2u b=0
xrinn7 in6  xn  vss rppd w=1u l=19.2u b=0
* --- R_n = 2 units, V_o -> same-side X
xrnp1 outp rnp vss rppd w=1u l=19.2u b=0
xrnp2 rnp  xp  vss rppd w=1u l=19.2u b=0
xrnn1 outn rnn vss rppd w=1u l=19.2u b=0
xrnn2 rnn  xn  vss rppd w=1u l=19.2u b=0
* --- trim-code complements for the four banks' PMOS switch gates (static; minimum inverters)
xmti7p tb7 t7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmti7n tb7 t7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmti6p tb6 t6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmti6n tb6 t6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmti5p tb5 t5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmti5n tb5 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmti4p tb4 t4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmti4n tb4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmti3p tb3 t3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmti3n tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmti2p tb2 t2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmti2n tb2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmti1p tb1 t1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmti1n tb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmti0p tb0 t0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmti0n tb0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- C_n = 20 U fixed + bank switched at X (quiet node, CM 0.72 V)
xcnp xp outp cap_cmim w=4.6u l=4.6u m=20
xcnn xn outn cap_cmim w=4.6u l=4.6u m=20
xbnp xp outp t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank n0=1 n1=2 n2=4 n3=8 n4=16 n5=32 n6=64 n7=128 wpu=0.16u wnu=0.04u
xbnn xn outn t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank n0=1 n1=2 n2=4 n3=8 n4=16 n5=32 n6=64 n7=128 wpu=0.16u wnu=0.04u
* --- C_p = 39 U fixed + bank, V_o -> Y
xcpp yp outp cap_cmim w=4.6u l=4.6u m=41
xcpn yn outn cap_cmim w=4.6u l=4.6u m=41
xbpp outp yp t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank n0=2 n1=4 n2=8 n3=16 n4=32 n5=64 n6=128 n7=256 wpu=0.08u wnu=0.04u
xbpn outn yn t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank n0=2 n1=4 n2=8 n3=16 n4=32 n5=64 n6=128 n7=256 wpu=0.08u wnu=0.04u
* --- R_p = 1 unit, Y cross-coupled to the opposite X
xrpp yp xn vss rppd w=1u l=19.2u b=0
xrpn yn xp vss rppd w=1u l=19.2u b=0
* --- quantizer tap: C_q = 27 U, R_q = 2 units to vcmq
xcqp qp outp cap_cmim w=4.6u l=4.6u m=27
xcqn qn outn cap_cmim w=4.6u l=4.6u m=27
xrqp1 qp  rqp  vss rppd w=1u l=19.2u b=0
xrqp2 rqp vcmq vss rppd w=1u l=19.2u b=0
xrqn1 qn  rqn  vss rppd w=1u l=19.2u b=0
xrqn2 rqn vcmq vss rppd w=1u l=19.2u b=0
* --- CM current into X: (X_cm - vocm)/R_n = 0.12 V/10 k = 12 uA per side, mirrored from ibias
xmsn  sd   ibias vss vss sg13_lv_nmos w=2.4u l=1u ng=1          ; 12 uA off the OTA's 10 uA diode (w 2u l 1u)
xmsd  sd   sd   sdp vdda sg13_lv_pmos w=2u l=2u ng=1            ; PMOS diode, long L: low gm, low noise
xrsd  vdda sdp  vss rppd w=1u l=19.2u b=0                       ; 5 k degeneration (0.06 V): gm of the source down
xmsp  xp   sd   ssp vdda sg13_lv_pmos w=2u l=2u ng=1            ; 12 uA into xp
xrsp  vdda ssp  vss rppd w=1u l=19.2u b=0
xmsm  xn   sd   ssn vdda sg13_lv_pmos w=2u l=2u ng=1            ; 12 uA into xn
xrsm  vdda ssn  vss rppd w=1u l=19.2u b=0
* --- wire-load estimates until drawn
xcwxp xp vss cparasitic c=25f
xcwxn xn vss cparasitic c=25f
xcwyp yp vss cparasitic c=25f
xcwyn yn vss cparasitic c=25f
xcwqp qp vss cparasitic c=25f
xcwqn qn vss cparasitic c=25f
.ends resonator
