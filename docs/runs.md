# Run records

The results in the README and the datasheet come from the runs below. Each figure names its run,
and a run that was not kept says so.

## Sign-off runs

| run | how it was made | date (UTC) | result |
|---|---|---|---|
| ci-a1640f1 | `bash .ci/run` (`make test`) with an empty HOME on a clean clone of commit a1640f1, 8 cores, nothing beside it but one model bench at ss_cold in its last half hour | 2026-12-21, 18:34-19:56 | exit 0, achbpdsm SIGNOFF OPEN, crossed SIGNOFF OPEN, resonator SIGNOFF PASS, all four planted faults caught |
| ci-0088292 | the same on commit 0088292 (the DAC with its start-up), 8 cores, one whole-circuit power-up transient beside it at nice 19 from its 13th minute | 2026-12-22, 20:04-21:03 | exit 2, achbpdsm SIGNOFF FAIL (sndr_peak 30.56 dB at ff_cold: the model's sweep stopped at a dip, design failures), crossed SIGNOFF PASS, resonator SIGNOFF OPEN; 59.1 minutes, 359 CPU-minutes |
| ci-5aaf863 | the same on commit 5aaf863 (the model's sweep mended), 8 cores, one whole-circuit power-up transient beside it at nice 19 | 2026-12-22, 21:19-22:14 | exit 0, achbpdsm SIGNOFF OPEN, crossed SIGNOFF PASS, resonator SIGNOFF OPEN; 54.6 minutes, 335 CPU-minutes; the README's results and the datasheet (`make datasheet RUN=ci-5aaf863` on that run's build/signoff) |
| ci-e42a077 | the same on commit e42a077 (joint_startup with a 1 us ramp added), 8 cores, nothing beside it | 2026-12-22, 22:33-23:37 | exit 0, achbpdsm SIGNOFF OPEN, crossed SIGNOFF PASS, resonator SIGNOFF OPEN; 63.5 minutes, 395 CPU-minutes |
| ci-ddf4e30 | the same on commit ddf4e30 (typical from a 200 ns supply ramp, the record from 3.5 us), 8 cores, nothing beside it | 2026-12-23, 04:54-05:30 | exit 0, achbpdsm SIGNOFF OPEN, crossed SIGNOFF PASS, resonator SIGNOFF OPEN; 35.9 minutes, 216 CPU-minutes; whole_circuit 43.19 / 40.29 / 44.07 / 41.68 dB (tt / ss_hot / ss_cold / ff_cold) |
| ci-6e9c8de | the same on commit 6e9c8de (the record from 5 us), 8 cores, one operating-point typical of commit d3fc6ab at tt beside it for its first 24 minutes | 2026-12-23, 05:34-06:16 | exit 0, achbpdsm SIGNOFF OPEN, crossed SIGNOFF PASS, resonator SIGNOFF OPEN; 42.4 minutes, 235 CPU-minutes; the README's results and the datasheet (`python3 -m dsm.datasheet --run ci-6e9c8de` on that run's build/signoff) |
| ci-cde855f | the same on commit cde855f (documents of run ci-6e9c8de), 8 cores, nothing beside it | 2026-12-23, 06:22-07:02 | exit 0, achbpdsm SIGNOFF OPEN, crossed SIGNOFF PASS, resonator SIGNOFF OPEN; 39.7 minutes, 229 CPU-minutes; every figure of the sign-off equal to run ci-6e9c8de's |
| ci-090fa46 | the same on commit 090fa46 (the review of the change: documents, pending and a comment), 8 cores, nothing beside it | 2026-12-23, 07:04-07:39 | exit 0, achbpdsm SIGNOFF OPEN, crossed SIGNOFF PASS, resonator SIGNOFF OPEN; 34.9 minutes, 203 CPU-minutes; every figure of the sign-off equal to run ci-6e9c8de's |

The figures are the benches' own prints in the run's build/signoff/{achbpdsm,crossed,resonator}/spec
folders. The datasheet was made from run ci-6e9c8de's (`make datasheet RUN=ci-6e9c8de`). The benches simulate the
drawn resonator's extraction, with its parallel fingers merged (the cost note, "The drawn resonator,
merged"), and the other blocks' schematics. Every bench feeds the IP's input and clock through
benches/drivers.sp ("Real drivers" below). The model runs on each corner's own block simulations.

## Model bench at each corner

Run ci-a1640f1, the `model` bench (design review V15, V19, V24):

| corner | full scale (V) | I_u (uA) | t_d (ns) | step met (mV) | ladder step (mV) | kick residue (mV a level) | input noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 0.831 | 6.892 | 1.292 | 91.8 | 65.4 | 1.85 | 198 |
| ss_hot | 0.823 | 6.130 | 1.907 | 87.9 | 64.5 | 1.62 | 239 |
| ss_cold | 0.824 | 6.275 | 1.680 | 86.0 | 62.0 | 1.64 | 187 |
| ff_cold | 0.833 | 7.726 | 0.941 | 97.9 | 66.4 | 2.23 | 165 |

Full scale is 7 k_p I_u R_in, with R_in as the loop sees it from the driver's source (0.8 % above
the value at the pins).

The model (model/bpdsm.sv) is real-number SystemVerilog, built with `verilator --binary` and driven
by dsm/model.py. It integrates the resonator's state equations exactly (a matrix exponential, the
input held over each of 64 steps a clock period, the DAC's pulse edges taken exactly). It taps the
resonator with the measured gain and phase, clips the OTA's output at its swing, adds the kick
residue of the last decision and a seeded input noise, and quantizes with seven thresholds and seven
DAC cells of their own. It refuses Q <= 0 and any missing, repeated, unknown or unparsable
parameter. Its parameters come from the corner's block simulations (dsm/modelparams.py):

| parameter | block simulation |
|---|---|
| the bank's code | the tuning table's entry at 27 C, 1.2 V on the corner's process (coarse AC every 32nd code, fine AC at 11 codes) |
| f0, signed Q, tap and V_o per current, R_in, tap phase | AC of the top cell with its clock held low (DAC and quantizer attached), from the input and from a current into the virtual grounds |
| input-referred noise | `.noise` of the same fixture at the tap over 15-17 MHz, divided by the input's gain (it fails when the noise is under R_in's own thermal noise) |
| OTA gain and swing | the `ota_ac` and `ota_swing` decks |
| DAC cells' currents, pulse start and width | the DAC with its flip-flops and the clock generator on a staircase of codes: the pulse's area and centroid after the clkc edge |
| thresholds, kick residue | the seven comparators clocked on the tap (C_q, R_q), V_o given the impedance that the tap sees in the resonator at 2 GHz, aimed pseudo-random samples (design review V15, V24) |
| full scale | 7 k_p I_u R_in from the two lines above |

The bench sweeps the input from -40 dBFS to overload (a coherent tone near 16.25 MHz, four records
of 4096 samples a level) and prints `sndr_peak_db`. Its sweep.txt and sndr_amplitude.png stay in the
run folder. `typical` runs the same block simulations beside its transient, runs the model on the
transistor run's input and record length (16 records, seeds and start phases apart), and prints
`sndr_model_db`, `sndr_gap_db`, and the model's running loop fitted as the transistors' is
(`model_loop_a` beside `loop_a`).

## Transistor runs (`typical`)

| setting or figure | run ci-6e9c8de |
|---|---|
| start | a power-up: vdda, vddd and the code lines from 0 V in 200 ns, the clock (through its driver) and the tone from t = 0, no operating point but the one at 0 V |
| record | 512 periods from 5 us (period 320) |
| tone | -6 dBFS at 16.375 MHz |
| bank code | the product's: 98 / 23 / 23 / 200 (tt / ss_hot / ss_cold / ff_cold) |
| transient time | 30.6-31.8 minutes a corner on one thread (tran_time_s) |
| q[6:0] at the sampling edges | stable at every edge (qr_unstable = 0 at the four corners) |
| power | over the record, the clock driver's ~8 uW from vddd included: 2.230 mW at tt |

Over their common 735 samples the bitstreams of runs ci-ddf4e30 (the record from 3.5 us) and
ci-6e9c8de agree sample for sample at each corner: the same transient, windowed later. From
sample 106 at ff_cold and sample 259 at ss_cold on, the bitstream repeats with the tone's period
of 512 samples, so any 512-sample window there gives the same SNDR (41.68 and 44.29 dB); at tt and
ss_hot it does not repeat (compared with a scratch script, not kept). One 512-sample record is one
draw of the loop (the note "Whole-circuit SNDR of one record").
docs/spectrum_tt.png is the transistor record at tt of run ci-6e9c8de (written by benches/typical.py).

## The loop as it runs

The DAC's outputs cross to the opposite virtual ground (cells/bpdsm.sp: DAC outp to xn, outn to xp).
With that sign the sampled RZ pulse response closes a negative loop, and every transistor run shows
the band's noise notch at fs/4. The other sign was not simulated. The loop gain
A = 2 k_p I_u T g_q / (C_n LSB_d) of architecture and budgets, section 1, aims at 1.0 (0.9-1.15 over
corners).

`typical` measures the loop as it runs (design review V7). At each rising edge of clkc it takes the
tap's differential voltage and the decision, and fits the sampled pulse response
v[n] = -Re(c w[n]) + tone + free response, w[n] = p (w[n-1] + d[n-1]) (dsm/loopfit.py). It reads the
thresholds that the loop meets from the same samples, and loop_a is |c| over the step as met. Run
ci-da1e661 (the same figures as `signoff sim` of the same circuit, build/typ4):

| corner | loop_a | phi (deg) | Q | f0 (MHz) | step met (mV) | ladder step (mV, operating point) |
|---|---|---|---|---|---|---|
| tt | 1.050 | 34.2 | 38.6 | 15.976 | 83.5 | 65.4 |
| ss_hot | 1.077 | 41.9 | 33.9 | 15.554 | 81.8 | 64.5 |
| ss_cold | 1.104 | 42.1 | 41.6 | 16.135 | 83.7 | 61.9 |
| ff_cold | 0.951 | 28.1 | 35.6 | 16.220 | 85.2 | 66.5 |

The steps that the loop meets are 17-22 mV wider than the ladder's. Each comparator that resolves
kicks the tap (~1 pF behind C_q and R_q) against its own decision, and when v sits at one threshold
the others have already resolved on both sides of it. The ladder's step is 65 mV for that reason
(design failures). Q and f0 as the loop runs are close to the AC's (trim: Q 36.5 / 32.1 / 37.4 / 36.3
after trim), and f0 moves with temperature as the 27 C table leaves it (-2.8 % at ss_hot, +1.4 % at
ff_cold).

## Long records and mismatch (`make corners`)

Run corners-44da0a7 is `make corners SIM="signoff sim signoff/achbpdsm.toml -j 4"` with an empty
HOME on a clean clone of commit 44da0a7 (an earlier circuit, started from an operating point),
2026-12-21, 02:54-05:52 UTC, on four cores beside other simulations. It exited 0. `typical_long`
then recorded 2048 periods after 64 settling periods, with a -6 dBFS tone at 16.28125 MHz (the
coherent bin nearest 16.25 MHz for 2048 samples) and that commit's codes (110 / 34 / 34 / 212). Its
transient took 2.6-2.8 hours a corner on one
thread. The ideal loop's figures are `python3 -m dsm.idealloop` over the run's folders (48 starts of
2048 samples).

| corner | SNDR, 2048 samples (dB) | tone (dBFS) | loop_a | phi (deg) | Q | f0 (MHz) | ideal loop: mean, sd (dB) | ideal under the transistor's |
|---|---|---|---|---|---|---|---|---|
| tt | 42.23 | -6.19 | 1.048 | 34.4 | 38.0 | 15.980 | 42.14, 0.93 | 50 % |
| ss_hot | 41.50 | -5.73 | 1.077 | 41.8 | 35.0 | 15.558 | 41.66, 0.84 | 46 % |
| ss_cold | 41.91 | -6.20 | 1.105 | 41.9 | 40.9 | 16.124 | 42.23, 1.11 | 31 % |
| ff_cold | 41.28 | -6.36 | 0.951 | 28.0 | 35.6 | 16.220 | 41.16, 0.80 | 58 % |

Over 2048 samples every corner meets 38 dB by more than 3 dB, and each record lies in the middle of
its ideal loop's spread (31st-58th percentile). The circuit runs as its ideal loop at ff_cold too. q[6:0] was stable at every
sampling edge, and the power was as in CI. The mismatch runs of the same target (8 fixed-seed
samples at tt) gave the same figures as CI:

| figure | corners-44da0a7 | limit |
|---|---|---|
| DAC cells, sigma(I_u)/I_u | 0.281 % | 0.3 % |
| comparator offset sigma | 7.376 mV (5.39-9.09 mV in the samples) | 8 mV, on the mean |

## Long records on the model (`make spectrum`)

Run spectrum-773f949 is `make spectrum` on commit 773f949, 2026-12-21, 14:20-14:29 UTC, with the
quantizer's decks at reltol 1e-4 at the time. Each corner runs 65 536 samples at -6 dBFS on its own
block simulations:

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| SNDR in 15-17 MHz (dB) | 43.43 | 42.81 | 44.16 | 38.47 |
| tone (dBFS) | -5.92 | -5.50 | -5.96 | -6.20 |

The spectra are docs/spectrum_model_CORNER.png. ff_cold's model runs at a loop gain of 0.79, 16 %
under the transistors' (pending, model_loop_agreement), which raises its in-band noise.

## Block figures

These come from the block benches and are no row of the specification. They were run while
designing with `signoff sim signoff/achbpdsm.toml BENCH --corner C` on 2026-12-20, outside the CI
run. Each finding of the design reviews, with its run, is in the review table.

| figure | value | bench, run |
|---|---|---|
| OTA A0, without the CM sense's C_f | 60.2-68.5 dB | ota_ac (the OTA datasheet) |
| OTA GBW, without C_f | 0.56-1.08 GHz | ota_ac (the OTA datasheet) |
| OTA power at tt, without C_f | 1.86 mW | ota_ac (the OTA datasheet) |
| OTA GBW at tt, with C_f | 0.846 GHz | ota_ac, run ci-1930261 |
| comparator decision at 2 mV | 0.35 ns (tt), 0.635 ns (ss_cold), ideal clock edge | comparator |
| DAC I_u over the crossed corners | 6.58-6.69 uA | dac_cell |
| idac·R_rppd over the crossed corners | 258.5-268.0 mV | bias_startup |

## Real drivers (design review V16)

Every bench feeds the IP's input and clock through benches/drivers.sp. The IF input comes through
the receiver buffer's closed-loop output impedance (300 ohm a side, noiseless, since its noise is
the receiver's) and 200 fF of buffer and route a side. The clock comes through a buffer of the kit's
devices (sg13g2_buf_4's), whose edges at the clk pin are 0.06-0.19 ns over the corners. Benches that
drive an internal clock (clkc, clkd) take the same driver, loaded to give the clock generator's edge
there. Each bench was run at tt before and after, with `signoff sim` on commits 69b328d and
5bf9823's tree (the drivers helper's runs of 2026-12-21, not kept):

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

The loop's own figures barely move. The transistor SNDR of one 512-sample record is a draw of the
loop ("Transistor runs" above).

## Logic benches

The `ddc` bench runs the model's bitstream (design values, tests/cases/model_design.params) through
the RTL in Verilator and compares every word with an independent numpy reference (dsm/ddc.py). It
checks the decimated SNDR against the bitstream's, weighted by the CIC's droop, and runs a reset test
in Icarus that fails on any unknown output. In run ci-a1640f1 it checked 1028 words. The `flow`
bench takes the RTL through the kit's stock OpenROAD flow (flow/), times the routed block at the slow
and fast Liberty corners with a 5 % derate, and then runs the kit's KLayout DRC.
