# Whole-circuit SNDR of one record

The `typical` bench judges the row whole_circuit (at least 38 dB at every corner) on one record of
512 samples: 16 in-band bins of a chaotic second-order loop. How far one such record can fall from
the loop's own mean is read here against the ideal loop with the same running figures, and against
other windows of the same transient.

## Method

`python3 -m dsm.idealloop RUN_DIR` (dsm/idealloop.py) reads, for each corner, what the transistor
run printed: the running loop's A, phi, Q and f0 (dsm/loopfit.py, from the tap's voltage at each
clock edge), the output tone's level and the record's length. It runs the ideal sampled loop of
architecture and budgets, section 1, with those figures, the same 8-level quantizer, the same
coherent tone and the same SNDR code (dsm/spectrum.py), from 96 starts (start state and tone phase
apart, fixed seeds), and prints the mean, the sd, the share of records under 38 dB and the share
under the transistor record.

The loop fit explains the tap's voltage to 0.3-1.6 % rms (loop_fit_resid_pct), so an ideal loop
with these four figures is the transistor loop less what the fit leaves out.

## Run ci-da1e661 (commit da1e661; the circuit of commit 44da0a7 and later)

`python3 -m dsm.idealloop` over that run's `spec/typical` folders, 2026-12-21:

| corner | A | phi (deg) | Q | f0 (MHz) | tone (dBFS) | transistor (dB) | ideal mean (dB) | ideal sd (dB) | ideal under 38 dB | ideal under the transistor's |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.050 | 34.2 | 38.6 | 15.976 | -6.10 | 42.39 | 41.97 | 2.22 | 4 % | 51 % |
| ss_hot | 1.077 | 41.9 | 33.9 | 15.554 | -5.64 | 41.55 | 40.75 | 2.02 | 6 % | 65 % |
| ss_cold | 1.104 | 42.1 | 41.6 | 16.135 | -6.13 | 43.43 | 41.63 | 3.00 | 14 % | 66 % |
| ff_cold | 0.951 | 28.1 | 35.6 | 16.220 | -6.29 | 36.94 | 40.05 | 1.79 | 17 % | 5 % |

## Other windows of the same transient

The settling length only chooses where the 512-sample window starts: the transient is the same
whatever its length. Runs of `typical` with the settling length changed in a scratch copy of the
bench (`signoff sim signoff/achbpdsm.toml typical`, 2026-12-21, not kept: build/typ32 at four
corners on a clean clone of commit 699c23b, where the bench settled for 32 periods; build/draw at
ff_cold on clean clones of commit bbbd438 with SETTLE edited to 24, 40, 48 and 56; the circuit of
both commits is run ci-da1e661's) give bitstreams that agree sample for sample with run
ci-da1e661's over their overlap (compared with a scratch script, not kept). At ff_cold:

| window starts at period | 24 | 32 | 40 | 48 | 56 | 64 (the bench) |
|---|---|---|---|---|---|---|
| SNDR (dB) | 38.69 | 38.43 | 36.16 | 38.17 | 38.17 | 36.94 |

At 32, the other corners gave 40.78 (tt), 42.33 (ss_hot) and 43.04 dB (ss_cold), with the same
running figures (A within 0.001, phi within 0.2 deg, Q within 0.6, f0 within 2 kHz).

## The long records (`make corners`)

Run corners-44da0a7 (run records, "Long records and mismatch"): 2048 samples at each corner, a tone at
16.28125 MHz, `python3 -m dsm.idealloop` over its folders with 48 starts:

| corner | transistor (dB) | ideal mean (dB) | ideal sd (dB) | ideal under 38 dB | ideal under the transistor's |
|---|---|---|---|---|---|
| tt | 42.23 | 42.14 | 0.93 | 0 % | 50 % |
| ss_hot | 41.50 | 41.66 | 0.84 | 0 % | 46 % |
| ss_cold | 41.91 | 42.23 | 1.11 | 0 % | 31 % |
| ff_cold | 41.28 | 41.16 | 0.80 | 0 % | 58 % |

## Reading

- Each transistor record of run ci-da1e661 lies inside its ideal loop's spread: at the 51st, 65th
  and 66th percentile at tt, ss_hot and ss_cold, and at the 5th at ff_cold.
- The ideal loop itself puts 4-17 % of its records under 38 dB at each corner; if the corners drew
  independently, all four would meet 38 dB in about 64 % of runs (0.96 x 0.94 x 0.86 x 0.83). A
  run that misses 38 dB at one corner by a dB or two says little about the circuit on its own.
- At ff_cold the windows of this one transient all lie between 36.16 and 38.69 dB, three of six
  under 38, against its ideal loop's mean of 40.05. The windows overlap (they share at least 472
  samples), so together they are about one draw, between the ideal loop's 0th and 26th percentile
  (36.16 dB lies under all 96 of its records): a hint that the circuit does worse than its ideal
  loop at ff_cold, not a proof. The long record settles it: over 2048 samples ff_cold gives 41.28
  dB, at its ideal loop's 58th percentile, and every corner lies at the 31st-58th. The circuit runs
  as its ideal loop; the 512-sample windows of that one transient happen to sit low. The bench then judged the window
  that started at period 64, as it was then set. It missed 38 dB at ff_cold in run ci-da1e661 (36.94 dB)
  and met it in run ci-a1640f1 (39.91 dB).
- The mean, 40-42 dB at about -6 dBFS, is the loop's: a second-order bandpass loop with a 3-bit
  quantizer and OSR 16. Within the budgets (A 0.9-1.15, the phase and Q of the corners) it moves by
  about 1 dB (scratch runs of the same loop over A, phi, Q and f0, 2026-12-21, not kept). A
  random dither at the quantizer's input was tried in the same scratch loop: +-1/8 of a step
  lowered the mean by 0.7-1.9 dB and +-1/4 by 2.1-3.7 dB, with no narrower spread, so it was not
  built.
- What decides on the circuit rather than on the draw is a longer record (the sd falls about as
  the square root of its length: 2048 samples, `make corners`, ~1 dB), which CI's time does not
  allow at four corners. A lower bar would ease a gate and is not done.
