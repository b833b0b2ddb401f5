"""Sampled pulse response of the running loop, fitted from a transient."""
import numpy as np


def _basis(d, p):
    """w[n] for every candidate pole p (vector), by the recursion, shape (len(d), len(p))."""
    w = np.zeros((len(d), len(p)), complex)
    for n in range(1, len(d)):
        w[n] = p * (w[n - 1] + d[n - 1])
    return w


def _solve(v, d, t, f_tone, p, use):
    w = _basis(d, p)
    n = np.arange(len(d))
    best = None
    for j, pj in enumerate(p):
        pn = pj ** n
        m = np.column_stack([pn.real, pn.imag, -w[:, j].real, w[:, j].imag,
                             np.cos(2 * np.pi * f_tone * t), np.sin(2 * np.pi * f_tone * t),
                             np.ones(len(t))])[use]
        coef, *_ = np.linalg.lstsq(m, v[use], rcond=None)
        s = float(np.sqrt(np.mean((v[use] - m @ coef) ** 2)))
        if best is None or s < best[0]:
            best = (s, j, coef)
    return best


def fit(v, d, t, f_tone, fs, t_from=0.0, f0_range=(0.94, 1.06), q_range=(3.0, 2000.0)):
    """Fit A, phi, Q and f0 of the running loop.

        v[n] = -Re(c w[n]) + Re(h p^n) + a cos(w_t t_n) + b sin(w_t t_n) + e,
        w[n] = p (w[n-1] + d[n-1]),   p = r e^{j theta},   c = A e^{-j phi},
    with theta = 2 pi f0 / fs and r = exp(-theta / 2Q): the DAC's pulse, the input tone, the
    resonator's free response and an offset. For a given p the rest is linear, so p is searched on
    a grid of f0 and Q and refined, the rest solved by least squares.

    v: tap voltage at each edge in half-steps of the nominal ladder; d: levels; t: edge times (s);
    f_tone: the input tone (Hz); fs: the clock (Hz); samples before t_from are history only.
    Returns a dict: a, phi_deg, q, f0_hz, resid (rms, same units as v), v_rms.
    """
    v = np.asarray(v, float)
    d = np.asarray(d, float)
    t = np.asarray(t, float)
    if not (len(v) == len(d) == len(t)) or len(v) < 64:
        raise ValueError("loopfit: v, d and t must have the same length, at least 64 edges")
    use = t >= t_from
    if use.sum() < 32:
        raise ValueError("loopfit: fewer than 32 edges after t_from")
    th0 = 2 * np.pi * 0.25
    ths = th0 * np.linspace(f0_range[0], f0_range[1], 49)
    qs = np.geomspace(q_range[0], q_range[1], 48)
    best = None
    for th in ths:
        p = np.exp(-th / (2 * qs)) * np.exp(1j * th)
        s, j, coef = _solve(v, d, t, f_tone, p, use)
        if best is None or s < best[0]:
            best = (s, th, qs[j], coef)
    # refine around the grid's best point
    s, th_b, q_b, coef = best
    dth = (ths[1] - ths[0])
    for _ in range(2):
        ths2 = th_b + dth * np.linspace(-1, 1, 21)
        qs2 = q_b * np.geomspace(0.85, 1.0 / 0.85, 21)
        for th in ths2:
            p = np.exp(-th / (2 * qs2)) * np.exp(1j * th)
            s2, j, coef2 = _solve(v, d, t, f_tone, p, use)
            if s2 < best[0]:
                best = (s2, th, qs2[j], coef2)
        s, th_b, q_b, coef = best
        dth /= 10
    c = coef[2] + 1j * coef[3]
    return {"a": float(abs(c)), "phi_deg": float(-np.degrees(np.angle(c))), "q": float(q_b),
            "f0_hz": float(th_b * fs / (2 * np.pi)), "resid": float(s), "v_rms": float(np.std(v[use]))}


def thresholds(v, bits):
    """Threshold of each comparator as the loop meets it.

    v: tap voltage at each edge (V); bits: (edges, 7) decisions of comparators 0..6 (comparator k
    trips at the k-th threshold from the bottom). For each comparator the threshold is the middle
    of the interval that leaves the fewest decisions unexplained; None where the comparator never
    changes. Returns (thresholds (V, list), disagreements (list of counts)).
    """
    v = np.asarray(v, float)
    bits = np.asarray(bits, bool)
    order = np.sort(v)
    cand = np.concatenate([[order[0] - 1e-3], (order[1:] + order[:-1]) / 2, [order[-1] + 1e-3]])
    thr, bad = [], []
    for k in range(bits.shape[1]):
        y = bits[:, k]
        if y.all() or (~y).all():
            thr.append(None)
            bad.append(0)
            continue
        err = np.array([np.sum((v > c) != y) for c in cand])
        m = err.min()
        idx = np.where(err == m)[0]
        # the best candidates form one interval when the decisions are clean; take its middle
        thr.append(float((cand[idx[0]] + cand[idx[-1]]) / 2))
        bad.append(int(m))
    return thr, bad


def step(thr):
    """Mean step of the inner thresholds (comparators 1..5), or None if any is missing."""
    inner = thr[1:6]
    if any(x is None for x in inner):
        return None
    return (inner[-1] - inner[0]) / 4


def running(v, bits, t, f_tone, fs, t_from):
    """The loop as it runs, from the tap at each edge and the decisions (bits (n, 7), q6..q0).

    Returns phi, Q, f0, the thresholds as the loop meets them, the mean step of the inner five, the
    residual, and the loop gain A_eff = A * lsb_nominal / step.
    """
    bits = np.asarray(bits, bool)
    d = 2.0 * bits.sum(axis=1) - 7.0
    f = fit(v, d, t, f_tone, fs, t_from=t_from)
    thr, _ = thresholds(v, bits[:, ::-1])
    st = step(thr)
    if st is None or st <= 0:
        raise ValueError(f"loopfit: the inner comparators' thresholds are not all seen ({thr})")
    return {"a": f["a"] * 2 / st, "phi_deg": f["phi_deg"], "q": f["q"], "f0_hz": f["f0_hz"],
            "step": st, "thr": thr, "resid_pct": 100 * f["resid"] / f["v_rms"]}
