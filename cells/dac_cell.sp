* dac_cell: one split return-to-zero current cell of the feedback DAC.
* Ports: outp outn d clkd vbn vbc vddd vdda vss
* Two halves of I_u/2 (A and B), each a cascoded NMOS sink steered by an NMOS pair.
*   clkd high: both halves follow d (d = 1: the whole I_u is drawn from outp).
*   clkd low : half A from outp, half B from outn (zero differential, constant CM).
* Decoder (vddd): ap = NAND(!d, clkd) = d + !clkd ; an = !ap
*                 bn = NAND(d, clkd)              ; bp = !bn
* vdda is not used inside the cell (the cancelling PMOS sources are in the DAC); the pin
* stays for the fixed interface.
.subckt dac_cell outp outn d clkd vbn vbc vddd vdda vss
* --- decoder, minimum logic; the switch gates swing rail to rail (vddd) so the
* switch sources sit at vddd - Vgs ~ 0.5-0.6 V, leaving the sink its headroom
XMdbp db d vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMdbn db d vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* NAND(db, clkd) -> ap
XMap1 ap db   vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMap2 ap clkd vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMan1 ap db   na1  vss  sg13_lv_nmos w=0.6u l=0.13u
XMan2 na1 clkd vss vss  sg13_lv_nmos w=0.6u l=0.13u
XMainp an ap vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMainn an ap vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* NAND(d, clkd) -> bn
XMbp1 bn d    vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMbp2 bn clkd vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMbn1 bn d    nb1  vss  sg13_lv_nmos w=0.6u l=0.13u
XMbn2 nb1 clkd vss vss  sg13_lv_nmos w=0.6u l=0.13u
XMbinp bp bn vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMbinn bp bn vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* --- switches: small (1 um / 0.13 um) so the gate feedthrough into the virtual ground stays
* ~0.3 fC; in saturation at 3.3 uA (weak inversion), gm ~ 90 uS, source node settles in ~0.1 ns.
* Shared source diffusion (sa, sb) given explicitly: it is the node that must recover.
XMsap outp ap sa vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsan outn an sa vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsbp outp bp sb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsbn outn bn sb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- cascodes: isolate the large sink drain from the switching node (fast recovery)
XMcaa sa vbc ca vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcab sb vbc cb vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- sinks, I_u/2 = 3.3 uA each, 5u/21u = 105 um^2: sigma(Vth) = 3.9 mV/10.2 = 0.38 mV.
* W/L = 1/4 keeps them near weak inversion, saturated at 0.21 V of drain (ss_cold stack 0.44 V).
* Measured (16 seeds, tt): sigma(I_u)/I_u = 0.23 % per cell. (W/L = 1/12 at 3u/36u sat at the
* triode edge: the cascode's Vth mismatch then leaked into the current.)
XMmaa ca vbn vss vss sg13_lv_nmos w=5u l=21u
XMmab cb vbn vss vss sg13_lv_nmos w=5u l=21u
.ends dac_cell
