# achbpdsm — continuous-time bandpass delta-sigma modulator (IHP SG13G2)

achbpdsm digitizes the 16 MHz IF of the 2.4 GHz receiver in a body-worn patient monitor. It is a
second-order continuous-time bandpass delta-sigma modulator clocked at 64 MHz (fs/4 = 16 MHz), with
a 2 MHz band (15-17 MHz, OSR 16), an 8-level (3-bit flash) quantizer and a full scale of 0.8 V
differential peak. Its target is 42 dB SNDR in band. It is built in IHP SG13G2 on sg13_lv MOS, rppd
resistors and MIM capacitors, from 1.08 to 1.32 V and -40 to 105 C. Circuits are hand-written
SPICE; benches, measurements and (later) the layout script are Python with numpy and scipy.

## Block diagram

```
 inp,inn ──R_in──► X (virtual ground) ◄── DAC (7 split RZ cells, i_d = v·I_u)
                   │
                   ▼
                  OTA ──► V_o ──R_n ∥ C_n(+bank)──► X, same side (bank switched at X)
                           ├──R_p──► Y ──C_p(+bank)──► X, other side (bank switched at X;
                           │                           cross-coupled: gain -1, positive feedback)
                           └──C_q──► Y' ──R_q──► vcmq  (quantizer tap, outside the loop filter)
                                     │
                   7 StrongARM + rppd ladder ──► SR ──► DAC flip-flops (clkd) ──► DAC, and q[6:0] out
 clk ─► clockgen ─► clkc (comparators), clkd (DAC, delayed t_r)      bias ─► all
```

| block | file | what it is |
|---|---|---|
| ota | cells/ota.sp | two-stage Miller amplifier: NMOS pair into a folded cascode, PMOS second stage, resistive CM sense and CMFB (datasheet: docs/ota.md) |
| capbank, capbank_bit | cells/capbank.sp, cells/capbank_bit.sp | 8-bit binary bank, one MIM a bit, PMOS switch in a well tied to X |
| resonet | cells/resonet.sp | the resonator's network: R_in, R_n ∥ C_n(+bank), R_p then C_p(+bank) cross-coupled, ratio 2(1 - delta) in the fixed parts and in every bank bit, fine C_p term, tap C_q/R_q, X's CM source |
| resonator | cells/resonator.sp | ota + resonet; drawn as one layout (layout/resonator.py) |
| comparator | cells/comparator.sp | StrongARM with signal and reference pairs, SR latch |
| ladder | cells/ladder.sp | six-segment rppd reference ladder |
| quantizer | cells/quantizer.sp | seven comparators and the ladder |
| dac_cell, dac | cells/dac_cell.sp, cells/dac.sp | split return-to-zero current cells, retiming flip-flops, buffered copy of the bits for the logic, cascode bias on R_x |
| dff | cells/dff.sp | the retiming flip-flop |
| clockgen | cells/clockgen.sp | clock buffers and the t_r delay |
| bias | cells/bias.sp | V/R currents, constant-gm OTA bias, reference voltages, start-up |
| bpdsm | cells/bpdsm.sp | the top cell |

## Results

Figures from ngspice on the extracted resonator (drawn, capacitance extracted, its parallel fingers
merged: docs, "Cost of the whole-modulator transient") with the other blocks' schematics. Run
"ci-b070e64" is `bash .ci/run` (`make test`) with an empty HOME on a clean clone of commit b070e64,
2026-12-20 (17:55-18:54 UTC, 8 cores): exit 0, **achbpdsm SIGNOFF OPEN, crossed SIGNOFF OPEN,
resonator SIGNOFF PASS**, both planted faults caught. The figures are the benches' own prints in its
build/signoff/{achbpdsm,crossed,resonator}/spec folders (values.csv); the run before it, ci-1930261
(commit 1930261, 16:36-17:39 UTC), printed the same figures to the last digit (the simulations are
deterministic; the commits between changed no circuit) and ended FAIL on two counts that
b070e64 mends: the planted circuit fault was refused, not caught (the merged extraction of the
unpatched layout did not match the patched schematic; the fault now redraws its copy, `build =
"make layout"`, and q_ratio falls to 5.1 there), and the pending row bank_ring_q had nothing failing
under it (removed). "pending" means listed in `signoff/pending` with its reason.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | state |
|---|---|---|---|---|---|
| whole_circuit: SNDR of the transistor modulator (>= 38 dB) | 39.48 | 38.88 | 38.16 | 38.24 | met |
| power (<= 6 mW, tt) | 2.228 mW | (1.936) | (1.373) | (2.618) | met |
| f0_trimmed (<= 3 %) | 0.019 | 2.635 | 0.909 | 1.561 | met |
| f0_trimmed_stretch (<= 1.5 %) | 0.019 | 2.635 | 0.909 | 1.561 | stretch, missed at ss_hot and ff_cold |
| f0_untrimmed (printed, %) | -4.18 | -22.20 | -19.61 | +19.19 | printed |
| q_loaded (20 to 60) | 45.14 | 40.46 | 49.04 | 44.36 | met |
| Q at codes 0 / 128 / 255 (trim) | 59.5 / 39.4 / 40.4 | 44.9 / 32.5 / 33.0 | 60.4 / 34.9 / 34.1 | 71.1 / 44.4 / 46.0 | printed; code 0 above 50 (pending, resonator-V3-drawn) |
| trim code (27 C, 1.2 V table) | 109 | 33 | 33 | 211 | |
| trim_step (<= 1 %) | 0.543 | 0.442 | 0.442 | 0.642 | met |
| trim_range (>= 0 %) | 24.28 | 9.59 | 9.59 | 7.07 | met |
| loop_delay (<= 2.5 ns) | 1.413 | 2.165 | 2.029 | 0.941 | met |
| loop_delay_mismatch (8 samples, tt) | 1.404-1.424 | | | | met |
| ota_gain (>= 60 dB) | 65.44 | 60.18 | 66.04 | 68.48 | met |
| ota_dm_step (<= 23 %) | 14.99 | 13.36 | 19.72 | 18.39 | met |
| ota_cm_step (<= 13 %) | 2.36 | 6.49 | 0.42 | 9.24 | met |
| ota_startup (+-100 mV) | -10.6 | +23.2 | +4.2 | -34.0 | met |
| bias_startup, joint_startup (1) | 1, 1 | 1, 1 | 1, 1 | 1, 1 | met |
| bandgap_loop, constant_gm_loop (<= 10 % overshoot) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| q_ratio (25 to 100, ideal amplifier, codes 0/128/255) | 43.7 / 35.6 / 34.5 | 44.4 / 34.6 / 33.2 | 42.7 / 32.1 / 30.8 | 43.3 / 36.4 / 35.4 | met |
| comparator_offset_mismatch (<= 8 mV, 8 samples) | 7.376 | | | | met |
| dac_cell_mismatch (<= 0.3 %, 8 samples) | 0.281 | | | | met |
| crossed: loop_delay_sf_hot (<= 2.5 ns, 8 samples) | sf_hot 2.095-2.127 | | | | met |
| crossed: bank_ring_q (<= 10 % spread), bank_im3 (<= -50 dBc) | sf_cold 0.028 %, -49.40 dBc | | | | bank_ring_q met; bank_im3 pending |
| resonator: resonator_q (5 to 60), resonator_vo_cm | 38.85, 0.589 V | 33.18, 0.620 V | 32.13, 0.616 V | 41.56, 0.566 V | met; DRC, LVS, extraction, planted layout fault: pass |
| sndr_peak, sndr_peak_mismatch, model_agreement | | | | | not built yet (the model) |
| ddc_bench, flow_setup, flow_hold, flow_drc | | | | | not built yet (the logic) |

The transistor runs (`typical`): 64 settling + 512 recorded periods, a -6 dBFS tone at 16.25 MHz
(coherent bin), the product's code from the 27 C, 1.2 V table on the corner's process; q[6:0]
stable at every sampling edge (qr_unstable 0); transient 46-50 minutes a corner on one thread (49-52 in run ci-1930261).
SNDR is over 512 samples of a chaotic loop: a changed setting or start gives another record, and
the same records of run ci-b070e64 give 38.20 / 39.51 / 42.47 / 39.08 dB with a Hann window
against the row's coherent 39.48 / 38.88 / 38.16 / 38.24 dB (a scratch script over their
bitstream.txt; pending, review-V7), so the 0.16 dB left at ss_cold is no margin. The record is 512 periods, not 2048 (the
long records are `make corners`, not run yet). docs/spectrum_tt.png is still the first cut's (run
ci-89fc5c4).

Block figures from the block benches (no row of the specification), run while designing with
`signoff sim signoff/achbpdsm.toml BENCH --corner C` on 2026-12-20 (not part of the CI run): the OTA
(docs/ota.md, before the CM sense's C_f: A0 60.2-68.5 dB, GBW 0.56-1.08 GHz, 1.86 mW at tt; ota_ac
in run ci-1930261, with it: GBW 0.846 GHz at tt); comparator decision 0.35 ns at 2 mV (tt), 0.635 ns
(ss_cold); DAC I_u 6.58-6.69 uA over the crossed corners (dac_cell); bias idac*R_rppd 258.5-268.0 mV
over the crossed corners (bias_startup). The review table (docs/review.md) gives each finding of the
design reviews with its run.

### CI time

The last clean-clone run, ci-c188ac1 (`bash .ci/run` with an empty HOME on a clean clone of commit
c188ac1, 2026-12-20, 18:55:37-19:52:28 UTC), took **56 minutes 51 seconds** of wall time on 8 cores:
exit 0, achbpdsm OPEN, crossed OPEN, resonator PASS, both faults caught, every figure equal to run
ci-b070e64's, 398 core-minutes counted the same way. (The commits after c188ac1 change comments and
docs only.) Run ci-b070e64 took 58 minutes of wall time on 8 cores (issue: at most 60). Its bench runs add up to
398 core-minutes counted from the run folders (the minutes from the first to the last file of each;
the machine oversubscribed, eight jobs of the main sign-off beside the side runs' two each), plus a
few that this count misses: the planted fault's copy (a redraw and q_ratio at four corners, under 1
minute of wall time) and the single-deck runs whose files are all written at their end (read as 0-0.1
minutes). About 400 core-minutes against the issue's 400: at the limit, not clearly under it
(pending, ci-time).

| configuration | bench | runs | minutes a run | core-minutes |
|---|---|---|---|---|
| achbpdsm | typical | 4 | 49.5-52.5 (code search ~3, transient 46-50) | 206 |
| achbpdsm | trim | 4 | 10.1-11.3 | 43 |
| achbpdsm | loopdelay (4 corners + 8 samples) | 12 | 4.1-5.5 | 54 |
| achbpdsm | comparator (8), dac_mm (8), joint_startup, ota_loop, ota_startup, f0_ideal, ota_ac, bias_startup, bias_loop | 44 | 0-1.7 | 39 (single-deck runs undercounted) |
| achbpdsm | planted fault (a redraw, then q_ratio at four corners) | 4 | under 1 (wall, all four) | not counted |
| crossed | loopdelay (8 samples at sf_hot) | 8 | 3.8-4.8 | 36 |
| crossed | bank_large | 1 | 17.6 | 18 |
| resonator | DRC, LVS, extraction, resonator_drawn (4), fault | | 0.5-1 | ~3 |

Run ci-1930261 (the same benches and figures, with more jobs beside it on the machine) took 63
minutes and ~460 core-minutes; run ci-ba33f7e (Magic's extraction unmerged) 80 minutes and ~590,
`typical` ~85 minutes a corner. The merged extraction (-40 % a period, exact), KLU (-10 %) and seeded
operating points in the code search brought `typical` to ~50. What is left is its transient on one
thread: ~5.2 s a period over 577 periods with the machine full (run ci-b070e64), ~4.3 s with
four to six jobs beside it (run ex_klu of the simulation-speed note); no
integration setting tried kept the record (docs, "Cost of the whole-modulator transient").

## Loop: DAC sign and gain

(Figures of the first cut, run ci-89fc5c4, with its Miller OTA and its network; not measured again for
the current blocks.)

The DAC's outputs cross to the opposite virtual ground (cells/bpdsm.sp: DAC outp to xn, outn to xp).
With that sign the sampled RZ pulse response closes a negative loop: the transistor run shows the
band's noise notch at fs/4 (build/typical/spectrum.png); the other sign was not simulated. The unit current is chosen so that A = 2 k_p I_u T g_q / (C_n LSB_d) is about 1
(architecture and budgets, section 1), with these tt figures: I_u = 6.61 uA (dac_cell bench),
g_q = 0.89 (resonator_ac: 0.884 at code 128, rising towards lower codes), C_n = 0.920 pF at the trim
code 115 (from the unit sizes: 20 x 32.5 fF + 115 x 2.35 fF), LSB_d = 100.3 mV (quantizer bench),
k_p = 0.4873, T = 15.625 ns: A = 0.97. With the loop delay measured at tt
(DAC pulse start t_r = 0.85 ns, settled 1.43 ns: loopdelay) the phase is
phi = pi/8 + omega0 t_d + phi_q = 27.4-30.7 degrees, and the equivalent NTF
(1 + z^-2) / (1 + A sin(phi) z^-1 + (1 - A cos(phi)) z^-2) has its poles at |p| = 0.37-0.41,
angle +-127 degrees, with a largest out-of-band gain of 9.2-9.5 dB. Full scale is
7 k_p I_u R_in = 0.789 V differential peak at tt.

## Commands

    make typical    # the whole modulator on transistors at tt: build/typical/spectrum.png, bitstream.txt
    make gds        # draws the resonator core (build/layout/resonator.gds, never committed) and docs/layout_resonator.png
    make layout     # make gds, then Magic's extraction (signoff extract) with its fingers merged (dsm/reduce.py):
                    # build/layout/resonator.reduced.spice, the resonator that the modulator's benches simulate
    make corners    # typical at the four corners with 2048 recorded periods (~3 h a corner, outside CI),
                    # then the 8-sample mismatch runs of the DAC cells and the comparators
    make test       # the measurement tests, then the sign-off runs, then signoff/pending

`make test` is what CI runs (`.ci/run`). Not built yet, and listed in `signoff/pending`:
`make spectrum`, `make datasheet` (the model and the logic).

## Sign-off

The project needs the sign-off command `signoff` (with ngspice, KLayout, Magic and the IHP SG13G2 kit
under `$PDK_ROOT`), which come with the machine. `make test` runs three sign-off configurations:
`signoff/achbpdsm.toml` (every row of the specification at the four locked corners, and the project's
own rows), `signoff/crossed.toml` (the rows kept from the crossed corners) and
`signoff/resonator.toml` (the drawn resonator alone: DRC, LVS, extraction and its row). Each prints
its verdict on its last line, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything failing is on the pending list `signoff/pending`, which `make test` prints: every row not
met, with its figure and reason, and every part of the specification not built yet. The cells and
benches of the first two are in `signoff/benches.toml`; the locked limits are
`signoff/achbpdsm.limits.toml`, an equal copy of the specification's.

## Repository

`cells/` one subcircuit a file; `benches/` decks and bench scripts; `dsm/` the Python measurement code
(SNDR, signed Q, the ngspice runner, the bank-code search and the product's code); `layout/` the
klayout.db script of the resonator core and its renderer; `tests/` the measurement tests, with the
project's own cases in `tests/cases/` and the planted faults in `tests/faults/`; `signoff/` the
configurations, the locked limits copy and the pending list; `docs/` the review table, the design
failures, the OTA's datasheet, the simulation-speed note and the plots. `model/`, `rtl/`, `tb/`,
`flow/` are for the parts not built yet.
