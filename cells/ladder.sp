* Quantizer reference ladder
.subckt ladder r6 r5 r4 r3 r2 r1 r0 vcmq iref vdda vss
* Taps r6..r0 at vcmq + 98, 65, 33, 0, -33, -65, -98 mV; comparator k takes r_k against r_(6-k).
* I_lad is mirrored 1:1 from iref (V_ref/R_rppd), so the step does not move with the rppd corner.
* The step is 65 mV because every comparator that resolves kicks the tap against its decision:
* the thresholds that the running loop meets are wider by about two kicks, and 65 mV puts the
* loop gain within its budget.

* iref diode, 10 uA from the bias cell
Xmd   iref iref vss  vss  sg13_lv_nmos w=8u l=4u ng=2             ; L 4 for output resistance; W/L 2, moderate inversion
* The sink and the leg each sit under an NMOS cascode with its gate on vcmq, so both mirror
* outputs see the same Vds whatever the supply; only their difference flows into vcmq.
* bottom sink under r0
Xmsk  skc  iref vss  vss  sg13_lv_nmos w=8u l=4u ng=2
Xmskc r0   vcmq skc  vss  sg13_lv_nmos w=8u l=1u ng=2             ; W/L 8: low Vgs leaves the mirror its Vds; L 1 for gm*ro
* leg to the PMOS mirror
Xmlg  lgc  iref vss  vss  sg13_lv_nmos w=8u l=4u ng=2
Xmlgc pd   vcmq lgc  vss  sg13_lv_nmos w=8u l=1u ng=2
* PMOS diode and top source into r6
Xmpd  pd   pd   vdda vdda sg13_lv_pmos w=16u l=2u ng=4             ; L 2 for output resistance; W/L 8: Vov ~0.1 V at ss, -40 C
Xmsr  r6   pd   vdda vdda sg13_lv_pmos w=16u l=2u ng=4

* six equal segments, ~33 mV each
Xr65  r6 r5 vss rppd w=1u l=12.2u                                ; w 1 um: 0.4 % matching at sigma
Xr54  r5 r4 vss rppd w=1u l=12.2u
Xr43  r4 r3 vss rppd w=1u l=12.2u
Xr32  r3 r2 vss rppd w=1u l=12.2u
Xr21  r2 r1 vss rppd w=1u l=12.2u
Xr10  r1 r0 vss rppd w=1u l=12.2u
* r3 is vcmq (a wire)
Vw3   r3 vcmq 0

* tap decoupling, 1 pF each
* At the sampling edge every comparator's tail kicks its reference gates down through Cgs; 1 pF
* keeps that kick near 10 mV on the outer taps.
Xc6   r6 vss cap_cmim w=25.8u l=25.8u
Xc5   r5 vss cap_cmim w=25.8u l=25.8u
Xc4   r4 vss cap_cmim w=25.8u l=25.8u
Xc2   r2 vss cap_cmim w=25.8u l=25.8u
Xc1   r1 vss cap_cmim w=25.8u l=25.8u
Xc0   r0 vss cap_cmim w=25.8u l=25.8u

.ends ladder
