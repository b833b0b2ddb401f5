# Review table

The findings of the design review of the plan (R1-R9) and the cases of the second review (issue 4,
cases 1-3), each with the test or run that shows it handled and its result. Run ci-89fc5c4 is
`bash .ci/run` (make test, `signoff run`) on a clean clone of commit 89fc5c4; block benches name
their own bench; a run
listed as "not built yet" has a row in signoff/pending.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | Q must come from the C_p/C_n ratio, not from amplifier damping | `trim` bench: signed Q at the trim code and at codes 0, 128, 255, at every corner (run ci-89fc5c4); damping terms measured by taking pieces out of the resonator (design failures, "Capacitor banks and resonator") | ratio alone (ideal OTA, no banks, no wire loads): Q = 39.3; with the 25 fF Y estimate (~0.012 in 1/Q), the bank switches (~0.02) and 4.3/A0 (0.013-0.032) the planned 20:39 gave 15.5, so the first cut uses 41:20 with 2x banks. Q after trim 22.40 (tt), 15.07 (ss_hot), 20.34 (ss_cold), 34.72 (ff_cold); at codes 0/128/255 from 14.9 (ss_hot, code 0) to 39.6 (ff_cold, code 255), all positive. Not met at ss_hot: signoff/pending (q_loaded). |
| R2 | AC magnitude can't see a negative Q | tests/test_resonance.py: synthetic Q = -30 resonance (same magnitude as +30) comes back negative; `trim` prints q from the phase slope and cross-checks it with the bandwidth's |Q| | the test passes; every Q measured by `trim` is positive (run ci-89fc5c4). The model's refusal of Q <= 0 belongs to the model: not built yet (signoff/pending, model). |
| R3 | bank switches on the node with the largest swing | `bank_ron` (sf_cold, tt): MSB R_on at X over the X CM +-0.1 V and the off load on Y; `bank_large` (crossed corner sf_cold, at its table code): two tones 0.25 V a side at V_o, IM3 of Y', ring-down Q at two amplitudes; `trim` Q at codes 0, 128, 255 | helper branch h-res: the C_p branch reordered (R_p at V_o, C_p and its bank at the opposite X), so both banks are switched at a virtual ground; PMOS switches in wells tied to X. bank_ron at sf_cold: omega0*R_on*C_MSB 0.026 (C_p bank), 0.016 (C_n bank), was 0.655; off load on Y 25 fF = 1.9 % of C_p(0), was 2.96 % (budget 0.003 and 0.5 %: still missed as small-signal budgets; the fixed part of the load is returned by the fixed C_p term, and Q after trim holds over codes: 42.0 / 34.0 / 32.9 at ss_cold, 30.0 / 27.4 / 27.4 at tt). bank_large: see signoff/pending (bank_im3, bank_ring_q). |
| R4 | bias currents following 1/(mu R^2) | `bias_startup` at four corners (run ci-89fc5c4): idac*R_rppd; `dac_cell` sink headroom at ss_cold and ss_hot; `ota_ac` swing at ss_hot | I_u and the ladder current come from a current-mode bandgap over rppd: idac*R 262.6-266.0 mV over the four corners (-1.0 % to +0.3 % of tt), so full scale (7 k_p I_u R_in = 0.789 V at tt) follows it; DAC sink stack 0.444 V (ss_cold), 0.509 V (ss_hot); OTA swing 347 mV per side at ss_hot. The model's clipping at the OTA's swing: not built yet. |
| R5 | virtual-ground CM window | `ota_startup` (transient from a supply ramp, not an .op) at four corners (run ci-89fc5c4); NMOS input pair; X CM set by the network and a 12 uA PMOS source per side | X CM 0.722 (tt), 0.746 (ss_hot), 0.759 (ss_cold), 0.678 V (ff_cold); V_o CM within +67 / -45 mV of vocm. A table of every saturation margin is not made yet. |
| R6 | the logic sampling the quantizer while it changes | top cell: q[6:0] are the DAC's retimed flip-flop outputs qr; `typical` samples them at each falling clk edge and counts samples where they were not stable 1.5 ns either side; the bitstream is written from them | qr_unstable = 0 over 1024 samples of run ci-89fc5c4. The logic itself is not built yet. |
| R7 | trim centring against rppd's temperature coefficient | `trim` aims the table at fs/4 + 0.1 % and prints f0_error_pct at all four corners (run ci-89fc5c4) | f0 error after trim 0.06 (tt), 2.65 (ss_hot), 1.05 (ss_cold), 3.63 % (ff_cold: pending, f0_trimmed); largest step 0.45 (tt), 0.39 (ss_hot, ss_cold), 0.53 % (ff_cold) (the 0.4 % target at the low-code end is not met at every corner where it exceeds 0.4). |
| R8 | the quantizer tap is not unit gain | `comparator` bench: input capacitance 8.4 fF (reset) / 23.9 fF (deciding) at tt, ~0.11 pF for seven on average; the resonator's tap counts C_in = 0.10 pF; `resonator_ac` measures g_q and the tap phase | g_q 0.88 at code 128 (tt), 0.76-1.05 over codes, tap phase -10 to +8 degrees: R_q C_q is fixed while R_p C_p moves with the code. The model bench that takes g_q: not built yet. |
| R9 | the whole-modulator transient and CI time | `typical` states its run time; record 1024 periods with the reason in the bench | transient 81 min, bench 86 min for 1152 periods (run ci-89fc5c4): 2048 recorded periods do not fit in 60 minutes, so the record is 1024, with the reason in the bench. `make corners`: not built yet. |
| issue 4, case 1 | the OTA can latch at power-up with outputs at 0 V | held: the ss_cold operating point fell into it. Fixed: start-up path in the OTA; row `ota_startup` (project's own) at all four corners: supply ramp from 0 V, no initial conditions | met at all four corners: V_o CM error +11.8 (tt), +63.7 (ss_hot), +66.8 (ss_cold), -45.2 mV (ff_cold) against +-100 mV (run ci-89fc5c4) |
| issue 4, case 2 | the loop-delay bench can leave out the decision time | held: the first bench held the input past a threshold. Fixed: each measured sample follows one at the opposite full scale; a fresh 2 mV decision at the middle threshold (rising and falling) and an all-seven-cell step past the outermost one (rising and falling); the band is 2 % of the full-scale step; the worst of the four is delay_ns | loop_delay 1.432 (tt), 2.323 (ss_hot), 1.936 (ss_cold), 0.938 ns (ff_cold), all seven cells reversing (46.3 uA at tt) (run ci-89fc5c4) |
| issue 4, case 3 | trim not tied to the extracted layout | not built yet: the resonator is not drawn. The rule is in the trim bench's description and in signoff/pending (resonator-layout): once drawn, trim's figures are signed off only on the LVS-clean extracted resonator with DAC and quantizer, and the bench fails when that netlist is missing or older than the layout | open until the layout exists |
| V2 | f0 moves after the 27 C trim (GBW pull) | `f0_ideal`: f0 of the resonator against the same network (resonet) around an ideal amplifier, codes 0/128/255, every corner; `trim` at every corner (helper branch h-res) | pull at code 128: -5.01 % (tt), -4.48 % (ss_cold), -5.88 % (ss_hot), -4.47 % (ff_cold); at code 255 on the ff process -5.27 % at 27 C, 1.2 V against -3.58 % at -40 C, 1.32 V: +1.7 % of drift, with the Q of the same runs (14 against 52) showing that the OTA's A0 moves most of it. f0 error after trim 0.01 (tt), 2.92 (ss_hot), 1.33 (ss_cold), 3.64 % (ff_cold). A lead resistor in series with C_n did not help (design failures). Open: signoff/pending (f0_trimmed). |
| V3 | ratio drifts with code; the Q knob is coarse | ratio 2(1 - delta), delta = +1 %, in the matched units and in every bit (one MIM a bit, exact area), a fixed C_p term cpf (one MIM, any value) for the Y load and the fine tuning; `f0_ideal` (ideal amplifier) and `trim` (today's OTA) at codes 0/128/255, every corner | ideal amplifier: Q 94/86/96 (tt), 89/68/73 (ss_cold), 98/80/87 (ss_hot), 92/91/104 (ff_cold); after trim with today's OTA: 30.0/27.4/27.4 (tt), 42.0/34.0/32.9 (ss_cold), 19.3/18.2/18.4 (ss_hot), 42.1/36.6/36.2 (ff_cold), all positive. Damping terms: section below. |
| V4 | C_p bank switches at V_o are signal-dependent | `bank_large` at the crossed corner sf_cold, its table code 214 (rows bank_im3, bank_ring_q in signoff/crossed.toml); `bank_ron` | switches moved to the virtual grounds (R3). Ring-down Q 31.08 at 0.196 V and 31.18 at 0.021 V a side (0.3 %, met); IM3 of Y' -43.98 dBc with 0.243 V a side at V_o (bound -50 dBc, missed) against -69.96 dBc for the same network and switches around an ideal amplifier: the products are the OTA's (pending bank_im3). Plot: docs/bank_large_sf_cold.png (written by benches/bank_large.py). |

## Damping terms of the resonator

1/Q of the resonator is the sum of the ratio's term and what the amplifier, the switches and the
wiring add (design review R1, V1, V3). Each line below is measured by taking a piece out or by
putting the same network around an ideal amplifier (bench `f0_ideal`: a VCVS of gain 1e5 a side,
no pole, at the corner's supply and temperature, with its own bias cell), on the schematic with
the wire-load estimates, codes 0 / 128 / 255. Positive = damping (lowers Q).

| term | how it is set or measured | 1/Q (tt) | spread over corners and codes |
|---|---|---|---|
| ratio, C_p/C_n = 2(1 - delta), delta = +1 % | matched 40 U : 20 U and every bank bit at 1.98x (V3) | +0.010 (design) | none with the code (the same ratio in every bit) |
| fixed load on Y (wire 25 fF estimate, off bits' gate overlap) and its compensation | a fixed C_p term (cpf = 24.2 fF) returns what the fixed load takes, at every code | ~+0.001 net | net network (ratio + Y + switches), ideal amplifier: 0.0106 / 0.0116 / 0.0104 (tt), 0.0112 / 0.0146 / 0.0137 (ss_cold), 0.0103 / 0.0124 / 0.0115 (ss_hot), 0.0108 / 0.0110 / 0.0096 (ff_cold) |
| switch R_on (C_n bank, in series with C_n: a conductance at X) | at X, PMOS 0.10 um/fF, well on X; C_p bank's R_on only moves f0 at omega R_p C_p = 1 | < +0.001 | +0.0035 at ss_cold, codes 128 and 255 (cold R_on), in the line above |
| amplifier (4.3/A0 and the GBW terms) | real minus ideal, same network, same corner (f0_ideal), code 128 | +0.022 | +0.008 (ff_cold), +0.015 (ss_cold), +0.045 (ss_hot): today's OTA, A0 42.5-50 dB; at A0 >= 60 dB 4.3/A0 <= 0.0043 |
| DAC outputs and quantizer inputs on X and Y' | trim fixture (loaded) against f0_ideal's real copy (unloaded), code 128 | see the trim rows | +0.008 (ff_cold), -0.003 (ss_hot) |

With today's OTA the resonator's Q after trim is set mostly by the amplifier line; the network's
own lines hold 1/Q within 0.0096-0.0146 over the four corners and three codes. With today's OTA
Q after trim is 27.4 (tt), 37.8 (ss_cold), 36.1 (ff_cold) and 18.8 (ss_hot: amplifier line 0.045,
the q_loaded row, pending on the OTA's gain). A one-pole amplifier of A0 = 60 dB and GBW 810 MHz
put in the OTA's place in the f0_ideal deck (a run by hand, not a bench) adds 0.0066 to 1/Q at tt:
Q 54.7 / 54.9 / 60.6 (tt) and 56.0 / 48.7 / 51.8 (ss_cold) at codes 0 / 128 / 255, above the
25-50 target. So once the OTA has its gain, delta goes from +1 % to about +1.5 % (rb = 1.97,
cpf = 17.7 fF: two parameters of resonet), measured again with f0_ideal and trim; the fine term
is then set on the extracted netlist.
