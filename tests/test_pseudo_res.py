import re
from collections import Counter
from pathlib import Path

import pytest

from eurymatch import spice
from eurymatch.cells import CELLS
from eurymatch.params import PrBias, PseudoRes

STUDY = Path(__file__).resolve().parent.parent / "study/pseudo_res/followed.inc"
DEVICE = re.compile(r"^X\w+ .*? (sky130_fd_pr__\w+) W=([\d.]+) L=([\d.]+)(?: m=(\S+))?")


def devices(lines, parameters=None):
    """Count of (model, W, L) weighted by m, for instance lines of kit devices."""
    found = Counter()
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            continue
        model, w, l, m = match.groups()
        count = m or "1"
        if count.startswith("{"):
            count = str(eval(count.strip("{}"), {}, dict(parameters)))
        found[(model, float(w), float(l))] += int(float(count))
    return found


def subckt(text, name):
    body = text[text.index(f".subckt {name} "):]
    return body[:body.index(".ends")].splitlines()


def study_parameters(lines):
    values = {}
    for line in lines:
        if line.startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                values[key] = float(value)
    return values


def test_each_pair_has_the_study_devices():
    study = subckt(STUDY.read_text(), "prpair")
    expected = devices(study, study_parameters(study))
    params = CELLS["pseudo_res"]
    lines = spice.netlist(params, "pseudo_res").splitlines()
    pair = [line for line in lines if line.startswith("XN1")]
    assert devices(pair) == expected
    assert len([line for line in lines if line.startswith("X")]) == 4 * len(pair)


def test_pr_bias_has_the_study_devices():
    study = subckt(STUDY.read_text(), "prbias")
    expected = devices(study, study_parameters(study))
    lines = spice.netlist(CELLS["pr_bias"], "pr_bias").splitlines()
    assert devices(lines) == expected


def test_pairs_chain_from_out_to_inn():
    lines = spice.netlist(PseudoRes(w=1, l=10, pairs=3), "demo").splitlines()
    assert "XN1E1 out n1g n1m n1w sky130_fd_pr__pfet_01v8_lvt W=1 L=10" in lines
    assert "XN2E1 n1 n2g n2m n2w sky130_fd_pr__pfet_01v8_lvt W=1 L=10" in lines
    assert "XN3E2 inn n3g n3m n3w sky130_fd_pr__pfet_01v8_lvt W=1 L=10" in lines
    assert "XP3E2 inp p3g p3m p3w sky130_fd_pr__pfet_01v8_lvt W=1 L=10" in lines


def test_load_is_a_stack_from_vdd_to_the_gate():
    lines = [line for line in spice.netlist(PseudoRes(w=1, l=10, load=3), "demo").splitlines()
             if line.startswith("XN1LOAD")]
    assert [line.split()[1:4] for line in lines] == [["n1l1", "vp", "vdd"], ["n1l2", "vp", "n1l1"], ["n1g", "vp", "n1l2"]]


def test_no_own_subcircuit_gets_m():
    for cell in ("pseudo_res", "pr_bias"):
        for line in spice.netlist(CELLS[cell], cell).splitlines():
            if line.startswith("X") and " m=" in line:
                assert "sky130_fd_pr__" in line


@pytest.mark.parametrize("field, fields", [
    ("device", {"device": "nfet_01v8_lvt"}),
    ("replica", {"replica": 0}),
    ("load", {"load": 1.5}),
    ("follow_l", {"follow_l": 0.3}),
    ("cap_w", {"cap_w": 40}),
    ("centre_w", {"centre_w": 1}),
    ("multiplier", {"multiplier": 2}),
])
def test_pseudo_res_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        PseudoRes(**{"w": 1, "l": 10, **fields})


@pytest.mark.parametrize("field, fields", [
    ("device", {"device": "pfet_01v8_lvt"}),
    ("ratio", {"ratio": 0}),
    ("gate_l", {"gate_l": 0.1}),
    ("l", {"l": 0.3}),
])
def test_pr_bias_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        PrBias(**fields)
