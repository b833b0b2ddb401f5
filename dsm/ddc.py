"""fs/4 down-converter and CIC decimator, numpy reference of rtl/ddc.sv."""
import numpy as np

from dsm import spectrum

FS = spectrum.FS
DECIMATION = 16
ORDER = 3
FS_OUT = FS / DECIMATION
BAND_OUT = 1e6
WORD_BITS = 16
GAIN = DECIMATION ** ORDER


def levels(bits):
    """Thermometer bits (n, 7) -> integer levels 2*popcount - 7, refusing anything else."""
    b = np.asarray(bits)
    if b.ndim != 2 or b.shape[1] != 7 or b.shape[0] == 0:
        raise ValueError(f"ddc: expected a non-empty (n, 7) array of bits, got shape {b.shape}")
    if not np.issubdtype(b.dtype, np.integer) and not np.issubdtype(b.dtype, np.bool_):
        raise ValueError(f"ddc: bits must be integers, got {b.dtype}")
    return spectrum.level(b).astype(np.int64)


def mix(v):
    """Mix by fs/4 on the sample index: I = v, 0, -v, 0 and Q = 0, -v, 0, v."""
    v = np.asarray(v)
    n = np.arange(len(v)) % 4
    cos = np.array([1, 0, -1, 0])[n]
    sin = np.array([0, 1, 0, -1])[n]
    return v * cos, -v * sin


def taps():
    """The CIC as its FIR: the boxcar of length 16 convolved with itself three times."""
    box = np.ones(DECIMATION, dtype=np.int64)
    h = np.array([1], dtype=np.int64)
    for _ in range(ORDER):
        h = np.convolve(h, box)
    return h


def wrap(x, bits=WORD_BITS):
    """Two's-complement wrap to `bits` bits, as the registers do."""
    half = 1 << (bits - 1)
    return ((np.asarray(x, dtype=np.int64) + half) % (2 * half)) - half


def cic(x):
    """Decimated CIC output: word m is the FIR at input sample 16 m + 15, wrapped to 16 bits."""
    x = np.asarray(x)
    if x.ndim != 1 or len(x) < DECIMATION:
        raise ValueError("ddc: cic needs a 1-D record of at least 16 samples")
    if not np.issubdtype(x.dtype, np.integer):
        raise ValueError(f"ddc: cic takes integers, got {x.dtype}")
    full = np.convolve(x.astype(np.int64), taps())[: len(x)]
    return wrap(full[DECIMATION - 1::DECIMATION])


def ddc(bits):
    """Thermometer bits -> (i_out, q_out) words, as the RTL gives them from reset."""
    i, q = mix(levels(bits))
    return cic(i), cic(q)


def response(f_hz):
    """|H(f)| of the CIC at the input rate, 1 at DC."""
    f = np.asarray(f_hz, dtype=float)
    x = np.pi * f / FS
    with np.errstate(divide="ignore", invalid="ignore"):
        r = np.sin(DECIMATION * x) / (DECIMATION * np.sin(x))
    r = np.where(np.abs(np.sin(x)) < 1e-12, 1.0, r)
    return np.abs(r) ** ORDER


def sndr(i_words, q_words, tone_bin=None, band=BAND_OUT, fs_out=FS_OUT):
    """In-band SNDR (dB) of the decimated complex record I + jQ, band |f| <= band, rectangular window.

    tone_bin: the tone's signed bin in the decimated record (coherent record), else the largest in band.
    Returns a dict: sndr_db, tone_bin, tone_hz, tone_amp (the complex tone's amplitude), noise_bins.
    """
    i = np.asarray(i_words, dtype=float)
    q = np.asarray(q_words, dtype=float)
    if i.ndim != 1 or i.shape != q.shape:
        raise ValueError("ddc: I and Q must be 1-D records of one length")
    m = len(i)
    if m < 32:
        raise ValueError("ddc: decimated record too short")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(q))):
        raise ValueError("ddc: record holds non-finite words")
    p = np.abs(np.fft.fft(i + 1j * q)) ** 2
    k = np.fft.fftfreq(m, d=1.0 / m).astype(int)
    inband = np.where(np.abs(k) * fs_out / m <= band)[0]
    if len(inband) < 4:
        raise ValueError("ddc: band holds too few bins for this record")
    if tone_bin is None:
        idx = int(inband[np.argmax(p[inband])])
    else:
        idx = int(tone_bin) % m
        if idx not in inband:
            raise ValueError("ddc: tone bin lies outside the band")
    noise = inband[inband != idx]
    pn = p[noise].sum()
    if pn <= p[idx] * 1e-16:
        raise ValueError("ddc: no noise in band: the record is not a modulator's")
    return {"sndr_db": 10.0 * np.log10(p[idx] / pn), "tone_bin": int(k[idx]),
            "tone_hz": k[idx] * fs_out / m, "tone_amp": float(np.sqrt(p[idx]) / m),
            "noise_bins": len(noise)}


def predicted_sndr(v, tone_bin, band=BAND_OUT):
    """In-band SNDR of the decimated record predicted from the levels v at the input rate.

    tone_bin: the tone's bin in the record of len(v) samples (a power of two, multiple of 64).
    The bitstream's power spectrum, shifted down by fs/4, weighted by the CIC's |H(f)|^2:
      droop_db   counts the bins of the band alone (the droop: -2.7 dB at +-1 MHz)
      alias_db   also folds in every band that decimation by 16 lands on it (f + j*4 MHz), as power
      plain_db   the bitstream's own SNDR over the same bins, unweighted
      tone_amp   the decimated tone's amplitude: half the real tone's, times the DC gain and |H(f)|
    """
    v = np.asarray(v, dtype=float)
    n = len(v)
    if v.ndim != 1 or n < 64 * DECIMATION or n % (4 * DECIMATION):
        raise ValueError("ddc: prediction needs a 1-D record, a multiple of 64 and >= 1024 samples")
    if not np.all(np.isfinite(v)):
        raise ValueError("ddc: levels hold non-finite values")
    m = n // DECIMATION
    p = np.abs(np.fft.fft(v - v.mean())) ** 2
    shift = np.roll(p, -n // 4)
    k = np.fft.fftfreq(n, d=1.0 / n).astype(int)
    weight = response(k * FS / n) ** 2
    base = (int(tone_bin) - n // 4)
    kd = np.fft.fftfreq(m, d=1.0 / m).astype(int)
    inband = kd[np.abs(kd) * FS_OUT / m <= band]
    if base not in inband:
        raise ValueError("ddc: tone bin lies outside the band")
    noise = inband[inband != base]

    # Fold each decimated bin's images
    def folded(b):
        img = (b + m * np.arange(DECIMATION)) % n
        return float(np.sum(shift[img] * weight[img]))

    tone_alias = folded(base)
    noise_alias = sum(folded(b) for b in noise)
    tone_droop = shift[base % n] * weight[base % n]
    noise_droop = float(np.sum(shift[noise % n] * weight[noise % n]))
    return {"plain_db": 10.0 * np.log10(shift[base % n] / np.sum(shift[noise % n])),
            "droop_db": 10.0 * np.log10(tone_droop / noise_droop),
            "alias_db": 10.0 * np.log10(tone_alias / noise_alias),
            "tone_amp": float(np.sqrt(tone_droop) / n * GAIN)}
