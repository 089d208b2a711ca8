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
REF_FINGERS = (1, 6)
M1_FINGERS = (3, 4)
ISOLATION_FINGERS = (2, 5)
REFERENCE = {"name": "REF", "gate": "g", "drain": "g", "source": "sref"}
OUTPUT = {"name": "M1", "gate": "g", "drain": "d1", "source": "s1"}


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


def mirror(**row_options):
    return layouts.row(layouts.MIRROR_FINGERS, layouts.MIRROR_NETS, **row_options)


def resistors(segments=layouts.MIRRORED_SEGMENTS, ring=None, **row_options):
    return layouts.combine(layouts.resistor_row(segments, **row_options),
                           ring if ring is not None else layouts.ring(inner=layouts.RESISTOR_FRAME))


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


# DEGENERATED MIRROR

def test_mirror_members_told_apart_by_drain_and_source(build):
    gds = build(mirror(), "degenerated_mirror")
    design = geometry.Design(gds, "degenerated_mirror")
    assert geometry.member_gates(design.gates, REFERENCE) == [design.gates[i] for i in REF_FINGERS]
    assert geometry.member_gates(design.gates, OUTPUT) == [design.gates[i] for i in M1_FINGERS]

    # isolation fingers sit between two member sources and belong to no member
    isolation = [(design.gates[i].poly_net, set(design.gates[i].sd_nets)) for i in ISOLATION_FINGERS]
    assert isolation == [("vss", {"sref", "s1"})] * 2
    assert geometry.check(gds, spec("degenerated_mirror")) == []


def test_mirror_centroid_matches_hand_calculation(build):
    design = geometry.Design(build(mirror(), "degenerated_mirror"), "degenerated_mirror")

    # finger i spans x 300 + 450 i .. 450 + 450 i over y 0..500, and equal fingers average centres
    for member, fingers in ((REFERENCE, REF_FINGERS), (OUTPUT, M1_FINGERS)):
        expected_x = sum(375 + 450 * index for index in fingers) / len(fingers)
        assert expected_x == 1950.0
        boxes = [gate.box for gate in geometry.member_gates(design.gates, member)]
        assert geometry.centroid(boxes) == (1950, 250)


@pytest.mark.parametrize("finger", [REF_FINGERS[0], M1_FINGERS[0]], ids=["REF_off", "M1_off"])
def test_mirror_finger_moved_fails(build, finger):
    # one of two equal fingers moved by 12 nm moves its member by 6 nm
    gds = build(mirror(shifts={finger: 12}), "degenerated_mirror")
    assert_fails(geometry.check(gds, spec("degenerated_mirror")), "centroid mismatch")


def test_mirror_wrong_source_finds_no_gate(build):
    gds = build(mirror(), "degenerated_mirror")
    assert_fails(geometry.check(gds, spec("mirror_wrong_source")), "no gate for member M1")


def stack(**row_options):
    return layouts.row(layouts.STACK_FINGERS, layouts.STACK_NETS, **row_options)


def test_series_reference_is_one_member(build):
    gds = build(stack(), "stacked_reference")
    design = geometry.Design(gds, "stacked_reference")
    member = {"name": "REF", "gate": "g", "drain": "g", "source": "sref", "through": ["nref"]}
    assert geometry.member_gates(design.gates, member) == [design.gates[4], design.gates[5]]

    # fingers 4 and 5 average to x 300 + 450 * 4.5 + 75 and M1's 1, 2, 7 and 8 to the same
    assert geometry.centroid([gate.box for gate in design.gates[4:6]]) == (2400, 250)
    assert geometry.check(gds, spec("stacked_reference")) == []


def test_series_reference_without_through_has_no_gate(build):
    gds = build(stack(), "stacked_reference")
    assert_fails(geometry.check(gds, spec("stacked_no_through")), "no gate for member REF")


@pytest.mark.parametrize("case", ["through_type", "through_items", "through_no_source"])
def test_bad_through_cannot_check(build, case):
    gds = build(stack(), "stacked_reference")
    assert_fails(geometry.check(gds, spec(case)), "cannot check")


# MIM PLATES

def mim(capm=True):
    """A metal3 plate under capm and a metal4 top plate on a via3, and a via3 off the capm to a metal4 strap."""
    rects = [((70, 20), 0, 0, 2000, 2000), ((70, 44), 500, 500, 700, 700), ((71, 20), 200, 200, 1400, 1800),
             ((70, 44), 1700, 900, 1900, 1100), ((71, 20), 1650, 850, 1950, 1150)]
    if capm:
        rects.append(((89, 44), 100, 100, 1500, 1900))
    return {"rects": rects, "labels": [((70, 5), 1800, 100, "bottom"), ((71, 5), 800, 1000, "top")]}


def test_via3_on_capm_keeps_the_plates_apart(build):
    design = geometry.Design(build(mim(), "mim"), "mim")
    assert design.net_name("met4", db.Point(800, 1000)) == "top"
    assert design.net_name("met3", db.Point(50, 50)) == "bottom"
    assert design.net_name("met4", db.Point(1800, 1000)) == "bottom"


def test_via3_without_capm_joins_metal3_and_metal4(build):
    design = geometry.Design(build(mim(capm=False), "mim"), "mim")
    assert design.net_name("met4", db.Point(800, 1000)) == design.net_name("met3", db.Point(50, 50))


# RESISTORS

def test_resistor_body_does_not_conduct(build):
    design = geometry.Design(build(resistors(), "resistor_row"), "resistor_row")
    heads = [sorted(name or "" for name in body.heads.values()) for body in design.bodies]
    assert heads == [["", ""], ["", "ra1"], ["", "rb1"], ["", "rb2"], ["", "ra2"], ["", ""]]
    assert len(design.resistor_rows) == 1


def test_mirrored_resistors_pass(build):
    assert geometry.check(build(resistors(), "resistor_row"), spec("resistor_row")) == []


def test_resistor_centroid_matches_hand_calculation(build):
    design = geometry.Design(build(resistors(), "resistor_row"), "resistor_row")

    # segment i spans x 1000 i .. 1000 i + 350 over y 0..2000; R1 is on i = 1, 4 and R2 on i = 2, 3
    expected = {"R1": ((1175 + 4175) / 2, 1000), "R2": ((2175 + 3175) / 2, 1000)}
    assert expected["R1"] == expected["R2"] == (2675, 1000)
    for name, ends in (("R1", ["ra1", "ra2"]), ("R2", ["rb1", "rb2"])):
        chain, reason = geometry.resistor_chain(design, {"name": name, "ends": ends})
        assert reason is None and len(chain) == 2
        assert geometry.centroid([body.box for body in chain]) == expected[name]


def test_copied_resistors_fail(build):
    # R1 on segments 1 and 3, R2 on 2 and 4, so R2 sits one 1 um pitch to the right
    gds = build(resistors(layouts.COPIED_SEGMENTS), "resistor_row")
    failures = geometry.check(gds, spec("resistor_row"))
    assert_fails(failures, "centroid mismatch")
    assert "R1 at (2.1750, 1.0000) um and R2 at (3.1750, 1.0000) um" in failures[0]


@pytest.mark.parametrize("segment", [1, 2], ids=["R1_off", "R2_off"])
def test_resistor_segment_moved_fails(build, segment):
    # one of two equal segments moved by 12 nm moves its resistor by 6 nm
    gds = build(resistors(shifts={segment: 12}), "resistor_row")
    assert_fails(geometry.check(gds, spec("resistor_row")), "centroid mismatch")


@pytest.mark.parametrize("end", ["left", "right"])
def test_resistor_end_body_member_fails(build, end):
    segments = layouts.MIRRORED_SEGMENTS[1:] if end == "left" else layouts.MIRRORED_SEGMENTS[:-1]
    failures = geometry.check(build(resistors(segments), "resistor_row"), spec("resistor_row"))
    assert_fails(failures, "missing end dummy")
    assert f"{end} end body" in failures[0] and "member R1" in failures[0]


def test_resistor_chain_with_missing_join_fails(build):
    gds = build(resistors(unjoined=("A",)), "resistor_row")
    failures = geometry.check(gds, spec("resistor_row"))
    assert_fails(failures, "no resistor chain for member R1 in group res")
    assert "unnamed net" in failures[0]


def test_resistor_join_touching_third_body_fails(build):
    # stretch the top join of R1 (segments 1 and 4) to the head of the dummy on segment 5
    dummy = 5 * layouts.SEGMENT_PITCH + layouts.SEGMENT_WIDTH // 2
    head = layouts.BODY_LENGTH + layouts.HEAD_LENGTH // 2
    joined = dummy - layouts.SEGMENT_PITCH
    branch = {"rects": [(layouts.MCON, dummy - 50, head - 50, dummy + 50, head + 50),
                        (layouts.MET1, joined - 100, head - 150, dummy + 100, head + 150)],
              "labels": []}
    gds = build(layouts.combine(resistors(), branch), "resistor_row")
    failures = geometry.check(gds, spec("resistor_row"))
    assert_fails(failures, "no resistor chain for member R1 in group res")
    assert "carries 2 other bodies" in failures[0]


def test_ring_beside_resistors_fails(build):
    gds = build(resistors(ring=layouts.ring(inner=(7000, -1200, 9000, 3200))), "resistor_row")
    assert_fails(geometry.check(gds, spec("resistor_row")), "ring not closed")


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


# MIM ARRAYS

# columns and rows from the bottom left of layouts.CAP_ARRAY
CIN_P_UNITS = [(1, 2), (4, 2), (2, 1), (3, 1)]
SIDE_GAPS = {"left": (0, 1), "right": (5, 2), "bottom": (2, 0), "top": (3, 3)}


def caps(rows=layouts.CAP_ARRAY, ring=None, **array_options):
    return layouts.combine(layouts.cap_array(rows, **array_options),
                           ring if ring is not None else layouts.ring(inner=layouts.cap_frame(rows)))


def test_clean_cap_array_passes(build):
    assert geometry.check(build(caps(), "cap_array"), spec("cap_array")) == []


def test_units_resolve_to_plate_nets(build):
    design = geometry.Design(build(caps(), "cap_array"), "cap_array")
    plates = [(unit.top, unit.bottom) for unit in design.units]
    assert len(plates) == 24
    assert plates.count(("vss", "vss")) == 16
    assert plates.count(("inp", "in_p")) == plates.count(("inn", "in_n")) == 4


def test_plate_labels_on_pin_layers_name_nets(build):
    swapped = {5: 16, 16: 5}
    description = caps()
    description["labels"] = [((layer, swapped[datatype]), x, y, text)
                             for (layer, datatype), x, y, text in description["labels"]]
    assert geometry.check(build(description, "cap_array"), spec("cap_array")) == []


def test_cap_centroid_matches_hand_calculation(build):
    # three Cin_p units cut to 10 um x 5 um about their centres, the one at column 4 kept 10 um square
    sizes = {position: (10000, 5000) for position in CIN_P_UNITS if position != (4, 2)}
    gds = build(caps(sizes=sizes), "cap_array")
    design = geometry.Design(gds, "cap_array")
    members, missing = geometry.resolve(geometry.load_spec(spec("cap_array"))["groups"][0], design)
    assert missing == []

    # centres at 13 um times column and row, weights 50 and 100 square um
    expected_x = (50 * 13000 + 100 * 52000 + 50 * 26000 + 50 * 39000) / 250
    expected_y = (50 * 26000 + 100 * 26000 + 50 * 13000 + 50 * 13000) / 250
    assert (expected_x, expected_y) == (36400.0, 20800.0)
    assert geometry.centroid([unit.box for unit in members["Cin_p"]]) == (36400, 20800)
    assert geometry.centroid([unit.box for unit in members["Cin_n"]]) == (32500, 19500)

    failures = geometry.check(gds, spec("cap_array"))
    assert_fails(failures, "centroid mismatch")
    assert "Cin_p at (36.4000, 20.8000) um and Cin_n at (32.5000, 19.5000) um" in failures[0]


@pytest.mark.parametrize("shift, passes", [((5, 0), True), ((6, 0), False), ((0, 5), True), ((0, 6), False)],
                         ids=["x_5nm", "x_6nm", "y_5nm", "y_6nm"])
def test_cap_centroid_limit(build, shift, passes):
    failures = geometry.check(build(caps(member_shifts={"A": shift}), "cap_array"), spec("cap_array"))
    if passes:
        assert failures == []
    else:
        assert_fails(failures, "centroid mismatch")


@pytest.mark.parametrize("letter", ["A", "B"], ids=["Cin_p_off", "Cin_n_off"])
def test_cap_either_member_off_fails(build, letter):
    gds = build(caps(member_shifts={letter: (6, 0)}), "cap_array")
    assert_fails(geometry.check(gds, spec("cap_array")), "centroid mismatch")


def test_member_with_several_plate_pairs(build):
    gds = build(caps(layouts.FEEDBACK_ARRAY), "cap_array")
    design = geometry.Design(gds, "cap_array")
    member = {"name": "Cf", "plates": [["inn", "out"], ["inp", "fb_p"]]}
    units = geometry.member_units(design.units, member)
    assert sorted((unit.top, unit.bottom) for unit in units) == [("inn", "out")] * 2 + [("inp", "fb_p")] * 2
    assert geometry.centroid([unit.box for unit in units]) == (32500, 19500)
    assert geometry.check(gds, spec("cap_feedback")) == []


def test_plates_are_matched_top_first(build):
    # Cin_n listed as in_n over inn, the wrong way up
    failures = geometry.check(build(caps(), "cap_array"), spec("cap_wrong_plates"))
    assert failures == ["no unit for member Cin_n in group inputs"]


@pytest.mark.parametrize("letter", [" ", "D"], ids=["empty", "dummy"])
def test_inner_position_may_be_empty_or_dummy(build, letter):
    rows = ["DDDDDDD", "DAB BAD", "DBA ABD", "DDDDDDD"]
    rows = layouts.replaced(layouts.replaced(rows, 3, 1, letter), 3, 2, letter)
    assert geometry.check(build(caps(rows), "cap_array"), spec("cap_array")) == []


@pytest.mark.parametrize("side", list(SIDE_GAPS))
def test_missing_ring_dummy_fails(build, side):
    rows = layouts.replaced(layouts.CAP_ARRAY, *SIDE_GAPS[side], " ")
    failures = geometry.check(build(caps(rows), "cap_array"), spec("cap_array"))
    assert_fails(failures, "dummy ring incomplete: group inputs")
    count = 4 if side in ("left", "right") else 6
    assert f"1 of {count} positions on the {side} side" in failures[0]


def test_missing_ring_corner_fails_on_both_sides(build):
    rows = layouts.replaced(layouts.CAP_ARRAY, 0, 3, " ")
    failures = geometry.check(build(caps(rows), "cap_array"), spec("cap_array"))
    assert failures == [
        "dummy ring incomplete: group inputs: 1 of 4 positions on the left side hold no dummy unit, "
        "first at (0.0000, 39.0000) um",
        "dummy ring incomplete: group inputs: 1 of 6 positions on the top side hold no dummy unit, "
        "first at (0.0000, 39.0000) um"]


def test_ring_dummy_on_wrong_net_is_missing(build):
    rows = layouts.replaced(layouts.CAP_ARRAY, 5, 1, "W")
    failures = geometry.check(build(caps(rows), "cap_array"), spec("cap_array"))
    assert_fails(failures, "dummy ring incomplete")
    assert "on the right side" in failures[0] and "first at (65.0000, 13.0000) um" in failures[0]


@pytest.mark.parametrize("offset, passes", [(5, True), (6, False), (1000, False)])
def test_units_off_grid_cannot_be_checked(build, offset, passes):
    # Two neighbouring Cin_p units moved towards each other keep its centroid. No pitch absorbs that,
    # so the fitted grid misses them by 23/24 of the offset.
    shifts = {(2, 1): (offset, 0), (3, 1): (-offset, 0)}
    failures = geometry.check(build(caps(unit_shifts=shifts), "cap_array"), spec("cap_array"))
    if passes:
        assert failures == []
    else:
        assert failures == ["cannot check: group inputs: units are not on one grid"]


def test_different_pitch_in_x_and_y_passes(build):
    pitch = (13360, 20000)
    ring = layouts.ring(inner=layouts.cap_frame(layouts.CAP_ARRAY, pitch))
    gds = build(caps(ring=ring, pitch=pitch), "cap_array")
    assert geometry.check(gds, spec("cap_array")) == []


def test_uneven_row_pitch_cannot_be_checked(build):
    # four member rows, the upper two and the dummy row above them raised by 1 um
    rows = ["DDDDDD", "DABBAD", "DBAABD", "DBAABD", "DABBAD", "DDDDDD"]
    shifts = {(column, row): (0, 1000) for column in range(6) for row in range(3, 6)}
    gds = build(caps(rows, unit_shifts=shifts), "cap_array")
    assert geometry.check(gds, spec("cap_array")) == ["cannot check: group inputs: units are not on one grid"]


@pytest.mark.parametrize("rows, expected", [
    (["DDDDDD", "DABBAD", "DDDDDD"], []),
    (["DABBAD", "DDDDDD"], ["1 of 3 positions on the left side", "1 of 3 positions on the right side",
                            "6 of 6 positions on the top side"]),
    (["DABBAD"], ["member units fill one row and no dummy beside it gives the pitch"]),
], ids=["ring", "no_top_row", "no_dummy_beside"])
def test_single_row_takes_row_pitch_from_dummies(build, rows, expected):
    # Cin_p on columns 1 and 4, Cin_n on 2 and 3, rows 20 um apart
    pitch = (13000, 20000)
    ring = layouts.ring(inner=layouts.cap_frame(rows, pitch))
    failures = geometry.check(build(caps(rows, ring=ring, pitch=pitch), "cap_array"), spec("cap_array"))
    assert len(failures) == len(expected), failures
    for failure, text in zip(failures, expected):
        assert failure.split(": ")[0] in ("dummy ring incomplete", "cannot check") and text in failure


def test_single_unit_group_has_no_pitch(build):
    gds = build(caps(["DDD", "DAD", "DDD"]), "cap_array")
    failures = geometry.check(gds, spec("cap_single"))
    assert_fails(failures, "cannot check: group inputs: member units take one grid position")


@pytest.mark.parametrize("gap", ["tap_gap", "met1_gap"])
def test_ring_with_gap_around_caps_fails(build, gap):
    ring = layouts.ring(inner=layouts.cap_frame(layouts.CAP_ARRAY), **{gap: True})
    gds = build(caps(ring=ring), "cap_array")
    assert_fails(geometry.check(gds, spec("cap_array")), "ring not closed")


def test_ring_beside_caps_fails(build):
    gds = build(caps(ring=layouts.ring(inner=(80000, -8000, 90000, 47000))), "cap_array")
    failures = geometry.check(gds, spec("cap_array"))
    assert failures == ["ring not closed: ring_sub: tap ring does not enclose inputs"]


@pytest.mark.parametrize("name, key", [
    ("cap_no_plates", "missing key 'plates'"), ("cap_plates_type", "key 'plates'"),
    ("cap_empty_plates", "lists no plate pairs"), ("cap_three_nets", "exactly two net names"),
    ("cap_pair_type", "exactly two net names"), ("cap_same_net", "names inn twice"),
    ("cap_no_dummy_net", "missing key 'dummy_net'"), ("cap_dummy_net_type", "key 'dummy_net'")])
def test_bad_capacitor_entry_fails(build, name, key):
    failures = geometry.check(build(caps(), "cap_array"), spec(name))
    assert_fails(failures, "cannot check")
    assert key in failures[0]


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


@pytest.mark.parametrize("name, key", [
    ("resistor_no_ends", "'ends'"), ("resistor_three_ends", "'ends'"),
    ("resistor_ends_type", "'ends'"), ("resistor_ends_string", "'ends'"),
    ("unknown_kind", "kind"), ("source_type", "'source'"), ("mos_no_drain", "'drain'")])
def test_bad_group_entry_fails(build, name, key):
    failures = geometry.check(build(resistors(), "resistor_row"), spec(name))
    assert_fails(failures, "cannot check")
    assert key in failures[0]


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
