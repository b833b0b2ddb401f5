"""dsm.idealloop: the ideal sampled loop that a transistor record is read against."""
import numpy as np
import pytest

from dsm import idealloop, spectrum


def test_refuses_q_not_positive():
    with pytest.raises(ValueError):
        idealloop.run(1.0, 35.0, 0.0, 16e6, 128, 16.375e6, 3.0)
    with pytest.raises(ValueError):
        idealloop.run(1.0, 35.0, -20.0, 16e6, 128, 16.375e6, 3.0)


def test_levels_and_tone_level():
    n = 512
    k = spectrum.coherent_bin(16.25e6, n)
    amp = idealloop.amplitude_for(1.0, 35.0, 40.0, 16e6, n, k, -6.0)
    d = idealloop.run(1.0, 35.0, 40.0, 16e6, n, k * idealloop.FS / n, amp, seed=3)
    assert set(np.unique(d)) <= {-7.0, -5.0, -3.0, -1.0, 1.0, 3.0, 5.0, 7.0}
    r = spectrum.sndr(d, tone_bin=k)
    assert abs(r["tone_dbfs"] + 6.0) < 1.0
    # a working second-order bandpass loop shapes its noise: far above an unshaped 3-bit quantizer
    assert r["sndr_db"] > 30


def test_spread_is_reproducible():
    n = 256
    k = spectrum.coherent_bin(16.25e6, n)
    a = idealloop.spread(1.0, 35.0, 40.0, 16e6, n, k, -6.0, starts=4)
    b = idealloop.spread(1.0, 35.0, 40.0, 16e6, n, k, -6.0, starts=4)
    assert np.array_equal(a, b)
    assert len(set(np.round(a, 6))) > 1          # the starts give different records
