# Synthetic records for the SNDR code: the project's own cases, with answers known in closed form.
# Each record is N samples at fs = 64 MHz: tones of the given bins and amplitudes (in levels, full
# scale 7), plus out-of-band tones that must not count. SNDR = 20 log10(A_tone / rms of the other
# in-band tones combined), tone level = 20 log10(A_tone / 7).

[[case]]
name = "one_spur_40db"
n = 2048
tone_bin = 521            # 16.28125 MHz, odd: coherent
tone_amp = 3.5            # -6.02 dBFS
inband = [[531, 0.035]]   # one spur 40 dB down
outband = [[160, 3.0], [900, 2.0]]   # 5 MHz and 28.1 MHz: outside 15-17 MHz
sndr_db = 40.0
tone_dbfs = -6.0206

[[case]]
name = "two_spurs"
n = 1024
tone_bin = 261
tone_amp = 7.0
inband = [[250, 0.07], [268, 0.07]]
outband = [[20, 5.0]]
sndr_db = 36.9897         # 20 log10(7 / (0.07 * sqrt(2)))
tone_dbfs = 0.0
