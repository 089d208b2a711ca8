from statistics import median

import pytest

from eurymatch import kit
from eurymatch.cells import CELLS
from eurymatch.magic import pseudo
from eurymatch.magic.draw import PAD_HALF_X, RISER, RISER_PITCH, STAGE, TRACK, Box, Script
from eurymatch.params import PseudoRes
from eurymatch.rows import Member, Row, Section

PORTS = ("out", "inn", "ref", "inp", "vn", "vp", "vbc", "vdd", "vss")
SIX_ROWS = PseudoRes(w=0.42, l=3.5, replica=24, replica_rows=6)
START = 5.0
NEXT = kit.snap(START + RISER_PITCH)


def shapes(lines):
    """(command, Box in um) of every paint and label, such as "paint m3" or "label n1m c m3", the stage
    taken back off y."""
    found, box = [], None
    for line in lines:
        words = line.split()
        if words[:2] == ["box", "values"]:
            left, bottom, right, top = (int(word) * kit.GRID_UM for word in words[2:])
            box = Box(round(left, 3), round(bottom - STAGE, 3), round(right, 3), round(top - STAGE, 3))
        elif words and words[0] in ("paint", "label"):
            found.append((line, box))
    return found


def centre_x(box):
    return round((box.left + box.right) / 2, 3)


@pytest.fixture(scope="module")
def committed():
    return pseudo.layout(CELLS["pseudo_res"], "pseudo_res")


# GROUPS

def test_groups_name_both_chains_and_the_ring():
    found = pseudo.groups(CELLS["pseudo_res"], "pseudo_res")
    assert found["cell"] == "pseudo_res"
    (group,) = found["groups"]
    assert group["device"] == "sky130_fd_pr__pfet_01v8_lvt"
    assert group["members"] == [
        {"name": "inverting", "source": "out", "through": ["n1a1", "n1a2", "n1a3", "n1m", "n1b1", "n1b2", "n1b3"],
         "drain": "inn"},
        {"name": "non_inverting", "source": "ref", "through": ["p1a1", "p1a2", "p1a3", "p1m", "p1b1", "p1b2", "p1b3"],
         "drain": "inp"},
    ]
    assert found["rings"] == [{"name": "ring_sub", "tap": "p", "net": "vss", "encloses": ["pseudo_resistors"]}]


def test_groups_follow_the_series_count():
    members = pseudo.groups(PseudoRes(w=0.42, l=3.5, series=2), "demo")["groups"][0]["members"]
    assert [member["through"] for member in members] == [["n1a1", "n1m", "n1b1"], ["p1a1", "p1m", "p1b1"]]


# SECTIONS

@pytest.mark.parametrize("params", [CELLS["pseudo_res"], SIX_ROWS], ids=["committed", "six_rows"])
def test_band_sections_hold_the_elements(params):
    inner, upper, lower = pseudo.band_sections(params)
    (near, first, second), (far, far_first, far_second) = params.SIDES
    assert (inner.tap, inner.net) == ("n", params.nets(near)["w"])
    assert inner.rows == tuple(params.element_rows(near, first, second))
    for section in (upper, lower):
        assert (section.tap, section.net) == ("n", params.nets(far)["w"])
        assert len(section.rows) == 1
    assert upper.rows + lower.rows == tuple(params.element_rows(far, far_first, far_second))


@pytest.mark.parametrize("params", [CELLS["pseudo_res"], SIX_ROWS], ids=["committed", "six_rows"])
def test_split_sections_keep_one_replica_section_for_the_band(params):
    for side, _, _ in params.SIDES:
        q = params.nets(side)["q"]
        column, band = pseudo.split_sections(params, side)
        assert [*column, band] == params.column_sections(side)
        assert band.net == q
        assert all(set(row.members) == {"replica"} for row in band.rows)

        replicas = [section for section in column if section.net == q]
        assert len(replicas) == params.replica_rows // 2 - 1
        assert [list(row.members) for row in replicas[0].rows] == [["replica"], ["self"], ["replica"]]
        assert replicas[0].rows[1].placements == (("self", params.self_fingers),)
        for section in replicas[1:]:
            assert [list(row.members) for row in section.rows] == [["replica"], ["replica"]]


# PLACED WIRING

def drawn_wiring():
    script = Script()
    wiring = pseudo.PlacedWiring(script, START, keep=("kept",), positions={"placed": -7.0})
    wiring.add("shared", 1.0, -3.0)
    wiring.add("shared", 2.0, -4.0)
    wiring.add("alone", 3.0, -2.0)
    wiring.add("kept", 4.0, -2.5)
    wiring.add("placed", 5.0, -2.0)
    wiring.add("placed", 6.0, -2.0)
    box = wiring.draw(Box(-4.0, 0.0, 4.0, 7.0))
    return wiring, shapes(script.lines), box


def test_placed_wiring_risers():
    wiring, found, box = drawn_wiring()
    assert wiring.riser_x == {"shared": START, "kept": NEXT, "placed": -7.0}

    risers = sorted((centre_x(area), area.bottom, area.top) for command, area in found if command == "paint m3")
    assert risers == [(-7.0, 4.75, 6.25), (START, 0.75, 2.25), (NEXT, 3.75, 4.25)]
    reach = RISER / 2 + 0.1
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((-7.0 - reach, 0.0, NEXT + reach, 7.0))


def test_placed_wiring_labels_a_lone_track_on_metal2():
    wiring, found, _ = drawn_wiring()
    assert "alone" not in wiring.riser_x
    (area,) = [area for command, area in found if command == "label alone c m2"]
    assert (centre_x(area), (area.bottom + area.top) / 2) == pytest.approx((-2.0 + PAD_HALF_X + 0.3, 3.0))
    assert set(wiring.areas) == {"shared", "kept", "placed"}


def test_placed_wiring_tracks_reach_both_ends_and_the_riser():
    wiring, found, _ = drawn_wiring()
    tracks = {round((area.bottom + area.top) / 2, 3): (area.left, area.right) for command, area in found
              if command == "paint m2" and round(area.top - area.bottom, 3) == TRACK}
    reach = RISER / 2 + 0.1
    assert tracks == pytest.approx({
        1.0: (-3.0, START + reach),
        2.0: (-4.0, START + reach),
        3.0: (-2.0, 2.0),
        4.0: (-2.5, NEXT + reach),
        5.0: (-7.0 - reach, 2.0),
        6.0: (-7.0 - reach, 2.0),
    })


def test_placed_wiring_reach_alone_asks_for_a_riser():
    wiring = pseudo.PlacedWiring(Script(), 0.0)
    wiring.add("bias", 1.0, -1.0)
    wiring.reach("bias", 9.0)
    assert wiring.risers() == ["bias"]


# DRAW ROWS

def plain_row(dummies=0, placements=(("a", 2),)):
    members = {"a": Member("g", "d", "s"), "b": Member("g", "e", "t")}
    return Row("pfet_01v8_lvt", 1.0, 1.0, members, placements, dummies, ("g",))


@pytest.mark.parametrize("middle", [plain_row(dummies=1), plain_row(placements=(("a", 1), ("b", 1)))],
                         ids=["dummies", "isolation"])
def test_draw_rows_refuses_off_gates_in_a_middle_row(middle):
    assert middle.off_fingers()
    section = Section("n", "well", (plain_row(dummies=1), middle, plain_row(dummies=1)))
    with pytest.raises(ValueError, match=r"^row 1 of a section on well has off gates"):
        pseudo.draw_rows(Script(), pseudo.PlacedWiring(Script(), 0.0), section, 0.0)


def test_draw_rows_takes_off_gates_in_the_outer_rows():
    script = Script()
    section = Section("n", "well", (plain_row(dummies=1), plain_row(), plain_row(dummies=1)))
    box = pseudo.draw_rows(script, pseudo.PlacedWiring(script, 0.0), section, 0.0)
    assert box.bottom == pytest.approx(0.0) and box.top > 1.0
    command, well = shapes(script.lines)[-1]
    assert command == "paint nwell"
    assert (well.left, well.bottom, well.right, well.top) == pytest.approx((box.left, box.bottom, box.right, box.top))


# WHOLE CELL

def test_layout_gives_script_and_groups(committed):
    text, found = committed
    assert text.startswith("drc off\n") and text.endswith("quit -noprompt\n")
    assert found == pseudo.groups(CELLS["pseudo_res"], "pseudo_res")


def test_layout_makes_every_port(committed):
    lines = committed[0].splitlines()
    ports = [lines[index - 1].split()[1] for index, line in enumerate(lines) if line == "port make"]
    assert sorted(ports) == sorted(PORTS)


def wells(text):
    """n-wells of the band and of each column, the band being the wells across the median centre."""
    boxes = [area for command, area in shapes(text.splitlines()) if command == "paint nwell"]
    middle = median(centre_x(box) for box in boxes)
    band = [box for box in boxes if box.left < middle < box.right]
    left = [box for box in boxes if box.right < min(edge.left for edge in band)]
    right = [box for box in boxes if box.left > max(edge.right for edge in band)]
    assert len(band) + len(left) + len(right) == len(boxes)
    return band, left, right


def test_columns_are_mirror_images_about_the_band(committed):
    text, _ = committed
    band, left, right = wells(text)
    centre = (min(box.left for box in band) + max(box.right for box in band)) / 2
    assert len(band) == 5 and len(left) == len(right) == 4

    def mirrored(box):
        return pytest.approx((2 * centre - box.right, box.bottom, 2 * centre - box.left, box.top))

    by_height = sorted(right, key=lambda box: box.bottom)
    assert [mirrored(box) for box in by_height] == [(box.left, box.bottom, box.right, box.top)
                                                    for box in sorted(left, key=lambda box: box.bottom)]

    # risers of every net against its twin on the other side
    risers = {}
    for command, area in shapes(text.splitlines()):
        verb, net, *layer = command.split()
        if verb == "label" and layer == ["c", "m3"] and net[:2] in ("n1", "p1"):
            risers.setdefault(net, []).append(centre_x(area))
    roles = {net[2:] for net in risers if net.startswith("n1")}
    assert roles == {net[2:] for net in risers if net.startswith("p1")}
    for role in roles:
        twins = sorted(2 * centre - x for x in risers[f"p1{role}"])
        assert twins == pytest.approx(sorted(risers[f"n1{role}"])), role

    # m has one riser in its column and one on the band's flank
    column, flank = sorted(risers["n1m"])
    assert min(box.left for box in left) < column < max(box.right for box in left)
    assert max(box.right for box in left) < flank < min(box.left for box in band)
    assert column == pytest.approx(2 * centre - max(risers["p1m"]))
