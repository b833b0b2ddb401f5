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
build/signoff/{achbpdsm,crossed,resonator}/spec folders (values.csv). @@VERDICTS@@ The commits after
ba33f7e change documents and signoff/pending only, and the Makefile's side runs from one core to two.
"pending" means listed in `signoff/pending` with its reason.

@@TABLE@@

The transistor runs (`typical`, 64 settling + 512 recorded periods, -6 dBFS tone at 16.375 MHz, the
product's code from the 27 C, 1.2 V table; run ci-ba33f7e): @@TYPICAL@@ The record is 512 periods,
not 2048 (the long records are `make corners`, not run yet): docs, "Cost of the whole-modulator
transient". Spectrum at tt: docs/spectrum_tt.png (written by benches/typical.py in that run).

Block figures from the block benches (no row of the specification), run while designing with
`signoff sim signoff/achbpdsm.toml BENCH --corner C` on 2026-12-20 (not part of the CI run): the OTA
(docs/ota.md: A0 60.2-68.5 dB, GBW 0.56-1.08 GHz, 1.86 mW at tt); comparator decision 0.33 ns at
2 mV (tt), 0.63 ns (ss_cold); DAC I_u 6.58-6.69 uA over the crossed corners (dac_cell); bias
idac*R_rppd 258.5-268.0 mV over the crossed corners (bias_startup). The review table
(docs/review.md) gives each finding of the design reviews with its run.

### CI time

@@CITIME@@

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
