"""Down-converter and CIC reference on known answers (tests/cases/ddc_known.toml)."""
import importlib.util
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dsm import ddc, idealloop, spectrum

CASES = tomllib.loads((Path(__file__).parent / "cases" / "ddc_known.toml").read_text())


def therm(levels):
    """Levels -> thermometer bits, ones from the top (q6 first)."""
    ones = (np.asarray(levels) + 7) // 2
    return (np.arange(7)[None, ::-1] < ones[:, None]).astype(int)


def test_taps():
    h = ddc.taps()
    t = CASES["taps"]
    assert len(h) == t["length"]
    assert h.sum() == t["sum"]
    for k, value in t["values"]:
        assert h[k] == value


@pytest.mark.parametrize("c", CASES["constant"], ids=[c["name"] for c in CASES["constant"]])
def test_constant_gain_and_wrap(c):
    words = ddc.cic(np.full(16 * len(c["words"]), c["value"]))
    assert list(words) == c["words"]


@pytest.mark.parametrize("c", CASES["impulse"], ids=[c["name"] for c in CASES["impulse"]])
def test_impulse_response(c):
    x = np.zeros(16 * len(c["words"]), dtype=int)
    x[c["at"]] = 1
    assert list(ddc.cic(x)) == c["words"]


@pytest.mark.parametrize("c", CASES["fs4"], ids=[c["name"] for c in CASES["fs4"]])
def test_tone_at_fs4(c):
    i, q = ddc.ddc(therm(np.tile(c["pattern"], 40)))
    assert np.all(i[2:] == c["i_out"])
    assert np.all(q[2:] == c["q_out"])


def test_constant_level_is_rejected_by_the_mixer():
    for v in (-7, 1, 7):
        i, q = ddc.ddc(therm(np.full(160, v)))
        assert np.all(i[2:] == 0) and np.all(q[2:] == 0)


def test_bits_are_counted_not_ordered():
    bits = np.array([[0, 1, 0, 1, 0, 1, 0], [1, 1, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0, 1]])
    assert list(ddc.levels(bits)) == [-1, 7, -7, -3]


def test_droop():
    d = CASES["droop"]
    assert 20 * np.log10(ddc.response(d["f_hz"])) == pytest.approx(d["db"], abs=1e-4)
    assert ddc.response(0.0) == 1.0


def test_sndr_of_complex_record():
    m = 256
    n = np.arange(m)
    z = 1000 * np.exp(2j * np.pi * 5 * n / m) + 10 * np.exp(-2j * np.pi * 5 * n / m)
    z += 1000 * np.exp(2j * np.pi * 100 * n / m)
    r = ddc.sndr(z.real, z.imag, tone_bin=5)
    assert r["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert r["tone_hz"] == pytest.approx(5 * 4e6 / m)
    assert r["tone_amp"] == pytest.approx(1000.0)
    assert ddc.sndr(z.real, z.imag)["tone_bin"] == 5
    assert ddc.sndr(z.real, -z.imag, tone_bin=5)["sndr_db"] == pytest.approx(-40.0, abs=1e-6)


def test_prediction_weights_the_droop():
    c = CASES["prediction"]
    n = np.arange(c["n"])
    v = c["tone_amp"] * np.cos(2 * np.pi * c["tone_bin"] * n / c["n"] + 0.4)
    v += c["other_amp"] * np.cos(2 * np.pi * c["other_bin"] * n / c["n"] + 1.3)
    r = ddc.predicted_sndr(v, c["tone_bin"])
    assert r["plain_db"] == pytest.approx(c["plain_db"], abs=1e-4)
    assert r["droop_db"] == pytest.approx(c["droop_db"], abs=1e-4)
    assert r["alias_db"] == pytest.approx(c["droop_db"], abs=1e-4)
    assert r["tone_amp"] == pytest.approx(c["tone_amp_out"], rel=1e-5)


def test_decimated_loop_beats_its_bitstream_by_the_droop():
    n = 16384
    k = spectrum.coherent_bin(16.25e6, n)
    amp = idealloop.amplitude_for(1.0, 28.0, 35.0, 16e6, n, k, -6.0)
    v = idealloop.run(1.0, 28.0, 35.0, 16e6, n + 64, k * spectrum.FS / n, amp, seed=3).astype(int)
    i, q = ddc.ddc(therm(v))
    got = ddc.sndr(i[4:4 + n // 16], q[4:4 + n // 16], tone_bin=k - n // 4)["sndr_db"]
    pred = ddc.predicted_sndr(v[48:48 + n], k)
    assert got == pytest.approx(pred["droop_db"], abs=0.5)
    assert 0.9 < got - pred["plain_db"] < 1.8


def test_garbled_input_raises():
    good = therm(np.full(64, 1))
    for bad in (good[:, :6], good * 2, good.astype(float) * 0.5, good[:0], good.ravel()):
        with pytest.raises(ValueError):
            ddc.ddc(bad)
    with pytest.raises(ValueError):
        ddc.cic(np.full(64, 1.5))
    with pytest.raises(ValueError):
        ddc.cic(np.ones(8, dtype=int))
    with pytest.raises(ValueError):
        ddc.sndr(np.ones(64), np.ones(63))
    with pytest.raises(ValueError):
        ddc.sndr(np.full(64, np.nan), np.ones(64))
    with pytest.raises(ValueError):
        ddc.sndr(np.random.default_rng(0).standard_normal(256), np.zeros(256), tone_bin=100)
    with pytest.raises(ValueError):
        ddc.predicted_sndr(np.ones(1000), 250)
    with pytest.raises(ValueError):
        ddc.predicted_sndr(np.random.default_rng(0).standard_normal(4096), 1300)


def bench():
    spec = importlib.util.spec_from_file_location("ddc_bench", Path(__file__).parent.parent / "benches" / "ddc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_reads_words_and_refuses_garbled_ones():
    b = bench()
    i, q = b.read_words(Path(__file__).parent / "cases" / "ddc_words.txt")
    assert list(i) == [120, -3, 4096] and list(q) == [-45, 7, -4096]
    with pytest.raises(b.BenchError):
        b.read_words(Path(__file__).parent / "cases" / "ddc_words_garbled.txt")


def test_bench_refuses_a_truncated_reset_log():
    b = bench()
    log = (Path(__file__).parent / "cases" / "ddc_reset_truncated.log").read_text()
    assert b.figure(log, "checks") == 4107
    with pytest.raises(b.BenchError):
        b.figure(log, "failures")
    with pytest.raises(b.BenchError):
        b.figure(log + log, "checks")


def test_bench_fails_on_a_missing_words_file(tmp_path):
    with pytest.raises(OSError):
        bench().read_words(tmp_path / "words.txt")
