import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "study/pseudo_res/junctions.py"
_loader = importlib.util.spec_from_file_location("junctions", SCRIPT)
junctions = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(junctions)

LUMPED = "X85 vss n1y vss n1y sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=5.45574k ps=18.27312k w=10 l=10"


def test_lumped_node_gets_its_own_junctions_back():
    text, moved = junctions.split(".subckt c a b\n" + LUMPED + "\n.ends\n")
    assert " ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=10" in text
    assert moved == [("X85", {"ad": "2.9", "pd": "20.58", "as": "5.45574k", "ps": "18.27312k"})]


def test_own_junctions_are_left_alone():
    line = "X5 n1 n1g n1m n1w sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=10"
    text, moved = junctions.split(line)
    assert text == line + "\n" and moved == []


def test_capacitors_and_other_lines_pass_through():
    lines = ["Cw0 inn n1 1.5e-15", "X1 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10"]
    assert junctions.split("\n".join(lines))[0] == "\n".join(lines) + "\n"


@pytest.mark.parametrize("value, expected", [("5.45574k", 5455.74), ("0.58", 0.58), ("2u", 2e-6)])
def test_scale_reads_magic_suffixes(value, expected):
    assert junctions.scale(value) == pytest.approx(expected)


@pytest.mark.parametrize("value", ["5.4x", "abc", ""])
def test_scale_refuses_garbled_values(value):
    with pytest.raises(ValueError, match="cannot read"):
        junctions.scale(value)


def test_transistor_without_width_fails():
    with pytest.raises(ValueError, match="no width"):
        junctions.split("X9 a b c d sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 l=10")


def test_well_capacitance_to_vss_is_dropped_once():
    text = "\n".join([
        "X1 a g m n1w sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=10",
        "X2 y vp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=20",
        "C1 n1w vss 4.23e-13",
        "C2 vss n1w 1e-15",
        "C3 n1w n1g 1.85e-13",
        "C4 vdd vss 2e-14",
    ])
    kept, wells, dropped = junctions.wells_once(text)
    assert wells == ["n1w"]
    assert dropped == pytest.approx(4.24e-13)
    assert "C3 n1w n1g" in kept and "C4 vdd vss" in kept
    assert "C1 " not in kept and "C2 " not in kept


def test_garbled_capacitor_value_fails():
    text = "X1 a g m n1w sky130_fd_pr__pfet_01v8_lvt w=1 l=10\nC1 n1w vss 4.2x"
    with pytest.raises(ValueError, match="cannot read"):
        junctions.wells_once(text)
