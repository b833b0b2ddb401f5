# achbpdsm — continuous-time bandpass delta-sigma modulator (IHP SG13G2)

achbpdsm digitizes the 16 MHz IF of the 2.4 GHz receiver in a body-worn patient monitor. It is a
second-order continuous-time bandpass delta-sigma modulator clocked at 64 MHz (fs/4 = 16 MHz), with
a 2 MHz band (15-17 MHz, OSR 16), an 8-level (3-bit flash) quantizer and a full scale of 0.8 V
differential peak. Its target is 42 dB SNDR in band. It is built in IHP SG13G2 on sg13_lv MOS, rppd
resistors and MIM capacitors, and works from 1.08 to 1.32 V and from -40 to 105 C. The circuits are
hand-written SPICE, and the benches, measurements and layout script (klayout.db) are Python.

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
| ota | cells/ota.sp | two-stage Miller amplifier: NMOS pair into a folded cascode, PMOS second stage, resistive CM sense and CMFB |
| capbank, capbank_bit | cells/capbank.sp, cells/capbank_bit.sp | 8-bit binary bank, one MIM a bit, PMOS switch in a well tied to X |
| resonet | cells/resonet.sp | the resonator's network: R_in, R_n ∥ C_n(+bank), R_p then C_p(+bank) cross-coupled in the ratio 2(1 - delta), the tap C_q, R_q and X's CM source |
| resonator | cells/resonator.sp | ota and resonet, drawn as one layout (layout/resonator.py) |
| comparator, ladder, quantizer | cells/comparator.sp, cells/ladder.sp, cells/quantizer.sp | seven StrongARM comparators with SR latches on a six-segment rppd ladder |
| dac_cell, dac, dff | cells/dac_cell.sp, cells/dac.sp, cells/dff.sp | split return-to-zero current cells, retiming flip-flops, buffered copy of the bits for the logic, cascode bias with its start-up |
| clockgen | cells/clockgen.sp | clock buffers and the t_r delay |
| bias | cells/bias.sp | V/R currents, constant-gm OTA bias, reference voltages, start-up |
| bpdsm | cells/bpdsm.sp | the top cell |
| ddc | rtl/ddc.sv | fs/4 down-converter and decimate-by-16 CIC filter |

## Results

Every figure below is from the clean-clone sign-off run ci-6e9c8de (`make test` on commit 6e9c8de:
achbpdsm SIGNOFF OPEN, crossed SIGNOFF PASS, resonator SIGNOFF OPEN), on the resonator core as
redrawn by hand (6.39e4 um2) with cpf 50 fF, the whole circuit started from a supply ramp. In that
run the drawn resonator passed DRC, LVS and extraction; three planted faults were caught, and the
fourth (the C_p bank's code lines swapped) is
judged on q_ratio, which fails without it too (pending). The column
"from" says where a figure comes from: the model, the schematics, the drawn resonator's extraction
with the other blocks' schematics ("extracted"), the extracted resonator alone ("layout"), the RTL or
the routed logic. A row at a crossed corner gives its corner in the first column. A blank cell is a corner at which the row is not run. A missed row stands
in `signoff/pending` with its reason. The datasheet gives each row's least, typical and greatest
value, and the run records give how each bench ran.

| row (limit) | from | tt (or the row's corner) | ss_hot | ss_cold | ff_cold | run | state |
|---|---|---|---|---|---|---|---|
| sndr_peak (>= 42 dB) | model | 47.62 at -0.5 dBFS | 46.76 at -1.0 dBFS | 48.01 at -1.0 dBFS | 47.41 at 0.0 dBFS | ci-6e9c8de | met |
| sndr_peak_stretch (>= 46 dB) | model | 47.62 | 46.76 | 48.01 | 47.41 | ci-6e9c8de | stretch, met |
| sndr_peak_mismatch (>= 42 dB, 8 samples) | model | 42.07-48.09 | | | | ci-6e9c8de | met |
| f0_trimmed (<= 3 %) | extracted | 0.125 | 2.357 | 1.144 | 1.446 | ci-6e9c8de | met |
| f0_trimmed_stretch (<= 1.5 %) | extracted | 0.125 | 2.357 | 1.144 | 1.446 | ci-6e9c8de | stretch, missed at ss_hot (pending) |
| f0_untrimmed (printed, %) | extracted | -6.22 | -23.71 | -21.22 | +16.41 | ci-6e9c8de | printed |
| q_loaded (20 to 60) | extracted | 32.72 | 31.57 | 37.63 | 33.35 | ci-6e9c8de | met |
| trim code (27 C, 1.2 V table) | extracted | 98 | 23 | 23 | 200 | ci-6e9c8de | |
| trim_step (<= 1 %) | extracted | 0.531 | 0.433 | 0.433 | 0.630 | ci-6e9c8de | met |
| trim_range (>= 0 %) | extracted | 25.55 | 6.64 | 6.64 | 8.73 | ci-6e9c8de | met |
| loop_delay (<= 2.5 ns, clk rise to the DAC's differential current within 2 % of a full-scale step, input 2 mV past a threshold) | schematic | 1.443 | 2.226 | 2.095 | 0.954 | ci-6e9c8de | met. A decision within 0.5 mV of a threshold at ss_cold settles later than 2.5 ns (review-metastability-ss-cold). |
| power (<= 6 mW at tt) | extracted | 2.230 | (1.944) | (1.383) | (2.607) | ci-6e9c8de | met |
| sndr_transistor (printed, dB) | extracted | 40.30 | | | | ci-6e9c8de | printed |
| model_agreement (<= 4 dB) | model against transistors | 0.40 (model 40.70, sd 1.96 over 16 records) | | | | ci-6e9c8de | met |
| ddc_bench: failed checks (0) | RTL | 0 | | | | ci-6e9c8de | met |
| flow_setup, flow_hold (>= 0 ns) | routed logic | 4.764, 0.126 | | | | ci-6e9c8de | met |
| flow_drc (0) | routed logic | 0 | | | | ci-6e9c8de | met |
| whole_circuit: transistor SNDR (>= 38 dB, 512 samples from 5 us after a 200 ns supply ramp) | extracted | 40.30 | 44.45 | 44.29 | 41.68 | ci-6e9c8de | met |
| loop_gain (0.9 to 1.15) | extracted | 1.027 | 1.101 | 1.124 | 0.908 | ci-6e9c8de | met |
| model_loop_agreement (-5 to +5 %) | extracted | -11.48 | -4.00 | -8.12 | -14.22 | ci-6e9c8de | missed at tt, ss_cold and ff_cold (pending) |
| ota_startup (-100 to +100 mV) | extracted | -10.6 | +23.3 | +4.2 | -34.1 | ci-6e9c8de | met |
| bias_startup (1) | schematic | 1 | 1 | 1 | 1 | ci-6e9c8de | met |
| joint_startup (1) | extracted | 1 | 1 | 1 | 1 | ci-6e9c8de | met |
| bandgap_loop, constant_gm_loop (<= 10 %) | schematic | 0, 0 | 0, 0 | 0, 0 | 0, 0 | ci-6e9c8de | met |
| comparator_offset_mismatch (<= 8 mV, 8 samples) | schematic | 6.964 | | | | ci-6e9c8de | met |
| dac_cell_mismatch (<= 0.3 %, 8 samples) | schematic | 0.281 | | | | ci-6e9c8de | met |
| loop_delay_mismatch (<= 2.5 ns, 8 samples) | schematic | 1.437-1.466 | | | | ci-6e9c8de | met |
| ota_dm_step (-5 to 23 %) | extracted | 7.68 | 2.38 | 8.66 | 11.17 | ci-6e9c8de | met |
| ota_cm_step (-5 to 13 %) | extracted | 3.22 | 4.44 | 1.11 | 5.55 | ci-6e9c8de | met |
| ota_gain (>= 60 dB) | schematic | 65.44 | 60.18 | 66.04 | 68.48 | ci-6e9c8de | met |
| q_ratio (25 to 100, codes 0, 128, 255) | schematic network, ideal amplifier | -370.3 / 98.5 / 66.2 | -316.8 to 90.6 | -428.3 to 75.8 | -426.7 to 104.5 | ci-6e9c8de | missed: the ratio carries the drawn Y's load (pending) |
| flow_router, flow_antenna (0) | routed logic | 0, 0 | | | | ci-6e9c8de | met |
| crossed: bank_im3 (<= -50 dBc) | extracted | sf_cold: -51.09 | | | | ci-6e9c8de | met |
| crossed: bank_ring_q (<= 10 %) | extracted | sf_cold: 0.010 | | | | ci-6e9c8de | met |
| crossed: loop_delay_sf_hot (<= 2.5 ns, 8 samples) | schematic | sf_hot: 2.160-2.195 | | | | ci-6e9c8de | met |
| resonator: resonator_q (5 to 60) | layout | 30.79 | 28.34 | 29.11 | 30.42 | ci-6e9c8de | met |
| resonator: resonator_q_target (>= 15) | layout | 30.79 | 28.34 | 29.11 | 30.42 | ci-6e9c8de | stretch, met |
| resonator: resonator_vo_cm (0.45 to 0.75 V) | layout | 0.589 | 0.620 | 0.616 | 0.566 | ci-6e9c8de | met |
| resonator: resonator_q_mismatch (20 to 60, 8 samples) | layout | 26.54-41.52 | | | | ci-6e9c8de | met |
| resonator: wiring_vo_x (<= 5 fF) | layout | 4.92 | 4.92 | 4.92 | 4.92 | ci-6e9c8de | met |
| resonator: wiring_vo_x_difference (<= 3 fF) | layout | 4.58 | 4.58 | 4.58 | 4.58 | ci-6e9c8de | missed (pending) |
| resonator: wiring_y_to_opposite_x (<= 10 fF) | layout | 16.08 | 16.08 | 16.08 | 16.08 | ci-6e9c8de | missed (pending) |
| resonator: wiring_y_to_ground (<= 20 fF) | layout | 39.04 | 39.04 | 39.04 | 39.04 | ci-6e9c8de | missed (pending) |
| resonator: wiring_tap (<= 30 fF) | layout | 26.03 | 26.03 | 26.03 | 26.03 | ci-6e9c8de | met |
| resonator: wiring_cx (<= 180 fF) | layout | 300.2 | 298.4 | 303.5 | 304.8 | ci-6e9c8de | missed (pending) |
| resonator: core_area (<= 5e4 um2) | layout | 6.39e4 (483 x 132 um) | | | | ci-6e9c8de | missed (pending) |

After a 200 ns supply ramp the output is valid from 5 us at tt, ss_hot, ss_cold and ff_cold (the
record from 5 us gives 40.30 dB at tt).

Power is judged at tt only, and the figures in parentheses are printed beside it. The full scale that
the model takes from each corner's block simulations is 0.822-0.833 V differential peak (run
ci-6e9c8de). One 512-sample record of the transistor modulator is one draw of the loop, with an
sd of 1.8-3.0 dB, so read the whole_circuit row with the note "Whole-circuit SNDR of one record".

## Pins

The top cell (cells/bpdsm.sp):

| pin | direction | description |
|---|---|---|
| inp, inn | input | IF input around vcm, full scale 0.8 V differential peak |
| clk | input | 64 MHz sampling clock |
| t[7:0] | input | capacitor-bank trim code, static, vddd logic levels |
| q[6:0] | output | thermometer code, level = 2 popcount - 7, stable from t_r to T + t_r after clk rises |
| vcm | output | input common-mode level for the driver |
| vdda | supply | resonator, bias and DAC sources, 1.08 to 1.32 V |
| vddd | supply | quantizer, latches, clocks and switch drivers, 1.08 to 1.32 V |
| vss | ground | ground |

You take the trim code for the process of your die from the datasheet's trim table (tt 98, ss 23,
ff 200 in run ci-6e9c8de).

The resonator (cells/resonator.sp), the drawn block:

| pin | direction | description |
|---|---|---|
| inp, inn | input | input, through R_in to the virtual grounds |
| xp, xn | inout | virtual grounds X, where the DAC's current goes in |
| qp, qn | output | quantizer tap Y', CM at vcmq |
| t[7:0] | input | static trim code for both banks, vddd logic levels |
| vocm | input | V_o common-mode reference |
| vcmq | input | quantizer common-mode level |
| ibias | input | 10 uA into the OTA's diode |
| vdda, vddd, vss | supply | as in the top cell |

The logic (rtl/ddc.sv) registers q[6:0] on its clock, forms level = 2 popcount - 7, mixes by fs/4 and
decimates I and Q by 16 in an order-3 CIC:

| port | direction | width | description |
|---|---|---|---|
| clk | input | 1 | the modulator's clock inverted, so that q[6:0] is registered mid-window |
| rst_n | input | 1 | asynchronous reset, active low |
| therm | input | 7 | q[6:0] of the modulator |
| i_out, q_out | output | 16 | signed baseband words, 4 MS/s |
| out_valid | output | 1 | high for one clock with each word |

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

`make test` is the test command, and CI runs it (`.ci/run`). A clean-clone `bash .ci/run` of commit
090fa46 (empty HOME, run ci-090fa46, 8 cores, nothing beside it) took 34.9 minutes wall and 203
CPU-minutes, exit 0 (achbpdsm OPEN, crossed PASS, resonator OPEN). Its figures equal those of run
ci-6e9c8de, the results above, to the last digit.

## Sign-off

The project needs the machine's sign-off command `signoff`, with ngspice, KLayout, Magic and the IHP
SG13G2 kit under `$PDK_ROOT`. `make test` runs three sign-off configurations:

| configuration | what it checks |
|---|---|
| signoff/achbpdsm.toml | every row of the specification at the four locked corners, and the project's own rows |
| signoff/crossed.toml | the rows kept from the crossed corners |
| signoff/resonator.toml | the drawn resonator alone: DRC, LVS, extraction and its rows |

Each configuration prints its verdict on its last line, and only a last line of **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`,
which `make test` prints with each row's figure and reason, together with every part of the
specification not built yet. The cells and benches of the first two configurations are in
`signoff/benches.toml`. The locked limits are in `signoff/achbpdsm.limits.toml`, an equal copy of
the specification's.

## Repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| benches/ | decks and bench scripts, and the drivers of the IP's input and clock (benches/drivers.sp) |
| dsm/ | measurement code: SNDR, signed Q, the ngspice runner, the bank-code search, the running loop's fit, the ideal sampled loop, the datasheet generator |
| model/ | the real-number SystemVerilog model |
| rtl/, tb/, flow/ | the logic, its testbenches and its OpenROAD flow |
| layout/ | the klayout.db script of the resonator core and its picture |
| tests/ | the measurement tests, the project's cases (tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | the configurations, the locked limits copy and the pending list |
| docs/ | the documents below and their plots |

Documents:
- [achbpdsm datasheet](docs/datasheet.md), generated from run ci-6e9c8de by `make datasheet`
- [Run records](docs/runs.md): how each run was made, the model's figures, the long records and the block figures
- [Whole-circuit SNDR of one record](docs/whole-circuit.md)
- [Cost of the whole-modulator transient, and simulator settings](docs/simulation-speed.md), with CI time
- [OTA datasheet](docs/ota.md)
- [Review table](docs/review.md) and [design failures](docs/failures.md)

![layout of the resonator core](docs/layout_resonator.png)
