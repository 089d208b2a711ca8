from collections import Counter
from fractions import Fraction

import pytest

from eurymatch import spice
from eurymatch.cells import CELLS
from eurymatch.magic import caps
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


def test_top_nets_run_between_dummy_tracks():
    order = caps.track_order(CELLS["cap_array"])
    assert order == ["out", "in_n", "vss", "inn", "vss", "inp", "vss", "in_p", "fb_p"]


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
