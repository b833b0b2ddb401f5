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
  now seeds it with the open-loop core's operating point (.nodeset, as the trim bench does).

The record chosen for sign-off (`typical` at four corners in CI): 64 settling and 512 recorded
periods. 512 is the least the issue allows, and 577 periods at ~4-5 s fit the bench in about 45-50
minutes at each corner, in parallel with the other benches (README, "CI time"). 64 settling
periods (1 us) are ample: the loop's NTF poles sit at |p| ~ 0.4 (a transient falls by 1e-3 in 8
samples), the bias starts from its DC operating point, and the quantizer tap's R_q C_q is 10 ns.
The long records (2048 periods) are `make corners`.
