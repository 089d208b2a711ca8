import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from eurymatch import geometry

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "geometry"

_loader = importlib.util.spec_from_file_location("geometry_layouts", CASES / "layouts.py")
layouts = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(layouts)

A_FINGERS = (1, 4)
B_FINGERS = (2, 3)


# FIXTURE BUILDING

def draw(layout, cell, description):
    for (layer, datatype), x1, y1, x2, y2 in description["rects"]:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(x1, y1, x2, y2))
    for (layer, datatype), x, y, text in description["labels"]:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def write_gds(path, cell_name, description):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, layout.create_cell(cell_name), description)
    layout.write(str(path))
    return path


def pair(fingers=layouts.PAIR_FINGERS, nets=layouts.PAIR_NETS, ring=None, **row_options):
    return layouts.combine(layouts.row(fingers, nets, **row_options),
                           ring if ring is not None else layouts.ring())


@pytest.fixture
def build(tmp_path):
    def build(description, cell_name="pair_split"):
        return write_gds(tmp_path / f"{cell_name}.gds", cell_name, description)
    return build


def spec(name):
    return CASES / f"{name}.json"


def assert_fails(failures, prefix, count=1):
    assert len(failures) == count, failures
    assert all(failure.startswith(prefix) for failure in failures), failures


# CLEAN LAYOUT

def test_clean_pair_passes(build):
    assert geometry.check(build(pair()), spec("pair_split")) == []


def test_gates_resolve_to_labelled_nets(build):
    design = geometry.Design(build(pair()), "pair_split")
    assert [gate.poly_net for gate in design.gates] == [net for net, _ in layouts.PAIR_FINGERS]
    assert [gate.sd_nets for gate in design.gates] == list(zip(layouts.PAIR_NETS, layouts.PAIR_NETS[1:]))


def test_labels_on_either_text_layer_name_nets(build):
    swapped = {5: 16, 16: 5}
    description = pair()
    description["labels"] = [((layer, swapped[datatype]), x, y, text)
                             for (layer, datatype), x, y, text in description["labels"]]
    assert geometry.check(build(description), spec("pair_split")) == []


def test_row_in_subcell_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair_split")
    child = layout.create_cell("pair_row")
    draw(layout, child, layouts.row(layouts.PAIR_FINGERS, layouts.PAIR_NETS))
    draw(layout, top, layouts.ring())
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    gds = tmp_path / "hierarchy.gds"
    layout.write(str(gds))
    assert geometry.check(gds, spec("pair_split")) == []


# CENTROID

def test_centroid_six_nm_off_fails(build):
    gds = build(pair(shifts={index: 6 for index in A_FINGERS}))
    assert_fails(geometry.check(gds, spec("pair_split")), "centroid mismatch")


def test_centroid_five_nm_off_passes(build):
    gds = build(pair(shifts={index: 5 for index in A_FINGERS}))
    assert geometry.check(gds, spec("pair_split")) == []


@pytest.mark.parametrize("moved", [A_FINGERS, B_FINGERS], ids=["M1_off", "M2_off"])
def test_centroid_either_member_off_fails(build, moved):
    gds = build(pair(shifts={index: 6 for index in moved}))
    assert_fails(geometry.check(gds, spec("pair_split")), "centroid mismatch")


@pytest.mark.parametrize("extension, passes", [(10, True), (12, False)])
def test_centroid_limit_in_y(build, extension, passes):
    # widening the diff under both M1 fingers by 2*d nm pulls M1 down by d nm
    gds = build(pair(extend_bottom={index: extension for index in A_FINGERS}))
    failures = geometry.check(gds, spec("pair_split"))
    if passes:
        assert failures == []
    else:
        assert_fails(failures, "centroid mismatch")


def test_centroid_matches_hand_calculation(build):
    gds = build(layouts.row(layouts.HAND_FINGERS, layouts.HAND_NETS), "hand_centroid")
    design = geometry.Design(gds, "hand_centroid")
    member = {"name": "M1", "gate": "inp", "drain": "d1"}
    boxes = [gate.box for gate in geometry.member_gates(design.gates, member)]

    # narrow finger x 750..900, wide finger x 1200..1500, both y 0..500 (dbu = 1 nm)
    narrow_area, narrow_x = 150 * 500, (750 + 900) / 2
    wide_area, wide_x = 300 * 500, (1200 + 1500) / 2
    expected_x = (narrow_area * narrow_x + wide_area * wide_x) / (narrow_area + wide_area)
    assert expected_x == 1175.0

    x, y = geometry.centroid(boxes)
    assert len(boxes) == 2
    assert (x, y) == (1175, 250)
    assert geometry.check(gds, spec("hand_centroid")) == []


def test_member_without_gate_matches_by_drain(build):
    gds = build(layouts.row(layouts.HAND_FINGERS, layouts.HAND_NETS), "mirror")
    assert geometry.check(gds, spec("mirror")) == []


def test_member_with_no_gate_fails(build):
    gds = build(pair())
    assert_fails(geometry.check(gds, spec("missing_gate")), "no gate for member")


# END DUMMIES

@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_end_dummy_fails(build, end):
    keep = slice(1, None) if end == "left" else slice(None, -1)
    nets = layouts.PAIR_NETS[1:] if end == "left" else layouts.PAIR_NETS[:-1]
    gds = build(pair(fingers=layouts.PAIR_FINGERS[keep], nets=nets))
    failures = geometry.check(gds, spec("pair_split"))
    assert_fails(failures, "missing end dummy")
    assert f"{end} end" in failures[0]


# RINGS

def test_closed_ring_passes(build):
    assert geometry.check(build(layouts.ring(), "ring_only"), spec("ring_only")) == []


@pytest.mark.parametrize("gap", ["tap_gap", "met1_gap"])
def test_ring_with_gap_fails(build, gap):
    gds = build(pair(ring=layouts.ring(**{gap: True})))
    assert_fails(geometry.check(gds, spec("pair_split")), "ring not closed")


def test_ring_on_wrong_net_fails(build):
    gds = build(pair(ring=layouts.ring(net="vdd")))
    assert_fails(geometry.check(gds, spec("pair_split")), "ring on wrong net")


def test_ring_beside_group_fails(build):
    gds = build(pair(ring=layouts.ring(inner=(4000, -500, 5000, 1300))))
    assert_fails(geometry.check(gds, spec("pair_split")), "ring not closed")


def test_ring_with_wrong_implant_fails(build):
    gds = build(layouts.ring(), "ring_only")
    assert_fails(geometry.check(gds, spec("ntap_ring")), "ring not closed")


# UNREADABLE INPUT

def test_missing_gds_fails(tmp_path):
    assert_fails(geometry.check(tmp_path / "absent.gds", spec("pair_split")), "cannot check")


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "noise.gds"
    gds.write_bytes(b"not a stream file at all")
    assert_fails(geometry.check(gds, spec("pair_split")), "cannot check")


def test_empty_gds_fails(build):
    gds = build({"rects": [], "labels": []})
    assert_fails(geometry.check(gds, spec("pair_split")), "cannot check")


def test_missing_json_fails(build, tmp_path):
    assert_fails(geometry.check(build(pair()), tmp_path / "absent.json"), "cannot check")


@pytest.mark.parametrize("name", ["garbled", "missing_key", "wrong_type", "unknown_group"])
def test_bad_json_fails(build, name):
    failures = geometry.check(build(pair()), spec(name))
    assert_fails(failures, "cannot check")


def test_missing_key_is_named(build):
    [failure] = geometry.check(build(pair()), spec("missing_key"))
    assert "grid_um" in failure


# COMMAND LINE

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "eurymatch.geometry", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_cli_passes(build):
    result = run_cli(build(pair()), spec("pair_split"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["geometry ok: pair_split"]


def test_cli_check_failure_exits_one(build, tmp_path):
    clean = build(pair())
    shifted = write_gds(tmp_path / "shifted.gds", "pair_split",
                        pair(shifts={index: 6 for index in A_FINGERS}))
    result = run_cli(clean, spec("pair_split"), shifted, spec("pair_split"))
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert lines[0] == "geometry ok: pair_split"
    assert lines[1].startswith("geometry FAIL: pair_split: centroid mismatch")
    assert len(lines) == 2


def test_cli_unreadable_exits_two(build, tmp_path):
    shifted = build(pair(shifts={index: 6 for index in A_FINGERS}))
    result = run_cli(shifted, spec("pair_split"), tmp_path / "absent.gds", spec("pair_split"))
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1].startswith("geometry FAIL: pair_split: cannot check")


def test_cli_odd_arguments_exits_two(build):
    assert run_cli(build(pair())).returncode == 2
