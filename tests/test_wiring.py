"""The drawn resonator's coupling figures (dsm/wiring.py) on a small extracted netlist."""
import pytest

from dsm import wiring

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def figs():
    return wiring.figures((CASES / "wiring_small.spice").read_text())


OWN = wiring.C_OWN * 1e15        # fF between the plates of one unit, the array's own


def test_couplings_a_side():
    f = figs()
    # the case's arrays: one unit xp-outp, two xn-outn, one yn-xp
    assert f["vo_x_same_p"] == pytest.approx(4.0 - OWN)
    assert f["vo_x_opp_p"] == pytest.approx(1.5)
    assert f["vo_x_diff_n"] == pytest.approx(2.0 - 2 * OWN - 3.0)
    assert f["vo_x_diff"] == pytest.approx(4.0 - OWN - 1.5)
    assert f["y_xopp_p"] == pytest.approx(6.0)
    assert f["y_xopp"] == pytest.approx(7.0 - OWN)
    # rails and static code lines only: not Y's coupling to V_o
    assert f["y_gnd_p"] == pytest.approx(12.0)
    assert f["tap_p"] == pytest.approx(15.0)
    assert f["xwire_p"] == pytest.approx(4.0 + 3.0 + 7.0 + 40.0 - 2 * OWN)


def test_cn0_counts_units():
    f = figs()
    unit = 1.5 * 4.6 * 4.6 + 0.04 * 4 * 4.6
    assert f["cn0_p"] == pytest.approx(unit)
    assert f["cn0_n"] == pytest.approx(2 * unit)


def test_schematic_is_refused():
    text = (CASES / "wiring_small.spice").read_text()
    bare = "\n".join(ln for ln in text.splitlines() if not ln.startswith("Cw"))
    with pytest.raises(wiring.WiringError):
        wiring.figures(bare)


def test_unparsed_value_fails():
    text = (CASES / "wiring_small.spice").read_text().replace("Cw0 outp xp 4f", "Cw0 outp xp four")
    with pytest.raises(wiring.WiringError):
        wiring.figures(text)
