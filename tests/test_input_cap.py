import re
import subprocess
import sys
from pathlib import Path

import pytest

from eurymatch import input_cap

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/input_cap"


def run(capsys, case, *arguments):
    path = case if isinstance(case, Path) else CASES / f"{case}.spice"
    status = input_cap.main([str(path), *arguments])
    return status, capsys.readouterr().out


def figures(output):
    totals = {net: float(value) for net, value in re.findall(r"^  (\w+) ([\d.]+) fF on", output, re.MULTILINE)}
    difference, percent = re.search(r"^  difference ([\d.]+) fF, ([\d.]+) %", output, re.MULTILINE).groups()
    return totals, float(difference), float(percent)


# LIMIT

def test_equal_totals_pass(capsys):
    status, output = run(capsys, "equal", "inn", "inp")
    assert status == 0, output
    assert figures(output) == ({"inn": 100.0, "inp": 100.0}, 0.0, 0.0)
    assert "input-cap ok" in output


@pytest.mark.parametrize("order", [("inn", "inp"), ("inp", "inn")])
@pytest.mark.parametrize("case, totals, status", [
    ("inn_inside", {"inn": 100.0, "inp": 95.1}, 0),
    ("inn_past", {"inn": 100.0, "inp": 94.9}, 1),
    ("inp_inside", {"inn": 190.2, "inp": 200.0}, 0),
    ("inp_past", {"inn": 189.8, "inp": 200.0}, 1),
])
def test_limit_in_both_orders(capsys, case, totals, status, order):
    found, output = run(capsys, case, *order)
    assert found == status, output

    printed, difference, percent = figures(output)
    assert printed == totals
    larger = max(totals.values())
    assert difference == pytest.approx(larger - min(totals.values()), abs=1e-3)
    assert percent == pytest.approx(100 * difference / larger, abs=0.01)
    assert percent == (4.9 if status == 0 else 5.1)
    assert ("input-cap FAIL" in output) == bool(status)


def test_nets_print_in_the_order_given(capsys):
    _, output = run(capsys, "inn_inside", "inp", "inn")
    assert output.index("  inp ") < output.index("  inn ")
    assert "|inp - inn| over the larger total" in output


def test_limit_option(capsys):
    assert run(capsys, "inn_past", "inn", "inp", "--limit", "5.2")[0] == 0
    assert run(capsys, "inn_inside", "inn", "inp", "--limit", "4.8")[0] == 1


def test_negative_limit_cannot_check(capsys):
    status, output = run(capsys, "equal", "inn", "inp", "--limit", "-1")
    assert status == 2 and "cannot check" in output


# READING

@pytest.mark.parametrize("text, farads", [
    ("1.5", 1.5), ("1.5f", 1.5e-15), ("1.5e-15", 1.5e-15), ("1.5E-15", 1.5e-15), ("1.5fF", 1.5e-15),
    ("1.5F", 1.5e-15), ("2p", 2e-12), ("2pF", 2e-12), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3), ("5M", 5e-3),
    ("6k", 6e3), ("7meg", 7e6), ("7MEG", 7e6), ("8g", 8e9), ("9t", 9e12), ("10a", 1e-17), (".5f", 5e-16),
    ("1e-3p", 1e-15), ("3.", 3.0),
])
def test_spice_values(text, farads):
    assert input_cap.value(text, "here") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1.5x", "1.5mil", "1.5fA", "1.5farad", "1.5e", "-1f", "{cin}", "nan", "1,5f"])
def test_unread_values_cannot_check(text):
    with pytest.raises(input_cap.CannotCheck, match="cannot read the value"):
        input_cap.value(text, "here")


def test_value_formats_sum(capsys):
    status, output = run(capsys, "formats", "inn", "inp")
    assert status == 0, output
    assert figures(output)[0] == {"inn": 15.0, "inp": 15.0}
    assert "inn 15.000 fF on 10 capacitors" in output


@pytest.mark.parametrize("case", ["bad_suffix", "farad_word", "model_cap"])
def test_unread_capacitor_cannot_check(capsys, case):
    status, output = run(capsys, case, "inn", "inp")
    assert status == 2
    assert "cannot check: line" in output
    assert " fF on " not in output


def test_capacitor_between_the_nets_counts_on_both(capsys):
    status, output = run(capsys, "between", "inn", "inp")
    assert status == 0, output
    assert figures(output)[0] == {"inn": 42.0, "inp": 42.0}
    assert "inn 42.000 fF on 2 capacitors" in output
    assert "inp 42.000 fF on 3 capacitors" in output


def test_drawn_devices_left_out(capsys):
    _, output = run(capsys, "equal", "inn", "inp")
    assert "5 drawn instances left out" in output
    assert figures(output)[0] == {"inn": 100.0, "inp": 100.0}


def test_continuation_lines(capsys):
    status, output = run(capsys, "continuation", "inn", "inp")
    assert status == 0, output
    assert figures(output)[0] == {"inn": 60.0, "inp": 60.0}
    assert "6 drawn instances left out" in output


def test_nodes_of_a_split_net_count_on_it(capsys):
    status, output = run(capsys, "split_nodes", "inn", "inp")
    assert status == 0, output
    assert figures(output)[0] == {"inn": 50.0, "inp": 50.0}


def test_subcircuit_named_among_several(capsys):
    assert "cannot check" in run(capsys, "two_cells", "inn", "inp")[1]
    status, output = run(capsys, "two_cells", "inn", "inp", "--subckt", "cap_array")
    assert status == 0, output
    assert figures(output)[0] == {"inn": 60.0, "inp": 60.0}


# CANNOT CHECK

@pytest.mark.parametrize("case, reason", [
    ("missing", "cannot read"),
    ("empty", "0 subcircuits"),
    ("garbled", "line 9: a capacitor needs two nodes and a value"),
    ("garbled_line", "line 10: cannot read '%%%"),
    ("no_ends", "cap_array has no .ends"),
    ("no_subckt", "0 subcircuits"),
    ("two_cells", "2 subcircuits"),
    ("no_net", "inp is on no capacitor and is not a port of cap_array"),
    ("zero_both", "no parasitic capacitance on either inn or inp"),
])
def test_cannot_check(capsys, case, reason):
    status, output = run(capsys, case, "inn", "inp")
    assert status == 2
    assert f"input-cap FAIL: cannot check: {reason}" in output


def test_subcircuit_not_there(capsys):
    status, output = run(capsys, "equal", "inn", "inp", "--subckt", "cap_array_small")
    assert status == 2 and "cannot check: 0 subcircuits named cap_array_small" in output


def test_net_not_in_the_netlist(capsys):
    status, output = run(capsys, "equal", "inn", "inx")
    assert status == 2 and "cannot check: inx is on no capacitor" in output


def test_same_net_twice(capsys):
    status, output = run(capsys, "equal", "inn", "INN")
    assert status == 2 and "cannot check: both nets are inn" in output


def test_unreadable_bytes(capsys, tmp_path):
    path = tmp_path / "cap_array.spice"
    path.write_bytes((CASES / "equal.spice").read_bytes().replace(b"Cw2", b"C\xff\xfe2"))
    status, output = run(capsys, path, "inn", "inp")
    assert status == 2 and "cannot check: cannot read" in output


def test_port_without_parasitics_is_zero(capsys):
    status, output = run(capsys, "zero_port", "inn", "inp")
    assert status == 1
    assert "inp 0.000 fF on 0 capacitors, a port with no parasitic capacitor" in output
    assert figures(output)[2] == 100.0


# COMMAND LINE

def test_module_exit_status():
    command = [sys.executable, "-m", "eurymatch.input_cap"]
    past = subprocess.run([*command, str(CASES / "inp_past.spice"), "inn", "inp"], cwd=ROOT, capture_output=True, text=True)
    assert past.returncode == 1, past.stdout + past.stderr
    missing = subprocess.run([*command, str(CASES / "missing.spice"), "inn", "inp"], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 2 and "cannot check" in missing.stdout
    usage = subprocess.run([*command, str(CASES / "equal.spice"), "inn"], cwd=ROOT, capture_output=True, text=True)
    assert usage.returncode == 2


# HAND ESTIMATE

def test_wiring_estimate_from_kit_figures():
    # 100 plates of 10 um x 10 um on met3, and a met4 strap of 200 um x 1 um
    areas = {"met3": 100 * 100.0, "met4": 200.0}
    perimeters = {"met3": 100 * 40.0, "met4": 402.0}
    expected = (10000 * 12.37 + 200 * 8.42 + 4000 * 40.99 + 402 * 36.68) / 1000
    assert input_cap.wiring_estimate(areas, perimeters) == pytest.approx(expected)
    assert input_cap.wiring_estimate({"met2": 1000.0}) == pytest.approx(17.5)
    with pytest.raises(ValueError):
        input_cap.wiring_estimate({"met1": 1.0})
