# Known answers of the down-converter and CIC (dsm/ddc.py), worked by hand.
# Taps: boxcar of 16 three times, h[k] = C(k+2, 2) for k < 16, C(k+2, 2) - 3 C(k-14, 2) for 16..31,
# symmetric about 22.5, sum 16^3 = 4096.
[taps]
length = 46
sum = 4096
values = [[0, 1], [1, 3], [2, 6], [13, 105], [15, 136], [16, 150], [22, 192], [23, 192], [45, 1]]

# A constant into the CIC: word m is the FIR at sample 16 m + 15, so words 0 and 1 hold the start
# (sums of h over 0..15 and 0..31: 816 and 3536), and from word 2 on the DC gain 4096.
[[constant]]
name = "level_5"
value = 5
words = [4080, 17680, 20480, 20480, 20480]

[[constant]]
name = "wraps_at_8"
value = 8
words = [6528, 28288, -32768, -32768]

[[constant]]
name = "wraps_at_minus_9"
value = -9
words = [-7344, -31824, 28672, 28672]

# An impulse at sample `at`: word m = h[16 m + 15 - at].
[[impulse]]
name = "first_sample"
at = 0
words = [136, 120, 0, 0]

[[impulse]]
name = "last_of_block"
at = 15
words = [1, 150, 105, 0]

# Levels (a, b, -a, -b) repeating: a tone at fs/4. After the mixer I = (a, 0, a, 0) and
# Q = (0, -b, 0, -b), so from word 2 on i_out = 2048 a and q_out = -2048 b.
[[fs4]]
name = "a7_b3"
pattern = [7, 3, -7, -3]
i_out = 14336
q_out = -6144

[[fs4]]
name = "a_minus5_b1"
pattern = [-5, 1, 5, -1]
i_out = -10240
q_out = -2048

# |H(f)| of the CIC, 20 log10 of |sin(16 pi f/fs) / (16 sin(pi f/fs))|^3 at fs = 64 MHz.
[droop]
f_hz = [250e3, 750e3, 1e6]
db = [-0.16700, -1.51884, -2.72583]

# Two sines at 16.25 and 16.75 MHz into the prediction (4096 samples, bins 1040 and 1072):
# plain 20 log10(a/b), droop-weighted plus 20 log10(|H(0.25 MHz)| / |H(0.75 MHz)|) = +1.35185 dB.
# The decimated tone: a/2 * 4096 * |H(0.25 MHz)| = 1.5 * 4096 * 0.980958.
[prediction]
n = 4096
tone_bin = 1040
tone_amp = 3.0
other_bin = 1072
other_amp = 0.03
plain_db = 40.0
droop_db = 41.35185
tone_amp_out = 6027.0