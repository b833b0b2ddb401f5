"""dsm.model and model/bpdsm.sv: ring-down, refusals, the loop against dsm.idealloop."""
import math
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from dsm import idealloop, model, resonance, spectrum

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.params"
DESIGN = CASES / "model_design.params"
REFUSALS = tomllib.loads((CASES / "model_refusals.toml").read_text())
IMPULSE_C = 1e-12
N = 4096


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    t0 = time.time()
    b = model.build(tmp_path_factory.mktemp("model_build"))
    print(f"model built in {time.time() - t0:.1f} s")
    return b


def with_params(folder, name, **changes):
    p = model.read_params(IDEAL)
    p.update(changes)
    path = Path(folder) / f"{name}.params"
    model.write_params(path, p)
    return path, p


def read_f0_q(t, v):
    """f0 and Q of a ring-down: dsm.resonance on its zero-padded FFT (the response's spectrum)."""
    h = t[1] - t[0]
    spec = np.fft.rfft(v, 1 << 21) * h
    f = np.fft.rfftfreq(1 << 21, h)
    sel = (f > 14e6) & (f < 18e6)
    f0, q, _ = resonance.f0_q(f[sel], spec[sel])
    return f0, q, f[sel], spec[sel]


def state_matrix(p):
    w0 = 2 * math.pi * p["f0_hz"]
    return np.array([[-w0 / p["q"], -w0], [w0, 0.0]])


def tap_row(p):
    a = 2 * math.pi * p["f0_hz"] / p["q"]
    ph = math.radians(p["tap_phase_deg"])
    return p["zt_ohm"] * a * np.array([math.cos(ph), -math.sin(ph)])


def exact_ringdown(p, t):
    """Tap at times t for 1 pC held over the first step h = t[1]: expm of the state equations."""
    a = state_matrix(p)
    h = t[1] - t[0]
    aug = np.zeros((3, 3))
    aug[:2, :2] = a
    aug[0, 2] = 1.0
    x_h = expm(aug * h)[:2, 2] * IMPULSE_C / h
    return np.array([tap_row(p) @ (expm(a * (tk - h)) @ x_h) if tk >= h else 0.0 for tk in t])


def euler_ringdown(p, t):
    """The same ring-down by forward Euler: the integrator the model must not be."""
    a = state_matrix(p)
    h = t[1] - t[0]
    step = np.eye(2) + a * h
    x = np.array([IMPULSE_C, 0.0])
    out = [0.0]
    for _ in t[1:]:
        out.append(tap_row(p) @ x)
        x = step @ x
    return np.array(out)


# ring-down of the resonator alone

@pytest.mark.parametrize("q", [40.0, 20.0])
def test_ringdown_reads_back_f0_and_q(binary, tmp_path, q):
    path, p = with_params(tmp_path, "ring", q=q)
    t, v = model.ringdown(binary, path, 1000, tmp_path)
    assert len(t) == 1000 * 64 + 1
    f0, q_read, f, spec = read_f0_q(t, v)
    print(f"Q {q:g}: read f0 {f0 / 1e6:.4f} MHz, Q {q_read:.2f}")
    assert f0 == pytest.approx(16e6, rel=0.002)
    assert q_read == pytest.approx(q, rel=0.02)
    # at f0 the tap is zt e^{j ph} I_x, here with the half-step delay of the held impulse
    h0 = spec[np.argmin(abs(f - 16e6))]
    assert abs(h0) == pytest.approx(p["zt_ohm"] * IMPULSE_C, rel=0.01)
    assert math.degrees(np.angle(h0)) == pytest.approx(-math.degrees(math.pi * 16e6 * t[1]), abs=1.0)


def test_ringdown_is_the_exact_step(binary, tmp_path):
    path, p = with_params(tmp_path, "ring", q=40.0, tap_phase_deg=30.0)
    t, v = model.ringdown(binary, path, 200, tmp_path)
    pick = np.r_[0:200, 200:len(t):397]
    exact = exact_ringdown(p, t[pick])
    scale = abs(exact).max()
    assert np.max(abs(v[pick] - exact)) < 1e-9 * scale
    assert np.max(abs(euler_ringdown(p, t)[pick] - exact)) > 1e-3 * scale


def test_forward_euler_would_fail_the_readback(tmp_path):
    _, p = with_params(tmp_path, "ring", q=40.0)
    t = np.arange(1000 * 64 + 1) * (1 / 64e6 / 64)
    try:
        _, q_read, _, _ = read_f0_q(t, euler_ringdown(p, t))
    except resonance.ResonanceError:
        return
    assert abs(q_read / 40.0 - 1) > 0.02


def test_ringdown_tap_phase_leads(binary, tmp_path):
    p0, _ = with_params(tmp_path, "ph0", q=40.0)
    p1, _ = with_params(tmp_path, "ph30", q=40.0, tap_phase_deg=30.0)
    t, v0 = model.ringdown(binary, p0, 200, tmp_path)
    _, v1 = model.ringdown(binary, p1, 200, tmp_path)
    _, _, f, s0 = read_f0_q(t, v0)
    _, _, _, s1 = read_f0_q(t, v1)
    i = np.argmin(abs(f - 16e6))
    assert math.degrees(np.angle(s1[i] / s0[i])) == pytest.approx(30.0, abs=0.5)


def test_first_pulse_is_exact(binary, tmp_path):
    # No input: v[0] = 0 decides 0000111 (d = -1), whose pulse adds +I_u into X from t_d to
    # t_d + T/2, both edges off the fine grid; v[1] is that pulse's tap plus kick * d[0].
    path, p = with_params(tmp_path, "pulse", q=40.0, tap_phase_deg=25.0, t_d_s=2.1e-9, kick_v=0.02)
    bits, v = model.run(binary, path, 0.0, 16.25e6, 2, 0, 1, 0.0, tmp_path)
    assert bits[0].tolist() == [0, 0, 0, 0, 1, 1, 1]
    a = state_matrix(p)
    t_d, width, period = p["t_d_s"], p["pulse_s"], 1 / p["fs_hz"]
    aug = np.zeros((3, 3))
    aug[:2, :2] = a
    aug[0, 2] = 1.0
    x = expm(a * (period - t_d - width)) @ expm(aug * width)[:2, 2] * p["iu0_a"]
    exact = tap_row(p) @ x - p["kick_v"]
    assert v[0] == 0.0
    assert v[1] == pytest.approx(exact, rel=1e-7)


def test_ota_clips_at_its_swing(binary, tmp_path):
    path, _ = with_params(tmp_path, "clip", q=40.0, zo_ohm=2 * model.read_params(IDEAL)["zt_ohm"],
                          vo_swing_v=0.1)
    _, v = model.ringdown(binary, path, 200, tmp_path)
    # V_o = 2 tap here: the tap stops at half the swing
    assert abs(v).max() == pytest.approx(0.05, rel=0.02)


# refusals

def run_raw(binary, params, folder, **plusargs):
    args = {"params": str(params), "out": str(Path(folder) / "out.txt"), "amp": "0.1",
            "ftone": "16.25e6", "phase": "0", "n": "64", "settle": "0", "seed": "1"}
    args.update(plusargs)
    p = subprocess.run([str(binary)] + [f"+{k}={v}" for k, v in args.items() if v is not None],
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def edited(case, folder):
    lines = IDEAL.read_text().splitlines()
    drop = set(case.get("drop", [])) | set(case.get("set", {}))
    keep = [ln for ln in lines if ln.split("=")[0].strip() not in drop]
    keep += [f"{k} = {v}" for k, v in case.get("set", {}).items()] + case.get("add", [])
    path = Path(folder) / f"{case['name']}.params"
    path.write_text("\n".join(keep) + "\n")
    return path


def test_good_inputs_run(binary, tmp_path):
    rc, msg = run_raw(binary, IDEAL, tmp_path)
    assert rc == 0, msg
    assert len((tmp_path / "out.txt").read_text().splitlines()) == 64


@pytest.mark.parametrize("case", REFUSALS["params"], ids=[c["name"] for c in REFUSALS["params"]])
def test_bad_params_refused(binary, tmp_path, case):
    rc, msg = run_raw(binary, edited(case, tmp_path), tmp_path)
    assert rc != 0
    assert case["expect"] in msg


@pytest.mark.parametrize("case", REFUSALS["plusargs"], ids=[c["name"] for c in REFUSALS["plusargs"]])
def test_bad_plusargs_refused(binary, tmp_path, case):
    args = dict(case.get("set", {}))
    if "drop" in case:
        args[case["drop"]] = None
    rc, msg = run_raw(binary, IDEAL, tmp_path, **args)
    assert rc != 0
    assert case["expect"] in msg


def test_driver_checks_names(tmp_path):
    p = model.read_params(IDEAL)
    for bad, word in (({k: v for k, v in p.items() if k != "vn_in_vrthz"}, "vn_in_vrthz"),
                      ({**p, "vn_v": 1.0}, "vn_v"), ({**p, "q": float("nan")}, "q")):
        with pytest.raises(model.ModelError, match=word):
            model.write_params(tmp_path / "x.params", bad)
    bad = tmp_path / "garbled.params"
    bad.write_text(IDEAL.read_text().replace("kick_v        = 0", "kick_v = zero"))
    with pytest.raises(model.ModelError, match="kick_v"):
        model.read_params(bad)


# the loop

def test_full_scale():
    assert model.K_P == pytest.approx(0.48725, abs=1e-5)
    assert model.full_scale(model.read_params(DESIGN)) == pytest.approx(7 * 0.48725 * 6.5e-6 * 36e3,
                                                                         rel=1e-4)


def ideal_a_phi(p):
    """A and phi of the sampled loop for a parameter set (tap phase 0)."""
    w0 = 2 * math.pi * p["f0_hz"]
    lsb = p["thr4_v"] - p["thr3_v"]
    a = 2 * model.K_P * p["zt_ohm"] * (w0 / p["q"]) * p["iu0_a"] / (p["fs_hz"] * lsb)
    return a, math.degrees(math.pi / 8 + w0 * p["t_d_s"])


def loop_sndr(binary, path, folder, dbfs, phases=(0.0, 1.0, 2.0, 3.0)):
    p = model.read_params(path)
    k = spectrum.coherent_bin(16.25e6, N)
    out = []
    for ph in phases:
        bits, tap = model.run(binary, path, model.full_scale(p) * 10 ** (dbfs / 20), k * 64e6 / N, N,
                              256, 1, ph, folder)
        r = spectrum.sndr(model.levels(bits), tone_bin=k)
        out.append((r["sndr_db"], r["tone_dbfs"], model.overloaded(bits, tap, p)))
    return out


def test_loop_matches_idealloop(binary, tmp_path):
    p = model.read_params(IDEAL)
    a, phi = ideal_a_phi(p)
    assert a == pytest.approx(1.0, abs=1e-6)
    runs = loop_sndr(binary, IDEAL, tmp_path, -6.0)
    k = spectrum.coherent_bin(16.25e6, N)
    ideal = idealloop.spread(a, phi, p["q"], p["f0_hz"], N, k, -6.0, starts=8)
    got = np.mean([r[0] for r in runs])
    print(f"model {got:.2f} dB, ideal loop {ideal.mean():.2f} dB (phi {phi:.1f} deg)")
    assert got == pytest.approx(ideal.mean(), abs=2.0)
    for _, tone, over in runs:
        assert tone == pytest.approx(-6.0, abs=0.5)
        assert not over


def test_dac_sign_matters(binary, tmp_path):
    path, _ = with_params(tmp_path, "flip", tap_phase_deg=180.0, vo_swing_v=0.6)
    for s, _, over in loop_sndr(binary, path, tmp_path, -6.0, phases=(0.0,)):
        assert s < 20.0
        assert over


def test_noise_density(binary, tmp_path):
    # in-band noise 30 dB under full scale: a -6 dBFS tone then shows 24 dB
    fs_v = model.full_scale(model.read_params(IDEAL))
    band = 129 * 64e6 / N
    vn = fs_v / math.sqrt(2) * 10 ** (-30 / 20) / math.sqrt(band)
    path, _ = with_params(tmp_path, "noisy", vn_in_vrthz=vn)
    runs = loop_sndr(binary, path, tmp_path, -6.0, phases=(0.0, 1.0))
    assert np.mean([r[0] for r in runs]) == pytest.approx(24.0, abs=1.0)
    k = spectrum.coherent_bin(16.25e6, N)
    f = k * 64e6 / N
    same = [model.run(binary, path, 0.1, f, 256, 0, 7, 0.0, tmp_path)[1] for _ in range(2)]
    other = model.run(binary, path, 0.1, f, 256, 0, 8, 0.0, tmp_path)[1]
    assert np.array_equal(same[0], same[1])
    assert not np.array_equal(same[0], other)


# sweep

def test_peak_and_fall_known_answers():
    rows = [(-10.0, 40.0, -10.0), (-5.0, 46.0, -5.0), (0.0, 48.0, 0.0), (1.0, 46.0, 1.0),
            (2.0, 44.0, 2.0)]
    assert model.peak(rows) == (48.0, 0.0)
    assert model.peak(rows[::-1]) == (48.0, 0.0)
    assert model.falls(rows) == pytest.approx(1.5)
    assert model.falls(rows[:4]) is None
    with pytest.raises(model.ModelError):
        model.peak([])


def test_a_single_dip_does_not_end_the_sweep():
    # the dip at -16 dBFS of the model at ff_cold: 30.5, 25.0, then 35.5 dB
    assert not model.ends_sweep([16.3, 22.3, 25.7, 30.6, 25.0], False)
    assert not model.ends_sweep([16.3, 22.3, 25.7, 30.6, 25.0, 35.5], False)
    # collapse past the peak: the second level in a row under the best ends it, in either size order
    assert not model.ends_sweep([44.0, 48.0, 41.5], False)
    assert model.ends_sweep([44.0, 48.0, 41.5, 30.0], False)
    assert model.ends_sweep([44.0, 48.0, 30.0, 41.5], False)
    # a level that overloads ends it at once; one level alone never falls
    assert model.ends_sweep([44.0, 48.0], True)
    assert not model.ends_sweep([44.0], False)
    # a low level must lie more than FALL_DB under the best before it
    assert not model.ends_sweep([48.0, 48.0 - model.FALL_DB, 48.0 - model.FALL_DB], False)


def test_levels_without_sndr_are_passed_over():
    nan = float("nan")
    rows = [(-40.0, nan, nan), (-10.0, 40.0, -10.0), (0.0, 48.0, 0.0), (1.0, nan, nan),
            (2.0, 44.0, 2.0)]
    assert model.peak(rows) == (48.0, 0.0)
    assert model.peak(rows[::-1]) == (48.0, 0.0)
    assert model.falls(rows) == pytest.approx(1.5)
    with pytest.raises(model.ModelError):
        model.peak([(-40.0, nan, nan)])


def test_sweep_design_values(binary, tmp_path):
    t0 = time.time()
    fs_v = model.full_scale(model.read_params(DESIGN))
    rows = model.sweep(binary, DESIGN, fs_v, model.AMPS_DBFS, N, 1, tmp_path)
    s, a = model.peak(rows)
    f = model.falls(rows)
    print(f"design values: peak {s:.2f} dB at {a:.2f} dBFS, falls at {f}, "
          f"{len(rows)} levels in {time.time() - t0:.1f} s")
    amps = [r[0] for r in rows]
    assert amps == sorted(amps) and amps[0] == -40.0
    assert rows[-1][1] < s - model.FALL_DB or len(rows) == len(model.AMPS_DBFS)
    assert 44.0 < s < 52.0
    assert -6.0 < a <= 1.0
    assert f is not None and f > a
