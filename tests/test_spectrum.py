"""SNDR code on synthetic tones with known answers (tests/cases/tones.toml)."""
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dsm import spectrum

CASES = tomllib.loads((Path(__file__).parent / "cases" / "tones.toml").read_text())["case"]


def record(c):
    n = c["n"]
    t = np.arange(n)
    x = c["tone_amp"] * np.sin(2 * np.pi * c["tone_bin"] * t / n + 0.3)
    for b, a in c["inband"] + c["outband"]:
        x += a * np.sin(2 * np.pi * b * t / n + 1.1 * b)
    return x


@pytest.mark.parametrize("c", CASES, ids=[c["name"] for c in CASES])
def test_known_sndr(c):
    r = spectrum.sndr(record(c), tone_bin=c["tone_bin"])
    assert r["sndr_db"] == pytest.approx(c["sndr_db"], abs=0.01)
    assert r["tone_dbfs"] == pytest.approx(c["tone_dbfs"], abs=0.01)


@pytest.mark.parametrize("c", CASES, ids=[c["name"] for c in CASES])
def test_finds_tone_itself(c):
    r = spectrum.sndr(record(c))
    assert r["tone_hz"] == pytest.approx(c["tone_bin"] * 64e6 / c["n"])


def test_hann_window_agrees():
    c = CASES[0]
    r = spectrum.sndr(record(c), tone_bin=c["tone_bin"], window="hann")
    assert r["tone_dbfs"] == pytest.approx(c["tone_dbfs"], abs=0.05)
    assert r["sndr_db"] == pytest.approx(c["sndr_db"], abs=0.1)


def test_levels_from_thermometer():
    bits = np.array([[0] * 7, [1] * 7, [1, 1, 1, 1, 0, 0, 0]])
    assert list(spectrum.level(bits)) == [-7, 7, 1]
    with pytest.raises(ValueError):
        spectrum.level(np.array([[2, 0, 0, 0, 0, 0, 0]]))


def test_coherent_bin_is_odd():
    assert spectrum.coherent_bin(16.25e6, 2048) in (519, 521)
    assert spectrum.coherent_bin(16.25e6, 2048) % 2 == 1
    assert spectrum.coherent_bin(16.25e6, 1024) % 2 == 1


def test_refuses_a_record_without_noise():
    n = 1024
    x = np.sin(2 * np.pi * 261 * np.arange(n) / n)
    with pytest.raises(ValueError):
        spectrum.sndr(x, tone_bin=261)
