# Cost of the whole-modulator transient, and simulator settings

What the `typical` bench's transient costs, and what the settings that might cut it did. Runs of
2026-12-20 on this machine (8 cores, shared with three other ngspice runs at the time, so the
seconds are a loaded machine's; the time points and iterations are not), one thread each, the
first-cut circuit of commit ba948c9 at tt, code 115, a -6 dBFS tone near 16.25 MHz, 64 settling
and 256 recorded periods, the bench's own deck (`typical.tran_deck`) with one setting changed.
Run names are the scratch folders the runs were made in (not kept).

| run | setting | s a period | accepted points a period | rejected a period | iterations a point | SNDR, coherent rect (dB) | SNDR, Hann (dB) |
|---|---|---|---|---|---|---|---|
| ref | gear, reltol 1e-3, 50 ps clock edges, print step T/20 | 4.13 | 103 | 27 | 4.1 | 42.48 | 40.05 |
| rel3m | reltol = 3e-3 | 3.27 (-21 %) | 71 | 14 | 5.2 | 34.48 | 34.23 |
| rel3e4 | reltol = 3e-4 | 7.16 (+73 %) | 158 | 55 | 3.8 | 35.47 | 39.83 |
| edge100 | 100 ps clock edges | 4.81 (loaded) | 101 | 25 | 4.2 | 43.50 | 38.68 |
| trtol20 | trtol = 20 | - | - | - | - | stopped: "timestep too small" at 1.11 us (clock buffer node) | |
| chg13 | chgtol = 1e-13 | - | - | - | - | stopped: "timestep too small" at 3.17 us (vcmq) | |
| cost_ss_hot | ref settings at ss_hot (32 + 96 periods) | 5.15 (loaded) | 99 | 28 | 4.3 | - | - |
| cost_ss_cold | ref settings at ss_cold | - | - | - | - | "Transient op failed" from scratch (see below) | |

Reading:
- The loop is chaotic: every changed setting changes the bitstream from the 4th sample on, so two
  runs agree only statistically. On 256 samples the band holds 8 FFT bins, and the coherent,
  rectangular-window SNDR of the bench moved by up to 8 dB between settings; a Hann-window estimate
  of the same records is steadier. By it, reltol 3e-4 agrees with the reference within 0.2 dB (the
  reference is converged), reltol 3e-3 is 5.8 dB worse (a real loss of accuracy, not chance: it
  is worse by both estimates), and 100 ps edges are 1.4 dB off for a 3 % saving.
- No setting was shown within 0.5 dB of the reference at a useful saving, so `typical` keeps the
  reference settings (gear, default tolerances, 50 ps edges). trtol and chgtol stop the run.
- Where the time goes (rusage, reference run): matrix load 85 % of the transient (the PSP devices
  through OSDI), factor 10 %, solve 2 %. The first operating point fails at tt and falls back to
  the transient operating point (~34 s). At ss_cold it fails altogether from scratch, so the bench
  seeds it with the open-loop core's operating point (.nodeset, as the trim bench does).

The record chosen for sign-off (`typical` at four corners in CI): a power-up, with 320 start-up
and 512 recorded periods (832 in all). 512 is the least the issue allows. The circuit starts from
its supplies at 0 V, so the operating point and its seeds above belong to the other benches now.
In run ci-6e9c8de the transient took 30.6-31.8 minutes a corner. The machine ran faster that day
than before: beside that run, the operating-point `typical` of commit d3fc6ab (577 periods; `signoff
sim` at tt on a clone, 2026-12-23, not kept) took 24 minutes (tran_time_s 1436), and the model bench 2.7-6.9 minutes a run, against
53-58 and 5.5-13.8 minutes in run ci-a1640f1. The long records (2048 periods after the same
start-up) are `make corners`.

## The drawn resonator, merged, the linear solver and trapezoidal integration

Magic writes every finger of a drawn transistor and every unit MIM as its own device: the drawn
resonator came as 436 transistor instances (122 of them shorted dummies) and 328 MIM units, where
the schematic has ~100 transistors, and each PSP instance is one model evaluation per Newton
iteration. `make layout` merges the extraction (dsm/reduce.py; the modulator's configuration
lists the result as the resonator's `extracted` netlist, which the sign-off matches against the
schematic and against Magic's capacitance): equal fingers on the same nets become one instance
with `m` (exact), shorted dummies are dropped, unit MIMs between the same nets become one with `m`.
173 transistor instances and 44 MIMs remain; every wiring capacitance is kept.

Fingers are merged with `m`, not into one instance with `ng` = fingers and the junctions summed.
The kit's PSP gives a multi-finger instance less drain capacitance than its fingers apart (5.6 against 6.8 fF for four 2/1 um fingers, a one-device AC run), and `ng` moved the
drawn resonator's f0 by +0.24 % and its Q by -3 % (resonator_drawn at tt and ss_hot, 2026-12-20). With `m` the
same bench gives Magic's netlist's figures to the fourth digit (Q 35.812 against 35.8117, f0
15.330 against 15.3296 MHz at tt; 31.122 / 12.433 MHz at ss_hot, both netlists).

Runs (scratch folders, not kept; the `typical` transient deck at tt, code 110, 32 settling and 32
recorded periods, one thread each, 3-6 other runs on the machine):

| run | netlist, setting | seconds | time points | rejected |
|---|---|---|---|---|
| fullx | Magic's extraction, gear, Sparse 1.3 | 509 | 8568 | 1857 |
| ex_base | merged with m, gear, Sparse 1.3 | 303 | 8604 | 1874 |
| ex_klu | merged with m, gear, KLU | 274 | 8617 | 1883 |
| ex_klu_t8 | as ex_klu, largest step T/8 in place of T/20 | 284 | 8208 | 1886 |
| trap | merged with ng, trapezoidal | 130 | 3001 | 507 |

The merge cuts the transient by ~40 % with the same time points (fullx ran beside five other
runs, the ex_ runs beside four to six: a loaded machine's seconds, as above); KLU by another 10 % (it changes
only the linear solver, so the integration and the time points stay); a longer largest step
does not help (the clock and comparator edges set the steps). `typical` takes the merged netlist
and KLU.

Trapezoidal integration takes a third of gear's time points over the first 64 periods, but over
a 64 + 256-period record at tt (same netlist, code and tone; runs m_gear, m_trap, m_trapklu) it was
only 18 % faster (1516 against 1859 s; 1314 s with KLU), and it gave SNDR 39.99 / 39.86 dB
(coherent) and 37.72 / 38.20 dB (Hann) against gear's 40.25 / 41.34 dB. On one chaotic record
each, that is neither shown equal nor shown worse; with the trapezoidal rule the loop-delay bench's
DAC current also rang past its 2 % band (2.55 against 2.165 ns at ss_hot, a one-run comparison),
and a trapezoidal `typical` once stopped at 9.6 us (above). `typical` stays on gear.

The loop-delay bench was tried the same way at ss_hot (its reference 2.165 ns, 246 s): reltol
1e-3 gave 2.163 ns in 228 s, 3e-4 2.164 ns in 244 s (the 20 ps largest step sets its time), a 40 ps
step 2.127 ns in 198 s (38 ps off): it keeps its settings.
KLU on the loop-delay bench at tt (2026-12-20, a scratch copy, not kept) was slower than Sparse
1.3: stopped after 7.7 CPU minutes, where the bench as it is took 3.8 (build/ld_base, tt, 1.413
ns). A small circuit with many short steps gains nothing from it; the bench keeps Sparse.

`typical` also saves the quantizer tap (qp, qn) and clkc for the running loop's fit (dsm/loopfit.py,
a few seconds after the transient). `.save` chooses what ngspice writes, not what it solves; the
cost of the larger output was not measured on its own.

## Cheaper block benches for CI

What each cut changed, from `signoff sim signoff/achbpdsm.toml BENCH --corner C --samples 0` before and
after on commit b33182f and its successor (2026-12-21, scratch folders build/lead/, not kept; 2-7 other runs on
the machine, so the seconds are a loaded machine's):

| bench, cut | time before -> after | figures before -> after |
|---|---|---|
| loopdelay on 8 clock periods in place of 14 (one full-scale sample before each case) | 229 -> 137 s (tt) | delay_ns 1.4433 -> 1.4445 (tt), 2.2260 -> 2.2262 (ss_hot), 2.0946 -> 2.0977 (ss_cold), 0.9542 -> 0.9541 (ff_cold); but in run ci-6619453 the outermost comparator of mismatch sample 4 (tt, and sf_hot) did not reverse at its 20 mV: not kept |
| loopdelay on 11 clock periods (two full-scale samples before each outermost case, as before; one before each middle case) | 191-216 s a run, 8 samples at once (sf_hot) | the 8 samples at tt and at sf_hot the same as run ci-5bf9823's to 0.6 ps (1.4382-1.4665 and 2.1607-2.1954 ns) |
| not kept: the open-loop core's first operating point (trim, model, typical) without gmin stepping, which failed every time | 43 -> 11-22 s (tt) | the same solution to 86 uV (a latch's inner node), but `typical` seeds its transient's operating point from this chain, and the chaotic loop turns any change of its start into another record (see below) |
| not kept: coarse tables at 100 kHz and fine tables at 81 points (0.2 % apart) | table 5.2 min either way: each code's operating point, not its points, sets it | code 110, f0 at 27 C 16.01593 -> 16.01588 MHz, step 0.5465 -> 0.5461 %, f0 error 0.0998 % both (tt, trim); left out for the same reason |
| model: the quantizer's decks at ngspice's default reltol (1e-3 in place of 1e-4); the DAC's deck stays at 1e-4 (at 1e-3 its pulse centroid moved by 44 ps) | 384 -> 248 s (tt, DAC deck at 1e-3 in that run; ~15 s more at 1e-4) | step met 92.02 -> 91.83 mV (tt), 100.06 -> 97.86 mV (ff_cold); single thresholds moved by up to 10 mV (the outermost), within the fit's own resolution: five aimed samples a comparator within +-20 mV; sndr_peak 48.52 -> 48.27 (tt), 47.52 -> 46.88 dB (ff_cold) |
| dac_mm: 100 ps steps in place of 20 ps (it reads settled currents) | 1.6-1.9 -> 0.6-0.8 minutes a run inside CI (runs ci-5bf9823 and ci-a1640f1) | every cell current the same to 1e-5 (8 samples); the row 0.28106 % both |
| not kept: `typical` with trtol = 10 (ngspice's truncation-error factor, default 7) | 64-period test: 8377 against 9650 time points (-13 %); 577 periods in 2724 s at tt, 2673 s at ff_cold (loaded machine) | loop_a 1.055 / 0.948 against 1.044 / 0.949, loop_q 39.6 / 35.6 against 38.0 / 35.6, step met 82.0 / 85.1 against 83.6 / 84.8 mV (tt / ff_cold, run ci-5bf9823's figures beside); SNDR of the one record 37.70 / 41.28 against 38.45 / 39.91 dB |

The whole-circuit transient is chaotic: a change of setting, or of its operating point in the sixth
digit, gives another 512-sample record, and one record's SNDR is a draw with an sd of 1.8-3 dB (docs,
"Whole-circuit SNDR of one record"). The trtol run's loop figures agree with the reference's within
1-4 %, but its tt record read 37.70 dB, under the whole_circuit row's 38: a speed setting is not
taken on evidence of one record a corner, and the settings that seed or integrate the transient
stay as they were in the runs that the results name. The cuts kept are in the model,
loop-delay and DAC-mismatch benches, which feed no transient of `typical`. The CI time itself is
set by the order of the runs ("CI time" below).

## CI time

The model issue sets 60 minutes and 400 core-minutes for `.ci/run`, and CI refuses a run past 120
minutes. Each run below is a clean clone with an empty HOME under `/usr/bin/time -v`:

| run | arrangement | wall (min) | CPU (min) | verdict |
|---|---|---|---|---|
| ci-5bf9823 | the rows' order at -j 8; model ~6 minutes a run; loop delay on 14 periods; other simulations beside it | 94 | 520 | FAIL (mended after it) |
| ci-6619453 | -j 26, the other command benches at nice 10, so that the transients start at once | 73 | 501 | FAIL: trim, one model sample and the flow ran past their time-outs |
| ci-a1640f1 | the rows' order at -j 8; model 4-6 minutes a run on its own; loop delay on 11 periods; dac_mm at 100 ps; typical's model blocks at nice 10 | 82 | 490 | OPEN (green) |
| ci-8613384 | the same, on the redrawn core (cpf 60 fF) | 67 | 365 | FAIL: model and typical at ss_cold found no operating point (mended), the model overloaded at ff_cold (cpf to 50 fF), bank_im3 met under its pending row |
| ci-19ad4a0 | the same, on the redrawn core (cpf 50 fF); a failing seeded operating point falls back to a supply ramp (~7 minutes more at ss_cold in model and typical) | 66 | 402 | OPEN (green) |
| ci-ddf4e30 | the same; typical from a supply ramp, 736 periods | 36 | 216 | OPEN (green) |
| ci-6e9c8de | the same; typical from a supply ramp, 832 periods; one other typical at tt beside it for 24 minutes | 42 | 235 | OPEN (green) |
| ci-cde855f | the same, nothing beside it | 40 | 229 | OPEN (green) |
| ci-090fa46 | the same, nothing beside it | 35 | 203 | OPEN (green) |

Runs ci-ddf4e30, ci-6e9c8de, ci-cde855f and ci-090fa46 met the budget, on a machine faster than before (above);
the specification's aim of 30 minutes is missed (pending, ci-time). The wall time is typical's. In
run ci-a1640f1 its four 577-period transients took 53-58 minutes each (about 50-55 CPU-minutes,
read with ps). The sign-off
starts runs in the rows' order, the specification's first, so they start after the model's twelve
runs, trim and loop delay. The benches of run ci-a1640f1, one thread a run (a bench's core-minutes
are at most the sum of its runs):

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
2026-12-21, while that run's four transients ran) took 6.2 minutes and 6.1 CPU-minutes, 5.4 of them
in its block simulations.
