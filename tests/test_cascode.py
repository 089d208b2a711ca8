import re

import pytest

from eurymatch import spice
from eurymatch.cells import CELLS
from eurymatch.params import CascodeStack, MirrorCascode

# units in parallel, which the writer gives as m and again as mult
UNITS = re.compile(r" m=(\d+) mult=\1$")


def fingers(row):
    found = {}
    for name, count in row.placements:
        found[name] = found.get(name, 0) + count
    return found


def test_load_rows_are_mirrored():
    sources, cascodes, bias = CELLS["mirror_cascode"].rows()
    assert [name for name, _ in sources.placements] == ["M7", "M8", "M8", "M7"]
    assert [name for name, _ in cascodes.placements] == ["M9", "M10", "M10", "M9"]
    assert fingers(sources) == {"M7": 4, "M8": 4} and fingers(cascodes) == {"M9": 4, "M10": 4}
    assert fingers(bias) == {"M13": 1}


def test_load_netlist_ties_the_mirror():
    lines = spice.netlist(CELLS["mirror_cascode"], "mirror_cascode").splitlines()
    assert lines[1] == ".subckt mirror_cascode in out vcp vdd vss"
    assert "XM7 s7 in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 m=4 mult=4" in lines
    assert "XM9 in vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=4 mult=4" in lines
    assert "XM10 out vcp s8 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=4 mult=4" in lines
    assert "XM13 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12 m=1 mult=1" in lines


def test_half_size_has_half_the_fingers():
    sources, cascodes, _ = CELLS["mirror_cascode_half"].rows()
    assert fingers(sources) == {"M7": 2, "M8": 2} and fingers(cascodes) == {"M9": 2, "M10": 2}
    (row,) = CELLS["cascode_stack_half"].rows()
    assert fingers(row) == {"M5a": 2, "M5b": 2, "M6a": 2, "M6b": 2}


def test_stack_row_is_mirrored_about_its_centre():
    (row,) = CELLS["cascode_stack"].rows()
    order = [name for name, _ in row.placements]
    assert order == ["M5a", "M5b", "M6a", "M6b", "M6b", "M6a", "M5b", "M5a"]
    assert fingers(row) == {"M5a": 4, "M5b": 4, "M6a": 4, "M6b": 4}


def test_stack_netlist_counts_the_isolation_fingers():
    # 5a 5b 6a 6b 6b 6a 5b 5a: a finger between every two neighbours on different sources
    lines = spice.netlist(CELLS["cascode_stack"], "cascode_stack").splitlines()
    off = [line for line in lines if line.startswith("XOFF")]
    isolation = sum(int(UNITS.search(line).group(1)) for line in off if line.split()[1] != line.split()[3])
    assert isolation == 6
    assert "XM5a d5a vcn s5a vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 m=4 mult=4" in lines


@pytest.mark.parametrize("field, fields", [
    ("device", {"device": "nfet_01v8_lvt"}),
    ("pattern", {"pattern": "interdigitated"}),
    ("cascode_l", {"cascode_l": 0.2}),
    ("bias_w", {"bias_w": 0.3}),
    ("cascode_fingers", {"cascode_fingers": 0}),
    ("multiplier", {"multiplier": 2}),
])
def test_load_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        MirrorCascode(**{"w": 2, "l": 4, **fields})


@pytest.mark.parametrize("field, fields", [
    ("device", {"device": "pfet_01v8_lvt"}),
    ("pattern", {"pattern": "ABAB"}),
    ("l", {"l": 0.1}),
    ("multiplier", {"multiplier": 3}),
])
def test_stack_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        CascodeStack(**{"w": 4, "l": 1, **fields})
