# OTA (cells/ota.sp): datasheet

Two-stage Miller OTA of the achbpdsm resonator, with ports `inp inn outp outn vocm ibias vdda vss`.
An NMOS input pair at X ≈ 0.72 V drives a folded cascode (PMOS top sources, a fixed mirror plus a
CMFB part, PMOS cascodes, NMOS cascoded sinks). The second stage is a PMOS common source with NMOS
sinks, compensated by a Miller C (MIM, 0.25 pF) with an rppd nulling resistor R_z of 1.1 k. The
output CM is sensed by two 40 k resistors, each with a MIM C_f of 150 fF across it, and a CMFB pair
holds it at vocm. A start-up detector on the output CM guards against the latch of review finding
R5. The cell has 47 devices.

## Rows in the sign-off

Run ci-a1640f1, ibias (the constant-gm current iota), vocm and the X level from the bias cell:

| corner | A0 (dB) ≥ 60 | DM step overshoot (%) ≤ 23 | CM step overshoot (%) ≤ 13 | start-up V_o CM error (mV) ±100 |
|---|---|---|---|---|
| tt | 65.44 | 14.98 | 2.40 | -10.6 |
| ss_hot | 60.18 | 13.36 | 6.32 | +23.3 |
| ss_cold | 66.04 | 19.71 | 0.44 | +4.2 |
| ff_cold | 68.48 | 18.38 | 9.34 | -34.1 |

Run ci-1930261, on the same cell, gave the same A0, a GBW of 0.846 GHz at tt, DM steps of 15.0 /
13.4 / 19.7 / 18.4 % and CM steps of 2.4 / 6.5 / 0.4 / 9.2 % (tt / ss_hot / ss_cold / ff_cold).

The tables and plots below are `signoff sim` runs of 2026-12-20 on the cell without C_f and with
R_z = 870 ohm, and were not run again on the cell as it is. The locked corners are those of
signoff/achbpdsm.toml (tt, ss_hot, ss_cold, ff_cold), the crossed corners those of
signoff/crossed.toml. Bold marks a figure short of its target (signoff/pending).

## Open loop, load 10 k to X and 0.4 pF per side (bench ota_ac)

![open-loop gain and phase at the locked corners](ota_bode.png)

| corner | ibias (µA) | A0 (dB) | A1 (dB) | GBW (GHz) | PM β=1 / β=0.85 (°) | C_in (fF) | OTA power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 10.00 | 65.4 | 45.0 | 0.785 | 57.1 / 65.4 | 76.4 | 1.86 |
| ss_hot | 10.45 | 60.2 | 40.8 | **0.559** | 67.1 / 73.0 | 75.9 | 1.64 |
| ss_cold | 7.05 | 66.0 | 46.4 | **0.649** | 62.3 / 69.7 | 73.1 | 1.10 |
| ff_cold | 9.78 | 68.5 | 47.5 | 1.078 | 45.0 / 55.5 | 78.9 | 2.15 |
| sf_cold | 9.08 | 65.5 | 45.9 | 0.815 | 50.5 / 58.1 | 75.5 | 1.39 |
| sf_hot | 13.54 | **56.4** | 37.5 | **0.686** | 56.5 / 62.8 | 78.1 | 2.08 |
| fs_cold | 7.59 | 69.2 | 48.2 | 0.907 | 55.0 / 67.1 | 76.0 | 1.72 |
| fs_hot | 11.33 | **54.0** | 32.8 | 0.740 | 63.3 / 72.4 | 79.0 | 2.45 |
| ff_hot_lv | 13.58 | **52.1** | 32.3 | 0.778 | 54.4 / 61.7 | 83.8 | 2.25 |
| ss_cold_hv | 7.78 | 70.1 | 49.4 | 0.820 | 58.8 / 69.0 | 71.5 | 1.59 |

Targets: A0 ≥ 60 dB, GBW 0.7-1.2 GHz loaded, OTA power near 1.8 mW at tt (architecture and
budgets, section 3). A1 is the first stage alone. C_in is the capacitance at one input with the
other held (half of the pair's Cgs, all of Cgd and Cgb). For a differential swing of X a side sees
up to about twice that.

GBW tracking: gm1 follows iota (gm ∝ 1/R_rppd in the constant-gm core) and Cc is a MIM like C_n,
so GBW moves with the resonator's 1/(RC) in direction: ss corners −17 to −29 %, ff_cold +37 %,
against f0 untrimmed −19 to −21 % and +21 % (the README's results). The pair runs in weak/moderate inversion, so
hot corners lose more gm than the core restores, and the spread is wider than the window.

## In the resonator, code 128, on the bias cell (benches ota_loop, ota_startup, ota_swing)

![X after the differential current step; V_o CM after the vocm step](ota_steps.png)

| corner | DM step overshoot (%) ≤ 23 | CM step overshoot (%) ≤ 13 | CM settle ±10 % (ns) | V_o CM error (mV) | start-up error (mV) | swing (mV) |
|---|---|---|---|---|---|---|
| tt | 14.5 | 2.8 | 12.0 | -10.6 | -10.6 | 570 |
| ss_hot | 6.9 | 5.8 | 21.8 | +23.3 | +23.3 | 410 |
| ss_cold | 16.4 | 2.7 | 17.0 | +4.2 | +4.2 | 446 |
| ff_cold | 19.6 | 12.2 | 10.1 | -34.0 | -34.0 | 589 |
| sf_cold | 21.6 | 5.3 | 10.6 | +10.7 | +10.7 | 446 |
| sf_hot | 9.9 | **14.3** | 23.7 | +50.7 | +50.7 | 391 |
| fs_cold | 15.0 | 0.5 | 14.1 | -39.1 | -39.1 | 588 |
| fs_hot | 7.0 | 0.0 | 12.6 | -25.1 | -25.1 | 546 |
| ff_hot_lv | 9.2 | 7.1 | 10.5 | +14.4 | +14.4 | 412 |
| ss_cold_hv | 19.7 | 0.4 | 14.1 | -28.0 | -28.0 | 587 |

DM: 10 µA differential current step into X; overshoot of v_X over its plateau (4.4-6.4 mV),
the network's slow rise taken out.
CM: 10 mV step of vocm; overshoot of the V_o CM. Both bounds are PM = 55° of a two-pole loop
(derivation in benches/ota_loop.sp). The V_o CM error
is read before the steps (ota_loop) and after a supply ramp from 0 V (ota_startup, row ±100 mV).
Swing per side at the 90 %-gain point around vocm (ota_swing, target ≥ 300 mV at 1.08 V).
Rows ota_dm_step, ota_cm_step, ota_gain and ota_startup are met at the four locked corners.
The V_o CM moves ~1.65x a vocm step at every corner (plot); the cause is open (design failures).
Curves: benches/ota_plots.py from the runs of ota_ac and ota_loop (its docstring).
