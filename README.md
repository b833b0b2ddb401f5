# achbpdsm — continuous-time bandpass delta-sigma modulator (IHP SG13G2)

achbpdsm digitizes the 16 MHz IF of the 2.4 GHz receiver in a body-worn patient monitor. It is a
second-order continuous-time bandpass delta-sigma modulator clocked at 64 MHz (fs/4 = 16 MHz), with
a 2 MHz band (15-17 MHz, OSR 16), an 8-level (3-bit flash) quantizer and a full scale of 0.8 V
differential peak. Its target is 42 dB SNDR in band. It is built in IHP SG13G2 on sg13_lv MOS, rppd
resistors and MIM capacitors, from 1.08 to 1.32 V and -40 to 105 C. Circuits are hand-written
SPICE; benches, measurements and the layout script (klayout.db) are Python with numpy and scipy.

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
merged: docs, "Cost of the whole-modulator transient") with the other blocks' schematics, every
bench fed through the drivers of benches/drivers.sp, and from the model on each corner's block
simulations. Run "ci-a1640f1" is `bash .ci/run` (`make test`) with an empty HOME on a clean clone of
commit a1640f1, 2026-12-21 (18:34-19:56 UTC, 8 cores, nothing else beside it but one model bench at
ss_cold in its last half hour): exit 0, **achbpdsm SIGNOFF OPEN, crossed SIGNOFF OPEN, resonator
SIGNOFF PASS**, all four planted faults caught. The figures are the benches' own prints in the run's
build/signoff/{achbpdsm,crossed,resonator}/spec folders; the datasheet (docs/datasheet.md, made by
`make datasheet RUN=ci-a1640f1` from that run) gives each row's min, typ and max. "pending" means
listed in `signoff/pending` with its reason.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | state |
|---|---|---|---|---|---|
| sndr_peak: peak SNDR of the model (>= 42 dB) | 47.48 at -1.0 dBFS | 46.66 at -1.5 dBFS | 46.88 at -1.0 dBFS | 46.88 at 0.0 dBFS | met |
| sndr_peak_stretch (>= 46 dB) | 47.48 | 46.66 | 46.88 | 46.88 | stretch, met |
| sndr_peak_mismatch (>= 42 dB, 8 samples at tt) | 43.47-48.11 | | | | met |
| model_agreement: \|model - transistors\| (<= 4 dB, tt) | 2.50 (model 40.95, sd 1.78 over 16 records) | | | | met |
| model_loop_agreement: model_loop_a against loop_a (+-5 %) | -10.16 | -4.70 | +0.27 | -14.62 | missed at tt and ff_cold (pending) |
| whole_circuit: SNDR of the transistor modulator (>= 38 dB) | 38.45 | 42.98 | 40.33 | 39.91 | met |
| loop_gain: the running loop's A (0.9 to 1.15) | 1.044 | 1.070 | 1.085 | 0.949 | met |
| power (<= 6 mW, tt) | 2.229 mW | (1.944) | (1.382) | (2.606) | met |
| f0_trimmed (<= 3 %) | 0.100 | 2.537 | 1.018 | 1.589 | met |
| f0_trimmed_stretch (<= 1.5 %) | 0.100 | 2.537 | 1.018 | 1.589 | stretch, missed at ss_hot and ff_cold |
| f0_untrimmed (printed, %) | -3.91 | -21.98 | -19.37 | +19.50 | printed |
| q_loaded (20 to 60) | 36.59 | 32.20 | 37.58 | 36.42 | met |
| trim code (27 C, 1.2 V table) | 110 | 34 | 34 | 212 | |
| trim_step (<= 1 %) | 0.547 | 0.446 | 0.446 | 0.647 | met |
| trim_range (>= 0 %) | 24.11 | 10.02 | 10.02 | 6.87 | met |
| loop_delay (<= 2.5 ns) | 1.443 | 2.226 | 2.095 | 0.954 | met |
| loop_delay_mismatch (8 samples, tt) | 1.438-1.466 | | | | met |
| ota_gain (>= 60 dB) | 65.44 | 60.18 | 66.04 | 68.48 | met |
| ota_dm_step (<= 23 %) | 14.98 | 13.36 | 19.71 | 18.38 | met |
| ota_cm_step (<= 13 %) | 2.40 | 6.32 | 0.44 | 9.34 | met |
| ota_startup (+-100 mV) | -10.6 | +23.3 | +4.2 | -34.1 | met |
| bias_startup (1) | 1 | 1 | 1 | 1 | met |
| joint_startup (1) | 1 | 1 | 1 | 1 | met |
| bandgap_loop, constant_gm_loop (<= 10 % overshoot) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| q_ratio (25 to 100, ideal amplifier, codes 0/128/255) | 29.5-32.0 | 28.7-32.4 | 27.0-31.5 | 30.0-31.8 | met |
| comparator_offset_mismatch (<= 8 mV, 8 samples) | 6.964 | | | | met |
| dac_cell_mismatch (<= 0.3 %, 8 samples) | 0.281 | | | | met |
| ddc_bench: failed checks (0) | 0 (1028 words, reset test) | | | | met |
| flow_setup, flow_hold (>= 0 ns, slow and fast Liberty, 5 % derate) | 4.764, 0.126 | | | | met |
| flow_drc, flow_router, flow_antenna (0) | 0, 0, 0 | | | | met |
| crossed: loop_delay_sf_hot (<= 2.5 ns, 8 samples) | sf_hot 2.161-2.195 | | | | met |
| crossed: bank_ring_q (<= 10 %), bank_im3 (<= -50 dBc) | sf_cold: 0.043 %, -49.38 dBc | | | | bank_ring_q met, bank_im3 pending |
| resonator: resonator_q (5 to 60), resonator_vo_cm | 32.34, 0.589 V | 28.34, 0.620 V | 27.45, 0.616 V | 34.21, 0.566 V | met; DRC, LVS, extraction, planted layout fault: pass |
| resonator: resonator_q_mismatch (20 to 60, 8 samples at tt, drawn extraction) | 28.11-37.99 | | | | met |

The model's figures at each corner (model bench, run ci-a1640f1; design review V15, V19, V24):

| corner | full scale (V) | I_u (uA) | t_d (ns) | step met (mV) | ladder step (mV) | kick residue (mV a level) | input noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 0.831 | 6.892 | 1.292 | 91.8 | 65.4 | 1.85 | 198 |
| ss_hot | 0.823 | 6.130 | 1.907 | 87.9 | 64.5 | 1.62 | 239 |
| ss_cold | 0.824 | 6.275 | 1.680 | 86.0 | 62.0 | 1.64 | 187 |
| ff_cold | 0.833 | 7.726 | 0.941 | 97.9 | 66.4 | 2.23 | 165 |

Full scale is 7 k_p I_u R_in, with R_in as the loop sees it from the driver's source (0.8 % above
the pins'). typical's power_mw takes the clock driver's ~8 uW from vddd with the IP's (2.229 mW at
tt, against 2.221 before the drivers). The transistor runs (`typical`): 64 settling + 512 recorded periods, a -6 dBFS tone at
16.375 MHz, the product's code; q[6:0] stable at every sampling edge but one at ss_cold
(qr_unstable 1: docs/review.md, V11); transient 53-58 minutes a corner on one thread in run ci-a1640f1 (tran_time_s). These transistor figures are run ci-5bf9823's to the last digit: the transient's deck is the same, byte for byte.
One 512-sample record is a draw of the loop (docs, "Whole-circuit SNDR of one record"): tt's 38.45 dB
lies at about the 10th percentile of its ideal loop.

### Long records and mismatch (`make corners`)

Run "corners-44da0a7": `make corners SIM="signoff sim signoff/achbpdsm.toml -j 4"` with an empty HOME
on a clean clone of commit 44da0a7 (this circuit; typical settled for 64 periods then, as now),
2026-12-21, 02:54-05:52 UTC, four cores beside other simulations; exit 0. `typical_long`: 64
settling + 2048 recorded periods, a -6 dBFS tone at 16.28125 MHz (the coherent bin nearest 16.25 MHz
for 2048 samples), the same codes (110 / 34 / 34 / 212); transient 2.6-2.8 hours a corner on one
thread. The ideal loop's figures are `python3 -m dsm.idealloop` over the run's folders (48 starts of
2048 samples).

| corner | SNDR, 2048 samples (dB) | tone (dBFS) | loop_a | phi (deg) | Q | f0 (MHz) | ideal loop: mean, sd (dB) | ideal under the transistor's |
|---|---|---|---|---|---|---|---|---|
| tt | 42.23 | -6.19 | 1.048 | 34.4 | 38.0 | 15.980 | 42.14, 0.93 | 50 % |
| ss_hot | 41.50 | -5.73 | 1.077 | 41.8 | 35.0 | 15.558 | 41.66, 0.84 | 46 % |
| ss_cold | 41.91 | -6.20 | 1.105 | 41.9 | 40.9 | 16.124 | 42.23, 1.11 | 31 % |
| ff_cold | 41.28 | -6.36 | 0.951 | 28.0 | 35.6 | 16.220 | 41.16, 0.80 | 58 % |

Over 2048 samples every corner meets 38 dB by more than 3 dB, and each record lies in the middle of
its ideal loop's spread (31st-58th percentile), ff_cold too: the circuit runs as its ideal loop
there, and the 512-sample record's 36.94 dB in CI is a low draw of that loop (pending, whole_circuit:
the row judges the 512-sample record). q[6:0] stable at every sampling edge; power as in CI. The
mismatch runs of the same target (8 fixed-seed samples at tt): DAC cells sigma(I_u)/I_u 0.281 %
(limit 0.3 %), comparator offset sigma 7.376 mV (5.39-9.09 mV in the samples; limit 8 mV, on the
mean), the same figures as CI's.

Block figures from the block benches (no row of the specification), run while designing with
`signoff sim signoff/achbpdsm.toml BENCH --corner C` on 2026-12-20 (not part of the CI run): the OTA
(docs/ota.md, before the CM sense's C_f: A0 60.2-68.5 dB, GBW 0.56-1.08 GHz, 1.86 mW at tt; ota_ac
in run ci-1930261, with it: GBW 0.846 GHz at tt); comparator decision 0.35 ns at 2 mV (tt), 0.635 ns
(ss_cold); DAC I_u 6.58-6.69 uA over the crossed corners (dac_cell); bias idac*R_rppd 258.5-268.0 mV
over the crossed corners (bias_startup). The review table (docs/review.md) gives each finding of the
design reviews with its run.

### Real drivers (design review V16)

Every bench feeds the IP's input and clock through benches/drivers.sp: the IF input through the
receiver buffer's closed-loop output impedance (300 ohm a side, noiseless: its noise is the
receiver's) and 200 fF of buffer and route a side, and the clock through a buffer of the kit's
devices (sg13g2_buf_4's), whose edges at the clk pin are 0.06-0.19 ns over the corners. Benches that
drive an internal clock (clkc, clkd) take the same driver, loaded to give the clock generator's
edge there. The figures that moved, each bench run at tt before and after (`signoff sim`, the
drivers helper's runs of 2026-12-21 on commits 69b328d and 5bf9823's tree, not kept):

| figure | before | after |
|---|---|---|
| loop_delay tt / ss_hot (ns) | 1.414 / 2.165 | 1.443 / 2.226 |
| loop_delay_mismatch, 8 samples (ns) | 1.409-1.436 | 1.438-1.467 |
| comparator decision at 2 mV, tt samples / ss_cold (ns) | 0.342-0.358 / 0.635 | 0.387-0.401 / 0.722 |
| comparator_offset_mismatch (mV) | 7.376 | 6.964 |
| dac_cell_mismatch (%) | 0.2811 | 0.2811 |
| trim tt: f0_error (%) / q | 0.096 / 36.47 | 0.100 / 36.59 |
| resonator_drawn q (tt) | 32.25 | 32.34 |
| bank_large at code 110 (tt): IM3 / ring-down Q | -49.50 dBc / 35.45 | -49.50 dBc / 35.56 |
| model at tt, stiff V_o: step met (mV) / model_loop_a | 73.6 / 1.175 | 80.9 / 1.068 |
| typical at tt: SNDR (dB) / loop_a / power (mW) | 42.39 / 1.050 / 2.221 | 38.45 / 1.044 / 2.221 |

The loop's own figures barely move; the transistor SNDR of one 512-sample record is a draw of the
loop (the ideal loop with that run's figures, 96 starts: mean 41.76 dB, sd 2.27, 10 % of its records
under 38.45).

### CI time

`.ci/run` against the model issue's 60 minutes and 400 core-minutes (CI refuses past 120), each a
clean clone with an empty HOME under `/usr/bin/time -v`:

| run | arrangement | wall (min) | CPU (min) | verdict |
|---|---|---|---|---|
| ci-5bf9823 | the rows' order at -j 8; model ~6 minutes a run; loop delay on 14 periods; other simulations beside it | 94 | 520 | FAIL (mended after it) |
| ci-6619453 | -j 26, the other command benches at nice 10, so that the transients start at once | 73 | 501 | FAIL: trim, one model sample and the flow ran past their time-outs |
| ci-a1640f1 | the rows' order at -j 8; model 4-6 minutes a run on its own; loop delay on 11 periods; dac_mm at 100 ps; typical's model blocks at nice 10 | 82 | 490 | OPEN (green) |

Missed (pending, ci-time). The wall time is typical's: its four 577-period transients take 53-58
minutes each (about 50-55 CPU-minutes, read with ps during run ci-a1640f1), and the sign-off starts runs in the rows' order, the
specification's first, so they start after the model's twelve runs, trim and loop delay. The
benches of run ci-a1640f1 (wall minutes of each run, one thread a run; a bench's core-minutes are at
most the sum of its runs):

| configuration | bench | runs | minutes a run (wall) | from - to (minutes after start) | sum of runs (minutes) |
|---|---|---|---|---|---|
| achbpdsm | model (4 corners + 8 samples) | 12 | 5.5-13.8 | 1.3 - 22.1 | 93 |
| achbpdsm | trim | 4 | 7.6-9.2 | 9.0 - 19.0 | 34 |
| achbpdsm | loopdelay (4 corners + 8 samples) | 12 | 3.0-4.3 | 13.7 - 34.8 | 47 |
| achbpdsm | typical (transient, and the model's block simulations at nice 10 beside it) | 4 | 56.8-60.5 | 17.1 - 79.1 | 232 |
| achbpdsm | ddc | 1 | 0.9 | 17.4 - 18.3 | 1 |
| achbpdsm | flow (ORFS on two threads, DRC) | 1 | 4.8 | 18.1 - 22.9 | 5 |
| achbpdsm | comparator (8), dac_mm (8), joint_startup, ota_loop, ota_startup, f0_ideal, ota_ac, bias_startup, bias_loop | 44 | 0.0-1.9 | 20.5 - 37.3 | 30 |
| achbpdsm | planted faults: q_ratio after a redraw (4), dac_cell_mismatch (8), ddc (1) | 13 | | after the rows | 2.5 wall |
| crossed (nice 10) | bank_large | 1 | 53.6 | 1.3 - 54.9 | 54 |
| crossed (nice 10) | loopdelay (8 samples at sf_hot) | 8 | 3.2-28.0 (waiting for a core) | 1.2 - 49.5 | 96 |
| resonator | DRC, LVS, extraction, resonator_drawn (4 + 8 samples), fault | 12 | 0.3-0.9 | 1.3 - 4.9 | 7 |

The model bench on its own at ss_cold (`signoff sim signoff/achbpdsm.toml model --corner ss_cold`,
2026-12-21, while that run's four transients ran): 6.2 minutes, 6.1 CPU-minutes, 5.4 of them in its
block simulations. What each cut did and which settings were tried and left out: docs, "Cost of the
whole-modulator transient".

## Loop: DAC sign, gain, and the loop as it runs

The DAC's outputs cross to the opposite virtual ground (cells/bpdsm.sp: DAC outp to xn, outn to xp).
With that sign the sampled RZ pulse response closes a negative loop: every transistor run shows the
band's noise notch at fs/4; the other sign was not simulated. The loop gain of architecture and
budgets, section 1, A = 2 k_p I_u T g_q / (C_n LSB_d), aims at 1.0 (0.9-1.15 over corners).

`typical` measures the loop as it runs (design review V7): at each rising edge of clkc it takes the
tap's differential voltage and the decision, fits the sampled pulse response
v[n] = -Re(c w[n]) + tone + free response, w[n] = p (w[n-1] + d[n-1]) (dsm/loopfit.py), and reads
the thresholds that the loop meets from the same samples; loop_a is |c| over the quantizer's step as
met. In run ci-da1e661 (the same figures as `signoff sim` of the same circuit, build/typ4):

| corner | loop_a | phi (deg) | Q | f0 (MHz) | step met (mV) | ladder step (mV, operating point) |
|---|---|---|---|---|---|---|
| tt | 1.050 | 34.2 | 38.6 | 15.976 | 83.5 | 65.4 |
| ss_hot | 1.077 | 41.9 | 33.9 | 15.554 | 81.8 | 64.5 |
| ss_cold | 1.104 | 42.1 | 41.6 | 16.135 | 83.7 | 61.9 |
| ff_cold | 0.951 | 28.1 | 35.6 | 16.220 | 85.2 | 66.5 |

The steps that the loop meets are 17-22 mV wider than the ladder's: each comparator that resolves
kicks the tap (~1 pF behind C_q and R_q) against its own decision, and when v sits at one threshold
the others have already resolved on both sides of it. With the first ladder (104 mV) the loop met
131-138 mV and ran at A = 0.59-0.71, which cost ~1.7 dB of in-band noise at tt (ideal loop, 64 starts; a scratch script, not kept) (design failures; the
review table, V7); the ladder's step is now 65 mV. Q and f0 as the loop runs are close to the AC's
(trim: Q 36.5 / 32.1 / 37.4 / 36.3 after trim), and f0 moves with temperature as the 27 C table
leaves it (-2.8 % at ss_hot, +1.4 % at ff_cold). Full scale, 7 k_p I_u R_in, is set by the DAC and
R_in, not by the ladder; it was computed as 0.789 V differential peak at tt for the first cut (run
ci-89fc5c4) and not measured again.

## Model

The model (model/bpdsm.sv) is real-number SystemVerilog, built with `verilator --binary` and driven
by dsm/model.py. It integrates the resonator's state equations exactly (a matrix exponential, the
input held over each of 64 steps a clock period, the DAC's pulse edges taken exactly), taps the
resonator with the measured gain and phase, clips the OTA's output at its swing, adds the kick
residue of the last decision and a seeded input noise, and quantizes with seven thresholds and seven
DAC cells of their own. It refuses Q <= 0 and any missing, repeated, unknown or unparsable parameter.

The `model` bench gives it its parameters from this corner's block simulations (dsm/modelparams.py):

| parameter | block simulation |
|---|---|
| the bank's code | the tuning table's entry at 27 C, 1.2 V on the corner's process (coarse AC every 32nd code, fine AC at 11 codes) |
| f0, signed Q, tap and V_o per current, R_in, tap phase | AC of the top cell with its clock held low (DAC and quantizer attached), from the input and from a current into the virtual grounds |
| input-referred noise | `.noise` of the same fixture at the tap over 15-17 MHz, divided by the input's gain (it fails when the noise is under R_in's own thermal noise) |
| OTA gain and swing | the `ota_ac` and `ota_swing` decks |
| DAC cells' currents, pulse start and width | the DAC with its flip-flops and the clock generator, a staircase of codes; the pulse's area and centroid after the clkc edge |
| thresholds, kick residue | the seven comparators clocked on the tap (C_q, R_q), V_o given the impedance the tap sees in the resonator at 2 GHz, aimed pseudo-random samples (design review V15, V24) |
| full scale | 7 k_p I_u R_in from the two lines above |

It then sweeps the input from -40 dBFS to overload (a coherent tone near 16.25 MHz, four records
of 4096 samples a level) and prints `sndr_peak_db`; `sweep.txt` and `sndr_amplitude.png` stay in its
run folder. `typical` runs the same block simulations beside its transient, runs the model on the
transistor run's input and record length (16 records, seeds and start phases apart), and prints
`sndr_model_db`, `sndr_gap_db`, and the model's running loop fitted as the transistors' are
(`model_loop_a` beside `loop_a`).

Long records on the model (`make spectrum`, run "spectrum-773f949": `make spectrum` on commit 773f949,
2026-12-21, 14:20-14:29 UTC, with the quantizer's decks at reltol 1e-4 then; 65 536 samples at -6
dBFS, each corner on its own block simulations):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| SNDR in 15-17 MHz (dB) | 43.43 | 42.81 | 44.16 | 38.47 |
| tone (dBFS) | -5.92 | -5.50 | -5.96 | -6.20 |

The spectra are docs/spectrum_model_CORNER.png. ff_cold's model runs at a loop gain of 0.79, 16 % under
the transistors' (pending, model_loop_agreement), which raises its in-band noise.

## Logic

rtl/ddc.sv registers q[6:0] on its clock (the modulator's clock inverted: mid-window of the retimed
bits), forms level = 2 popcount - 7, mixes by fs/4 (I: v, 0, -v, 0; Q: 0, -v, 0, v) and decimates each
of I and Q by 16 in an order-3 CIC, giving 16-bit `i_out`, `q_out` and `out_valid` at 4 MS/s.

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | the modulator's clock, inverted |
| rst_n | in | 1 | asynchronous reset, active low |
| therm | in | 7 | q[6:0] of the modulator |
| i_out, q_out | out | 16 | signed baseband words, 4 MS/s |
| out_valid | out | 1 | high for one clock with each word |

The `ddc` bench runs the model's bitstream (design values, tests/cases/model_design.params) through
the RTL in Verilator, compares every word with an independent numpy reference (dsm/ddc.py), checks
the decimated SNDR against the bitstream's weighted by the CIC's droop, and runs a reset test in
Icarus that fails on any unknown output. The `flow` bench takes the RTL through the kit's stock
OpenROAD flow (flow/) and times the routed block at the slow and fast Liberty corners with a 5 %
derate, then runs the kit's KLayout DRC.

## Commands

    make typical    # the whole modulator on transistors at tt: build/typical/spectrum.png, bitstream.txt
    make gds        # draws the resonator core (build/layout/resonator.gds, never committed) and docs/layout_resonator.png
    make layout     # make gds, then Magic's extraction (signoff extract) with its fingers merged (dsm/reduce.py):
                    # build/layout/resonator.reduced.spice, the resonator that the modulator's benches simulate
    make corners    # typical at the four corners with 2048 recorded periods (~3 h a corner, outside CI),
                    # then the 8-sample mismatch runs of the DAC cells and the comparators
    make spectrum   # a 65 536-sample record on the model at each corner: docs/spectrum_model_CORNER.png
    make datasheet RUN=NAME   # docs/datasheet.md from the sign-off run left in build/signoff (generated)
    make test       # the measurement tests, then the sign-off runs, then signoff/pending

`make test` is what CI runs (`.ci/run`).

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
(SNDR, signed Q, the ngspice runner, the bank-code search and the product's code, the running
loop's fit and the ideal sampled loop that a transistor record is read against); `layout/` the
klayout.db script of the resonator core and its renderer; `tests/` the measurement tests, with the
project's own cases in `tests/cases/` and the planted faults in `tests/faults/`; `signoff/` the
configurations, the locked limits copy and the pending list; `docs/` the review table, the design
failures, the OTA's datasheet, the simulation-speed note, the note on one record's SNDR
(docs/whole-circuit.md) and the plots (docs/datasheet.md and its two curves are written there by
`make datasheet` from a sign-off run: the committed ones from run ci-a1640f1, by dsm/datasheet.py); `model/` the real-number model; `rtl/` the
logic; `tb/` its testbenches; `flow/` its OpenROAD flow.
