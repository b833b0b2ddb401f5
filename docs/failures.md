# Design failures met, with cause and fix

Each entry names the block, what was seen, its cause and the fix (or that it is still open and
where it is listed). Figures come from the block benches named, at the corner named.

## OTA (cells/ota.sp)
- **CM feedback saturated** (output CM sense 0.93 V, one output at 1.18 V). Cause: stage-1 load to
  CMFB-diode ratio taken from the CMFB tail (40 uA) rather than its half at balance (20 uA).
  Fix: ratio recomputed (the load was later split, below).
- **A0 only 44-45 dB.** Cause: the stage-1 output CM (the stage-2 NMOS's Vgs, ~0.45 V) left the
  NMOS input pair at Vds ~0.2 V, and sg13_lv gm/gds is ~15 at L = 0.5 um. Fix, partial: narrower
  stage-2 NMOS (Vgs ~0.6 V) and a small cross-coupled PMOS pair on the stage-1 outputs.
  Superseded by the folded-cascode first stage (the cross-coupled pair is gone; below).
- **Latch at power-up (a reviewer's case):** at ss_cold the operating point fell to V_o CM 0.06 V,
  X 0.30 V, input pair off. Cause: nothing pulled the stage-1 outputs down while X was below Vth.
  Fix: a detector on the output CM sense drives a start-up node that pulls the stage-1 outputs
  down and lifts the outputs, and turns off above ~Vth (ota_startup: supply ramp from 0 V, no
  initial conditions, all four corners reach the operating point).
- **CM relaxation oscillation** after the start-up fix (tt: V_o CM swinging 0.03-1.1 V, ~0.8 us
  period). Cause: all of the stage-1 load was CMFB-driven through L = 1 um devices, so the CM
  node's pole (~50 MHz) sat inside the CM loop. Fix: the load split into a fixed mirror part and
  a CMFB part (L 0.5 um); a 20 uA x 5 ns CM kick dies in < 20 ns. CMFB gain 2x and 3x oscillated
  again at ff_cold: kept at 1.5x, which leaves up to 67 mV of output CM error at the ss corners.
- **Growing resonance (Q = -90) at ff_cold, V_o CM 0.29 V.** Cause: the cross-coupled pair's CM
  current follows the stage-1 output CM and drove the CMFB out of range. Fix: the cross pair
  shrunk to 2/2 um; Q > 0 at every corner and code measured.
- **Second DC solution at ss_hot, code 255** (V_o 0.22 V, X 0.41 V). Cause: at 105 C the
  detector's subthreshold current beat the weak start-up pull-up. Fix: pull-up 0.3/4 um, detector
  2/0.5 um; the operating point lands on V_o 0.664 V there.

- **A0 stuck at 42.5-50 dB (review V1).** Cause: a simple NMOS pair into PMOS loads gives
  gm/gds ~15-25 (A1 ~24 dB), and the 10 k load caps stage 2 at ~20 dB. Fix: a cascoded first stage.
  A telescopic stage (NMOS cascode + PMOS cascoded loads) under an NMOS second stage squeezed
  the pair to nothing at fast/hot (o1 = Vgs2 falls with Vgs1); under a PMOS second stage
  (o1 = vdda - Vsg2) it reached 63 dB at tt but only 47-56 dB at ss_cold and 36 dB at ss_hot:
  o1 - tail was 0.21 V at 1.08 V for two devices (ota_ac). Final fix: folded cascode (pair at
  Vds ~0.5 V) with a PMOS second stage: A0 65.4 dB tt, 66.7 ss_cold, 68.0 ff_cold, 59.1 ss_hot
  (ota_ac on the bias cell).
- **A0 59.1 dB at ss_hot, 52.9 at sf_hot.** Cause (operating point at sf_hot): the NMOS cascode
  sat at Vds 0.155 V against Vdsat 0.23 V and the top sources at 0.27 against 0.29 V: at 105 C the
  weak cascode-gate diodes' Vgs grows faster than the cascodes'. Fix: vcn diode 0.5 -> 0.7 um wide,
  vcp diode 1.0 -> 0.9 um: ss_hot 60.2 dB, sf_hot 56.4, ss_cold 66.0 (w 1.0 on vcn lost 5 dB at
  ss_cold). Still open: crossed hot corners 52.1-56.4 dB (signoff/pending).
- **Phase margin lost to the second stage's gate (PMOS stage 2).** 80/0.2 um PMOS put ~0.15 pF on
  o1 and a widened NMOS cascode (24/0.5) on the old telescopic node cost 9 deg. Fix: stage-2 PMOS
  64/0.15 um, Rz 650 -> 870 ohm, Cc 0.22 -> 0.25 pF, top sources at L 0.5 (fold-node pole):
  ota_ac PM 49 -> 57 deg at tt; DM step overshoot in the resonator 35 % -> 14.7 % (ota_loop).
  Cascode (Ahuja) compensation into the cascode node oscillated (PM < 0 in ota_ac): dropped.
- **CMFB pair offset ~30 mV.** Cause: the vocm-side device drained into vdda while the sense side
  drained into the CMFB diode; at L 0.3 um DIBL unbalanced them. Fix: a matching diode on the
  vocm side (mp_cd): output CM error 36 -> 11 mV at tt.
- **CM loop: error against ringing.** The CM error is the mirror mismatch current over G_cm (the
  o1 node's high gain does not help: KCL at o1 fixes the CMFB current). CMFB part 2x the diode:
  11 mV error but 20 % overshoot of a vocm step at ff_cold; 1x: 3 % overshoot but -55 mV error at
  ff_cold; 5/3x kept: -34..+23 mV over the locked corners, overshoot <= 12.2 % (ff_cold);
  crossed sf_hot +51 mV and 14.3 % (signoff/pending).
- **ota_ac operating point failed at ss_cold on the bias cell** (gmin and source stepping, then a
  latched root: outp 0.17 V, outn 1.05 V, pair half off). Causes: the bias cell's core at -40 C,
  and the swing amplifier in the same deck. Fix: `.option rshunt=1e12 itl1=500`, .nodeset of the
  intended levels, the DC feedback through 1 Mohm (1 Gohm read the pair's gate current, 0.44 V),
  and the swing amplifier moved to its own bench (ota_swing).
- **The loop-gain break cannot be placed inside the resonator without editing it** (another
  helper's cell). Fix: the loops are judged by closed-loop steps in the resonator (ota_loop): a
  differential current step into X (v_X overshoot) and a vocm step (V_o CM overshoot), with bounds
  taken from a two-pole loop at PM = 55 deg (23 % and 13 %).
- **The DM step metric read 0 % at the hot corners while X rang** (seen in docs/ota_steps.png at
  ss_hot). Cause: the peak was taken as the maximum over 5-7 ns, and at 105 C the network's slow
  rise passes the first peak before 7 ns. Fix: overshoot = the largest excess of X over the slow
  part (the line through 7 and 9 ns, extrapolated back), 0 for a monotonic response.
- **Open: the V_o CM moves ~1.65x a vocm step** (ota_loop, all corners; docs/ota_steps.png), as if
  a conductance of ~0.15 mS a side fed the V_o CM back positively into the stage-1 current
  balance. The tail's output conductance through the X CM accounts for only ~0.04 mS; not found.
  It also enlarges the static CM error over corners.

## Capacitor banks and resonator (cells/capbank.sp, capbank_bit.sp, resonator.sp)
- **Q = 15.5 at tt, code 128, with the planned 20:39 ratio.** Cause, measured by taking pieces
  out: the 25 fF wire estimate on Y (~0.012 in 1/Q), the bank switches (R_on losses, off-state
  junctions, ~0.02) and 4.3/A0 add ~0.04 of damping; with an ideal OTA, no banks and no wire
  loads the network gives Q = 39.3, as planned. Fix (first cut): C_p/C_n = 41:20 fixed with banks
  of exactly 2x; the Q spread over corners that remains comes mostly from A0 (open, above).
- **No switch has overdrive near mid-supply at ss_cold (R3).** A TG of PMOS 20.5 um + NMOS
  10.2 um has R_on 9.9 k at 0.55 V (282 ohm at 0.30 V): omega0*R_on*C_MSB = 0.655 against 0.003,
  and the off load on Y is 2.96 % of C_p against 0.5 % (bank_ron). Fixed by moving every switch
  to a virtual ground (next entry).

- **R_on of the C_p bank followed the signal (V4).** With the switches at V_o no sg13_lv switch
  has overdrive near 0.55 V at ss, -40 C, 1.08 V (above). Fix: the C_p branch is a series pair
  (R_p, C_p) with nothing on its middle node but wire, so its order was swapped: R_p at V_o, C_p and
  its bank from Y to the opposite virtual ground, where every switch sits (a few mV of signal, CM
  ~0.72 V). PMOS only (an NMOS at X sees Vgs = 0.36 V at 1.08 V), each in an n-well tied to X: no
  body effect, and the junctions of the floating plate lie across the switch. Shown large-signal by
  the bank_large bench (two tones, ring-down at two amplitudes, crossed corner sf_cold).
- **Wide transmission gates at X loaded Y through the off bits** (first try of the swap, TG at
  0.1 um/fF in both banks, tt, ideal amplifier: Q 3 at code 0, 778 at code 255; f0_ideal bench).
  Cause: an off bit hangs its floating plate's junction and gate overlap (to ground) on Y through
  its own MIM. Fix: the n-well on X puts the junction across the switch (a capacitance of the
  bank's own kind); what remains to ground is the gate overlap, so the C_p bank's switch is
  narrower (0.06 um/fF) and an always-off dummy PMOS (0.03 um/fF, gate on X) brings its
  junction share up to the C_n bank's (0.10 um/fF), so an off bit adds the same share to C_p and
  C_n and the ratio holds at every code.
- **Ratio 41:20 in the fixed parts and in every bit still moved Q with the code** (ideal
  amplifier, tt: 1/Q 0.0012 at code 0, -0.0111 at 255; f0_ideal). Cause: the fixed load on Y
  (wire estimate 25 fF, the off bits' overlap) weighs on C_p(code), so its share falls as the bank
  grows; the bits carry none of it. Fix: the ratio 2(1 - delta) in the matched units (40 U : 20 U)
  and in every bit (1.98 x, delta = +1 %), and a fixed C_p term (24.2 fF, one MIM: the Y-load
  compensation and the fine term in one) that returns what the fixed Y load takes; ideal
  amplifier 1/Q 0.0096-0.0147 over codes 0/128/255 and the four corners.
- **A lead resistor R_z in series with C_n did not remove the f0 pull (V2).** Tried 0.13-2 k of
  rppd (tt, f0_ideal): the pull grew (-5.0 % to -6.1 % at code 128) and Q fell (23 to 4.5 at 2 k).
  Cause: R_z in series with C_n adds a conductance (omega^2 R_z C_n^2) at X, i.e. damping, not the
  negative susceptance that the pull needs. The pull's first-order term is a capacitance
  (2 G_n + G_in)/omega_t at X; with the OTA's gm following 1/R_rppd (constant-gm) and a MIM Miller
  C it is already a ratio of MIMs, so what moves with temperature and supply is gm*R_rppd, the
  second pole and A0 of the OTA, which no rppd x MIM element copies. Removed; the pull is now
  measured against an ideal amplifier at every corner (f0_ideal) and judged by the trim bench.
- **f0_ideal bench at ss_hot: X at 0.39 V, Q 4 (bench fault).** Cause: the inputs hung on the
  bias cell's high-impedance vcm, which R_in loaded. Fix: vcm buffered by a VCVS, as the trim
  fixture does.

- **IM3 of Y' -44.0 dBc at sf_cold with the switches at X** (bank_large: code 214, two tones
  0.243 V a side at V_o; bound -50 dBc). Cause, by the same tones into the same network around an
  ideal amplifier: -70.0 dBc there, so the products are the OTA's own at 0.25 V a side, 1.08 V,
  -40 C; the switches no longer follow the signal (ring-down Q 31.08 at 0.20 V, 31.18 at 0.02 V a
  side). Open: signoff/pending (bank_im3), with the OTA's swing (V1).
- **bank_large bench: "no resonance inside 6-36 MHz" (bench fault).** Cause: wrdata writes an
  (x, y) pair of columns for every vector; the bench read them as one x column and y columns.
  Fix: columns 1/3 and 5/7.

## Comparator, ladder, quantizer (cells/comparator.sp, ladder.sp, quantizer.sp)
- **Offset sigma 18 mV with a NAND SR latch on the StrongARM outputs.** Cause: the outputs fall
  together to ~vddd/2 before they split, and the NAND (trip ~0.8 V) decided the race with its own
  mismatch and state-dependent load (also hysteresis). Fix: inverters into a NOR SR latch (that
  part 1.0 mV); total 5.2-7.3 mV over corners.
- **Latch NMOS offset 8.3 mV at 2/0.13 um.** Fix: latch NMOS 6/0.2, input pairs 8/0.25. Latch NMOS
  of 4/0.13 and 10/0.2 um were slower.
- **Decision 0.73 ns at ss_cold** (budget 0.6 ns). Cause: at 1.08 V, -40 C the latch PMOS turn on
  only once the outputs reach ~0.54 V. Partial fix (stronger SR latch and latch PMOS): 0.632 ns.
  Still open against the budget; the loop-delay row, which includes it, holds.
- **Thresholds compressed to 0.78 x nominal with 0.15 pF on the ladder taps.** Cause: every
  comparator's tail kicks its reference gates at the sampling edge; r6 and r0 see 15 k, so the
  reference CM sat ~100 mV low and the reference pairs counted less. Fix: 1 pF MIM on each tap.
- **Offset sigma 8.11 mV over 8 mismatch samples** (mean over the samples of the spread of 12
  comparators; budget 8 mV; run ci-ba33f7e). The first cut's 6.5 mV was one seed's figure. Cause:
  input pairs (2.0 um2) and latch NMOS (1.2 um2) both near their share. Fix: pairs 9/0.28 um
  (2.5 um2), latch NMOS 8/0.24 um (1.9 um2): 7.38 mV over the same 8 samples, decision 0.35 ns at tt
  and 0.635 ns at ss_cold (0.63 before), C_in 9.7 fF reset / 30 fF resolved (8 / 23 before; the
  signoff sim runs of 2026-12-20 in build/, not kept). Pairs of 10/0.3 alone gave 7.10 mV with
  C_in 11 / 36 fF, too much on the tap.
- **Reference string ~50 mV high at ff_cold** (joint_startup: vcmq +52 mV, vocm +48, vcm +54 against
  the bench's 50 mV window; run ci-ba33f7e). Part of it (~6 mV): the ladder's NMOS leg and sink
  (L = 2 um) run at Vds 0.75 and 0.5 V, so their currents differ and the difference flows into vcmq.
  Fix: NMOS mirror L 4 um (W/L kept): vcmq +46 mV, vocm +42 mV at ff_cold (signoff sim, 2026-12-20, not kept),
  startup_ok = 1 with 4 mV to spare. Later found (scratch operating points at ff, -40 C, fast
  passives): the bias cell alone holds vocm at 0.604-0.609 V from 1.08 to 1.32 V; the ladder alone
  pushes +0.81 uA into vcmq at 1.32 V (+0.40 at 1.2 V, -0.08 at 1.08 V), because its NMOS leg runs
  at Vds = vdda - Vsg (0.83 V at 1.32 V) and its sink at 0.52 V; L = 4 um did not remove that. So
  the whole error was still the ladder's; mended later with a cascode above the leg and the sink
  (the ladder's failure note further down).
- **Offset bench far too slow** (> 14 min for a 200-cycle ramp). Cause: `tran 20p` caps the step
  at 20 ps. Fix: bisection over short single-edge transients, ~1 min a corner.
- **An input CM of 0.70 V bought no decision time** at ss, -40 C (comparator bench). The input CM
  stayed at vcmq, 0.65 V, which also leaves the ladder's top tap room to its PMOS source.
- **The quantizer bench's step read low against the top cell's** (lsb_mv 62.8 at tt, signoff sim of
  2026-12-20, not kept; 65.4 mV in the top cell's operating point, typical, run ci-da1e661). Cause:
  the bench's stand-in for the bias block gives I_lad ~4 % under the bias cell's. Fix: the trip
  points are judged against the ladder's own step, from its taps; the loop_gain row judges the step.

## DAC, flip-flops, clocks, bias (cells/dac_cell.sp, dac.sp, dff.sp, clockgen.sp, bias.sp)
- **DAC mirror 15 % off** (diode 9.09u against 3u sinks). Cause: the kit's narrow-width Vth
  shift. Fix: a diode of 3 units of the sink's own width; the ratio is one width.
- **Cascode bias ran to a rail** (vbc 2.9 V in the bench). Cause: a saturated sink replica under the
  bias diode leaves its drain undefined. Fix: one weak diode, its L chosen over corners.
- **DAC cells started each pulse with the previous data for ~0.1 ns** (loop delay 2.35 ns at
  ss_cold). Cause: the gating clock came 0.07-0.12 ns before the flip-flops' outputs. Fix: a
  gating chain that copies the flip-flop's clk->q path, so the gating edge lands after qr.
- **Loop delay 2.31 ns at ss_hot.** Cause: the long-L delay chain is slowest hot, and the cascode
  had 0.10 V of Vds so the cell settled with a 2 ns tail. Fix: cascode bias diode L 6 -> 4.5 um.
  The remaining margin is small (see the loop-delay figures in the README).
- **vbc kicked 4.7 mV by the 14 cascode gates at each edge**, recovering in ~2 ns. Fix: 1.9 pF on vbc.
- **DAC sinks at W/L 1/12 (3/36 um) sat at the triode edge**, so the cascode's Vth mismatch leaked
  into the current. Fix: 5/21 um, W/L 1/4, near weak inversion and saturated at 0.21 V.
- **Constant-gm core gave 1.2 uA.** Cause: the K = 4 device drained into a dangling net. Fix: wired
  to the PMOS diode; Rs 47 um for 10 uA.
- **Bias mirror PMOS at 10/2 um left the bandgap core in triode** at -40 C, 1.08 V (core drains at
  V_EB ~0.85 V) and idac fell 18 %. Fix: 20/2 um, Vdsat under 0.1 V.
- **Loop-delay bench, ss_cold: the operating point failed** (gmin and source stepping). Fix in
  the bench: `.option rshunt=1e12 itl1=500`.
- **The DAC's cascode bias never started from a power-up** (issue "The DAC's cascode bias never
  starts from a power-up"): after supply ramps of 200 ns and 20 us the DAC drew 0.00-0.04 uA from
  vdda at all four corners, vbc 9-13 mV, idac at vdda, so the modulator ran open-loop. Cause: the
  bias is a loop with a zero-current state (vbc at 0 V turns off XMdc and XMpc, vbp rests at vdda,
  XMvp is off) and had no start-up path. The benches did not see it: `typical` and the model start
  from an operating point that the solver put in the biased state, joint_startup judged only the
  references and the common modes, and bias_startup loads idac with a plain NMOS diode. Fix: the
  bench first (joint_startup judges every bias node and the DAC's current against a forced start
  after ramps of 200 ns and 20 us, startup_ok 0 at every corner; a 1 us ramp was added later),
  then a start-up in the cell (a weak PMOS holds su high while vbc is low, XMs3 draws vbp down). With XMs3 at 0.5/1 um (~20 uA) the 200 ns ramp
  stopped at ss_cold with "timestep too small" in the bandgap's PNP; 0.5/4 um (~5 uA) runs at
  every locked and crossed corner. The DAC's current then lands within 0.01 % of the forced start
  (joint_startup, signoff sim at the four locked and six crossed corners, 2026-12-22). The whole
  circuit from a 200 ns supply ramp at tt then converts with no level at +-7 and 2.229 mW, but at
  33.87 and 34.62 dB against 42.99 dB from the operating point (that record held the start-up:
  the note "A power-up record that held the start-up").

## Benches and integration (benches/, dsm/)
- **A power-up record that held the start-up** (issue "Documents: the time from a supply ramp to
  a valid output, and the power-up row"): the pending row powerup-sndr judged 512 samples from
  1.5 us after a 200 ns supply ramp (33.87 / 34.62 dB at tt) and named the off bank bits' switch
  node m as a suspect. Cause: at 1.5 us the circuit is still starting (its in-band error reaches
  its later level only from ~3 us at tt, figures below); the m level was not shown to cost SNDR.
  No document said when the output is valid. Fix: `typical` starts from the ramp (supplies and code lines from 0 V in
  200 ns, clock and tone from t = 0) in place of a seeded operating point and judges 512 samples
  from a stated start-up time at the four corners. The first cut read from 3.5 us (run ci-ddf4e30:
  43.19 / 40.29 / 44.07 / 41.68 dB at tt / ss_hot / ss_cold / ff_cold), but at ss_hot the in-band
  error in 3.5-4.5 us was still -28 to -32 dB re the tone in 1 us Hann windows, against -35 to
  -46 dB from 4.5 us (tt at its later level from ~3 us, ss_cold ~2 us, ff_cold ~1.5 us; a scratch
  script on that run's q.txt, not kept). The start-up time is 5 us: run ci-6e9c8de gives 40.30 /
  44.45 / 44.29 / 41.68 dB, the same transient as run ci-ddf4e30 windowed later.
- **Loop-delay bench left two cells out** (full-scale current 33 uA, 5 of 7 cells, at tt and
  ff_cold): the outermost comparators did not trip 2 mV past the ladder's own r6 - r0. Cause:
  their real thresholds sit a few mV from the tap voltages in that bench (tap kickback against an
  ideal input). (A reviewer's case asked for a fresh, all-cell decision.)
  A first version found those thresholds by a scan in the same deck: at 0.25-0.5 mV steps with
  a 50 ps print step it ran over 20 minutes at tt and still missed them (they sit 4-15 mV out).
  Fix: the bench drives 20 mV past the outermost threshold for the all-cell step, and the fresh
  2 mV decision is taken at the middle threshold, whose references are both the middle tap.
- **The trim search took ~45 s a code** (256 codes: hours). Cause: the first operating point of the
  open-loop core fails gmin stepping (latches) and takes ~4,000 source-stepping iterations. Fix:
  one operating point, then `.nodeset` of every node for the AC runs: ~1 s a code.
- **The whole-modulator transient ran at 5-6 s a period** (R9): ~740 PSP devices, ~100 time points
  a period, ~5 Newton iterations a point, ~8 ms a load. Fixes: the bank switches' complements
  made once for all four banks (-48 devices), a TSPC retiming flip-flop (11 devices against 26,
  -105); the record is 1024 periods, with the reason in the bench.
- **The trim bench's operating point failed at ss_cold** (-40 C, 1.08 V: gmin and source stepping
  failed, then the transient operating point too). Fix: the corner pass is seeded with the
  .nodeset of the 27 C operating point at the same code, and the fixture carries
  `.option rshunt=1e12 itl1=500` (1 Tohm to ground at every node).
- **A 27 C seed taken at another code left ss_cold without an operating point** (trim bench). The
  corner's operating point is found at the probe list's middle code. Fix: the seed at that code.
- **joint_startup stopped at ss_cold while its supply ramped** (run ci-5bf9823): the clock driver's
  inner node stopped the time step. Fix: `.option rshunt=1e12` (1 Tohm from every node).
- **The runner stopped on "Warning: singular matrix"** during source stepping at ss_hot, although
  ngspice went on to "Source stepping completed". Cause: the warning was in the runner's list of
  fatal patterns. Fix: only errors, aborted analyses and a too-small time step stop a run.
- **The trim table's sweep missed the resonance** at the ss and ff corners (code 203 below 11 MHz,
  code 0 above 23 MHz). Fix: a wide sweep (5-36 MHz) at every 16th code, then each code over
  +-8 % around the f0 interpolated from those.
- **The whole-modulator transient stopped at 9.6 us with "timestep too small"** in the bias
  block's PNP (pnpMPA of the bandgap) under trapezoidal integration, which had looked 5-25 %
  faster on short runs. Fix: back to gear, which ran 288 periods through; the bandgap's loop
  stability in a long transient is still to be checked on its own.
- **sndr_peak at ff_cold fell from 47.40 to 30.56 dB with no change in the loop** (run ci-0088292,
  after the DAC's start-up): the model's parameters there moved by about 1e-6 of themselves, and
  its sweep stopped at -16 dBFS. Cause: at ff_cold the model's SNDR has a dip at -16 dBFS (30.5,
  25.0 and 35.5 dB at -20, -16 and -12 dBFS, with or without the change, 4 records of 4096), and
  the sweep ended after the first level 6 dB under the best, so one record's 0.1 dB decided
  between a peak of 30.6 dB and 47.4 dB. Fix: the sweep ends after a level that overloads or after
  two levels in a row 6 dB under the best (dsm/model.py, ends_sweep, with its tests); on the run's
  own parameters the peaks are 47.41 (ff_cold), 46.76 (ss_hot, past a dip as well) and as before
  at tt and ss_cold.

## Crossed corners and the whole circuit (session of 2026-12-20)
- **Loop delay 2.52 ns at slow transistors, fast passives, 105 C, 1.08 V** (crossed corner sf_hot,
  `signoff sim signoff/crossed.toml loopdelay --corner sf_hot`), against 2.5 ns (design review V9).
  Cause: the cascode bias was a weak diode (0.5u/4.5u) at I_u/2, whose Vgs grows with the current
  more than the switch's and cascode's: the sinks' drains sat at 0.355 V there (0.21 V at ss_cold),
  leaving the cascodes 0.15 V of Vds. Each switching dips the switch node ~50 mV (both switches
  of a half are off for a moment, since an NMOS switch with its source at ~0.5 V conducts only
  for gates above ~0.95 V), which pushed the cascode out of saturation; the sink's drain (~40 fF of
  the long 5u/21u sink) then recovered through the cascode's weak-inversion gm with tau ~0.5 ns:
  a +2.7 % tail 0.5 ns after the edge. A 10 fF or 20 fF capacitor on the switch node (to soften the
  dip) made it no better (2.49 and 2.66 ns). Fix: the cascode bias is a replica of the cascode on an
  rppd resistor R_x carrying I_u/2, so the sinks' drains sit at (I_u/2) R_x ~ 0.25 V at every corner
  (I_u follows 1/R_rppd, so the product is constant): sf_hot 2.115 ns, ss_hot 2.165 ns (was 2.332),
  ss_cold 2.028 ns (was 1.938: the cascode has a little less Vds there), runs of
  `signoff sim ... loopdelay --corner X --samples 0` on 2026-12-20.
- **typical: the transient's operating point failed at ss_cold** ("Transient op failed, timestep too
  small" from scratch; at tt the .op fails and the transient operating point rescues it). Cause: the
  latches and the self-biased blocks of the top cell. Fix: the bench finds the open-loop core's
  operating point at its code (the trim fixture, clock held low: the same circuit as the transient at
  t = 0), at 27 C and 1.2 V and then at the corner from that seed, and gives it as .nodeset; ss_cold
  then runs through (64-period test record on 2026-12-20).
- **Simulator settings that stop the whole-modulator transient:** trtol = 20 ("timestep too small" at
  1.11 us in the clock buffer) and chgtol = 1e-13 (at 3.17 us, vcmq); reltol = 3e-3 runs 21 % faster
  but loses ~6 dB of SNDR (docs, "Cost of the whole-modulator transient"). Kept: gear, default
  tolerances.
- **Comparator offset over budget once sampled properly:** one mismatch sample of 12 comparators gave
  sigma 6.5 mV (first cut); the 8-sample row (96 comparators) gives 8.11 mV against 8 mV. Cause: the
  single sample was a low draw. Open: signoff/pending (comparator_offset_mismatch).
- **References 50-63 mV high at 1.32 V** (joint_startup at ff_cold, and at the crossed fs_cold and
  fs_hot): the ladder's top PMOS source (L = 1 um, Vsd 0.52 V at 1.32 V) and its bottom NMOS sink
  differ by ~1 uA, and the difference flows into vcmq, the middle of the ~50 k reference string, which
  lifts vocm, vcmq and vcm together. Start-up itself is right at every corner. Open: signoff/pending
  (joint_startup).
## Layout of the resonator core (layout/resonator.py, signoff/resonator.toml)
- **LVS refused the schematic: ideal elements.** Cause: cells/resonator.sp carries the six
  `cparasitic` wire-load estimates, which nothing can draw. Fix (first cut): `make layout` writes
  build/layout/resonator.sp, the same schematic less those lines, and signoff/resonator.toml
  compares against it; cells/resonator.sp keeps them until the modulator's configuration is moved
  onto the drawn resonator (then they go from the schematic itself).
- **LVS: ten gate nets open** (bank switches of 0.15 um, the code inverters' NMOS). Cause: the kit's
  PCell draws a narrow device as a dog-bone whose gate stops 0.105 um below the active, short of
  the gate bar drawn 0.18 um below. Fix: each finger is carried down to the bar.
- **DRC: off-grid metal and vias, M1 area, LU.a/LU.b, TM1.a.** Causes: finger widths such as
  2.048 um and MIM sides such as sqrt(2 x 1.44) put edges off the 5 nm grid; the 0.29 um Via1
  landings were 0.084 um2; one tie per 170 um row; a small bank MIM's own top plate (0.9 to 1.3 um)
  is narrower than TopMetal1's 1.64 um. Fixes: every edge and placement on the grid (vias from
  centres, so they keep 0.19/0.42 um), landings of 0.29 x 0.32 um, a tie every 14 um and at both
  row ends, MIM sides rounded to the grid (area within 0.3 %), the top-plate tab covering a small
  MIM's whole plate.
- **The first extracted resonator had Q = 12.0 and f0 = 13.6 MHz at tt** (schematic without wire
  loads: Q = 33.1, 15.65 MHz; resonator_ac, code 128). Cause: wiring of ~490 fF on X and
  ~360 fF on Y, most of it coupling: the unit MIMs in interleaved rows had a Metal3 track per net
  in every row's channel (qp-yp 82 fF, qp-xp 71 fF), and the Metal4 spines stood 0.8 um apart in
  name order (xp beside the bank nodes xbnp_xb0/1_m, 42 fF each; yp beside yn). A second cut
  that only strapped the array in columns made it worse (Q = 6.2: yp-yn 94 fF, spines side by
  side). On the schematic, 120 fF on each Y alone takes Q from 33 to 11.6, while 230 fF on each X
  alone raises it to 37: Y is the node that the drawing must keep small. Fixes: unit MIMs in
  columns with abutted bottom plates and strapped top plates (no wire inside the array); the C_p
  bank MIMs and R_p in the array's row, the n side's left of it and the p side's right, so each Y
  is one Metal3 track with no spine; spines and tracks of X, Y, V_o, the tap and the OTA's stage-1
  nodes 4 um and 2 um from their neighbours; multi-finger MOS strapped inside the device (one
  Metal2 line a terminal instead of one a finger: X to the C_n MSB's inner node fell from 70 to
  ~29 fF); the sensitive nets' tracks nearest their rows (short stubs); 1.5 um more between
  columns of opposite sides. After these: X 202-247 fF, Y 77-90 fF, V_o 380-396 fF; Q = 21.4 and
  f0 = 14.88 MHz at tt. Then the OTA's nets were shortened (next note), which took X down to
  158-188 fF and V_o to 295-314 fF, and with X Q too: 14.35 at tt (ss_hot 10.85, ss_cold
  12.80, ff_cold 18.26), f0 14.93 MHz. Y is still 3 times its estimate: the capacitor ratio has to be
  re-centred on the drawn parasitics, or Y drawn shorter (signoff/pending).
- **The OTA in the drawn resonator latched in a supply ramp** (ota_startup on the extracted
  netlist, tt: V_o CM 0.03 V at 5 us; the schematic starts). Cause, bisected on tt by keeping
  only some of the extracted capacitors: those on the CMFB nodes cmc (202 fF) and cms (156 fF)
  alone make it latch; su, sb, pb, pf, o1, tail and the signal nets alone do not. The OTA's
  devices sat at the left of 170 um rows, and every track ran to spines ~300 um away. Fix (part):
  rows flush right against the spines, the OTA's devices at the right ends and its inner nets'
  spines next to the signal spines: cmc 75 fF, cms 68 fF, su 83 fF (from 267), pb 107 fF (from
  249). ss_hot and ss_cold then started, tt and ff_cold still latched (V_o CM 0.079, 0.023 V),
  and with only the cmc/cms/ct capacitors of that layout tt still latched. Fix: cmc, cms and ct
  counted as sensitive nets, their spines first beside the rows and 4 um apart: cmc 19 fF,
  cms 26 fF; ota_startup on the extracted netlist now starts at all four corners. The CM loop's
  margin against wiring stays small (signoff/pending).
- **The operating point on the extracted netlist took the latched root at ss_cold** (V_o CM
  0.02-0.03 V, the R5 case): Newton from the nodesets failed, gmin and source stepping failed, and
  the transient operating point ended latched, although the schematic converged from the same
  nodesets. Fix: resonator_drawn also sets the start-up nodes (cms 0.6 V, su 0 V, sb 1.0 V) and
  carries `.option itl1=500 rshunt=1e12` (as the trim bench's fixture); a row on op_vo_cm
  (0.45 to 0.75 V) fails such a run instead of judging its Q. Whether the start-up circuit lifts
  the drawn OTA in a supply ramp at ss_cold is not checked here (ota_startup runs the schematic).
- **Redraw on the new network (round 2): LVS found the bank bits' dummies open and C_p missing.**
  Causes: a C_p-bank dummy of 0.282 um (0.03 um/fF of a 9.3 fF bit) is a finger under 0.3 um
  off the 10 nm grid, which the kit's PCell draws without contacts (its source and drain
  floated); and the unit array took a capacitor's side from its bottom plate on V_o, which C_p's
  bottom plate (now on X) is not, so C_p's 40 units were never drawn. Fixes: fingers under 0.3 um
  drawn on the 10 nm grid (0.28 um, within LVS's 1 %); the side from the capacitor's name. The
  bank switches now sit in wells on their own X: one row, and one well, for each X.
- **The redraw's wiring was larger than the first cut's: X 241-263 fF, Y 111-127 fF a side.**
  Causes: R_p's Y end and the fine term's bottom plate (X) left upward, over the 125 um of the
  unit array, to a second track (Y got a spine; X a 340 um track); the capacitors interleaved
  over the whole array, so each Y and X track spanned it; the CM current sources on X stood at
  the far end of their row. Fixes: every MIM plate and R_p's Y end leave downward into the
  array's channel; each capacitor is its own p n n p column group (common centroid kept for each
  capacitor, the C_p to C_n ratio now rests on the MIM gradient over ~70 um), C_p between its
  two Y banks, C_n and C_q beside the spines; devices on X nearest the spines in every row; X's
  spines first. After: X 198-230 fF, Y 60-80 fF (20 fF of it Y to the opposite X, in parallel
  with C_p, not a load), tap 51-60 fF, V_o 213-220 fF, cmc 24 fF, cms 33 fF (extraction of
  signoff/resonator.toml). Still against the aim (X <= 80, Y <= 30, tap <= 30 fF): X has a track
  in six rows (both switch rows and their wells, the array, the resistors, the input pair, the
  CM sources) and a 460 um spine; the row-and-spine floor plan cannot shorten it further.
- **The drawn banks lost their binary weights: trim step 2.87 % (tt) and 2.35 % (ss_hot), Q
  negative at code 255** (trim bench on the extracted resonator, switches drawn in rows of their
  own: tt Q 22.0 / 45.6 / -109.8 at codes 0 / 128 / 255, ss_hot 21.5 / 38.7 / -169.4; f0 fell
  0.37 MHz from code 63 to 64 against 0.026 MHz a code around it). Cause: each bit's floating node
  m (switch and dummy sources, the MIM's bottom plate) ran from the switch row to the MIM row on
  two tracks and a spine: 80-110 fF, 35-60 fF of it to the next bit's m. An off bit was then its
  MIM in series with tens of fF (a 2.35 fF bit stays ~90 % in) and a load from Y or V_o to the
  neighbours; the large bits outweighed the small ones by 14 codes at 63/64. Fix: each bit one
  footprint (a tie of its well on X, the switch, the dummy, the MIM), m joined inside on Metal1
  and one via stack, X's pins on one Metal2 bar leaving downward: m 1.7 fF (LSB) to 17 fF (MSB,
  most of it the switch's own X side), X 216-257 fF.
- **With the banks fixed, the drawn resonator nearly oscillated: trimmed Q -217 at ss_hot**
  (codes 0 / 128 / 255: -244 / 132 / 128; trim bench, C_p 40 U, cpf 24.2 fF, rb 1.98; tt's run
  failed in its transient operating point). Cause: the drawing adds ~24 fF from each Y to the
  opposite X, in parallel with C_p (+1.7 % of C_p at code 0), and ~0.25 pF on X, which makes the
  term (R_n/R_in - C_x/C_n) f0/GBW negative; the 1 % delta of the schematic was gone. Fix (V3 on
  the extracted netlist): delta ~3.5 %: C_p 39 U, rb 1.93, cpf 16 fF (1 % of C_p ~ 0.009 in 1/Q):
  ss_hot then Q 36.1 trimmed, 39.5 / 30.6 / 31.8 at codes 0 / 128 / 255. The schematic's earlier plan,
  delta ~1.5 % (rb 1.97, cpf 17.7 fF) once the OTA had its gain, was overtaken by the drawing.
- **The planted fault's patch stopped applying** after V3 changed the C_p line it had as context
  (40 U to 39 U), and the row q_ratio's window (40-250, set for delta = 1 %) no longer held the
  design once V3 moved delta to 3.5 % on the extracted netlist (ideal-amplifier Q 30.8-44.4; run
  ci-ba33f7e). Fix: the patch made again against the current network (caught: Q 5.2 at code 128,
  tt), and the window taken from the design's delta (25-100, 1/Q 0.01-0.04), stated in the row.
- **bank_large did not run at sf_cold on the drawn resonator** (run ci-ba33f7e): its 27 C table
  fixture's operating point failed in the bandgap (gmin and source stepping, then the transient
  operating point, at xdut.xbias.nb), at slow transistors with fast passives. Gear for the
  transient operating point (which mended the same failure at tt) was not enough there. Open:
  signoff/pending (crossed:spec:bank_im3, bank_ring_q); a seed from a supply ramp is the next try.
- **typical ran ~65-70 minutes a corner on the drawn resonator** beside the other benches (about 45
  on the schematic): its 75-minute time-out was too close; raised to 110 (CI allows 120).
- **The OTA's CM loop overshoots 27-36 % on the drawn resonator** (ota_cm_step at tt and ff_cold, run
  ci-ba33f7e; 2.7-10.0 % on the schematic). Cause, as read from the extraction: the drawn CM nets (cmc
  24 fF, cms 33 fF) and V_o's wiring (224-234 fF a side) add to the CM loop's second pole; the first
  drawing latched for the same reason with longer CM nets. Fix: open (signoff/pending, ota_cm_step):
  the CM loop's compensation against the drawn loads, and a floor plan with short CM nets.
- **The OTA's CM loop, mended** (second session of 2026-12-20): a MIM C_f across each CM sense
  resistor (top plate on cms) cancels the sense pole (20 k with ~45 fF of drawn cms); it loads each
  V_o with C_f for the DM signal, which R_z answers. C_f 90 fF: CM step 4.5 % (tt) but 20.2 %
  (ff_cold); 150 fF: ff_cold 10.5 %, but the DM step rose to 23.1 % at ss_cold (bound 23 %); 150 fF
  with R_z 870 -> 1.1 k: CM 2.4 / 6.5 / 0.4 / 9.2 %, DM 15.0 / 13.4 / 19.7 / 18.4 % at tt / ss_hot /
  ss_cold / ff_cold (ota_loop on the extracted resonator; sim runs build/ol_* of the worktree
  h_cm, not kept). At the crossed sf_hot the CM step still overshoots 22.9 % (pending, review-ota-cm-crossed).

## Simulation and flow (second session of 2026-12-20)
- **The merged extraction first moved f0 and Q.** Fingers summed into one instance with ng =
  fingers: the kit's PSP gives such an instance less gate-edge and junction capacitance than its
  fingers apart (5.6 against 6.8 fF of drain capacitance for four 2/1 um fingers), so the drawn
  resonator's f0 rose 0.24 % and its Q fell 3 % (resonator_drawn at tt and ss_hot). Fix: equal
  fingers (same nets, w, l and junctions) become one instance with m, which is exact (Q 35.812
  against 35.8117 on Magic's netlist).
- **The trim bench refused the merged netlist**: its drawn-resonator check wanted the harness's
  "* resonator, extracted" line directly above the subcircuit, and a netlist given as `extracted`
  has one more comment line there. Fix: comment lines allowed between them, and the merged file
  must be newer than the GDS.
- **The planted layout fault's build failed** once `make layout` also ran the extraction (whose LVS
  match refuses the swapped labels), which the sign-off counts as no catch. Fix: the fault builds
  with `make gds` (the drawing alone), so LVS meets it.
- **The planted circuit fault was refused, not caught** (run ci-1930261): the sign-off applied the
  patch to the schematic of a copy, but the copy's merged extraction was the unpatched layout's, and
  a given `extracted` netlist must match its schematic, so every q_ratio run stopped with "not an
  extraction of this cell". Fix: the fault builds its copy with `make layout`, which redraws the
  resonator from the patched schematic (the drawing reads it) and extracts it again; q_ratio then
  falls to 5.1 at ss_cold (`signoff run ... --only faults`, 2026-12-20).
- **Q at code 0 above 50 after the CM sense's C_f** (trim, run ci-1930261: 59.5 / 44.9 / 60.4 / 71.1
  at tt / ss_hot / ss_cold / ff_cold; the locked q_loaded row met at the trim codes). cpf 16 -> 7 fF
  (more delta where the bank is smallest) gave 50.4 at ff_cold and 28.5 at ss_hot's code 128
  (trim in the worktree h_cpf, not kept); cpf 5 would centre it, with q_ratio 27.0-32.4 (f0_ideal). Not taken
  in this session: whole_circuit was met with 0.16 dB to spare at ss_cold, and any change of the loop
  gives another chaotic record. Taken later with the ladder's change: cpf 5 fF puts Q within 25-50 at
  codes 0/128/255 at all four corners (run ci-da1e661; review table, V3).
- **The ramp seed** for a first operating point that fails (dsm/trimsearch.py, ramp_seed): written
  for bank_large at sf_cold, whose table fixture's operating point had failed in run ci-ba33f7e. In
  the later runs that operating point converged by source stepping, so the fallback was not needed
  there; it was run on its own on that fixture (a 6 us supply ramp gave 492 node voltages in 80 s,
  and the operating point seeded by them converged in 44 s; scratch run, 2026-12-20).
- **An operating point from scratch in the code search ran over 4 minutes** (the fine table's, on the
  merged netlist at tt; stopped by hand), where the same one on Magic's netlist had taken ~2: from
  scratch the fixture falls through gmin and source stepping to a transient operating point, and how
  long that takes is luck. Fix: every operating point after the first at the same temperature and
  supply is seeded with the last one found (another code moves only the bank switches' gates): 3-7 s.

- **The running loop's gain was 0.59-0.71, not ~1** (design review V7). Found by fitting the loop's
  sampled pulse response to the tap's voltage and the decisions of a transistor transient (now
  dsm/loopfit.py, printed by typical; first in scratch runs of 384 periods at tt, ss_cold and ff_cold
  on commit aeedb34, 2026-12-20, not kept): A of the resonator, tap and DAC 0.88 / 0.94 / 0.81 per
  half ladder step, Q 47 / 57 / 41 (the AC's 45 / 49 / 44: no Q is lost while running), f0 within
  0.2-1.4 % of the table's. But the thresholds that the loop meets stepped by 131 / 132 / 138 mV
  where the ladder steps by 104 mV: each comparator that resolves kicks the tap (~1 pF behind R_q and
  C_q) against its own decision, by ~14 mV, and when v sits at one comparator's threshold the others
  have already resolved on both sides of it, so every step widens by about two kicks. The loop gain
  with that quantizer was 0.67 / 0.71 / 0.59, under the 0.9-1.15 of architecture and budgets,
  section 1; an ideal loop with those figures leaves -43.0 dBFS of in-band noise (64 starts), as the
  tt record did (-42.5), against -44.7 at A = 0.97. Fix: the ladder's step to 65 mV (R_seg l 18.3 ->
  12.2 um; 54 mV, l 10 um, overshot to A 1.14-1.32): the loop meets 82-85 mV, A 0.95-1.10 (typical's
  loop_a, row loop_gain). Reducing the kick itself (a larger C_q with a smaller R_q,
  or cascodes above the comparators' input pairs) was not tried: a larger tap capacitance loads V_o,
  and the comparator's decision time at ss_cold is already over its budget.
- **The ladder's mirrors pushed current into vcmq** (pending in the last sessions as
  crossed-joint-startup: vcmq +50.3 / +53.9 mV at the crossed fs_cold / fs_hot; +19 mV at tt in the
  top's operating point, run ci-c188ac1). The leg and the sink ran at different Vds. Fix: an NMOS
  cascode (gate on vcmq) above each, and the PMOS pair at 16/2 um. With the cascodes the ladder
  alone pushes -0.22 to +0.09 uA into vcmq (scratch operating points with the 18.3 um segments, tt,
  ss and ff at -40 and 105 C; not repeated with 12.2 um); in the top cell with 12.2 um, vcmq sits at
  0.642-0.664 V over the four corners (0.669 V at tt before, run ci-c188ac1).
- **whole_circuit missed at ff_cold with the 65 mV ladder: 36.94 dB** (typical, signoff sim of
  2026-12-20, build/typ4, not kept; tt 42.39, ss_hot 41.55, ss_cold 43.43). With the 54 mV ladder the
  same corners gave 45.68 / 38.38 / 44.08 / 44.87, with the 104 mV one 39.48 / 38.88 / 38.16 /
  38.24. Cause, as far as it was followed: one 512-sample record of a second-order loop is a draw.
  The ideal sampled loop with ff_cold's running figures (A 0.95, phi 28.1 deg, Q 35.6, f0 16.22 MHz)
  has a mean of 40.05 dB, an sd of 1.79 dB, and 17 % of its records under 38 dB; the transistor
  record lay at its 5th percentile, and the records of the other corners at the 51st to 66th
  (dsm/idealloop.py over run ci-da1e661, 96 starts; docs, "Whole-circuit SNDR of one record"). Other
  windows of the same transient (settling 24-56 periods in place of 64: the bitstreams agree sample
  for sample) give 36.16-38.69 dB at ff_cold, three of six under 38, all under the ideal loop's
  26th percentile: a hint, not a proof, that ff_cold does worse than its ideal loop. The 65 mV
  ladder was kept because it puts the loop gain inside the architecture's budget at every corner.
  A first cut of the CI-time repair took 32 settling periods, whose window meets 38 dB at all four
  corners (40.78 / 42.33 / 43.04 / 38.43, build/typ32); once the other windows showed that the
  verdict turns on the window, the bench went back to 64. The long records settle the cause: over
  2048 samples (make corners, run corners-44da0a7) ff_cold gives 41.28 dB, at its ideal loop's 58th
  percentile, and the other corners 41.50-42.23 dB. Nothing in the circuit was found at fault; the
  row, judged on one 512-sample record, stays missed at ff_cold (pending).
- **CI took 65 minutes against 60** (run ci-da1e661; 63 and 58 in runs ci-1930261 and ci-b070e64).
  Cause: the wall time is typical's four transients, and they ran on shared cores. The locked rows
  come first in the sign-off's queue, so typical waits ~6 minutes for loopdelay's four corners to
  end; then the side runs' four jobs ran beside the main run's eight on eight cores, and a period
  took 5.2-5.5 s against 4.6-4.9 with fewer jobs beside it. Fix: the crossed corners' run at nice
  10 on three cores, with bank_large (one ~20-minute job) first in its file so that it does not end
  last, and their time-outs raised for the wait (`nice -n 10 signoff run signoff/crossed.toml -j 3` on a clean clone of
  commit bbbd438 beside make corners' four transients, 2026-12-21, not kept: 15.7 minutes, OPEN as before). Result: run ci-ba1a7e7 took 60 minutes 2 seconds (359 CPU-minutes); typical's transient
  ran at 4.7-5.1 s a period, against 4.4-4.6 in build/typ32 on the same machine. Still over by 2
  seconds. The next run, ci-0ef8838 (commit 0ef8838, the same circuit and configuration), took 51 minutes 56 seconds (326 CPU-minutes; transients 4.0-4.2 s a period): met, with the machine's speed moving 10-20 % between runs.

## Model, logic and flow (session of 2026-12-21)

- **The quantizer deck spent most of its time in the bias cell.** The first deck that gives the model
  its thresholds ran the bias cell (bandgap, PNPs, long rppd strings) beside the comparators: 32
  clocked periods took 86 s, against 27 s for 16 periods without it (`ngspice` on the scratch decks
  of build/signoff/t2.sim.mq, 2026-12-21, not kept). Its outputs are DC (vcmq and vocm sit on MIMs).
  Fix: one operating point of the bias cell (dsm/modelparams.py, bias_op), and the DAC and quantizer
  decks take its idac, ilad, vcmq and vocm as ideal sources of those values.
- **A pseudo-random V_o left the outer thresholds uncrossed.** 64 periods of a uniform V_o (+-0.5 V
  differential) gave tap samples within +-0.19 V, so comparators 0 and 6 never changed (model bench
  at tt, first run, 2026-12-21). Fix: the tap's response to V_o is read as a short FIR from a run
  with the clock held low, and V_o is then chosen so that each sample lands near one threshold's
  estimate in a shuffled order. The first estimate (1.1 x the ladder, +-20 mV) missed comparator 6
  at ff_cold, where the kicks widen the steps more; 1.15 x, +-30 mV, 7 samples a comparator crossed
  all seven at every corner.
- **The model's quantizer met narrower steps than the loop does** (design review V15). On the tap
  deck with an ideal V_o the steps were 73.6 mV (tt) and 76.3 mV (ss_cold) where the running loop
  meets 83.5 and 83.7 mV, so the model ran at loop gain 1.175 and 1.222 against the transistors'
  1.050 and 1.104 (model bench, 2026-12-21). Cause: a comparator's kick lands on C_q to a stiff node;
  in the circuit V_o is the OTA's output and gives way. Fix tried: the ideal V_o behind a resistance
  that gives the tap the impedance it has in the resonator at 2 GHz (the resonator's AC, with the
  tap driven by a current); result in signoff/pending (model_loop_agreement).
- **The real clock edges changed what the quantizer deck measured, and the V_o match overshot.**
  The second attempt (V_o behind 500 ohm and a capacitance matched to the tap's impedance in the
  resonator at 2 GHz) gave steps of 89.6 / 83.3 / 91.2 / 95.6 mV against the loop's 83.5 / 81.8 /
  83.7 / 85.2 (model bench with ideal 50 ps clock edges, 2026-12-21), and with the clock through its
  driver 92.0 mV at tt (clean-clone run of commit 5bf9823): model_loop_a -10 % at tt, -17 % at
  ff_cold. With the driver, the stiff V_o of the first attempt gave 80.9 mV and +2.8 % at tt (drivers
  helper, 2026-12-21): the 50 ps edge had made the comparators decide, and kick, earlier than in
  the chip. Fix: the stiff V_o with the clock through its driver (third attempt; figures in
  signoff/pending, model_loop_agreement).
- **A driver placed ahead of a block moved that block's mismatch draws** (drivers helper,
  2026-12-21): ngspice draws each device's mismatch in deck order, so the driver's transistors
  ahead of the DAC and comparators gave them other draws (comparator offset 7.376 -> 5.863 mV, DAC
  0.281 -> 0.254 % on different draws, not on physics). Fix: the drivers are placed after the
  blocks in every deck; the draws were then the same (DAC 0.2811 % both ways).
- **dac_cell's fixed settling references lay 25 ps (rise) and 75 ps (fall) before the ideal
  edges' 50 % points**, which inflated the fall reading (0.335 ns). Fix: the driven clkd pin's own
  crossings (0.273 / 0.288 ns).
- **bank_large ran past its 60-minute time-out** in the clean-clone run of commit 5bf9823: at
  nice 10 beside the model's twelve runs it reached its two-tone run at 60 minutes. Fix: the
  time-out (a wait, not a limit) to 110 minutes.
- **A level with nothing in band stopped the model's sweep.** At -40 dBFS the loop at ss_hot (and in
  one tt mismatch sample) idled in a cycle of levels -1, +1, outside the band, so the SNDR code found
  no noise in band and the bench exited (clean-clone run of commit 5bf9823). Fix: such a level is
  kept as having no SNDR and the sweep goes on (dsm/model.py, with a test).
- **The DAC deck's staircase came one period late.** Each decision was set 3 ns before the clock
  edge of the period after the one that needed it, so the first cell's step read zero. Fix: set
  before the edge of its own period (the flip-flops take it at clkd, ~1 ns after that edge).
- **The ddc bench's first record was too short to compare SNDRs** (logic helper, 2026-12-21).
  With 4096 samples the decimated SNDR lay up to 1.5-1.7 dB above the droop-weighted prediction,
  as the bitstream's rectangular window leaks shaped noise from outside the band into it. Fix:
  16 384 samples; over 20 seeds the gap was -0.03 to +0.41 dB (mean 0.13, sd 0.11), inside the
  bench's +-0.75 dB.
- **A third integrator of 14 bits was invisible** as a planted fault at -6 dBFS: the words reach
  about +-7200, inside +-8192. The planted fault uses 13 bits.
- **The flow's synthesis ran without a clock period.** The platform reads `set clk_period X` or a
  literal `-period X` from the SDC; `-period $period` gave `abc -D 0`. Fix: the variable is named
  clk_period (flow/constraint.sdc).
- **Pin access was most of the routing time.** With three access points a pin it took 75 s on
  one thread, twice (global and detailed route). Fix: one access point a pin before global routing
  (flow/pin_access.tcl) and `-no_pin_access` in detailed routing: the flow went from 5.5 to ~3
  minutes with zero violations.
- **The kit's KLayout DRC deck took 134 s in deep mode.** Fix: the front-end rules in deep mode and
  the rest in flat mode, side by side (all 590 rules; ~35-50 s wall).
- **The running loop read Q 20.8 at ss_cold** (run ci-5bf9823; the AC gives 37.9). Cause: one late
  retimed bit (q4 at sample 337 settled 6 ns after its edge, after a decision 1.6 mV from its
  threshold at 1.08 V, -40 C): the DAC gave a charge other than the bitstream's level, and the fit
  took the ring-down of that error for damping. Windows without it read Q 39-53. Open: the
  flip-flop's resolution at ss_cold (signoff/pending, review-metastability-ss-cold).
- **CI took 94 minutes** (run ci-5bf9823). Cause: the sign-off starts runs in the rows' order, the
  specification's first, so the model's twelve runs, trim and loop delay went before typical's four
  45-55-minute transients, which began at minute ~25. Tried: the main run at -j 26 with the other
  command benches at nice 10, so that the transients start at once (run ci-6619453): they started
  at minute 1.5, but shared the cores with the deck benches at equal priority and ran 63-67
  minutes, while trim, one model sample and the flow, starved at nice 10, ran past their
  time-outs (FAIL; 73 minutes, 501 CPU-minutes). Back to the rows' order. Kept: the loop-delay deck
  on 11 periods, the model's quantizer decks at the default reltol, dac_mm at 100 ps steps, and
  typical's model blocks at nice 10 beside its transient (docs, "Cost of the whole-modulator
  transient"). Tried and left out: trtol = 10 and a faster first operating point, which change the
  transient's record (same document). Open: signoff/pending (ci-time).
- **The shortened loop-delay deck missed in one mismatch sample** (run ci-6619453, sample 4 at tt
  and at sf_hot): with one full-scale sample before the outermost case in place of two, that
  sample's outermost comparator did not reverse at 20 mV past the ladder's outer taps. Fix: two
  full-scale samples before each outermost case again (11 periods); all 16 samples as before.

## Resonator core redrawn by hand (layout/resonator.py, session of 2026-12-21, fourth)
- **A failing layout script passed `make gds`.** Cause: under `klayout -zz` a `raise SystemExit(...)`
  ends the script silently with exit status 0 (an uncaught exception does give status 1), so the
  first draw's own check for ports with no pin could never stop the build. Fix: the script raises
  RuntimeError for every check (a missing track, a missing port pin, Metal2 drops of two nets side
  by side).
- **DRC on the first hand draw: two Metal2 drops 0.1 um apart** (M2.b, V2.b). Cause: a pin of the
  array and a pin of the bank row, both on V_o, dropped to one track at almost the same x. Fix:
  a drop lands on a via of its own net within 0.45 um and shares it; drops of different nets that
  run side by side stop the script.
- **The units' own fringe read as coupling.** The wiring bench first counted every extracted
  capacitance between V_o and X as coupling: 14.3 fF against a budget of 5. Cause: Magic finds
  2.19 fF between the plates of a 5-unit column beyond the MIM devices themselves (a column
  extracted alone), 0.438 fF a unit, the same for C_n's, C_p's and C_q's units, so it keeps their
  ratio and does not move Q. Fix: the bench gives couplings beyond that, per unit (dsm/wiring.py).
- **Q 17.3 at tt with cpf 5 fF on the new extraction** (resonator_drawn, code 128; the first draw
  gave 27.5-34.2). Cause, found by removing one group of extracted capacitances at a time
  (resonator_drawn at tt, cpf 65 fF, edited copies of its extracted netlist, 2026-12-21, not kept: Q 35.6 with all): Y to ground 45 fF damps (removed: Q 108),
  Y to the opposite X helps (removed: 22.5), V_o to its own X damps (removed: 68); the OTA's
  drawing adds ~0.005 in 1/Q (the schematic OTA in the drawn network: Q 43.8). Fix for now: cpf
  60 fF (Q 30.4-32.9 over the corners, q_loaded 34.6-42.2); the network around an ideal amplifier
  is then undamped at code 0 (q_ratio pending) until Y's load meets its 20 fF.
- **The merged extraction kept 173 transistors (123 before).** Cause: dsm/reduce.py merged only
  fingers with equal junction geometry, and the new OTA's groups end in fingers of other drain and
  source areas. Fix: fingers on the same nets with the same w and l merge with their mean areas and
  perimeters where every perimeter is at least w (the kit's junction model is linear there: two
  such fingers and their merge give the same drain admittance to 10 digits; a perimeter under w is
  clipped and gave 0.5 % apart, so such fingers stay apart): 123 transistors again.
- **Removed from the OTA datasheet and README with the style pass** (history kept here): the OTA went
  from 36 to 45 devices before C_f and has 47 with it; the earlier OTA's C_in was 66.0 fF at tt;
  on resonator_ac at code 128 with an ideal 10 uA, Q was 48.3 / 33.1 / 17.9 / 70.5 (tt / ss_hot /
  ss_cold / ff_cold), 23.9 at tt with the earlier OTA, f0 15.44 MHz at tt (15.55 before); the
  C_p/C_n ratio of 41:20 was chosen against the earlier OTA's 4.3/A0 damping; the first cut's full
  scale was 0.789 V at tt (run ci-89fc5c4), where the model now measures 0.823-0.833 V.
- **The model overloaded at ff_cold with cpf 60 fF** (run ci-8613384: sndr_peak 30.17 dB at
  -20 dBFS, the loop falling above -17.65 dBFS; model_loop_a 0.775, phase 22.7 deg, Q 39.8 after
  trim). Cause: at ff_cold the trimmed f0 sits 1.4 % above fs/4 and the higher Q of the third draw
  left the model's loop at the edge of its stable range; the same loop gain and phase with Q 36.8
  (cpf 55 fF) ran to 0 dBFS. Fix: cpf 50 fF (Q 33.7 at ff_cold in the model, sndr_peak 47.40 dB;
  45 and 55 fF gave 47.44 and 47.43: signoff sim of the model bench at ff_cold, 2026-12-21).
- **typical and model stopped at ss_cold on the redrawn core** (run ci-8613384: "Transient op failed,
  timestep too small" at the bandgap's pnp). Cause: the operating point at -40 C, seeded by the
  27 C one at the product's code, fell through every method; the trim bench, seeded at code 128,
  converged. Fix: a seeded operating point that fails falls back to the state after a supply ramp
  at the corner, as one from scratch does (dsm/trimsearch.py); with the run's own 27 C seed it
  converged that way in 7 minutes.
- **`make datasheet` refused run ci-19ad4a0.** Cause: the new core_area row is placed at "the
  bounding box of resonator", not at a corner, and dsm/datasheet.py read only corners. Fix: a drawn
  cell's bounding box stands for the corner, and an area row's source is the layout (its test:
  tests/test_datasheet.py).
