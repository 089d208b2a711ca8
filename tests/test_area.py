import klayout.db as db
import pytest

from eurymatch import area

POLY, DIFF, CAPM, MET1 = (66, 20), (65, 20), (89, 44), (68, 20)


def write(path, rects, cells=1):
    """A GDS of rectangles given in um as (layer, left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(cells):
        cell = layout.create_cell(f"top{index}")
        for numbers, left, bottom, right, top in rects:
            cell.shapes(layout.layer(*numbers)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return str(path)


def hand_cell(tmp_path, name, width, height):
    """A box of width by height with 2 um by 3 um of gate and a 4 um square of MiM inside."""
    return write(tmp_path / f"{name}.gds", [(MET1, 0, 0, width, height), (DIFF, 1, 1, 5, 4), (POLY, 2, 0.5, 4, 4.5),
                                            (CAPM, 6, 1, 10, 5)])


# MEASUREMENT

def test_box_and_fill_match_the_hand_count(tmp_path):
    width, height, gate, mim = area.measure(hand_cell(tmp_path, "cascode_stack", 20, 30))
    assert (width, height) == pytest.approx((20, 30))
    # poly over diff is 2 um by 3 um, the MiM 4 um by 4 um
    assert gate == pytest.approx(6)
    assert mim == pytest.approx(16)
    lines, status = area.report([hand_cell(tmp_path, "cascode_stack", 20, 30)])
    assert status == 0
    assert "3.7%" in lines[1] and lines[1].endswith("ok")


def test_overlapping_gate_shapes_count_once(tmp_path):
    path = write(tmp_path / "cascode_stack.gds", [(MET1, 0, 0, 20, 20), (DIFF, 1, 1, 5, 4), (DIFF, 1, 1, 5, 4),
                                                  (POLY, 2, 0.5, 4, 4.5)])
    assert area.measure(path)[2] == pytest.approx(6)


# BUDGET AND ASPECT

def test_just_over_the_budget_fails(tmp_path):
    # cascode_stack's budget is 1,500 um2
    lines, status = area.report([hand_cell(tmp_path, "cascode_stack", 30, 50.001)])
    assert status == 1
    assert "over its budget of 1500 um2" in lines[1]


def test_at_the_budget_passes(tmp_path):
    assert area.report([hand_cell(tmp_path, "cascode_stack", 30, 50)])[1] == 0


def test_aspect_just_over_three_fails_either_way_round(tmp_path):
    for width, height in ((60.01, 20), (20, 60.01)):
        lines, status = area.report([hand_cell(tmp_path, "mirror_degen", width, height)])
        assert status == 1, (width, height)
        assert "aspect ratio 3.00 over 3" in lines[1]
    assert area.report([hand_cell(tmp_path, "mirror_degen", 60, 20)])[1] == 0


def test_second_size_takes_its_family_budget(tmp_path):
    assert area.budget("mirror_cascode_half") == 1500
    assert area.report([hand_cell(tmp_path, "mirror_cascode_half", 30, 50.001)])[1] == 1


def test_worst_cell_sets_the_status_in_either_order(tmp_path):
    good = hand_cell(tmp_path, "cascode_stack", 30, 40)
    bad = hand_cell(tmp_path, "mirror_cascode", 30, 60)
    assert area.report([good, bad])[1] == 1
    assert area.report([bad, good])[1] == 1


def test_cell_without_a_budget_fails(tmp_path):
    lines, status = area.report([hand_cell(tmp_path, "nokit_cell", 10, 10)])
    assert status == 2
    assert "no budget" in lines[1]


# PENDING LIST

def test_listed_cell_is_open_not_failed(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open\neurymatch:area:cascode_stack   over, to be redrawn\n")
    lines, status = area.report([hand_cell(tmp_path, "cascode_stack", 40, 40)], pending)
    assert status == 0
    assert "OPEN" in lines[1]


def test_listed_cell_that_meets_its_budget_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("eurymatch:area:cascode_stack   over, to be redrawn\n")
    lines, status = area.report([hand_cell(tmp_path, "cascode_stack", 20, 20)], pending)
    assert status == 1
    assert "still listed" in lines[1]


def test_missing_pending_list_fails(tmp_path):
    assert area.report([hand_cell(tmp_path, "cascode_stack", 20, 20)], tmp_path / "nothing")[1] == 2


# INPUTS THAT CANNOT BE MEASURED

def test_missing_gds_fails(tmp_path):
    lines, status = area.report([str(tmp_path / "mirror_degen.gds")])
    assert status == 2
    assert "GDS not found" in lines[1]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "mirror_degen.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    assert area.report([str(path)])[1] == 2


def test_empty_gds_fails(tmp_path):
    assert area.report([write(tmp_path / "mirror_degen.gds", [])])[1] == 2


def test_two_top_cells_fail(tmp_path):
    path = write(tmp_path / "mirror_degen.gds", [(MET1, 0, 0, 10, 10)], cells=2)
    assert area.report([path])[1] == 2


def test_main_returns_the_status(tmp_path, capsys):
    assert area.main([hand_cell(tmp_path, "cascode_stack", 30, 50.001)]) == 1
    assert "FAIL" in capsys.readouterr().out
