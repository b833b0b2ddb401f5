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

Figures from ngspice on the extracted resonator (drawn, capacitance extracted) with the other blocks'
schematics. Run "ci-ba33f7e" is `bash .ci/run` (`make test`) with an empty HOME on a clean clone of
commit ba33f7e, 2026-12-20 (started 07:49 UTC); the figures are the benches' own prints in its
build/signoff/{achbpdsm,crossed,resonator}/spec folders (values.csv). It ended SIGNOFF FAIL in 80 minutes (07:49-09:09 UTC on 8 cores): achbpdsm FAIL, crossed FAIL,
resonator PASS. What failed there, and what the commits after it changed (they change no circuit): the
`typical` bench ran past its 75-minute time-out at all four corners on the drawn resonator (time-out
now 110 minutes; its rows whole_circuit, power and sndr_transistor have no figure from that run); the
row q_ratio kept a window set for the earlier ratio (now taken from the design's delta, design
failures); the planted fault's patch no longer applied (made again; caught in a `signoff sim` run of a patched copy at tt); and
the rows newly missed (ota_cm_step, bank_ring_q, whole_circuit) went into signoff/pending. No clean-clone
run of the final commit was made in this session. The Makefile now gives the two side runs two cores each (one in that run).
"pending" means listed in `signoff/pending` with its reason.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | state |
|---|---|---|---|---|---|
| f0_trimmed (<= 3 %) | 0.161 | 2.463 | 1.087 | 1.508 | met |
| f0_trimmed_stretch (<= 1.5 %) | 0.161 | 2.463 | 1.087 | 1.508 | stretch, missed at ss_hot and ff_cold |
| f0_untrimmed (printed, %) | -4.24 | -22.24 | -19.66 | +19.10 | printed |
| q_loaded (20 to 60) | 40.63 | 36.15 | 42.96 | 41.27 | met |
| Q at codes 0 / 128 / 255 (trim) | 49.8 / 36.4 / 38.3 | 39.5 / 30.6 / 31.8 | 51.2 / 32.6 / 32.7 | 56.5 / 40.2 / 43.1 | printed |
| trim code (27 C, 1.2 V table) | 108 | 32 | 32 | 211 | |
| trim_step (<= 1 %) | 0.547 | 0.446 | 0.446 | 0.649 | met |
| trim_range (>= 0 %) | 24.31 | 9.51 | 9.51 | 7.12 | met |
| loop_delay (<= 2.5 ns) | 1.414 | 2.165 | 2.028 | 0.941 | met |
| loop_delay_mismatch (8 samples, tt) | 1.403-1.424 | | | | met |
| power (<= 6 mW, tt), whole_circuit (>= 38 dB), sndr_transistor | no figure (time-out) | no figure | no figure | no figure | pending (whole_circuit) |
| ota_gain (>= 60 dB) | 65.44 | 60.18 | 66.04 | 68.48 | met |
| ota_dm_step (<= 23 %) | 13.57 | 9.14 | 15.75 | 17.71 | met |
| ota_cm_step (<= 13 %) | 27.07 | 7.36 | 12.90 | 35.99 | pending |
| ota_startup (+-100 mV) | -10.6 | +23.2 | +4.2 | -34.0 | met |
| bias_startup, joint_startup (1) | 1, 1 | 1, 1 | 1, 1 | 1, 0 | joint_startup pending |
| bandgap_loop, constant_gm_loop (<= 10 % overshoot) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| q_ratio (ideal amplifier, codes 0/128/255) | 34.5-43.7 | 33.2-44.4 | 30.8-42.7 | 35.4-43.3 | met with the window 25-100 (the run judged it against 40-250) |
| comparator_offset_mismatch (<= 8 mV, 8 samples) | 8.11 | | | | pending |
| dac_cell_mismatch (<= 0.3 %, 8 samples) | 0.281 | | | | met |
| crossed: loop_delay_sf_hot (<= 2.5 ns, 8 samples) | sf_hot 2.095-2.127 | | | | met |
| crossed: bank_im3, bank_ring_q (sf_cold) | no figure (the bench's operating point failed) | | | | pending |
| resonator: resonator_q (5 to 60), resonator_vo_cm | 35.81, 0.589 V | 31.12, 0.620 V | 30.28, 0.616 V | 37.79, 0.566 V | met; DRC, LVS, extraction, planted fault: pass |
| sndr_peak, sndr_peak_mismatch, model_agreement | | | | | not built yet (the model) |
| ddc_bench, flow_setup, flow_hold, flow_drc | | | | | not built yet (the logic) |

The transistor runs (`typical`, 64 settling + 512 recorded periods, -6 dBFS tone at 16.375 MHz, the
product's code from the 27 C, 1.2 V table; run ci-ba33f7e): no record was made in run ci-ba33f7e (time-out, above). The same bench on the schematic just before
the drawing (64 + 512 periods, `signoff sim ... typical`, 2026-12-20; a run whose blocks were the
folded-cascode OTA and the banks at the virtual grounds with the earlier ratio, Q after trim 70-130):
SNDR 40.23 (tt), 39.16 (ss_hot), 43.42 (ss_cold), 37.27 dB (ff_cold); power 2.216 mW at tt; q[6:0]
stable at every sampling edge; transient 34-38 minutes on one thread beside three other runs. The record is 512 periods,
not 2048 (the long records are `make corners`, not run yet): docs, "Cost of the whole-modulator
transient". docs/spectrum_tt.png is still the first cut's (run ci-89fc5c4).

Block figures from the block benches (no row of the specification), run while designing with
`signoff sim signoff/achbpdsm.toml BENCH --corner C` on 2026-12-20 (not part of the CI run): the OTA
(docs/ota.md: A0 60.2-68.5 dB, GBW 0.56-1.08 GHz, 1.86 mW at tt); comparator decision 0.33 ns at
2 mV (tt), 0.63 ns (ss_cold); DAC I_u 6.58-6.69 uA over the crossed corners (dac_cell); bias
idac*R_rppd 258.5-268.0 mV over the crossed corners (bias_startup). The review table
(docs/review.md) gives each finding of the design reviews with its run.

### CI time

Run ci-ba33f7e took 80 minutes of wall time on 8 cores and about 550 core-minutes (with `typical` stopped
at 75 minutes a corner; about 590 had it finished), against the issue's 60 minutes and 400 core-minutes:
not met. Where they went (minutes of each bench run, from its
run folder's files; `typical` was stopped by its time-out at 75 minutes a corner):

| configuration | bench | runs | minutes a run | core-minutes |
|---|---|---|---|---|
| achbpdsm | typical | 4 | 75 (time-out; ~85 to finish: 6.1 s a period on the drawn resonator, measured alone) | 300 (~340) |
| achbpdsm | trim | 4 | 17-22 | 82 |
| achbpdsm | loopdelay (4 corners + 8 samples) | 12 | 3.6-4.6 | 50 |
| achbpdsm | ota_loop, joint_startup, comparator (8), dac_mm (8), f0_ideal, ota_startup, ota_ac, bias | 40 | 0.1-3.3 | 48 |
| crossed | loopdelay (8 samples at sf_hot) | 8 | 3.7-8.1 | 57 |
| crossed | bank_large | 1 | 9 | 9 |
| resonator | DRC, LVS, extraction, resonator_drawn (4), fault | | 0.5-2 | ~6 |

The drawn resonator makes every Newton iteration of the whole modulator ~1.5x dearer (11 ms against
7.5 ms: docs, "Cost of the whole-modulator transient"), so `typical` at four corners alone is ~340
core-minutes. To bring CI back to 60 minutes and 400 core-minutes: a leaner extraction of the
resonator (its coupling capacitances into fewer nodes), a faster trim table (its AC sweeps on the
drawn resonator take 17-22 minutes a corner), and the model (issue 8) in place of transistor
records where the specification allows. Listed in signoff/pending (ci-time).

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
    make layout     # draws the resonator core (build/layout/resonator.gds, never committed) and docs/layout_resonator.png
    make corners    # typical at the four corners with 2048 recorded periods (~2.5 h a corner, outside CI),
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
