"""dsm/reduce.py: parallel fingers become one device with the same totals; nothing else changes."""
from pathlib import Path

import pytest

from dsm import reduce

CASES = Path(__file__).parent / "cases"


def reduced():
    return reduce.reduce_lines((CASES / "fingers.spice").read_text().splitlines())


def test_fingers_become_one_instance_with_m():
    out, n = reduced()
    mos = [l for l in out if "sg13_lv_nmos" in l]
    assert n["mos_in"] == 7 and n["mos_out"] == 3
    # three equal fingers and an end finger with other junctions (every perimeter >= w): one
    # instance, the areas and perimeters averaged
    assert mos[0] == "X0 a g b vss sg13_lv_nmos ad=2e-13 pd=2.4e-06 as=1.5e-13 ps=1.9e-06 w=1u l=0.5u m=4 pre_layout=0"


def test_a_perimeter_under_w_keeps_its_geometry():
    out, _ = reduced()
    mos = [l for l in out if "sg13_lv_nmos" in l]
    # the junction model clips a perimeter under w: such a finger is not averaged with others
    assert mos[1] == "X9 a g vss vss sg13_lv_nmos ad=5e-14 pd=6e-07 as=2e-13 ps=2.4e-06 w=1u l=0.5u pre_layout=0"
    assert mos[2] == "X10 a g vss vss sg13_lv_nmos ad=2e-13 pd=2.4e-06 as=2e-13 ps=2.4e-06 w=1u l=0.5u pre_layout=0"


def test_a_multi_finger_instance_is_refused():
    with pytest.raises(ValueError):
        reduce.reduce_lines([".subckt x a g", "X0 a g 0 0 sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u ng=2",
                             ".ends x"])


def test_mim_units_merge_with_m_and_dummies_go():
    out, n = reduced()
    mim = [l for l in out if "cap_cmim" in l]
    assert mim == ["X4 a b cap_cmim l=4.6u w=4.6u m=2"]
    assert n["dropped"] == 2


def test_everything_else_is_copied():
    out, _ = reduced()
    assert "X7 a g vss rppd l=1.6u w=0.5u b=0" in out
    assert "Cw0 a b 1e-15" in out
    assert out[-1] == ".ends cell"


def test_a_netlist_with_no_device_is_refused():
    with pytest.raises(ValueError):
        reduce.reduce_lines([".subckt x a", "R1 a 0 1", ".ends x"])
