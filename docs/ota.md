# OTA (cells/ota.sp): datasheet

Two-stage Miller OTA of the achbpdsm resonator. Ports: `inp inn outp outn vocm ibias vdda vss`
(unchanged). NMOS input pair at X ≈ 0.72 V into a folded cascode (PMOS top sources, fixed mirror
plus CMFB part, PMOS cascodes, NMOS cascoded sinks); PMOS common-source second stage with NMOS
sinks; Miller C (MIM, 0.25 pF) with an rppd nulling resistor; resistive CM sense (2 × 40 k) and a
CMFB pair against vocm; a start-up detector on the output CM (the R5 latch). 45 devices.

All figures are ngspice runs through `signoff sim` on 2026-12-20, with ibias, vocm and the X level
taken from the bias cell (constant-gm iota), commit of this datasheet. Locked corners from
signoff/achbpdsm.toml, crossed corners from signoff/crossed.toml.

## Open loop, load 10 k to X and 0.4 pF per side (bench ota_ac)

| corner | ibias (µA) | A0 (dB) | A1 (dB) | GBW (GHz) | PM β=1 / β=0.85 (°) | OTA power (mW) |
|---|---|---|---|---|---|---|
| tt | 10.00 | 65.4 | 45.0 | 0.764 | 58.8 / 66.7 | 1.87 |
| ss_hot | 10.45 | **59.1** | 39.9 | **0.536** | 68.3 / 73.8 | 1.66 |
| ss_cold | 7.05 | 66.7 | 47.2 | **0.626** | 64.2 / 71.1 | 1.11 |
| ff_cold | 9.78 | 68.0 | 47.0 | 1.055 | 46.8 / 57.0 | 2.17 |
| sf_cold | 9.08 | 66.2 | 46.6 | 0.790 | 52.5 / 59.7 | 1.41 |
| sf_hot | 13.54 | **52.9** | 34.5 | **0.644** | 57.1 / 63.1 | 2.11 |
| fs_cold | 7.59 | 68.7 | 47.7 | 0.884 | 57.0 / 68.6 | 1.73 |
| fs_hot | 11.33 | **55.4** | 34.2 | 0.727 | 64.9 / 73.7 | 2.47 |
| ff_hot_lv | 13.58 | **52.7** | 33.2 | 0.756 | 55.9 / 63.0 | 2.27 |
| ss_cold_hv | 7.78 | 69.8 | 49.1 | 0.801 | 60.5 / 70.3 | 1.60 |

Bold: short of A0 ≥ 60 dB or of GBW 0.7-1.2 GHz (signoff/pending). Input capacitance at one input
with the other held: 72.5-78.3 fF over the locked corners (`cin_ff`; 66.0 fF for the earlier OTA at
tt); for a differential swing of X a side sees up to about twice that.

GBW tracking: gm1 follows iota (gm ∝ 1/R_rppd in the constant-gm core) and Cc is a MIM like C_n,
so GBW follows the resonator's 1/(RC) in direction: ss corners −18 to −30 %, ff_cold +38 %, against
f0 untrimmed −19 to −21 % and +21 % (README). The pair runs in weak/moderate inversion, so hot corners
lose more gm than the core restores, and the spread (0.54-1.06 GHz) is wider than the window.

## In the resonator, code 128, on the bias cell (benches ota_loop, ota_startup)

| corner | DM step overshoot (%) ≤ 23 | CM step overshoot (%) ≤ 13 | CM settle ±10 % (ns) | V_o CM error (mV) | start-up error (mV) |
|---|---|---|---|---|---|
| tt | 12.4 | 2.9 | 12.4 | +8.7 | +8.7 |
| ss_hot | 0.0 | 10.5 | 32.6 | +49.2 | +49.2 |
| ss_cold | 13.6 | 3.3 | 18.7 | +22.7 | +22.7 |
| ff_cold | 18.0 | 10.7 | 10.0 | −18.7 | −18.7 |
| sf_cold | 18.5 | 5.3 | 11.2 | +30.6 | +30.6 |
| sf_hot | 0.0 | **20.6** | 27.3 | +80.1 | +80.1 |
| fs_cold | 13.3 | 0.5 | 14.1 | −24.7 | −24.7 |
| fs_hot | 0.0 | 0.1 | 13.2 | −4.6 | −4.6 |
| ff_hot_lv | 0.0 | 9.8 | 11.5 | +39.4 | +39.4 |
| ss_cold_hv | 17.9 | 0.5 | 14.2 | −12.3 | −12.3 |

DM: 10 µA differential current step into X; overshoot of v_X over its plateau (4.5-7.1 mV).
CM: 10 mV step of vocm; overshoot of the V_o CM. Both bounds are PM = 55° of a two-pole loop
(derivation in benches/ota_loop.sp). 0.0 reads a monotonic response (−0.003 %).

## Swing per side at the 90 %-gain point (bench ota_swing)

tt 550, ss_hot 409, ss_cold 444, ff_cold 589; sf_cold 445, sf_hot 394, fs_cold 589, fs_hot 551,
ff_hot_lv 411, ss_cold_hv 587 mV (≥ 300 mV everywhere; the 1.08 V corners are 394-445 mV).

## Effect on the resonator (resonator_ac, code 128, ideal 10 µA as that bench stands)

Q = 48.0 at tt (23.9 with the earlier OTA, same bench and commit of the resonator), 35.0 ss_hot,
24.2 ss_cold, 69.5 ff_cold; f0 15.42 MHz at tt (15.55 before). The 41:20 ratio of C_p/C_n was
chosen against the earlier OTA's 4.3/A0 damping; with A0 ≥ 59 dB the ratio should move back towards
its planned value (for the resonator's owner).
