# achbpdsm — continuous-time bandpass delta-sigma modulator (IHP SG13G2)

achbpdsm digitizes the 16 MHz IF of the 2.4 GHz receiver in a body-worn patient monitor. It is a
second-order continuous-time bandpass delta-sigma modulator clocked at 64 MHz (fs/4 = 16 MHz), with
a 2 MHz band (15-17 MHz, OSR 16), an 8-level (3-bit flash) quantizer and a full scale of 0.8 V
differential peak. Its target is 42 dB SNDR in band. It is built in IHP SG13G2 on sg13_lv MOS, rppd
resistors and MIM capacitors, from 1.08 to 1.32 V and -40 to 105 C. Circuits are hand-written
SPICE; benches, measurements and (later) the layout script are Python with numpy and scipy.

## Block diagram

```
 inp,inn ──R_in──►(X) virtual ground ◄── DAC (7 split RZ cells, i_d = v·I_u)
                   │        ▲
                   ▼        │ R_p cross-coupled (gain -1, positive feedback)
            ┌── OTA ──► V_o ──C_p(+bank)──► Y ─┘
            │   ▲  (R_n ∥ C_n+bank, V_o→X; C_n bank switched at X)
            │   └──────────────────────────────
            └► V_o ──C_q──► Y' ──R_q──► vcmq        (quantizer tap, outside the loop filter)
                              │
                   7 StrongARM + rppd ladder ──► SR ──► DAC flip-flops (clkd) ──► DAC, and q[6:0] out
 clk ─► clockgen ─► clkc (comparators), clkd (DAC, delayed t_r)      bias ─► all
```

| block | file | what it is |
|---|---|---|
| ota | cells/ota.sp | two-stage Miller amplifier, NMOS input pair, resistive CM feedback |
| capbank | cells/capbank.sp | 8-bit binary MIM bank with its switches |
| resonator | cells/resonator.sp | single-op-amp resonator: R_in, R_n ∥ C_n, C_p, cross-coupled R_p, tap C_q/R_q |
| comparator | cells/comparator.sp | StrongARM with signal and reference pairs, NAND SR latch |
| ladder | cells/ladder.sp | six-segment rppd reference ladder |
| quantizer | cells/quantizer.sp | seven comparators and the ladder |
| dac_cell, dac | cells/dac_cell.sp, cells/dac.sp | split return-to-zero current cells, retiming flip-flops |
| dff | cells/dff.sp | the retiming flip-flop |
| clockgen | cells/clockgen.sp | clock buffers and the t_r delay |
| bias | cells/bias.sp | V/R currents, constant-gm OTA bias, reference voltages, start-up |
| bpdsm | cells/bpdsm.sp | the top cell |

## Results

RESULTS_TABLE

## Commands

    make typical    # the whole modulator on transistors at tt: build/typical/spectrum.png, bitstream.txt
    make test       # the measurement tests, then `signoff run signoff/achbpdsm.toml`, then signoff/pending

`make test` is what CI runs (`.ci/run`). Not built yet, and listed in `signoff/pending`:
`make corners`, `make layout`, `make spectrum`, `make datasheet`.

## Sign-off

The project needs the sign-off command `signoff` (with ngspice and the IHP SG13G2 kit under
`$PDK_ROOT`), which come with the machine. `signoff run signoff/achbpdsm.toml` judges every row of the
specification; its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything failing is on the pending list `signoff/pending`, which `make test` prints:
every row not met, with its figure and reason, and every part of the specification not built yet.

## Repository

`cells/` one subcircuit a file; `benches/` decks and bench scripts; `dsm/` the Python measurement code
(SNDR, signed Q, the ngspice runner, the bank-code search); `tests/` its tests, with the project's own
cases in `tests/cases/`; `signoff/` the configuration, the locked limits copy and the pending list;
`docs/` the review table and the design failures; `model/`, `rtl/`, `tb/`, `flow/`, `layout/` are for
the parts not built yet.
