* Resonator network, both sides
.subckt resonet inp inn xp xn outp outn yp yn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vcmq ibias vdda vddd vss
+ cpf=50 wsn=0.1u wsp=0.06u wsd=0.03u rb=1.93
* cpf: fine C_p term in fF, one MIM from Y to the opposite X; 50 fF sets Q ~28-36 on the drawn core:
*   C_p(0) = 2.03 C_n(0) at code 0, the drawn Y's load to ground doing the damping; Q ~40 at ff_cold
*   (60 fF) overloads the loop over -18 dBFS
* wsn, wsp, wsd: switch widths per fF of bit (C_n bank, C_p bank, C_p bank's dummy)
* rb: C_p bit over C_n bit, 2(1 - delta) with delta 3.5 %
* Nets: X (xp, xn) virtual grounds, V_o (outp, outn) OTA outputs, Y (yp, yn) between R_p and C_p
* Units: rppd 1 x 19.2 um (~5.0 k); MIM U, 4.6 x 4.6 um (~32.5 fF)

* --- R_in: 7 units a side, 35 k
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

* --- R_n: 2 units, V_o to the same side's X
xrnp1 outp rnp vss rppd w=1u l=19.2u b=0
xrnp2 rnp  xp  vss rppd w=1u l=19.2u b=0
xrnn1 outn rnn vss rppd w=1u l=19.2u b=0
xrnn2 rnn  xn  vss rppd w=1u l=19.2u b=0

* --- trim-code complements for the four banks (static, minimum inverters)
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

* --- C_n: 20 units and its bank (LSB 2.35 fF), V_o to X, bottom plate on V_o
xcnp xp outp cap_cmim w=4.6u l=4.6u m=20
xcnn xn outn cap_cmim w=4.6u l=4.6u m=20
xbnp xp outp t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank cu=2.35 wpu={wsn} wdu=0
xbnn xn outn t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank cu=2.35 wpu={wsn} wdu=0

* --- R_p, then C_p: 39 units, its bank (LSB 2.35 x rb fF) and cpf, Y to the opposite X
* R_p sits at V_o and C_p at X, so that every bank switch sees a few mV of signal and its R_on
* does not follow the amplitude. C_p is 39 units against 2 x 20 because the drawn coupling from Y
* to the opposite X adds to it; cpf is set on the extracted netlist for Q within 25-50. Bottom
* plates are on X, never on Y.
xrpp outp yp vss rppd w=1u l=19.2u b=0
xrpn outn yn vss rppd w=1u l=19.2u b=0
xcpp yp xn cap_cmim w=4.6u l=4.6u m=39
xcpn yn xp cap_cmim w=4.6u l=4.6u m=39
xbpp xn yp t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank cu={2.35*rb} wpu={wsp} wdu={wsd}
xbpn xp yn t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vddd vss capbank cu={2.35*rb} wpu={wsp} wdu={wsd}
xcfp yp xn cap_cmim w={max(1.2,sqrt(cpf/1.5))*1u} l={(cpf-0.08*max(1.2,sqrt(cpf/1.5)))/(1.5*max(1.2,sqrt(cpf/1.5))+0.08)*1u}
xcfn yn xp cap_cmim w={max(1.2,sqrt(cpf/1.5))*1u} l={(cpf-0.08*max(1.2,sqrt(cpf/1.5)))/(1.5*max(1.2,sqrt(cpf/1.5))+0.08)*1u}
* --- quantizer tap: C_q = 27 U, R_q = 2 units to vcmq
xcqp qp outp cap_cmim w=4.6u l=4.6u m=27                   ; R_q(C_q + C_in) 9.8 ns with C_in 0.10 pF
xcqn qn outn cap_cmim w=4.6u l=4.6u m=27
xrqp1 qp  rqp  vss rppd w=1u l=19.2u b=0
xrqp2 rqp vcmq vss rppd w=1u l=19.2u b=0
xrqn1 qn  rqn  vss rppd w=1u l=19.2u b=0
xrqn2 rqn vcmq vss rppd w=1u l=19.2u b=0

* --- CM current into X: (X_cm - vocm)/R_n, 0.12 V over 10 k, 12 uA a side
xmsn  sd   ibias vss vss sg13_lv_nmos w=2.4u l=1u ng=1          ; 12 uA off the OTA's 10 uA diode (w 2u l 1u)
xmsd  sd   sd   sdp vdda sg13_lv_pmos w=2u l=2u ng=1            ; PMOS diode, long L: low gm, low noise
xrsd  vdda sdp  vss rppd w=1u l=19.2u b=0                       ; 5 k degeneration (0.06 V): gm of the source down
xmsp  xp   sd   ssp vdda sg13_lv_pmos w=2u l=2u ng=1            ; 12 uA into xp
xrsp  vdda ssp  vss rppd w=1u l=19.2u b=0
xmsm  xn   sd   ssn vdda sg13_lv_pmos w=2u l=2u ng=1            ; 12 uA into xn
xrsm  vdda ssn  vss rppd w=1u l=19.2u b=0
.ends resonet
