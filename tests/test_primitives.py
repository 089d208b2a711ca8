import re

import pytest

from eurymatch import magic, spice
from eurymatch.cells import CELLS
from eurymatch.params import MirrorDegen, ResArray, mirrored_sequence

# units in parallel, which the writer gives as m and again as mult
UNITS = re.compile(r" m=(\d+) mult=\1$")


def centre(sequence, name):
    places = [index for index, owner in enumerate(sequence) if owner == name]
    return sum(places) / len(places)


# SEQUENCES

@pytest.mark.parametrize("pattern", ["ABBA", "interdigitated"])
def test_every_name_centred(pattern):
    sequence = mirrored_sequence("ABCD", 4, pattern, centre=["R"])
    assert sequence == sequence[::-1]
    for name in "ABCDR":
        assert centre(sequence, name) == 8.0


def test_abba_and_interdigitated_differ():
    assert "".join(mirrored_sequence("AB", 4, "ABBA")) == "ABBAABBA"
    assert "".join(mirrored_sequence("AB", 4, "interdigitated")) == "ABABBABA"


def test_odd_count_goes_in_the_middle_of_the_centre():
    assert mirrored_sequence(["T"], 1, "ABBA", centre=["g"] * 4) == ["g", "g", "T", "g", "g"]
    with pytest.raises(ValueError):
        mirrored_sequence("AB", 1, "ABBA")


# RES_ARRAY

def test_res_array_sequence_has_end_dummies():
    sequence = ResArray(w=0.69, l=10, names=("R2", "R3"), segments=2, dummies=2).sequence()
    assert sequence == [None, None, "R2", "R3", "R3", "R2", None, None]


@pytest.mark.parametrize("field, fields", [
    ("w", {"w": 1.0}),
    ("pattern", {"pattern": "common_centroid_2d"}),
    ("names", {"names": ("R1", "R1")}),
    ("names", {"names": ()}),
    ("segments", {"segments": 3}),
    ("dummies", {"dummies": 0}),
    ("multiplier", {"multiplier": 2}),
])
def test_res_array_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        ResArray(**{"w": 0.69, "l": 10, **fields})


def test_res_array_netlist_chains_width_named_segments():
    lines = spice.netlist(ResArray(w=0.69, l=10, names=("R2", "R3"), segments=2), "demo").splitlines()
    assert ".subckt demo r2a r2b r3a r3b vss" in lines
    assert "XR2_1 r2a R2_1 vss sky130_fd_pr__res_xhigh_po_0p69 L=10" in lines
    assert "XR2_2 R2_1 r2b vss sky130_fd_pr__res_xhigh_po_0p69 L=10" in lines
    assert sum(line.startswith("XRDUMMY") for line in lines) == 2


# MIRROR_DEGEN

def test_mirror_reference_sits_in_the_middle():
    mirror = MirrorDegen(w=2, l=6, ratio=8, fingers=2)
    placements = mirror.placements()
    assert placements[len(placements) // 2] == ("g", 1)
    assert [net for net, _ in placements] == [net for net, _ in reversed(placements)]
    for net in mirror.outputs:
        assert sum(fingers for name, fingers in placements if name == net) == 8


def test_mirror_reference_resistor_is_ratio_times_longer():
    mirror = MirrorDegen(w=2, l=6, ratio=8, res_segments=2, res_dummies=1)
    sequence = mirror.resistor_sequence()
    assert sequence.count("g") == 16
    assert all(sequence.count(net) == 2 for net in mirror.outputs)
    assert sequence[0] is None and sequence[-1] is None


@pytest.mark.parametrize("field, fields", [
    ("device", {"device": "res_xhigh_po", "w": 0.69}),
    ("fingers", {"fingers": 3}),
    ("ratio", {"ratio": 6}),
    ("outputs", {"outputs": ("g",)}),
    ("outputs", {"outputs": ("d1", "d1")}),
    ("res_w", {"res_w": 1.0}),
    ("res_l", {"res_l": 0.4}),
    ("res_segments", {"res_segments": 3}),
    ("l", {"device": "pfet_01v8_lvt", "l": 0.3}),
])
def test_mirror_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        MirrorDegen(**{"w": 2, "l": 6, **fields})


def test_sink_mirror_netlist():
    lines = spice.netlist(CELLS["mirror_degen"], "mirror_degen").splitlines()
    mirror = CELLS["mirror_degen"]
    assert ".subckt mirror_degen g d3a d3b d4a d4b vss" in lines
    assert any(line.startswith("XMref1 nref g sref vss sky130_fd_pr__nfet_01v8_lvt") for line in lines)
    assert any(line.startswith("XM3a d3a g s3a vss") and line.endswith(f"m={mirror.units} mult={mirror.units}")
               for line in lines)
    reference = [line for line in lines if line.startswith("XRref_")]
    assert len(reference) == mirror.ratio * mirror.res_segments


def test_tail_mirror_body_and_resistors_on_vdd():
    lines = spice.netlist(CELLS["mirror_degen_tail"], "mirror_degen_tail").splitlines()
    assert ".subckt mirror_degen_tail g tail vdd vss" in lines
    assert any(line.startswith("XMtail tail g stail vdd sky130_fd_pr__pfet_01v8_lvt") for line in lines)
    assert all(line.split()[3] == "vdd" for line in lines if line.startswith("XR"))


def test_isolation_fingers_agree_between_views():
    # the schematic counts the off fingers from the row plans; the layout rows insert them themselves
    for cell in ("mirror_degen", "mirror_degen_tail", "mirror_degen_small", "mirror_degen_tail_small"):
        params = CELLS[cell]
        lines = spice.netlist(params, cell).splitlines()
        counted = sum(int(UNITS.search(line).group(1)) for line in lines if line.startswith("XOFF"))
        stack = params.reference_nets()
        members = {"g": magic.row.Member("g", "g", stack[0], tuple(stack[1:-1]))}
        members.update({net: magic.row.Member("g", net, params.source(net)) for net in params.outputs})
        rows = [magic.row.MosRow(params.device, params.w, params.l, members, plan, params.dummies, ["g"])
                for plan in params.array_rows()]
        assert sum(row.fingers.count("isolation") + row.fingers.count("dummy") for row in rows) == counted


# 2-D MIRROR

def two_d(**fields):
    values = {"w": 5, "l": 5, "ratio": 16, "reference_series": 2, "fingers": 2, "pattern": "common_centroid_2d",
              "rows": 8, "res_segments": 2, "res_rows": 2}
    values.update(fields)
    return MirrorDegen(**values)


@pytest.mark.parametrize("rows", [2, 4, 8])
def test_two_d_rows_are_point_symmetric(rows):
    mirror = two_d(rows=rows)
    plans = mirror.array_rows()
    assert len(plans) == rows + 1
    assert plans[rows // 2] == [("g", 2)]
    for index in range(rows // 2):
        assert plans[rows - index] == list(reversed(plans[index]))
    for net in mirror.outputs:
        places = [(index, slot) for index, plan in enumerate(plans) for slot, (name, _) in enumerate(plan)
                  if name == net]
        assert sum(fingers for plan in plans for name, fingers in plan if name == net) == mirror.units
        # slot positions about the row's centre, and rows about the reference row
        assert sum(slot - (len(plans[index]) - 1) / 2 for index, slot in places) == 0
        assert sum(index - rows / 2 for index, _ in places) == 0


def test_two_d_resistor_rows_share_every_resistor():
    mirror = two_d()
    (lower, lower_ends), (upper, upper_ends) = mirror.resistor_rows()
    assert upper == list(reversed(lower))
    assert lower.count("g") == mirror.ratio * mirror.res_segments // 2
    assert all(lower.count(net) == 1 for net in mirror.outputs)
    assert lower[0] is None and lower[-1] is None
    assert lower_ends["d3a"] == ("s3a", "ms3a") and upper_ends["d3a"] == ("ms3a", "vss")
    assert lower_ends["g"] == ("sref", "msref") and upper_ends["g"] == ("msref", "vss")


@pytest.mark.parametrize("field, fields", [
    ("rows", {"rows": 3}),
    ("rows", {"rows": 6}),
    ("rows", {"pattern": "ABBA", "rows": 2, "res_rows": 1}),
    ("res_rows", {"res_rows": 3}),
    ("res_rows", {"outputs": ("tail",), "rows": 2, "res_segments": 1, "res_rows": 2}),
    ("rows", {"rows": 0}),
])
def test_two_d_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        two_d(**fields)


def test_two_d_netlist_counts_every_resistor_row_dummy():
    mirror = two_d()
    lines = spice.netlist(mirror, "demo").splitlines()
    assert sum(line.startswith("XRDUMMY") for line in lines) == 2 * mirror.res_rows * mirror.res_dummies
    assert sum(line.startswith("XRref_") for line in lines) == mirror.ratio * mirror.res_segments
    assert not any(line.startswith("XISO") for line in lines)


@pytest.mark.parametrize("count", [3, 5, 9])
def test_two_d_rows_placed_mirrored_about_the_reference(count):
    ups = magic.array.orientations(count)
    assert ups[count // 2]
    assert all(ups[index] != ups[count - 1 - index] for index in range(count // 2))
    mirror = two_d(rows=count - 1)
    members = {"g": magic.row.Member("g", "g", "sref", ("nref",))}
    members.update({net: magic.row.Member("g", net, mirror.source(net)) for net in mirror.outputs})
    rows = [magic.row.MosRow(mirror.device, mirror.w, mirror.l, members, plan, 1, ["g", "vss"], gates_up=up)
            for plan, up in zip(mirror.array_rows(), ups)]
    centres, taps = magic.array.row_centres(rows, ups)
    assert all(centres[index] == pytest.approx(-centres[count - 1 - index]) for index in range(count))
    assert centres == sorted(centres)
    assert taps


def test_mirror_groups_name_devices_by_drain_and_source():
    _, groups = magic.layout(CELLS["mirror_degen"], "mirror_degen")
    devices, resistors = groups["groups"]
    assert {(member["drain"], member["source"]) for member in devices["members"]} == {
        ("g", "sref"), ("d3a", "s3a"), ("d3b", "s3b"), ("d4a", "s4a"), ("d4b", "s4b")}
    assert resistors["kind"] == "resistor"
    assert {tuple(member["ends"]) for member in resistors["members"]} == {
        ("sref", "vss"), ("s3a", "vss"), ("s3b", "vss"), ("s4a", "vss"), ("s4b", "vss")}


def test_series_reference_halves_the_current_with_the_same_units():
    mirror = MirrorDegen(w=5, l=5, ratio=16, reference_series=2, fingers=2)
    assert mirror.units == 8
    assert mirror.placements()[len(mirror.placements()) // 2] == ("g", 2)
    assert mirror.resistor_sequence().count("g") == 16 * mirror.res_segments
    lines = spice.netlist(mirror, "demo").splitlines()
    assert any(line.startswith("XMref1 nref g sref vss") for line in lines)
    assert any(line.startswith("XMref2 g g nref vss") for line in lines)
    assert any(line.startswith("XM3a d3a g s3a vss") and line.endswith("m=8 mult=8") for line in lines)
    with pytest.raises(ValueError, match="^ratio:"):
        MirrorDegen(w=5, l=5, ratio=16, reference_series=3)
