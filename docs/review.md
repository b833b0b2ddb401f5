# Review table

The findings of the design review of the plan (R1-R9), the cases of the second review (issue 4,
cases 1-3) and of the review of the whole-circuit first cut (V1-V10, with the crossed corners), each
with the test or run that shows it handled and its result. Run ci-89fc5c4 is `bash .ci/run` on a
clean clone of commit 89fc5c4 (the first cut); run ci-ba33f7e is the same on commit ba33f7e
(2026-12-20, the drawn resonator), and runs ci-1930261 and ci-b070e64 on commits 1930261 and b070e64 (2026-12-20, later: the
merged extraction, the compensated CM sense; the same figures in both), and run ci-da1e661 on commit da1e661 (2026-12-20/21: the 65 mV ladder, cpf 5 fF, the running loop's fit; README, "Results"); other figures name the `signoff sim` runs
(bench, corner, date) that printed them. A run listed as "not built yet" or "open" has a row in
signoff/pending.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | Q must come from the C_p/C_n ratio, not from amplifier damping | `trim` bench: signed Q at the trim code and at codes 0, 128, 255, at every corner (run ci-89fc5c4); damping terms measured by taking pieces out of the resonator (design failures, "Capacitor banks and resonator") | ratio alone (ideal OTA, no banks, no wire loads): Q = 39.3; with the 25 fF Y estimate (~0.012 in 1/Q), the bank switches (~0.02) and 4.3/A0 (0.013-0.032) the planned 20:39 gave 15.5, so the first cut uses 41:20 with 2x banks. Q after trim 22.40 (tt), 15.07 (ss_hot), 20.34 (ss_cold), 34.72 (ff_cold); at codes 0/128/255 from 14.9 (ss_hot, code 0) to 39.6 (ff_cold, code 255), all positive. Not met at ss_hot: signoff/pending (q_loaded). |
| R2 | AC magnitude can't see a negative Q | tests/test_resonance.py: synthetic Q = -30 resonance (same magnitude as +30) comes back negative; `trim` prints q from the phase slope and cross-checks it with the bandwidth's |Q| | the test passes; every Q measured by `trim` is positive (run ci-89fc5c4). The model's refusal of Q <= 0 belongs to the model: not built yet (signoff/pending, model). |
| R3 | bank switches on the node with the largest swing | `bank_ron` (sf_cold, tt): MSB R_on at X over the X CM +-0.1 V and the off load on Y; `bank_large` (crossed corner sf_cold, at its table code): two tones 0.25 V a side at V_o, IM3 of Y', ring-down Q at two amplitudes; `trim` Q at codes 0, 128, 255 | helper branch h-res: the C_p branch reordered (R_p at V_o, C_p and its bank at the opposite X), so both banks are switched at a virtual ground; PMOS switches in wells tied to X. bank_ron at sf_cold: omega0*R_on*C_MSB 0.026 (C_p bank), 0.016 (C_n bank), was 0.655; off load on Y 25 fF = 1.9 % of C_p(0), was 2.96 % (budget 0.003 and 0.5 %: still missed as small-signal budgets; the fixed part of the load is returned by the fixed C_p term, and Q after trim holds over codes: 42.0 / 34.0 / 32.9 at ss_cold, 30.0 / 27.4 / 27.4 at tt). bank_large: see signoff/pending (bank_im3, bank_ring_q). |
| R4 | bias currents following 1/(mu R^2) | `bias_startup` at four corners (run ci-89fc5c4): idac*R_rppd; `dac_cell` sink headroom at ss_cold and ss_hot; `ota_ac` swing at ss_hot | I_u and the ladder current come from a current-mode bandgap over rppd: idac*R 262.6-266.0 mV over the four corners (-1.0 % to +0.3 % of tt), so full scale (7 k_p I_u R_in = 0.789 V at tt) follows it; DAC sink stack 0.444 V (ss_cold), 0.509 V (ss_hot); OTA swing 347 mV per side at ss_hot. The model's clipping at the OTA's swing: not built yet. |
| R5 | virtual-ground CM window | `ota_startup` (transient from a supply ramp, not an .op) at four corners (run ci-89fc5c4); NMOS input pair; X CM set by the network and a 12 uA PMOS source per side | X CM 0.722 (tt), 0.746 (ss_hot), 0.759 (ss_cold), 0.678 V (ff_cold); V_o CM within +67 / -45 mV of vocm. A table of every saturation margin is not made yet. |
| R6 | the logic sampling the quantizer while it changes | top cell: q[6:0] are the DAC's retimed flip-flop outputs qr; `typical` samples them at each falling clk edge and counts samples where they were not stable 1.5 ns either side; the bitstream is written from them | qr_unstable = 0 over 1024 samples of run ci-89fc5c4. The logic itself is not built yet. |
| R7 | trim centring against rppd's temperature coefficient | `trim` aims the table at fs/4 + 0.1 % and prints f0_error_pct at all four corners (run ci-89fc5c4) | f0 error after trim 0.06 (tt), 2.65 (ss_hot), 1.05 (ss_cold), 3.63 % (ff_cold: pending, f0_trimmed); largest step 0.45 (tt), 0.39 (ss_hot, ss_cold), 0.53 % (ff_cold) (the 0.4 % target at the low-code end is not met at every corner where it exceeds 0.4). |
| R8 | the quantizer tap is not unit gain | `comparator` bench: input capacitance 8.4 fF (reset) / 23.9 fF (deciding) at tt, ~0.11 pF for seven on average; the resonator's tap counts C_in = 0.10 pF; `resonator_ac` measures g_q and the tap phase | g_q 0.88 at code 128 (tt), 0.76-1.05 over codes, tap phase -10 to +8 degrees: R_q C_q is fixed while R_p C_p moves with the code. The model bench that takes g_q: not built yet. |
| R9 | the whole-modulator transient and CI time | `typical` states its run time; the cost measured and the simulator settings tried (docs, "Cost of the whole-modulator transient"); record 64 + 512 periods at four corners in CI, 2048 in `make corners` | on the schematic ~4 s a period; on Magic's extraction of the drawn resonator 6.1 s a period, and in run ci-ba33f7e the bench ran past its 75-minute time-out (CI 80 minutes, ~590 core-minutes). The extraction merged (equal fingers as one instance with m, exact: docs, "Cost of the whole-modulator transient"), KLU and seeded operating points: in run ci-1930261 the transient took 49-52 minutes a corner and the bench 54-57 (CI 63 minutes, ~460 core-minutes); in run ci-b070e64 46-50 and 50-53, CI 58 minutes and ~400 core-minutes against 60 and 400: the time met, the core-minutes at the limit (then pending, ci-time). `make corners` ran on commit 44da0a7 (run corners-44da0a7, README "Long records and mismatch"): 2048 samples, 41.28-42.23 dB at the four corners. Run ci-da1e661 took 65 minutes; with the crossed corners' run at nice 10, run ci-ba1a7e7 took 60 minutes 2 seconds and 359 CPU-minutes, and run ci-0ef8838 51 minutes 56 seconds and 326 CPU-minutes (met). |
| issue 4, case 1 | the OTA can latch at power-up with outputs at 0 V | held: the ss_cold operating point fell into it. Fixed: start-up path in the OTA; row `ota_startup` (project's own) at all four corners: supply ramp from 0 V, no initial conditions | met at all four corners: V_o CM error +11.8 (tt), +63.7 (ss_hot), +66.8 (ss_cold), -45.2 mV (ff_cold) against +-100 mV (run ci-89fc5c4) |
| issue 4, case 2 | the loop-delay bench can leave out the decision time | held: the first bench held the input past a threshold. Fixed: each measured sample follows one at the opposite full scale; a fresh 2 mV decision at the middle threshold (rising and falling) and an all-seven-cell step past the outermost one (rising and falling); the band is 2 % of the full-scale step; the worst of the four is delay_ns | loop_delay 1.432 (tt), 2.323 (ss_hot), 1.936 (ss_cold), 0.938 ns (ff_cold), all seven cells reversing (46.3 uA at tt) (run ci-89fc5c4) |
| issue 4, case 3 | trim not tied to the extracted layout | the resonator is drawn (layout/resonator.py); signoff/benches.toml lists it with its layout (extracted, capacitance) in place of its children, so trim, typical and every bench that holds the resonator simulate the extracted netlist; trim checks that the harness's netlist starts the resonator with its extracted netlist and that it is newer than the GDS, and exits non-zero otherwise (benches/trim.py, drawn_check) | in place; signoff/resonator.toml (DRC, LVS, extraction, its row, the planted layout fault) passes (run ci-1930261). Since then the modulator's benches take Magic's extraction with its equal fingers merged into one instance with m (make layout, dsm/reduce.py), given as the resonator's `extracted` netlist, which the sign-off matches against the schematic and Magic's capacitance; the drawn check accepts it only when newer than the GDS. Same figures as Magic's netlist (resonator_drawn Q 35.812 against 35.8117 at tt). Figures of trim on it: the README |
| V1 | OTA gain short of budget | `ota_ac` on the bias cell at every locked and crossed corner (OTA helper's runs, and `signoff sim ... --out build/short4` on 2026-12-20); row ota_gain (>= 60 dB) | folded-cascode first stage (docs/ota.md): A0 65.4 (tt), 60.2 (ss_hot), 66.0 (ss_cold), 68.5 dB (ff_cold), met; GBW 0.785 / 0.559 / 0.649 / 1.078 GHz (the 0.7-1.2 window missed at ss_hot and ss_cold: pending); C_in 76 fF a side; 1.86 mW at tt. Crossed hot corners 52.1-56.4 dB (pending). With this OTA the amplifier's damping term turned negative (C_x/C_n > R_n/R_in: f0_ideal, Q of the real resonator above the ideal-amplifier Q at tt, ss_cold, ff_cold), so the ratio must give more damping (V3). |
| V2 | f0 moves after the 27 C trim (GBW pull) | `f0_ideal`: f0 of the resonator against the same network around an ideal amplifier, codes 0/128/255, every corner; `trim` at every corner | with the first OTA (A0 42.5-50 dB) the pull at code 128 was -5.01 % (tt) to -5.88 % (ss_hot) and moved with temperature and supply (ff process, code 255: -5.27 % at 27 C, 1.2 V against -3.58 % at -40 C, 1.32 V), so f0 after trim was 3.64 % off at ff_cold. A lead resistor in series with C_n made it worse (design failures). With the folded-cascode OTA (V1) the pull is -5.6 (tt), -6.3 (ss_hot), -5.6 (ss_cold), -5.2 % (ff_cold) at code 128 (`signoff sim ... f0_ideal`, build/short4, 2026-12-20) and f0 after trim on the schematic fell to 0.10 (tt), 2.38 (ss_hot), 1.59 % (ff_cold); on the drawn resonator 2.46 (ss_hot) and 1.51 % (ff_cold) (layout helper's trim runs); all four corners: README (CI run). The pull's cause, the pair in weak inversion whose gm does not follow 1/R, stays (review-ota-gbw in pending); the stretch (1.5 %) is not reached at ss_hot. |
| V3 | ratio drifts with code; the Q knob is coarse | ratio 2(1 - delta) in the matched units and in every bank bit (one MIM a bit, exact area), a fixed C_p term cpf (one MIM) for the Y load and the fine tuning, chosen on the extracted netlist: C_p 39 U, rb = 1.93, cpf = 5 fF (bank delta 3.5 %) on the first draw, cpf = 50 fF on the redraw (V17, V22); `trim` on the drawn resonator | the ratio holds over the codes (same delta in every bit). With cpf = 16 fF (run ci-1930261, after the CM sense's C_f raised Q ~8 %) Q at code 0 was 59.5 / 44.9 / 60.4 / 71.1 (tt / ss_hot / ss_cold / ff_cold), above 50 at three corners; cpf 7 fF was tried at ff_cold and ss_hot (50.4/37.4/39.9 and 35.6/28.5/29.9). With cpf = 5 fF (`signoff sim signoff/achbpdsm.toml trim --samples 0`, build/trim4, 2026-12-20) Q after trim 36.5 / 32.1 / 37.4 / 36.3, codes 0/128/255: 42.4/32.7/34.5, 34.0/27.8/29.2, 42.2/29.8/30.3, 48.3/35.9/38.2: within 25-50 everywhere; q_ratio (ideal amplifier) 26.97-32.41 (window 25-100, f0_ideal); the drawn resonator passes DRC and LVS with it (signoff run signoff/resonator.toml, SIGNOFF PASS). Met. |
| V4 | C_p bank switches at V_o are signal-dependent | `bank_large` at the crossed corner sf_cold, its table code 214 (rows bank_im3, bank_ring_q in signoff/crossed.toml); `bank_ron` | switches moved to the virtual grounds (R3). On the drawn resonator with the compensated CM sense (signoff sim signoff/crossed.toml bank_large --corner sf_cold, 2026-12-20, and run ci-1930261): ring-down Q 35.97 at 0.21 V and 35.96 at 0.02 V a side (0.03 %, met); IM3 of Y' -49.40 dBc with 0.248 V a side at V_o (bound -50 dBc, missed) against -90.4 dBc for the same network and switches around an ideal amplifier: the products are the OTA's (pending bank_im3). Earlier figures of this bench on the schematic: -43.98 dBc (this table's earlier entry) and -48.66 dBc (the pending list's earlier entry, folded-cascode OTA). Plot: docs/bank_large_sf_cold.png (written by benches/bank_large.py). |
| V5 | CM loop marginal; benches on an ideal bias | `ota_ac`, `ota_loop`, `ota_startup` now on the bias cell (ibias = iota, vocm and the input CM from it) at every corner (OTA helper's runs and `signoff sim ... --out build/short4`, 2026-12-20); CMFB rebuilt (docs/ota.md) | OTA bias current 10.0 (tt), 10.45 (ss_hot), 7.05 (ss_cold), 9.78 uA (ff_cold); swing per side 570 / 410 / 446 / 589 mV; V_o CM error -10.6 / +23.3 / +4.2 / -34.0 mV. On the drawn resonator the CM step overshot 27.1 % (tt) and 36.0 % (ff_cold) (run ci-ba33f7e): the drawn cms net put a pole at ~180 MHz in the CM loop. Fix: C_f = 150 fF across each sense resistor and R_z 870 -> 1.1 k for the DM loop that C_f loads: CM step 2.4 / 6.5 / 0.4 / 9.2 %, DM step 15.0 / 13.4 / 19.7 / 18.4 % (run ci-1930261; met). Crossed sf_hot: CM step 22.9 % (pending, review-ota-cm-crossed). Open and not understood: the output CM moves ~1.65x a vocm step (docs/ota.md). |
| V6 | stability and start-up not all shown | rows at every corner: `ota_dm_step` and `ota_cm_step` (ota_loop), `bandgap_loop` and `constant_gm_loop` (bias_loop: a 50 nA step pulled out of the loop's output node by its hierarchical name), `joint_startup` (top cell from one supply ramp, clock held low), `ota_startup` kept; `signoff sim ... --out build/short4` on 2026-12-20 | DM step overshoot 15.0 / 13.4 / 19.7 / 18.4 % and CM step 2.4 / 6.5 / 0.4 / 9.2 % (tt, ss_hot, ss_cold, ff_cold; <= 23 % and <= 13 %); bandgap and constant-gm loops: no overshoot at any locked or crossed corner; ota_startup -10.6 / +23.2 / +4.2 / -34.0 mV; joint_startup met at all four (run ci-1930261). joint_startup at ff_cold was missed in run ci-ba33f7e (vcmq +52 mV against the bench's 50 mV window): part of it (~6 mV) the ladder's NMOS mirror (L 2 -> 4 um); vcmq now +46 mV (4 mV to spare). The rest is the ladder too (scratch operating points: the bias cell alone holds vocm within 1.3 % from 1.08 to 1.32 V, the ladder alone pushes 0.81 uA into vcmq at 1.32 V: its NMOS leg and sink run at different Vds); not mended (pending, crossed-joint-startup). |
| V7 | the running loop has less Q and gain than its AC figures | the loop fitted as it runs: at each clkc edge the tap's voltage against the past decisions, v[n] = -Re(c w[n]) + tone + free response, w[n] = p (w[n-1] + d[n-1]) (dsm/loopfit.py, its tests on the ideal sampled loop), and the thresholds the loop meets, read from the same samples; first on scratch transients of 384 periods (tt, ss_cold, ff_cold, commit aeedb34, not kept), now printed by `typical` at every corner (loop_a, loop_phi_deg, loop_q, loop_f0_mhz, loop_step_mv) with the row loop_gain; an ideal sampled loop (architecture section 1) with the fitted figures, 64-160 starts of the same 512-sample record, to compare (scratch script, not kept) | Q is not lost while running: 46.9 / 56.9 / 40.7 against the AC's 45.1 / 49.0 / 44.4 (tt / ss_cold / ff_cold), f0 within 0.2-1.4 % of the table's, fit residual 0.3-1.6 % of v. The gain was: the resonator, tap and DAC give 0.88 / 0.94 / 0.81 per half ladder step, but the comparators' kickback on the tap (each resolving comparator kicks it against its decision, ~14 mV; when v sits at one threshold the others have resolved on both sides) widened the quantizer's steps from the ladder's 104 mV to 131-138 mV, so the loop gain was 0.67 / 0.71 / 0.59. The ideal loop with those figures leaves -43.0 dBFS of in-band noise at tt (sd 2.2 dB), as the transistor record did (-42.5); at A = 0.97, -44.7. Fixed at the ladder: its step to 65 mV (54 mV overshot to 1.14-1.32). With it (`signoff sim ... typical --corner tt,ss_hot,ss_cold,ff_cold`, build/typ4, 2026-12-20; the CI run prints the same): loop_a 1.050 / 1.077 / 1.104 / 0.951 (tt / ss_hot / ss_cold / ff_cold), steps 83.5 / 81.8 / 83.7 / 85.2 mV, phi 34.2 / 41.9 / 42.1 / 28.1 deg, Q 38.6 / 33.9 / 41.6 / 35.6, f0 15.976 / 15.554 / 16.135 / 16.220 MHz; SNDR 42.39 / 41.55 / 43.43 / 36.94 dB; in-band noise -45.5 / -44.2 / -46.6 / -40.2 dBFS against the ideal loop's -44.4 / -43.0 / -43.7 / -42.9 (sd 1.7-2.5 dB). What is left, with its figure: the f0 of the running loop (-2.8 % at ss_hot, +1.4 % at ff_cold: the 27 C table against temperature and the OTA's GBW pull, stretch-f0-trimmed) and the spread of one 512-sample record: the ideal loop with each corner's running figures (dsm/idealloop.py, 96 starts; docs, "Whole-circuit SNDR of one record") has an SNDR sd of 1.8-3.0 dB and puts 4-17 % of its records under 38 dB; ff_cold's 36.94 lay at its 5th percentile, and other windows of the same transient (starting at periods 24-56) at 36.16-38.69 dB, all under its 26th; over 2048 samples (make corners, run corners-44da0a7) the corners give 42.23 / 41.50 / 41.91 / 41.28 dB, at the 31st-58th percentile of their ideal loops: the circuit runs as its ideal loop, and the 512-sample row stays missed at ff_cold (pending, whole_circuit). The kick itself was not reduced (a larger C_q loads V_o; cascodes above the pairs slow the comparator, already over its decision budget at ss_cold). The model (V11) can take A, phi, Q and f0 from these prints. |
| V8 | the whole-circuit run used a code the product never gets | `typical` takes the product's code: the table's entry at 27 C and 1.2 V on the corner's process (dsm/trimsearch.product_code: the trim table's coarse step, then its fine step at the 25 codes around the coarse pick, same windows), then runs at the corner; it prints the code and its 27 C f0 | in place; in run ci-1930261 the codes 109 / 33 / 33 / 211 (27 C f0 16.00-16.02 MHz) and SNDR 39.48 / 38.88 / 38.16 / 38.24 dB (README, "Results") |
| V9 | loop delay at slow transistors with fast passives, hot | `loopdelay` at the crossed corner sf_hot (`signoff sim signoff/crossed.toml loopdelay --corner sf_hot --samples 0`), kept as the row loop_delay_sf_hot with 8 mismatch samples in signoff/crossed.toml | held: 2.525 ns there (row 2.5 ns). Cause: the weak cascode-bias diode left the cascodes 0.15 V of Vds (design failures). Fix: cascode bias = cascode replica on an rppd R_x, sinks' drains at ~0.25 V at every corner: sf_hot 2.115, ss_hot 2.165 (was 2.332), ss_cold 2.028 (was 1.938), ff_cold 0.941, tt 1.414 ns |
| V10 | the logic's load on q[6:0] in no deck | the logic's copy of each retimed bit has its own inverter from the flip-flop's qb (cells/dac.sp); 50 fF cparasitic on q6..q0 in the top cell and in `loopdelay`; `loopdelay` prints clke_qd_skew_ns (gating clock after the bit the cell takes, smallest of four edges) | clke after qd by 0.096 (tt), 0.154 (ss_hot), 0.147 (ss_cold), 0.063 ns (ff_cold), 0.148 ns (sf_hot); all positive |
| crossed corners | each block's shortest bench at the crossings the ranges allow (issue "Crossed corners"): signoff/crossed.toml, corners sf_cold, sf_hot (ss MOS, bcs passives, 1.08 V, -40 / 105 C), fs_cold, fs_hot (ff MOS, wcs passives, 1.32 V), ff_hot_lv (ff, bcs, 1.08 V, 105 C), ss_cold_hv (ss, wcs, 1.32 V, -40 C); `signoff sim signoff/crossed.toml BENCH --corner ... --samples 0` on 2026-12-20 | comparator: decision at 2 mV 0.22-0.63 ns (worst sf_cold 0.633), all deciding. DAC cell: I_u 6.58-6.69 uA, settling 0.18-0.42 ns, sink headroom >= 0.443 V (sf_cold). Bias: idac*R_rppd 258.5-268.0 mV; bias_startup's own window (each current 10 uA +-30 %) missed at sf_hot and ff_hot_lv, where the constant-gm current is 13.6 uA (its 1/(mu R^2) law at 105 C with fast passives; the core has started): listed. bias_loop: no overshoot. Quantizer: LSB 95.1-105.4 mV (the first ladder; not run again at the crossings with the 65 mV one). Loop delay: the sf_hot case above (V9, kept as a row). OTA (helper's runs): A0 56.4 (sf_hot), 54.0 (fs_hot), 52.1 dB (ff_hot_lv) against 60; ota_startup met at all six. Banks: bank_large at sf_cold kept as rows bank_im3 and bank_ring_q (V4): on the drawn resonator it did not run at first (its table fixture's operating point failed, run ci-ba33f7e); it ran in run ci-1930261 (ring-down met, IM3 -49.40 dBc pending; -49.41 with cpf 5 fF). The OTA's CM step at sf_hot with the compensated sense: 22.9 % (pending). joint_startup at fs_cold and fs_hot: vcmq +50.3 and +53.9 mV against the bench's 50 mV window (the ladder pushed ~0.8 uA into vcmq at 1.32 V); mended with NMOS cascodes on the ladder's mirrors: vcmq +12.8 / +20.7 mV, vcm +14.6 / +23.1 mV (ff_cold +13.5 / +15.6; `signoff sim signoff/crossed.toml joint_startup --corner fs_cold,fs_hot`, 2026-12-20, with the 65 mV ladder). Of the crossings, what failed: the OTA's gain at the hot crossings (52-56 dB), its CM step at sf_hot, the constant-gm current's window at sf_hot and ff_hot_lv, IM3 at sf_cold (-49.41 dBc with cpf 5 fF), joint_startup's window at fs_cold and fs_hot (mended: the ladder's cascodes), and loop delay at sf_hot before V9 (mended). |
| V11 | the model would take the idle resonator's Q | the model takes f0 and Q from the resonator's AC with the DAC and quantizer attached and the clock held low (dsm/modelparams.py, resonator), at the product's code; `typical` fits the running loop (loop_q) and the model's own running loop (model_loop_q) on the same record; ss_cold's record read again in windows of 128 samples (dsm/loopfit.py on run ci-5bf9823's tap.txt and q.txt, 2026-12-21) | run ci-5bf9823: AC Q 36.9 / 37.9 / 36.8 (model bench, tt / ss_cold / ff_cold) against the running loop's 38.0 / 20.8 / 35.6 (ss_hot: running loop 33.9); the model uses the AC's figures. The 20.8 at ss_cold is one event, not the loop's Q: at sample 337 the retimed bit q4 fell 6 ns late, at the logic's sampling edge (the record's one qr_unstable sample; its comparator 1.6 mV from its threshold), so the DAC's charge in that period was not the level the bitstream reads, and the tap rang down from a 42 mV error with the resonator's own decay (1 us). Windows of 128 samples give Q 50.9 / 41.6 / 53.1 / 38.9 before it and 46.2 after it (fit residual 1.3-1.5 %), 11.8 and 27.9 across it (residual 6.6 and 4.9 %); the first 256 samples alone give Q 39.6. The running loop's Q agrees with the AC's at every corner; the late decision is open (pending, review-metastability-ss-cold) |
| V12 | the model's integration step changes Q | model/bpdsm.sv steps the state equations exactly (matrix exponential, input held over the step, pulse edges taken exactly, 64 steps a period); tests/test_model.py rings the model's resonator down at Q = 40 and 20 and reads Q back with dsm/resonance.py, compares the step with scipy's expm, and shows forward Euler would fail | Q 40.00 and 20.01 read back, f0 16.0000 MHz; the step equals expm to 1e-9; forward Euler with the same step reads Q = 369 (test passes, `make test`) |
| V13 | planted faults that can't move their figure; a check that fails correct RTL | logic: the CIC's third integrators cut to 13 bits (tests/faults/ddc_third_integrator_narrow.patch; 14 bits stay inside the words' +-7200 at -6 dBFS and are invisible); circuit: DAC cell 5 wired to bit 4's line (tests/faults/dac_cell5_on_bit4.patch), which moves the model's figure; the ddc bench compares the decimated SNDR with the bitstream's weighted by the CIC's droop | ddc fault: 960 of 1028 words wrong, decimated SNDR 44.72 -> -43.40 dB, failures 15995 (logic helper's run, 2026-12-21); DAC fault: the model's sndr_peak at tt 48.91 -> 19.09 dB (model bench on a patched copy, 2026-12-21, not kept), caught in CI by dac_cell_mismatch; droop-weighted check: decimated minus predicted -0.03 to +0.41 dB over 20 seeds, inside +-0.75 dB |
| V14 | the model bench's cost | one run: the product's code (coarse AC at every 32nd code, fine AC at 11 codes), the resonator's AC and noise, the OTA decks, the bias operating point, the DAC's staircase, the quantizer on its tap (its clocked decks at ngspice's default reltol since commit d0a2ab1: the thresholds moved within the fit's resolution, docs, "Cost of the whole-modulator transient"); one Verilator build reused for the sweep; timed at ss_cold | 6.2 minutes (6.1 CPU-minutes) at ss_cold (`signoff sim signoff/achbpdsm.toml model --corner ss_cold`, 2026-12-21, beside four transients); 5.5-13.8 minutes a run in run ci-a1640f1, 93 wall-minutes for its twelve runs (6.6 minutes and 139 before): over the ~3 minutes asked, and CI over its time (pending, ci-time) |
| V15 | the model's quantizer steeper than the loop's | the `model` bench measures the thresholds with the seven comparators clocked on the tap's own source (dsm/modelparams.py, quantizer: C_q and R_q from the cell, V_o given the impedance the tap sees in the resonator at 2 GHz, pseudo-random samples aimed at the thresholds), prints step_met_mv beside ladder_step_mv; `typical` prints model_loop_a beside loop_a, row model_loop_agreement (+-5 %) | run ci-a1640f1 (quantizer decks at the default reltol): model_loop_a against loop_a -10.16 / -4.70 / +0.27 / -14.62 %, steps met in the deck 91.8 / 87.9 / 86.0 / 97.9 mV; run ci-5bf9823: -10.14 / -0.69 / +0.68 / -16.29 % (tt / ss_hot / ss_cold / ff_cold); steps met 92.0 / 84.1 / 85.9 / 100.1 mV in the deck against the loop's 83.6 / 82.0 / 84.3 / 84.8 mV, ladder 65.4 / 64.5 / 62.0 / 66.4 mV. Missed at tt and ff_cold after three attempts (stiff V_o with ideal clock edges: the model 9-22 % high; V_o matched to the tap's impedance at 2 GHz: this; stiff V_o with the real clock: 5-26 % high): pending, model_loop_agreement, with the figures |
| V16 | benches drive the IP from ideal sources | benches/drivers.sp: the IF input through the receiver buffer's 300 ohm and 200 fF a side, the clock through a buffer of the kit's devices (sg13g2_buf_4's, edges 0.06-0.19 ns at the pin); every bench that feeds the input or the clock takes it, internal clocks (clkc, clkd) through the same driver loaded to match the clock generator's edge; each bench rerun at tt before and after (drivers helper, 2026-12-21, not kept) | what moved (README, "Real drivers"): loop delay 1.414 -> 1.443 ns (tt), 2.165 -> 2.226 ns (ss_hot); comparator decision at 2 mV 0.342-0.358 -> 0.387-0.401 ns (tt samples), 0.635 -> 0.722 ns at ss_cold (pending, review-comparator-speed); comparator offset sigma 7.376 -> 6.964 mV; the model's step 73.6 -> 80.9 mV at tt on a stiff V_o (V15); trim, q_ratio, resonator Q, bank_large and the OTA's loops within 0.3 %; the transistor SNDR at tt 42.39 -> 38.45 dB in one record (a draw: the ideal loop with that run's figures puts 10 % of its records lower) |
| V17 | the drawn resonator placed and routed by a netlist-driven row-and-spine scheme | layout/resonator.py redrawn by hand: two mirrored halves around the OTA (its floor plan drawn as one group: the pair common-centroid with dummies on the centre line), each half the network at one X: the C_n bank row between R_in and R_n, the C_p bank row upside down after R_q, channel A, the unit array (C_q, then C_n and C_p interleaved n p p n p p p p n p p n, a vss strip between a C_n and a C_p column) with cpf and R_p beside it; the code inverters and CM source under the OTA. Placements are explicit coordinates of named groups, each channel's tracks are listed by hand, every pin drops straight to its track; the script writes no schematic, and the bank bit's schematic has no well estimate. run ci-19ad4a0 | DRC and LVS clean; 6.39e4 um2 against 2.975e5 (core_area, 5e4: pending); X's wiring ~199 fF beyond the units' own against 222-274, the tap 26.0 fF beyond C_q's own (met), V_o to each X 4.92 fF (met); with cpf 50 fF, Q at code 128 28.3-30.8 over the corners and 26.5-41.5 in the 8 mismatch samples, q_loaded 31.6-37.6, Q at codes 0/128/255 28.0-36.8 at every corner, f0 after trim 0.13 / 2.36 / 1.14 / 1.45 % (tt / ss_hot / ss_cold / ff_cold); the planted layout fault (qp and qn labels swapped) caught by LVS. The wiring rows still missed are pending with their three attempts |
| V18 | the resonator's Q under mismatch not shown | row resonator_q_mismatch in signoff/resonator.toml: signed Q of the drawn resonator on its own extraction (every MIM unit its own instance) at code 128, 8 fixed-seed samples at tt, window 20-60 | Q 28.1-38.0 over the 8 samples (nominal 32.25) (`signoff run signoff/resonator.toml --only spec`, 2026-12-21); met |
| V19 | full scale not measured at the corners | the `model` bench prints full_scale_v = 7 k_p I_u R_in from the DAC deck's cell currents and R_in as the resonator's AC gives it (tap per current over tap per input volt); the model takes it from there | full scale 0.831 (tt), 0.823 (ss_hot, from that run's parameter file), 0.824 (ss_cold), 0.833 V (ff_cold) (run ci-5bf9823; R_in as the loop sees it from the driver's source, 0.8 % above the pins'); within 0.8 V +-10 % |
| V20 | the files do not read as the project's style | every cell, bench, script and configuration read against the specification's Style and rewritten in comments only (a title line, short labels, reasons beside the devices, history to docs/failures.md; the netlists, decks and code compared with comments stripped before and after); the README rewritten as a user guide (what the IP is, block diagram, results table, pins, commands, sign-off) with the run records moved to docs/runs.md and the cost note | cells/resonet.sp gives delta 3.5 % in the banks and cpf 60 fF; no cell carries a run figure or history; pytest 160 passed. Left, each listed: benches/f0_ideal.sp's title line cites a review id, several about strings cite plan sections |
| V21 | the new benches and CI's 400 core-minutes | docs, "Cost of the whole-modulator transient", section "CI time": a core-minute table of every bench and three arrangements of the run; the model's samples use short decks; `typical` runs its model's block simulations beside its transient at nice 10 | run ci-5bf9823: 94 minutes, 520 CPU-minutes; run ci-6619453 (-j 26, command benches at nice 10): 73 minutes, 501 CPU-minutes, FAIL by time-outs; run ci-a1640f1 (the rows' order, cheaper model, loop-delay and dac_mm decks): 82 minutes, 490 CPU-minutes, green. Missed after three runs: typical's four transients are ~210 core-minutes and start at minute 17-22 behind the specification's rows (pending, ci-time) |
| V22 | the layout budgets do not bound the couplings that set Q | rows on the couplings in signoff/resonator.toml from the command bench resonator_wiring (dsm/wiring.py: V_o to each X and their difference, Y to the opposite X, Y to ground, the tap, C_x with the pair's gate, the damping margin R_n/R_in - C_x/C_n(0), area), beyond the units' own fringe (0.438 fF a unit, a column extracted alone); each coupling's weight measured on the drawn netlist by removing it (resonator_drawn at tt on the second hand draw, cpf 65 fF, an edited copy of its extracted netlist run by ngspice, 2026-12-21, not kept: Q 35.6 with all) | on the third draw with cpf 50 fF (run ci-19ad4a0): V_o to X 4.92 fF (5, met), difference 4.58 (3), Y to the opposite X 16.1 (10), Y to ground 39.0 (20), tap 26.0 (30, met), C_x 298-305 fF (180), damping margin -0.17 to -0.18, area 6.39e4 um2 (5e4). Removing Y to ground took Q to 108, Y to the opposite X to 22.5, V_o to its X to 68, X to ground to 32.4: Y's load is the term that sets Q here, so cpf rose from 5 to 50 fF (60 fF overloaded the model at ff_cold) and q_ratio (the network around an ideal amplifier) is pending until Y meets its budget |
| V23 | a Q mismatch row on a merged netlist | the row runs on signoff/resonator.toml's own extraction (Magic's, every MIM unit an instance), not on dsm/reduce.py's merged netlist or the schematic | in place (V18) |
| V24 | a slow ramp counts the kick's residue into every threshold | thresholds from aimed pseudo-random samples at the sample rate (each sample a different threshold, shuffled), fitted from the sampled tap; the residue of the last decision at the next edge fitted separately (kick_mv, the model's kick_v term) | kick residue 1.84 / 1.52 / 1.57 / 2.17 mV a level (tt / ss_hot / ss_cold / ff_cold, run ci-5bf9823); the model adds kick_v d[n-1] to each sample |
| DAC start-up | the DAC's cascode bias never started after a power-up | `joint_startup`: bias nodes and DAC current after 200 ns, 1 us and 20 us ramps against a forced start, four corners (signoff sim, 2026-12-22) | start-up added; met at every corner |
| power-up record | whole circuit judged only from an operating point; the ramp record held the start-up | `typical` from a 200 ns supply ramp, 512 samples from 5 us, four corners (run ci-6e9c8de) | 40.30-44.45 dB against 38; valid from 5 us |

## Damping terms of the resonator

This section records the first cut (the schematic with wire-load estimates, delta +1 %, 40 U : 20 U,
bank bits at 1.98x, the OTA of A0 42.5-50 dB); the drawn core's terms are measured on its own
extraction in V22 above (delta 3.5 % in the banks, 39 U : 20 U and cpf 50 fF since the redraw).

1/Q of the resonator is the sum of the ratio's term and what the amplifier, the switches and the
wiring add (design review R1, V1, V3). Each line below is measured by taking a piece out or by
putting the same network around an ideal amplifier (bench `f0_ideal`: a VCVS of gain 1e5 a side,
no pole, at the corner's supply and temperature, with its own bias cell), on the schematic with
the wire-load estimates, codes 0 / 128 / 255. Positive = damping (lowers Q).

| term | how it is set or measured | 1/Q (tt) | spread over corners and codes |
|---|---|---|---|
| ratio, C_p/C_n = 2(1 - delta), delta = +1 % | matched 40 U : 20 U and every bank bit at 1.98x (V3) | +0.010 (design) | none with the code (the same ratio in every bit) |
| fixed load on Y (wire 25 fF estimate, off bits' gate overlap) and its compensation | a fixed C_p term (cpf = 24.2 fF) returns what the fixed load takes, at every code | ~+0.001 net | net network (ratio + Y + switches), ideal amplifier: 0.0106 / 0.0116 / 0.0104 (tt), 0.0112 / 0.0146 / 0.0137 (ss_cold), 0.0103 / 0.0124 / 0.0115 (ss_hot), 0.0108 / 0.0110 / 0.0096 (ff_cold) |
| switch R_on (C_n bank, in series with C_n: a conductance at X) | at X, PMOS 0.10 um/fF, well on X; C_p bank's R_on only moves f0 at omega R_p C_p = 1 | < +0.001 | +0.0035 at ss_cold, codes 128 and 255 (cold R_on), in the line above |
| amplifier (4.3/A0 and the GBW terms) | real minus ideal, same network, same corner (f0_ideal), code 128 | +0.022 | +0.008 (ff_cold), +0.015 (ss_cold), +0.045 (ss_hot): today's OTA, A0 42.5-50 dB; at A0 >= 60 dB 4.3/A0 <= 0.0043 |
| DAC outputs and quantizer inputs on X and Y' | trim fixture (loaded) against f0_ideal's real copy (unloaded), code 128 | see the trim rows | +0.008 (ff_cold), -0.003 (ss_hot) |

With today's OTA the resonator's Q after trim is set mostly by the amplifier line; the network's
own lines hold 1/Q within 0.0096-0.0146 over the four corners and three codes. With today's OTA
Q after trim is 27.4 (tt), 37.8 (ss_cold), 36.1 (ff_cold) and 18.8 (ss_hot: amplifier line 0.045,
the q_loaded row, pending on the OTA's gain). A one-pole amplifier of A0 = 60 dB and GBW 810 MHz
put in the OTA's place in the f0_ideal deck (an edited copy of the deck, run once; not a bench) adds 0.0066 to 1/Q at tt:
Q 54.7 / 54.9 / 60.6 (tt) and 56.0 / 48.7 / 51.8 (ss_cold) at codes 0 / 128 / 255, above the
25-50 target. So once the OTA has its gain, delta goes from +1 % to about +1.5 % (rb = 1.97,
cpf = 17.7 fF: two parameters of resonet), measured again with f0_ideal and trim; the fine term
is then set on the extracted netlist.

## Review of the fourth session's change (issue 14)

Read: `git diff b27921c` file list and the diffs of cells/resonet.sp, cells/capbank_bit.sp,
cells/ota.sp's C_f comment, benches/bank_ron.sp, benches/resonator_wiring.py, dsm/wiring.py,
dsm/reduce.py, dsm/trimsearch.py's operating-point fallback, dsm/datasheet.py, the layout script's
header, half and centre sections, signoff/resonator.toml, signoff/pending, the README results table,
review rows V17, V20, V22 and the new notes in docs/failures.md. Not read line by line: the helpers'
comment-only rewrites of the other cells, benches and dsm modules (checked by them with comments
stripped), and the OTA block of the layout script (checked by DRC, LVS and its own benches).

| finding | action |
|---|---|
| cells/ota.sp's C_f comment cited ~45 fF of wiring on cms from the first draw | the reason kept without the stale figure |
| review-R3's bank_ron figures were printed before the deck took rb 1.93 and cpf 50 fF | said so in the pending row; not run again |
| the V22 removal runs (Q 35.6 -> 108, 22.5, 68) named no date | named as edited copies of the extraction, 2026-12-21, not kept |
| `make datasheet` failed on the area row's place | fixed and noted in docs/failures.md |
| dsm/reduce.py's test that kept an end finger with other junctions apart now expects it merged | a changed rule, not a swapped case: merging with the mean geometry is exact where every perimeter is at least w (two fingers against their merge, ngspice, equal to 10 digits); the clipped case (a perimeter under w) is a new test that stays apart |
| the planted fault on q_ratio catches nothing while q_ratio fails | pending (achbpdsm:faults:cp_bank_code_lines_swapped); no other row put in its place |
| every colon row of signoff/pending failed in run ci-19ad4a0; no missed row outside it | none |
| no limit or row window changed; the wiring bench gives couplings beyond the units' own fringe (0.438 fF a unit, from a column extracted alone), as the issue's "beyond the arrays' own" asks | none |
