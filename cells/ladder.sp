* ladder -- reference ladder of the 7-level quantizer (achbpdsm)
*
* Six equal rppd segments of R_seg = 5 k carry I_lad = 10 uA: 50 mV per
* segment, taps r6..r0 at vcmq + 150, 100, 50, 0, -50, -100, -150 mV.
* Comparator k takes refp = r_k, refn = r_(6-k): threshold (k - 3) * 100 mV
* differential. I_lad is mirrored 1:1 from iref (V_ref / R_rppd from the bias
* block), so I_lad * R_seg does not move with the rppd corner (R4).
* The middle tap r3 is vcmq: a PMOS source feeds r6, an NMOS sink takes r0,
* and only their difference (mirror mismatch) flows into vcmq.
*
* Ports: r6 r5 r4 r3 r2 r1 r0 vcmq iref vdda vss
.subckt ladder r6 r5 r4 r3 r2 r1 r0 vcmq iref vdda vss

* iref input: diode-connected NMOS, 10 uA sourced by the bias block.
* L = 4 um for output resistance of the mirrors. The leg (Vds = vdda - Vsg,
* 0.59-0.83 V from 1.08 to 1.32 V at ff -40 C) and the sink (Vds ~0.5 V) run at different
* Vds, and their difference flows into vcmq. L 2 -> 4 um took only ~6 mV off
* the string at ff -40 C: this ladder alone still pushes +0.54 to +0.81 uA into
* vcmq at 1.32 V and -0.08 to -0.38 uA at 1.08 V (scratch operating points at
* tt, ss -40 C, ff -40 C; design failures, pending crossed-joint-startup).
* W = 8 um keeps W/L = 2: Vgs 0.35-0.42 V (same runs), moderate inversion
Xmd   iref iref vss  vss  sg13_lv_nmos w=8u l=4u ng=2
* bottom sink: r0 sits at vcmq - 0.15 V = 0.5 V, above the diode's Vgs
Xmsk  r0   iref vss  vss  sg13_lv_nmos w=8u l=4u ng=2
* leg to the PMOS mirror
Xmlg  pd   iref vss  vss  sg13_lv_nmos w=8u l=4u ng=2
* PMOS diode and top source. r6 = vcmq + 0.15 V = 0.8 V leaves 0.28 V of
* Vsd at 1.08 V: W/L = 8/1 keeps Vov near 0.1 V at ss -40 C
Xmpd  pd   pd   vdda vdda sg13_lv_pmos w=8u l=1u ng=2
Xmsr  r6   pd   vdda vdda sg13_lv_pmos w=8u l=1u ng=2

* six equal segments, one unit: w = 1 um (matching, 0.4 % at sigma), 5.0 k
Xr65  r6 r5 vss rppd w=1u l=18.3u
Xr54  r5 r4 vss rppd w=1u l=18.3u
Xr43  r4 r3 vss rppd w=1u l=18.3u
Xr32  r3 r2 vss rppd w=1u l=18.3u
Xr21  r2 r1 vss rppd w=1u l=18.3u
Xr10  r1 r0 vss rppd w=1u l=18.3u
* r3 is vcmq (a wire)
Vw3   r3 vcmq 0

* tap decoupling against comparator kickback: 1.0 pF each. At the sampling
* edge the tail of every comparator falls and kicks its reference gates
* down through Cgs (~2 x 15 fF x 0.3 V per tap); r6 / r0 see 15 k to vcmq,
* so with 0.15 pF they moved by -130 mV and the lower reference CM cut the
* reference pairs' gm: thresholds compressed to 0.78 of (k-3)*100 mV.
* 1 pF keeps the kick near 10 mV.
Xc6   r6 vss cap_cmim w=25.8u l=25.8u
Xc5   r5 vss cap_cmim w=25.8u l=25.8u
Xc4   r4 vss cap_cmim w=25.8u l=25.8u
Xc2   r2 vss cap_cmim w=25.8u l=25.8u
Xc1   r1 vss cap_cmim w=25.8u l=25.8u
Xc0   r0 vss cap_cmim w=25.8u l=25.8u

.ends ladder
