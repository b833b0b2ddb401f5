"""Centre frequency and signed Q of a resonance."""
import numpy as np


class ResonanceError(ValueError):
    pass


def f0_q(freq, h):
    """Return (f0, q_signed, q_bw) from frequencies (Hz, increasing) and complex response h.

    The magnitude of K s / (s^2 + s w0/Q + w0^2) is the same for +Q and -Q, but the phase slope
    through w0 carries the sign:

        Q = -(w0 / 2) * dphi/dw   at w0

    f0 is the peak of |H|, refined by a parabola through the three points around the largest
    sample (in log frequency). q_bw is |Q| from the -3 dB bandwidth, a cross-check.
    """
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or len(f) != len(h) or len(f) < 7:
        raise ResonanceError("need at least 7 points of a response")
    if np.any(np.diff(f) <= 0):
        raise ResonanceError("frequencies must increase")
    mag = np.abs(h)
    i = int(np.argmax(mag))
    if i == 0 or i == len(f) - 1:
        raise ResonanceError("the peak lies at the edge of the sweep: no resonance inside it")
    lf = np.log(f[i - 1:i + 2])
    lm = np.log(mag[i - 1:i + 2])
    a, b, _ = np.polyfit(lf, lm, 2)
    if a >= 0:
        raise ResonanceError("no peak: the magnitude does not bend down around its maximum")
    f0 = float(np.exp(-b / (2 * a)))
    phase = np.unwrap(np.angle(h))
    # phase slope at f0 from a local fit of phase against omega over the nearest points
    j = np.argsort(np.abs(f - f0))[:5]
    j.sort()
    w = 2 * np.pi * f[j]
    c = np.polyfit(w - 2 * np.pi * f0, phase[j], 2)
    slope = c[1]
    q = -(2 * np.pi * f0 / 2.0) * slope
    # -3 dB bandwidth (linear interpolation in magnitude)
    half = mag[i] / np.sqrt(2)
    lo = i
    while lo > 0 and mag[lo] > half:
        lo -= 1
    hi = i
    while hi < len(f) - 1 and mag[hi] > half:
        hi += 1
    q_bw = float("nan")
    if mag[lo] <= half and mag[hi] <= half:
        fl = np.interp(half, [mag[lo], mag[lo + 1]], [f[lo], f[lo + 1]])
        fh = np.interp(half, [mag[hi], mag[hi - 1]], [f[hi], f[hi - 1]])
        if fh > fl:
            q_bw = f0 / (fh - fl)
    return f0, float(q), float(q_bw)


def bandpass(freq, f0, q, k=1.0):
    """Ideal bandpass response k*s/(s^2 + s*w0/q + w0^2) (used by the tests)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    return k * s * w0 / (s * s + s * w0 / q + w0 * w0)
