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

The loop fit explains the tap's voltage to 0.2-0.3 % rms (loop_fit_resid_pct), so an ideal loop
with these four figures is the transistor loop less what the fit leaves out.

## Run ci-da1e661 (commit da1e661; the circuit of commit 44da0a7)

`python3 -m dsm.idealloop` over that run's `spec/typical` folders, 2026-12-21:

| corner | A | phi (deg) | Q | f0 (MHz) | tone (dBFS) | transistor (dB) | ideal mean (dB) | ideal sd (dB) | ideal under 38 dB | ideal under the transistor's |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.050 | 34.2 | 38.6 | 15.976 | -6.10 | 42.39 | 41.97 | 2.22 | 4 % | 51 % |
| ss_hot | 1.077 | 41.9 | 33.9 | 15.554 | -5.64 | 41.55 | 40.75 | 2.02 | 6 % | 65 % |
| ss_cold | 1.104 | 42.1 | 41.6 | 16.135 | -6.13 | 43.43 | 41.63 | 3.00 | 14 % | 66 % |
| ff_cold | 0.951 | 28.1 | 35.6 | 16.220 | -6.29 | 36.94 | 40.05 | 1.79 | 17 % | 5 % |

Reading:
- Each transistor record lies inside the ideal loop's spread: at the 51st, 65th and 66th
  percentile at tt, ss_hot and ss_cold, and at the 5th at ff_cold. Nothing here points to a fault of
  the circuit beyond the four figures; ff_cold's record is a low draw of its loop.
- The ideal loop itself puts 4-17 % of its records under 38 dB at each corner. If the corners drew
  independently, all four would meet 38 dB in about 64 % of runs (0.96 x 0.94 x 0.86 x 0.83).
  Every change to the circuit or the bench gives another draw.
- The mean, 40-42 dB at about -6 dBFS, is the loop's: a second-order bandpass loop with a 3-bit
  quantizer and OSR 16. Within the budgets (A 0.9-1.15, the phase and Q of the corners) it moves by
  about 1 dB (scratch runs of the same loop over A, phi, Q and f0, 2026-12-21, not kept). A
  random dither at the quantizer's input was tried in the same scratch loop: +-1/8 of a step
  lowered the mean by 0.7-1.9 dB and +-1/4 by 2.1-3.7 dB, with no narrower spread, so it was not
  built.
- What would make the row decide on the circuit rather than on the draw: a longer record (the sd
  falls about as the square root of its length: 2048 samples, `make corners`, ~1 dB), which CI's
  time does not allow at four corners, or a lower bar, which would ease a gate and is not done.
