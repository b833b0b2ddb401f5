"""In-band SNDR of a coherent tone."""
import numpy as np

FS = 64e6
BAND = (15e6, 17e6)
FULL_SCALE_LEVEL = 7.0


def level(bits):
    """Thermometer bits (array of shape (n, 7), 0/1) -> levels 2*popcount - 7."""
    b = np.asarray(bits)
    if b.ndim != 2 or b.shape[1] != 7:
        raise ValueError("expected an (n, 7) array of thermometer bits")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("thermometer bits must be 0 or 1")
    return 2.0 * b.sum(axis=1) - 7.0


def coherent_bin(f_target, n, fs=FS):
    """Odd bin nearest f_target for a record of n samples (odd is coprime with a power of two)."""
    k = int(round(f_target * n / fs))
    if k % 2 == 0:
        k += 1 if (f_target * n / fs) >= k else -1
    return k


def sndr(x, fs=FS, band=BAND, tone_bin=None, window="rect", full_scale=FULL_SCALE_LEVEL):
    """SNDR (dB) of the tone in band, with the tone's level in dBFS.

    x: output sequence (levels, +-7 full scale). tone_bin: the tone's bin if known (coherent
    record), else the largest in-band bin. window 'rect' (coherent) takes one bin for the tone;
    'hann' takes three. SNDR is the tone's power over every other bin in the band.
    Returns a dict: sndr_db, tone_dbfs, tone_hz, noise_bins.
    """
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 64:
        raise ValueError("record too short")
    x = x - x.mean()
    if window == "rect":
        w = np.ones(n)
        half = 0
    elif window == "hann":
        w = np.hanning(n)
        half = 1
    else:
        raise ValueError("window must be 'rect' or 'hann'")
    spec = np.fft.rfft(x * w)
    p = np.abs(spec) ** 2
    f = np.arange(len(p)) * fs / n
    inband = np.where((f >= band[0]) & (f <= band[1]))[0]
    if len(inband) < 4:
        raise ValueError("band holds too few bins for this record")
    if tone_bin is None:
        tone_bin = int(inband[np.argmax(p[inband])])
    if tone_bin not in inband:
        raise ValueError("tone bin lies outside the band")
    tone = [b for b in range(tone_bin - half, tone_bin + half + 1)]
    noise = [b for b in inband if b not in tone]
    ps = p[tone].sum()
    pn = p[noise].sum()
    if pn <= ps * 1e-16:
        raise ValueError("no noise in band (SNDR over 160 dB): the record is not a modulator output")
    # amplitude of the tone: |X| = A * sum(w) / 2 for a sine of amplitude A
    amp = 2.0 * np.sqrt(ps / (1.0 if window == "rect" else 1.5)) / w.sum()
    return {
        "sndr_db": 10.0 * np.log10(ps / pn),
        "tone_dbfs": 20.0 * np.log10(amp / full_scale),
        "tone_hz": tone_bin * fs / n,
        "noise_bins": len(noise),
    }


def psd_db(x, fs=FS):
    """One-sided spectrum in dB relative to a full-scale sine, Hann window (for plots)."""
    x = np.asarray(x, dtype=float)
    x = x - x.mean()
    n = len(x)
    w = np.hanning(n)
    p = np.abs(np.fft.rfft(x * w)) ** 2
    ref = (FULL_SCALE_LEVEL * w.sum() / 2.0) ** 2
    f = np.arange(len(p)) * fs / n
    return f, 10.0 * np.log10(np.maximum(p, 1e-30) / ref)
