* resonet -- the network (architecture and budgets, section 1), per side:
*   outp -> R_n || C_n(+bank) -> xp (same side);
*   outp -> R_p -> yp -> C_p(+bank, + fine term) -> xn (cross-coupled: gain -1, positive feedback);
*   the tap outp -> C_q -> qp -> R_q -> vcmq.
* OTA wiring (in resonator): xp -> ota inn, xn -> ota inp, so outp is inverting from xp.
* Units: resistors from one rppd segment Ru = 1 x 19.2 um (~5.0 k at tt):
*   R_p = 1 Ru, R_n = 2 Ru, R_in = 7 Ru (35 k), R_q = 2 Ru (10 k).
* Capacitors: matched parts from one MIM unit U = 4.6 x 4.6 um (~32.5 fF): C_n = 20 U, C_p = 39 U (drawn, V3),
*   C_q = 27 U (R_q(C_q + C_in) = 9.8 ns with C_in = 0.10 pF).
* Ratio (design review R1, V3): C_p/C_n = 2(1 - delta) with delta = +1 %, the same in the matched
*   parts and in every bank bit (rb = 1.98: each C_p bit is one MIM of 1.98 x its C_n bit), so
*   delta does not move with the code. The matched parts were 40 U : 20 U and the -1 % of C_p
*   (-13 fF) goes into cpf with the compensation of the fixed load on Y (wire, off-bit overlaps):
*   that load takes a share of C_p that shrinks as the bank grows, so it is returned by a fixed
*   C_p term, not by the ratio. cpf = 24.2 fF (one MIM, yp -> xn), the fine term; its final value
*   is chosen on the extracted netlist. With an ideal amplifier 1/Q = 0.010-0.015 at codes
*   0/128/255 and all four corners (f0_ideal); the amplifier adds the rest (docs, review,
*   "Damping terms of the resonator"): with today's OTA (A0 ~47 dB) Q 27-30 at tt after trim; with
*   a one-pole amplifier of A0 = 60 dB, GBW 810 MHz in its place Q is 49-61 (tt, ss_cold), so once
*   the OTA has its gain, delta goes to ~1.5 % (rb = 1.97, cpf = 17.7 fF), measured again then.
* V4 (R3): the C_p branch is the series pair R_p, C_p; their order is free (nothing on Y but the
*   wire), so R_p sits at V_o and C_p with its bank at the virtual ground xn. Both banks are
*   switched at X: a few mV of signal across every switch, R_on the same at every amplitude
*   (bank_large). Switch widths per fF of bit (capbank_bit): C_n bank wsn = 0.10 um/fF (its R_on
*   damps: in series with C_n it adds a conductance at X); C_p bank wsp = 0.06 um/fF (its R_on
*   only moves f0 at omega R_p C_p = 1, and its gate overlap is what an off bit hangs on Y) plus an
*   always-off dummy wsd = 0.03 um/fF that gives its off bits the C_n bank's junction share.
* Bottom plates (MINUS) of the fixed C_n on V_o, of the fixed C_p and cpf on X: never on Y.
* Drawn (V3, on the extracted netlist): the drawing adds ~24 fF from each Y to the opposite X (in
*   parallel with C_p) and ~0.25 pF on X (C_x/C_n > R_n/R_in: the GBW term turns negative), and
*   with 40 U, cpf 24.2 fF, rb 1.98 the trimmed Q was -217 at ss_hot (codes 0/128/255: -244, 132,
*   128; trim bench). So delta goes to ~3.5 %: C_p = 39 U, rb = 1.93 (-2.5 % in every bank bit),
*   cpf = 16 fF (returns the code-independent part); 1 % of C_p ~ 0.009 in 1/Q. With the OTA's CM
*   sense compensated, Q at code 0 sat above 50 at tt, ss_cold and ff_cold (59.5-71.1, run
*   ci-1930261; 7 fF gave 50.4 at ff_cold in a trial): cpf = 5 fF takes ~11 fF off C_p at every code,
*   ~0.008 in 1/Q, for Q within 25-50 at codes 0/128/255 (design review V3): 27.8-48.3 over
*   the codes and the four corners (trim, run ci-da1e661).
* No wire-load estimates here: the resonator is drawn (layout/resonator.py), and the modulator's
*   benches simulate its extracted netlist, wiring included.
.subckt resonet inp inn xp xn outp outn yp yn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vcmq ibias vdda vddd vss
+ cpf=5 wsn=0.1u wsp=0.06u wsd=0.03u rb=1.93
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
* --- C_n = 20 U fixed + bank (LSB 2.35 fF), V_o -> X, switched at X
xcnp xp outp cap_cmim w=4.6u l=4.6u m=20
xcnn xn outn cap_cmim w=4.6u l=4.6u m=20
xbnp xp outp t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank cu=2.35 wpu={wsn} wdu=0
xbnn xn outn t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank cu=2.35 wpu={wsn} wdu=0
* --- R_p = 1 unit at V_o, then C_p = 39 U fixed + bank (LSB 2.35 x rb fF) + fine term cpf, Y -> opposite X
xrpp outp yp vss rppd w=1u l=19.2u b=0
xrpn outn yn vss rppd w=1u l=19.2u b=0
xcpp yp xn cap_cmim w=4.6u l=4.6u m=39
xcpn yn xp cap_cmim w=4.6u l=4.6u m=39
xbpp xn yp t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank cu={2.35*rb} wpu={wsp} wdu={wsd}
xbpn xp yn t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank cu={2.35*rb} wpu={wsp} wdu={wsd}
xcfp yp xn cap_cmim w={max(1.2,sqrt(cpf/1.5))*1u} l={(cpf-0.08*max(1.2,sqrt(cpf/1.5)))/(1.5*max(1.2,sqrt(cpf/1.5))+0.08)*1u}
xcfn yn xp cap_cmim w={max(1.2,sqrt(cpf/1.5))*1u} l={(cpf-0.08*max(1.2,sqrt(cpf/1.5)))/(1.5*max(1.2,sqrt(cpf/1.5))+0.08)*1u}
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
.ends resonet
