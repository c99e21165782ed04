"""Tests of tools/merge_fingers.py: fingers of one device joined, distinct devices kept, other lines copied."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers  # noqa: E402

NETLIST = """\
* cell, extracted by Magic
.subckt cell VDD VSS a b g
X0 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X1 b g a VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X2 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.68p ps=4.68u w=4u l=0.5u pre_layout=0
X3 a b VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13u pre_layout=0
X4 a b cap_cmim l=14.1u w=14.1u
C0 a VSS 1.5f
.ends
"""


def devices(lines):
    return [line.split() for line in lines if len(line.split()) > 5 and line.split()[5].startswith("sg13_lv")]


def params(tok):
    return {k: v for k, _, v in (p.partition("=") for p in tok[6:])}


def test_alternating_fingers_join_with_areas_on_their_nets():
    out, before, after = merge_fingers.merge(NETLIST.splitlines())
    assert (before, after) == (4, 3)
    joined = [t for t in devices(out) if t[0] == "X0"][0]
    p = params(joined)
    assert joined[1:4] == ["a", "g", "b"]
    assert float(p["w"]) == pytest.approx(8e-6)
    assert p["ng"] == "2"
    # net a is X0's drain and X1's source: 0.76p + 0.68p; net b the other way round
    assert float(p["ad"]) == pytest.approx(1.44e-12)
    assert float(p["as"]) == pytest.approx(1.44e-12)
    assert float(p["pd"]) == pytest.approx(9.06e-6)


def test_other_length_gate_or_model_stays_apart():
    out, _, _ = merge_fingers.merge(NETLIST.splitlines())
    names = sorted(t[0] for t in devices(out))
    assert names == ["X0", "X2", "X3"]
    assert float(params([t for t in devices(out) if t[0] == "X2"][0])["l"]) == pytest.approx(0.5e-6)


def test_capacitors_and_structure_copied():
    out, _, _ = merge_fingers.merge(NETLIST.splitlines())
    assert "X4 a b cap_cmim l=14.1u w=14.1u" in out
    assert "C0 a VSS 1.5f" in out
    assert out[-1] == ".ends"


def test_unparsed_number_fails():
    bad = NETLIST.replace("w=2u", "w=2q")
    with pytest.raises(ValueError):
        merge_fingers.merge(bad.splitlines())


# a matched device drawn as two units a side: each unit its own instance in the schematic, the same nets
SCHEMATIC = """\
* cell, schematic
.subckt cell VDD VSS a b g
XU1 a g b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0 ad=0
* unit 1 of 2
XU2 b g a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0 ad=0
* unit 2 of 2 (drain and source named the other way round: the same pair of nets)
XL a g b VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=0 ad=0
XP a b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0
.ends
"""

UNITS = """\
* cell, extracted by Magic
.subckt cell VDD VSS a b g
X0 a g b VSS sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X1 b g a VSS sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X2 a g b VSS sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X3 b g a VSS sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X4 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.68p ps=4.68u w=4u l=0.5u pre_layout=0
X5 a b VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13u pre_layout=0
.ends
"""


def test_units_of_the_schematic_stay_apart():
    out, before, after = merge_fingers.merge(UNITS.splitlines(), SCHEMATIC.splitlines())
    assert (before, after) == (6, 4)
    units = [t for t in devices(out) if float(params(t)["l"]) == pytest.approx(0.13e-6) and t[5] == "sg13_lv_nmos"]
    assert [t[0] for t in units] == ["X0", "X2"]
    for t in units:
        p = params(t)
        assert float(p["w"]) == pytest.approx(4e-6)
        assert p["ng"] == "2"
        # each unit's own two fingers: net a has 0.4p from one and 0.3p from the other
        assert float(p["ad"]) == pytest.approx(0.7e-12)
        assert float(p["as"]) == pytest.approx(0.7e-12)


def test_without_the_schematic_units_join():
    _, before, after = merge_fingers.merge(UNITS.splitlines())
    assert (before, after) == (6, 3)


def test_units_that_do_not_divide_fail():
    three = SCHEMATIC.replace("* unit 2 of 2", "XU3 a g b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0 ad=0")
    with pytest.raises(ValueError):
        merge_fingers.merge(UNITS.splitlines(), three.splitlines())


def test_units_of_another_width_fail():
    wide = SCHEMATIC.replace("XU2 b g a VSS sg13_lv_nmos w=4u", "XU2 b g a VSS sg13_lv_nmos w=6u")
    with pytest.raises(ValueError):
        merge_fingers.merge(UNITS.splitlines(), wide.splitlines())
