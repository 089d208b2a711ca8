import re
from collections import Counter
from pathlib import Path

import pytest

from eurymatch import spice
from eurymatch.magic import pseudo
from eurymatch.cells import CELLS
from eurymatch.params import PrBias, PseudoRes

STUDY = Path(__file__).resolve().parent.parent / "study/pseudo_res/followed.inc"
DEVICE = re.compile(r"^X\w+ .*? (sky130_fd_pr__\w+) W=([\d.]+) L=([\d.]+)(?: m=(\S+))?")
# units in parallel, which the writer gives as m and again as mult
UNITS = re.compile(r" m=(\d+) mult=\1$")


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
    # dummies (OFF) are the layout's and have no place in the study
    pair = [line for line in lines if line.startswith("XN1") and not line.startswith("XN1OFF")]
    assert devices(pair) == expected
    assert len([line for line in lines if line.startswith("X") and "OFF" not in line.split()[0]]) == 4 * len(pair)


def test_pr_bias_has_the_study_devices():
    study = subckt(STUDY.read_text(), "prbias")
    expected = devices(study, study_parameters(study))
    lines = [line for line in spice.netlist(CELLS["pr_bias"], "pr_bias").splitlines() if not line.startswith("XOFF")]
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


# LAYOUT PLAN

def test_every_off_finger_is_shorted():
    # a finger between two different nets would leak into a bias line, or join an end to its well
    params = CELLS["pseudo_res"]
    sections = [section for node, a, b in pseudo.pairs(params) for section in params.pair_sections(node, a, b)]
    for section in sections + CELLS["pr_bias"].sections():
        for row in section.rows:
            assert all(left == right for left, right in row.off_fingers()), row.placements


def test_plan_holds_every_device_once():
    params = CELLS["pseudo_res"]
    fingers = Counter()
    for section in params.pair_sections("n1", "out", "n1"):
        for row in section.rows:
            for name, count in row.placements:
                fingers[name] += count
    assert fingers == {"buffer": 40, "cascode": 40, "common": 8, "sink": 4, "source": 8, "load": 5,
                       "follow": 1, "copy": 1, "e1": 1, "e2": 1, "replica": 20}


def test_off_devices_follow_the_plan():
    lines = spice.netlist(CELLS["pr_bias"], "pr_bias").splitlines()
    off = [line for line in lines if line.startswith("XOFF")]
    counted = sum(int(UNITS.search(line).group(1)) for line in off)
    rows = [row for section in CELLS["pr_bias"].sections() for row in section.rows]
    assert counted == sum(len(row.off_fingers()) for row in rows) == 2 * len(rows)


def test_bias_rows_alternate_their_diode_halves():
    rows = [row.placements for row in CELLS["pr_bias"].sections()[0].rows]
    assert rows == [(("ipr", 4), ("vp", 2), ("ipr", 2)), (("ipr", 2), ("vp", 2), ("ipr", 4))]


def test_bias_refuses_odd_split():
    with pytest.raises(ValueError, match=r"^rows:"):
        PrBias(rows=4).sections()


def test_columns_are_mirrored_with_sides_alternating():
    order = [node for node, _, _ in pseudo.column_order(CELLS["pseudo_res"])]
    assert order == ["n1", "p1", "p2", "n2"]
    order = [node for node, _, _ in pseudo.column_order(PseudoRes(w=1, l=10, pairs=4))]
    assert order == ["n1", "p1", "n2", "p2", "p3", "n3", "p4", "n4"]


def test_odd_pairs_refused_by_the_layout():
    with pytest.raises(ValueError, match=r"^pairs:"):
        pseudo.column_order(PseudoRes(w=1, l=10, pairs=3))


def test_group_members_are_the_series_chains():
    groups = pseudo.groups(CELLS["pseudo_res"], "pseudo_res")
    members = groups["groups"][0]["members"]
    assert members[0] == {"name": "inverting", "source": "out", "through": ["n1m", "n1", "n2m"], "drain": "inn"}
    assert members[1] == {"name": "non_inverting", "source": "ref", "through": ["p1m", "p1", "p2m"], "drain": "inp"}
    assert [ring["net"] for ring in groups["rings"]] == ["n1w", "n2w", "p1w", "p2w", "vss"]
