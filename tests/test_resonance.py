"""f0 and signed Q on synthetic resonances (tests/cases/resonances.toml), including Q < 0."""
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dsm import resonance

CASES = tomllib.loads((Path(__file__).parent / "cases" / "resonances.toml").read_text())["case"]


def sweep(c):
    lo, hi = c["span"]
    f = np.geomspace(lo, hi, c["points"]) if c.get("log") else np.linspace(lo, hi, c["points"])
    h = resonance.bandpass(f, c["f0"], c["q"], k=-0.7)
    if "delay_s" in c:
        h = h * np.exp(-2j * np.pi * f * c["delay_s"])
    return f, h


@pytest.mark.parametrize("c", CASES, ids=[c["name"] for c in CASES])
def test_f0_and_signed_q(c):
    f0, q, q_bw = resonance.f0_q(*sweep(c))
    assert f0 == pytest.approx(c["f0"], rel=2e-4)
    assert q == pytest.approx(c["q"], rel=c.get("q_tol", 0.01))
    assert q_bw == pytest.approx(abs(c["q"]), rel=0.02)


def test_negative_q_has_same_magnitude():
    f = np.linspace(14e6, 18e6, 801)
    hp = resonance.bandpass(f, 16e6, 30.0)
    hn = resonance.bandpass(f, 16e6, -30.0)
    assert np.allclose(np.abs(hp), np.abs(hn))
    assert resonance.f0_q(f, hp)[1] > 0
    assert resonance.f0_q(f, hn)[1] < 0


def test_peak_at_edge_is_refused():
    f = np.linspace(17e6, 20e6, 301)
    with pytest.raises(resonance.ResonanceError):
        resonance.f0_q(f, resonance.bandpass(f, 16e6, 40.0))
