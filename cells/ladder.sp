* ladder -- reference ladder of the 7-level quantizer (achbpdsm)
*
* Six equal rppd segments of R_seg (one unit, w 1 um, l 12.2 um) carry I_lad (~10 uA,
* V_ref / R_rppd from the bias block): ~33 mV per segment, taps r6..r0 at vcmq + 98,
* 65, 33, 0, -33, -65, -98 mV. Comparator k takes refp = r_k, refn = r_(6-k):
* threshold (k - 3) * 65 mV differential (61.9-66.5 mV over the four corners, the top
* cell's operating point in typical). I_lad is mirrored 1:1 from iref, so
* I_lad * R_seg does not move with the rppd corner (R4).
* Why 65 mV and not the first cut's ~104 mV (l 18.3 um): in the running loop every
* comparator that resolves kicks the quantizer tap against its own decision (its
* input device's drain falls to ground), on the tap's ~1 pF. When v sits at one
* comparator's threshold, the others have resolved first, those below it high and
* those above it low, so every step of the thresholds widens: with the 104 mV ladder
* the loop met steps of 131-138 mV (tt, ss_cold, ff_cold) and its gain was 0.59-0.71
* (design review V7, review table). The widening shrinks with the ladder's step
* (54 mV met 67-71 mV, gain 1.14-1.32; 65 mV meets 82-85 mV): with l = 12.2 um the loop
* gain is 1.05 / 1.08 / 1.10 / 0.95 at tt / ss_hot / ss_cold / ff_cold (typical's
* loop_a; architecture and budgets, section 1: 0.9-1.15; row loop_gain).
* The middle tap r3 is vcmq: a PMOS source feeds r6, an NMOS sink takes r0,
* and only their difference flows into vcmq.
*
* Ports: r6 r5 r4 r3 r2 r1 r0 vcmq iref vdda vss
.subckt ladder r6 r5 r4 r3 r2 r1 r0 vcmq iref vdda vss

* iref input: diode-connected NMOS, 10 uA sourced by the bias block.
* L = 4 um for output resistance; W = 8 um keeps W/L = 2 (Vgs 0.35-0.42 V,
* moderate inversion).
Xmd   iref iref vss  vss  sg13_lv_nmos w=8u l=4u ng=2
* The sink (under r0) and the leg (under the PMOS diode) each sit under an
* NMOS cascode whose gate is vcmq, so both mirror outputs see the same Vds
* (vcmq - Vgs,casc: 0.23-0.33 V, leg and sink within 10 mV of each other, in the
* top cell's operating point at the four corners, run ci-da1e661) whatever the
* supply: without them the leg ran at
* vdda - Vsg (0.59-0.83 V) and the sink at ~0.5 V, and the difference
* (-0.38 .. +0.81 uA over 1.08-1.32 V) flowed into vcmq and lifted the string
* by up to +54 mV at the crossed fast corners (design failures). With them:
* -0.22 .. +0.09 uA (scratch operating points of this ladder alone with the
* 18.3 um segments, tt, ss and ff at -40 C and 105 C; not repeated with 12.2 um).
* In the top cell with 12.2 um, vcmq sits at 0.642-0.664 V over the four corners
* (0.669 V at tt before, run ci-c188ac1).
* Cascodes 8/1 um: W/L 8 keeps their Vgs (0.33-0.41 V, same runs) low enough to leave the
* mirrors the Vds above; L 1 um for gm*ro.
* bottom sink: r0 = vcmq - 0.098 V leaves the cascode 0.25-0.32 V of Vds (same runs)
Xmsk  skc  iref vss  vss  sg13_lv_nmos w=8u l=4u ng=2
Xmskc r0   vcmq skc  vss  sg13_lv_nmos w=8u l=1u ng=2
* leg to the PMOS mirror
Xmlg  lgc  iref vss  vss  sg13_lv_nmos w=8u l=4u ng=2
Xmlgc pd   vcmq lgc  vss  sg13_lv_nmos w=8u l=1u ng=2
* PMOS diode and top source: r6 = vcmq + 0.098 V leaves 0.34 V of Vsd at
* 1.08 V (ss_hot, ss_cold, same runs); 16/2 um (L 2 um for output resistance, W/L 8 for Vov near 0.1 V
* at ss -40 C)
Xmpd  pd   pd   vdda vdda sg13_lv_pmos w=16u l=2u ng=4
Xmsr  r6   pd   vdda vdda sg13_lv_pmos w=16u l=2u ng=4

* six equal segments, one unit: w = 1 um (matching, 0.4 % at sigma), l 12.2 um
Xr65  r6 r5 vss rppd w=1u l=12.2u
Xr54  r5 r4 vss rppd w=1u l=12.2u
Xr43  r4 r3 vss rppd w=1u l=12.2u
Xr32  r3 r2 vss rppd w=1u l=12.2u
Xr21  r2 r1 vss rppd w=1u l=12.2u
Xr10  r1 r0 vss rppd w=1u l=12.2u
* r3 is vcmq (a wire)
Vw3   r3 vcmq 0

* tap decoupling against comparator kickback: 1.0 pF each. At the sampling
* edge the tail of every comparator falls and kicks its reference gates
* down through Cgs (~2 x 15 fF x 0.3 V per tap); r6 / r0 saw 15 k to vcmq,
* so with 0.15 pF they moved by -130 mV and the lower reference CM cut the
* reference pairs' gm: thresholds compressed to 0.78 of the ladder's steps.
* 1 pF keeps the kick near 10 mV.
Xc6   r6 vss cap_cmim w=25.8u l=25.8u
Xc5   r5 vss cap_cmim w=25.8u l=25.8u
Xc4   r4 vss cap_cmim w=25.8u l=25.8u
Xc2   r2 vss cap_cmim w=25.8u l=25.8u
Xc1   r1 vss cap_cmim w=25.8u l=25.8u
Xc0   r0 vss cap_cmim w=25.8u l=25.8u

.ends ladder
