# Whole-circuit SNDR of one record

The `typical` bench judges the row whole_circuit (at least 38 dB at every corner) on one record of
512 samples: 16 in-band bins of a chaotic second-order loop. How far one such record can fall from
the loop's own mean is read here against the ideal loop with the same running figures.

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

## Two draws of the same circuit

The circuit of commits da1e661 to 699c23b, two records at each corner: run ci-da1e661 (64 settling
periods, as the bench was then) and `signoff sim signoff/achbpdsm.toml typical -j 4 --out
build/typ32` on a clean clone of commit 699c23b, 2026-12-21 (32 settling periods; not kept). The
bench, circuit, code and tone are the same; only the start of the record differs. `python3 -m
dsm.idealloop` over each run's `spec/typical` folders, 2026-12-21.

Run ci-da1e661:

| corner | A | phi (deg) | Q | f0 (MHz) | tone (dBFS) | transistor (dB) | ideal mean (dB) | ideal sd (dB) | ideal under 38 dB | ideal under the transistor's |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.050 | 34.2 | 38.6 | 15.976 | -6.10 | 42.39 | 41.97 | 2.22 | 4 % | 51 % |
| ss_hot | 1.077 | 41.9 | 33.9 | 15.554 | -5.64 | 41.55 | 40.75 | 2.02 | 6 % | 65 % |
| ss_cold | 1.104 | 42.1 | 41.6 | 16.135 | -6.13 | 43.43 | 41.63 | 3.00 | 14 % | 66 % |
| ff_cold | 0.951 | 28.1 | 35.6 | 16.220 | -6.29 | 36.94 | 40.05 | 1.79 | 17 % | 5 % |

build/typ32:

| corner | A | phi (deg) | Q | f0 (MHz) | tone (dBFS) | transistor (dB) | ideal mean (dB) | ideal sd (dB) | ideal under 38 dB | ideal under the transistor's |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.050 | 34.2 | 38.0 | 15.976 | -6.11 | 40.78 | 42.26 | 2.12 | 6 % | 19 % |
| ss_hot | 1.078 | 41.9 | 33.6 | 15.553 | -5.64 | 42.33 | 40.51 | 1.87 | 11 % | 81 % |
| ss_cold | 1.105 | 41.9 | 42.2 | 16.133 | -6.13 | 43.04 | 41.68 | 2.95 | 20 % | 54 % |
| ff_cold | 0.951 | 28.1 | 35.6 | 16.222 | -6.28 | 38.43 | 39.99 | 1.83 | 15 % | 19 % |

Reading:
- The running figures are the same in both draws (A, phi within 0.2 deg, Q within 0.6, f0 within
  2 kHz): the loop is the same; the records differ.
- Each transistor record lies inside the ideal loop's spread, between its 5th and 81st
  percentile. Nothing here points to a fault of the circuit beyond the four figures. ff_cold's
  36.94 dB in run ci-da1e661 was a low draw of its loop (5th percentile); the next draw gave 38.43
  (19th).
- The ideal loop itself puts 4-20 % of its records under 38 dB at each corner. If the corners drew
  independently, all four would meet 38 dB in 55-65 % of runs (0.96 x 0.94 x 0.86 x 0.83 with run
  ci-da1e661's figures, 0.94 x 0.89 x 0.80 x 0.85 with build/typ32's). Every change to the circuit or the bench gives another draw, and
  a run that misses 38 dB at one corner by a dB or two says little about the circuit on its own.
- The mean, 40-42 dB at about -6 dBFS, is the loop's: a second-order bandpass loop with a 3-bit
  quantizer and OSR 16. Within the budgets (A 0.9-1.15, the phase and Q of the corners) it moves by
  about 1 dB (scratch runs of the same loop over A, phi, Q and f0, 2026-12-21, not kept). A
  random dither at the quantizer's input was tried in the same scratch loop: +-1/8 of a step
  lowered the mean by 0.7-1.9 dB and +-1/4 by 2.1-3.7 dB, with no narrower spread, so it was not
  built.
- What would make the row decide on the circuit rather than on the draw: a longer record (the sd
  falls about as the square root of its length: 2048 samples, `make corners`, ~1 dB), which CI's
  time does not allow at four corners, or a lower bar, which would ease a gate and is not done.
