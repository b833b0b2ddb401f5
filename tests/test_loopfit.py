"""dsm.loopfit: the running loop's A, phi, Q and f0 read back from an ideal sampled loop."""
import numpy as np
import pytest

from dsm import loopfit

FS = 64e6


def ideal_loop(a, phi_deg, q, f0, n=576, f_tone=16.375e6, amp=1.5, thr=None):
    """Sampled RZ loop, 8 levels (thresholds at even units)."""
    th = 2 * np.pi * f0 / FS
    p = np.exp(-th / (2 * q)) * np.exp(1j * th)
    c = a * np.exp(-1j * np.radians(phi_deg))
    thr = np.arange(-6, 7, 2.0) if thr is None else np.asarray(thr)
    t = np.arange(n) / FS
    u = amp * np.cos(2 * np.pi * f_tone * t)
    w = wu = 0j
    dp = up = 0.0
    v = np.zeros(n)
    bits = np.zeros((n, 7), bool)
    for i in range(n):
        w = p * (w + dp)
        wu = p * (wu + up)
        v[i] = (wu * c).real - (w * c).real
        bits[i] = v[i] > thr
        dp = 2.0 * bits[i].sum() - 7.0
        up = u[i]
    d = 2.0 * bits.sum(1) - 7.0
    return v, d, t, bits


@pytest.mark.parametrize("a,phi,q,f0", [(0.8, 35.0, 30.0, 16.1e6), (1.0, 28.0, 60.0, 15.95e6)])
def test_fit_reads_back_the_loop(a, phi, q, f0):
    v, d, t, _ = ideal_loop(a, phi, q, f0)
    r = loopfit.fit(v, d, t, 16.375e6, FS, t_from=1e-6)
    assert r["a"] == pytest.approx(a, rel=0.01)
    assert r["phi_deg"] == pytest.approx(phi, abs=0.5)
    assert r["q"] == pytest.approx(q, rel=0.05)
    assert r["f0_hz"] == pytest.approx(f0, rel=5e-4)
    assert r["resid"] < 0.01 * r["v_rms"]


def test_thresholds_and_step():
    # the loop run with its thresholds widened by 30 %: read back, and the step
    thr = 1.3 * np.arange(-6, 7, 2.0)
    v, d, t, bits = ideal_loop(0.9, 30.0, 40.0, 16.0e6, amp=4.0, thr=thr)
    got, bad = loopfit.thresholds(v, bits)
    assert bad == [0] * 7
    for k in range(1, 6):
        assert got[k] == pytest.approx(thr[k], abs=0.35)
    assert loopfit.step(got) == pytest.approx(2.6, abs=0.1)


def test_refuses_short_records():
    with pytest.raises(ValueError):
        loopfit.fit(np.zeros(10), np.zeros(10), np.arange(10) / FS, 16e6, FS)
