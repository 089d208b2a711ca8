from collections import Counter
from fractions import Fraction

import pytest

from eurymatch import kit, spice
from eurymatch.cells import CELLS
from eurymatch.magic import caps
from eurymatch.magic.block import PLATE_OVER, VIA3
from eurymatch.magic.draw import VIA2
from eurymatch.params import CapArray

NETWORKS = (("Cin_n", "inn", "in_n", 100), ("Cin_p", "inp", "in_p", 100), ("Cf_n", "inn", "out", 1),
            ("Cf_p", "inp", "fb_p", 1))


def centroid(grid, name):
    places = [place for place, owner in grid.items() if owner == name]
    return (Fraction(sum(row for row, _ in places), len(places)), Fraction(sum(column for _, column in places), len(places)))


def test_every_group_sits_on_the_centre():
    params = CELLS["cap_array"]
    grid = params.placement()
    middle = (Fraction(params.rows - 1, 2), Fraction(params.columns - 1, 2))
    assert Counter(grid.values()) == {"Cin_n": 100, "Cin_p": 100, "Cf_n": 1, "Cf_p": 1, None: 2}
    for name in ("Cin_n", "Cin_p"):
        assert centroid(grid, name) == middle

    # the two feedback units pair up about the centre and touch it
    (first,), (second,) = ([place for place, owner in grid.items() if owner == name] for name in ("Cf_n", "Cf_p"))
    assert (first[0] + second[0], first[1] + second[1]) == (params.rows - 1, params.columns - 1)
    assert abs(first[0] - middle[0]) == abs(first[1] - middle[1]) + Fraction(1, 2)


def test_inputs_are_interleaved():
    grid = CELLS["cap_array"].placement()
    neighbours = Counter()
    for (row, column), owner in grid.items():
        right = grid.get((row, column + 1))
        if owner in ("Cin_n", "Cin_p") and right in ("Cin_n", "Cin_p"):
            neighbours[owner == right] += 1
    assert neighbours[False] > 10 * neighbours[True]


def test_netlist_counts_units_and_dummies():
    lines = spice.netlist(CELLS["cap_array"], "cap_array").splitlines()
    assert lines[1] == ".subckt cap_array in_n in_p out fb_p inn inp vss"
    assert "XCin_n inn in_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=100 mult=100" in lines
    assert "XCf_p inp fb_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1 mult=1" in lines
    # 14 by 19 places with the ring, less the 202 units
    assert "XDUMMY vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=64 mult=64" in lines


def test_top_nets_take_opposite_gaps():
    assert caps.gap_nets(CELLS["cap_array"]) == ("inn", "inp")
    assert caps.gap_nets(CELLS["cap_array_small"]) == ("cca", None)
    assert caps.bottom_order(CELLS["cap_array"]) == ["in_n", "in_p", "out", "fb_p", "vss"]


def painted(script, layer):
    """Rectangles of one layer in a layout script, in um, with the stage offset left in."""
    lines = script.splitlines()
    boxes = []
    for before, line in zip(lines, lines[1:]):
        if line == f"paint {layer}":
            values = [int(word) * kit.GRID_UM for word in before.split()[2:]]
            boxes.append(tuple(values))
    return boxes


@pytest.mark.parametrize("cell, per_net", [("cap_array", 12), ("cap_array_small", 2)])
def test_each_top_net_has_a_gap_track_per_row(cell, per_net):
    params = CELLS[cell]
    script, _ = caps.layout(params, cell)
    tracks = [box for box in painted(script, "m4")
              if round(box[3] - box[1], 3) == caps.GAP_TRACK and box[2] - box[0] > 3 * params.w]
    down, up = caps.gap_nets(params)
    assert len(tracks) == per_net * (2 if up else 1)

    # every track starts at the array's left edge, and no two tracks share a height
    assert len({box[0] for box in tracks}) == 1
    assert len({box[1] for box in tracks}) == len(tracks)


def test_gap_fits_its_tracks_and_the_kit_rules():
    assert caps.gap_height(CELLS["cap_array"]) == pytest.approx(2.6)
    assert caps.gap_height(CELLS["cap_array_small"]) == pytest.approx(1.5)
    assert caps.VIA2_TO_CAPM - VIA2 / 2 >= 0.1
    assert caps.VIA2_TO_CAPM + VIA2 / 2 + 0.065 <= caps.CAPM_SHIFT + PLATE_OVER
    assert caps.VIA2_TO_CAPM + VIA2 / 2 < caps.STRAP_NEAR + caps.STRAP_WIDTH / 2 - VIA3 / 2


def test_gap_never_narrower_than_capm_spacing(monkeypatch):
    monkeypatch.setattr(caps, "TRACK_TO_PLATE", 0.2)
    assert caps.gap_height(CELLS["cap_array_small"]) == pytest.approx(caps.PLATE_MIN_GAP)
    monkeypatch.setattr(caps, "TRACK_TO_PLATE", 0.43)
    assert caps.gap_height(CELLS["cap_array_small"]) == pytest.approx(1.16)


def test_two_top_nets_are_drawn_and_three_refused():
    two = CapArray(w=5, l=5, columns=2, groups=(("A", "x", "y", 2), ("B", "z", "y", 2)))
    assert caps.layout(two, "two")[0]
    three = CapArray(w=5, l=5, columns=2, groups=(("A", "x", "y", 2), ("B", "z", "y", 2), ("C", "u", "y", 2)))
    with pytest.raises(ValueError, match=r"^groups: .* not x, z, u"):
        caps.layout(three, "three")


def test_small_array_is_a_square_of_four():
    params = CELLS["cap_array_small"]
    assert (params.rows, params.columns) == (2, 2)
    assert set(params.placement().values()) == {"Cc"}


@pytest.mark.parametrize("field, fields", [
    ("device", {"device": "nfet_01v8_lvt"}),
    ("groups", {"groups": ()}),
    ("groups", {"groups": (("A", "x", "x", 2),)}),
    ("groups", {"groups": (("A", "x", "y", 3),)}),
    ("groups", {"groups": (("A", "x", "vss", 2),)}),
    ("centre", {"groups": (("A", "x", "y", 2), ("B", "z", "y", 1)), "centre": ("B",)}),
    ("centre", {"groups": (("A", "x", "y", 2), ("B", "z", "y", 2)), "centre": ("B", "A")}),
    ("columns", {"groups": (("A", "x", "y", 2), ("B", "z", "y", 1), ("C", "z", "w", 1)), "centre": ("B", "C"),
                 "columns": 5, "w": 5, "l": 5}),
    ("dummies", {"groups": (("A", "x", "y", 2),), "dummies": 2}),
    ("w", {"w": 1.0, "groups": (("A", "x", "y", 2),)}),
])
def test_array_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        CapArray(**{"w": 10, "l": 10, **fields})
