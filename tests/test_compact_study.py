import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/pseudo_res"
SCRIPT = ROOT / "study/pseudo_res/compact.py"
_loader = importlib.util.spec_from_file_location("compact", SCRIPT)
compact = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(compact)
StudyError = compact.StudyError


def case(name):
    return (CASES / name).read_text()


def with_out(volts):
    return case("op_good.out").replace("out = 4.499996e-01", f"out = {volts:.9e}")


# GMIN COMPARISON

@pytest.mark.parametrize("first, second", [(0.45, 0.451001), (0.451001, 0.45)])
def test_gmin_shift_just_past_a_millivolt_fails(first, second):
    with pytest.raises(StudyError, match="more than 1 mV"):
        compact.gmin_shift(with_out(first), with_out(second))


@pytest.mark.parametrize("first, second", [(0.45, 0.450999), (0.450999, 0.45)])
def test_gmin_shift_just_under_a_millivolt_passes(first, second):
    assert compact.gmin_shift(with_out(first), with_out(second)) == pytest.approx(second - first)


def test_gmin_shift_of_equal_outputs_is_zero():
    assert compact.gmin_shift(case("op_good.out"), case("op_good.out")) == 0


@pytest.mark.parametrize("broken", ["", "op_no_dump.out", "op_garbled_dump.out", "no out"])
def test_gmin_shift_fails_on_missing_or_garbled_output(broken):
    if broken == "no out":
        text = case("op_good.out").replace("out = 4.499996e-01\n", "")
    else:
        text = case(broken) if broken else ""
    with pytest.raises(StudyError):
        compact.gmin_shift(case("op_good.out"), text)
    with pytest.raises(StudyError):
        compact.gmin_shift(text, case("op_good.out"))


# WELLS TABLE

def test_wells_table_gives_every_floating_well():
    wells = compact.read_wells(CASES / "wells_estimate.txt")
    assert list(wells) == compact.FLOATING_WELLS
    assert wells["n1w"] == (150, 50) and wells["p1q"] == (300, 80) and wells["n1yq"] == (40, 26)


def test_wells_table_sums_polygons_of_one_net_and_ignores_vdd():
    wells = compact.read_wells(CASES / "wells_split.txt")
    assert wells["n1w"] == pytest.approx((150, 50))
    assert "vdd" not in wells


@pytest.mark.parametrize("name, reason", [
    ("wells_missing.txt", "no polygon for the floating wells p1yq"),
    ("wells_garbled.txt", "not a number"),
    ("wells_short_row.txt", "2 fields"),
    ("wells_zero.txt", "positive"),
    ("wells_no_header.txt", "first row"),
    ("wells_empty.txt", "first row"),
    ("no_such_table.txt", "no wells table"),
])
def test_bad_wells_table_fails(name, reason):
    with pytest.raises(StudyError, match=reason):
        compact.read_wells(CASES / name)


def test_well_diodes_reach_the_cell_wells():
    diodes = compact.well_diodes(compact.read_wells(CASES / "wells_estimate.txt")).splitlines()
    assert len(diodes) == 8
    assert diodes[0] == "Xdn1w 0 xcell.n1w sky130_fd_pr__model__parasitic__diode_pd2nw area=150.000 perim=50.000"


def test_missing_layout_stops_the_runner(tmp_path):
    with pytest.raises(StudyError, match="no layout"):
        compact.measure_wells(tmp_path / "pseudo_res.gds", tmp_path / "wells.txt")


# RUN FAILURES

def test_good_runs_give_their_figures():
    assert compact.judge("op", case("op_good.out"), 1.2) == {
        "f_lower_hz": 4.114427, "gain_1k_db": 39.78687, "inn_mv": 0.5710114, "inp_mv": 0.5714614}
    assert compact.judge("thd", case("thd_good.out"), 1.2)["thd_pct"] == 0.0338084
    assert compact.judge("rows", case("rows_good.out"), 1.2) == {"conductance_ps": 5.459879, "symmetry_pct": 3.556945}


@pytest.mark.parametrize("deck, name, reason", [
    ("op", "op_above_rail.out", r"xa\.xr\.xcell\.n1yw = 1\.35 V"),
    ("op", "op_below_rail.out", r"xa\.xr\.xcell\.n1g = -0\.12 V"),
    ("op", "op_measure_failed.out", "ngspice reported: Error: measure"),
    ("op", "op_no_figure.out", "no f_lower_hz"),
    ("op", "op_nan_figure.out", "f_lower_hz = nan"),
    ("op", "op_no_dump.out", "no operating point"),
    ("op", "op_garbled_dump.out", "cannot read the operating point"),
    ("thd", "thd_aborted.out", "Timestep too small"),
    ("thd", "thd_other_vector.out", "0 THD figures of v\\(out\\)"),
    ("rows", "op_good.out", "no conductance_ps"),
])
def test_failed_runs_are_refused(deck, name, reason):
    with pytest.raises(StudyError, match=reason):
        compact.judge(deck, case(name), 1.2)


def test_rails_follow_the_point_supply():
    text = case("op_good.out").replace("xa.xr.xcell.n1yw = 7.377924e-01", "xa.xr.xcell.n1yw = 1.29e+00")
    assert compact.judge("op", text, 1.2)["gain_1k_db"] == 39.78687
    with pytest.raises(StudyError, match="outside 0 to 1.1 V"):
        compact.judge("op", text, 1.1)


def test_runner_exits_non_zero_when_a_point_fails(tmp_path, monkeypatch, capsys):
    def run_point(deck, point, *args, **options):
        if point == "ss_1v1_85c":
            raise StudyError(f"{deck} at {point}: no f_lower_hz in the output")
        return {name: 1.0 for name in compact.DECKS[deck][1]}, ""

    monkeypatch.setattr(compact, "run_point", run_point)
    (tmp_path / "pseudo_res.spice").write_text(case("extracted_cells.spice"))
    (tmp_path / "pr_bias.spice").write_text("")
    status = compact.main(["op", "--cells", str(tmp_path), "--wells", str(CASES / "wells_estimate.txt"),
                           "--run", str(tmp_path), "--points", "tt", "ss_1v1_85c"])
    captured = capsys.readouterr()
    assert status == 1
    assert "op at ss_1v1_85c: no f_lower_hz" in captured.err
    assert captured.out == ""


def test_runner_stops_without_a_layout(tmp_path, capsys):
    (tmp_path / "pseudo_res.spice").write_text(case("extracted_cells.spice"))
    (tmp_path / "pr_bias.spice").write_text("")
    status = compact.main(["op", "--cells", str(tmp_path), "--layout", str(tmp_path / "none.gds"),
                           "--run", str(tmp_path)])
    assert status == 1
    assert "no layout" in capsys.readouterr().err


def test_gmin_is_set_in_the_copied_deck(tmp_path):
    compact.prepare("op", "tt", "", "", tmp_path, gmin=1e-15)
    deck = (tmp_path / "compact_op.cir").read_text()
    assert ".option gmin=1e-15 reltol=1e-4" in deck and "gmin=1e-16" not in deck


def test_swing_reaches_the_thd_deck(tmp_path):
    compact.prepare("thd", "tt", "", "", tmp_path, swing=0.438)
    corner = (tmp_path / "corner.inc").read_text()
    assert "swing_pp=0.438" in corner
    assert "let amplitude = swing_pp / 2 / gain_1k" in (tmp_path / "compact_thd.cir").read_text()


@pytest.mark.parametrize("swing", ["0", "1", "-0.4", "x"])
def test_swing_outside_the_rails_or_garbled_is_refused(tmp_path, capsys, swing):
    (tmp_path / "pseudo_res.spice").write_text(case("extracted_cells.spice"))
    (tmp_path / "pr_bias.spice").write_text("")
    arguments = ["thd", "--cells", str(tmp_path), "--wells", str(CASES / "wells_estimate.txt"),
                 "--run", str(tmp_path), "--swing", swing]
    if swing == "x":
        with pytest.raises(SystemExit):
            compact.main(arguments)
    else:
        assert compact.main(arguments) == 1
        assert "is not between 0 and 1 V" in capsys.readouterr().err


def test_swing_just_inside_the_bounds_is_taken(tmp_path, monkeypatch):
    taken = []

    def run_point(deck, point, *args, **options):
        taken.append(options["swing"])
        return {name: 1.0 for name in compact.DECKS[deck][1]}, ""

    monkeypatch.setattr(compact, "run_point", run_point)
    (tmp_path / "pseudo_res.spice").write_text(case("extracted_cells.spice"))
    (tmp_path / "pr_bias.spice").write_text("")
    for swing in ("0.001", "0.999"):
        assert compact.main(["thd", "--cells", str(tmp_path), "--wells", str(CASES / "wells_estimate.txt"),
                             "--run", str(tmp_path), "--points", "tt", "--swing", swing]) == 0
    assert taken == [0.001, 0.999]


def test_deck_without_its_gmin_line_is_refused(tmp_path, monkeypatch):
    monkeypatch.setitem(compact.DECKS, "op", ("compact.inc", (), 1))
    with pytest.raises(StudyError, match="does not set"):
        compact.prepare("op", "tt", "", "", tmp_path, gmin=1e-15)


# CELLS

def test_extracted_cells_lose_only_the_floating_wells_capacitance():
    kept, dropped = compact.drop_well_capacitance(case("extracted_cells.spice"))
    assert dropped == pytest.approx(4.23e-13 + 1.1e-13 + 20e-15)
    assert "Cw2 n1w n1g" in kept and "Cw4 vdd vss" in kept and "Cw5 inn vss" in kept
    assert "Cw0 " not in kept and "Cw1 " not in kept and "Cw3 " not in kept
    compact.check_cells(kept)


@pytest.mark.parametrize("name, reason", [
    ("old_cells.spice", "no net n1q"),
    ("swapped_ports.spice", "no .subckt pr_bias ipr vp vbc vdd vss"),
])
def test_cells_of_another_circuit_are_refused(name, reason):
    with pytest.raises(StudyError, match=reason):
        compact.check_cells(case(name))


def test_missing_extraction_names_the_command(tmp_path):
    with pytest.raises(StudyError, match="signoff extract signoff/preamp.toml pseudo_res pr_bias"):
        compact.load_cells("extracted", tmp_path)


def test_junctions_show_the_lumped_node():
    devices = {device["device"]: device for device in compact.junctions(case("extracted_cells.spice"))}
    assert devices["X8"]["as"] == pytest.approx(2210.5) and devices["X8"]["bulk"] == "n1yw"
    assert devices["X6"]["as"] == pytest.approx(0.145)
    over = [name for name, device in devices.items() if max(device["ad"], device["as"]) > 1.01 * device["own"]]
    assert over == ["X8", "X9"]


@pytest.mark.parametrize("text, expected", [("5.45574k", 5455.74), ("20f", 2e-14), ("1.5e-15", 1.5e-15),
                                            ("2meg", 2e6), (".5", 0.5)])
def test_spice_numbers(text, expected):
    assert compact.value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["5.4x", "", "1e-15F2", "abc"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(StudyError, match="cannot read"):
        compact.value(text)


# WELLS FROM A LAYOUT

STACK = [(65, 44), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)]


def draw_wells(path, wells, label_layer=70):
    """A layout with one 10 um by 20 um n-well per (net, labels) pair, each tapped up to met3."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pseudo_res")
    for index, (net, label) in enumerate(wells):
        left = index * 20000
        top.shapes(layout.layer(64, 20)).insert(db.Box(left, 0, left + 10000, 20000))
        for layer, datatype in STACK:
            top.shapes(layout.layer(layer, datatype)).insert(db.Box(left + 1000, 1000, left + 2000, 2000))
        for text in label:
            top.shapes(layout.layer(label_layer, 5)).insert(db.Text(text, db.Trans(db.Point(left + 1500, 1500))))
    layout.write(str(path))


def run_wells(gds, out):
    import subprocess
    import sys

    return subprocess.run([sys.executable, str(ROOT / "study/pseudo_res/wells.py"), str(gds), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("label_layer", [68, 69, 70])
def test_wells_names_and_measures_every_well(tmp_path, label_layer):
    wells = [(net, [net]) for net in compact.FLOATING_WELLS] + [("vdd", ["vdd"])]
    draw_wells(tmp_path / "cell.gds", wells, label_layer)
    result = run_wells(tmp_path / "cell.gds", tmp_path / "wells.txt")
    assert result.returncode == 0, result.stderr
    wells = compact.read_wells(tmp_path / "wells.txt")
    assert wells["p1yq"] == pytest.approx((200, 60))
    assert "vdd 200.000 60.000" in (tmp_path / "wells.txt").read_text()


@pytest.mark.parametrize("wells, reason", [
    ([(net, [net]) for net in compact.FLOATING_WELLS[:-1]], "no n-well polygon on p1yq"),
    ([(net, [net]) for net in compact.FLOATING_WELLS] + [("none", [])], "reaches no labelled net"),
    ([(net, [net]) for net in compact.FLOATING_WELLS] + [("both", ["n1w", "vdd"])], "joins the nets"),
])
def test_wells_fails_on_a_well_it_cannot_name(tmp_path, wells, reason):
    draw_wells(tmp_path / "cell.gds", wells)
    result = run_wells(tmp_path / "cell.gds", tmp_path / "wells.txt")
    assert result.returncode == 1
    assert reason in result.stderr
    assert not (tmp_path / "wells.txt").exists()


def test_wells_fails_without_a_layout(tmp_path):
    result = run_wells(tmp_path / "none.gds", tmp_path / "wells.txt")
    assert result.returncode == 1 and "no layout" in result.stderr
