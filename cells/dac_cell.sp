* Split RZ current cell
.subckt dac_cell outp outn d clkd vbn vbc vddd vdda vss
* d: retimed bit; clkd: gating clock (clke of the DAC)
* vbn, vbc: sink and cascode gates; vdda: unused, kept for the DAC's interface
* Two halves of I_u/2, each a cascoded sink steered by an NMOS pair. While clkd is high both follow
* d; while clkd is low half A draws from outp and half B from outn (no difference, constant CM).

* --- decoder: ap = d + !clkd, an = !ap, bn = NAND(d, clkd), bp = !bn
* The switch gates swing to vddd, so the switch sources sit at vddd - Vgs ~0.5-0.6 V and leave the
* sink its headroom.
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

* --- switches: 1/0.13 um for ~0.3 fC of feedthrough into X, gm ~90 uS at 3.3 uA
* The shared source diffusion (sa, sb) is given explicitly: it is the node that must recover.
XMsap outp ap sa vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsan outn an sa vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsbp outp bp sb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsbn outn bn sb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- cascodes: the large sink drain kept off the switching node
XMcaa sa vbc ca vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcab sb vbc cb vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- sinks, I_u/2 = 3.3 uA each
XMmaa ca vbn vss vss sg13_lv_nmos w=5u l=21u         ; 105 um2: sigma(Vth) 0.38 mV
XMmab cb vbn vss vss sg13_lv_nmos w=5u l=21u         ; W/L 1/4: near weak inversion, saturated at 0.21 V
.ends dac_cell
