import re

import pytest

from eurymatch import kit, spice
from eurymatch.cells import CELLS
from eurymatch.params import Bias, Ota

STEP = re.compile(r"^X(\w+?)_?(\d+)$")


def instances(text, name):
    """Instance lines of subcircuit name as {instance: (nets, model, parameters)}, in the written order."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.startswith(f".subckt {name} ")]
    assert len(heads) == 1, f"{len(heads)} subcircuits {name}"
    start = heads[0]
    assert f".ends {name}" in lines[start:], f"subcircuit {name} has no .ends"
    end = lines.index(f".ends {name}", start)
    found = {}
    for line in lines[start + 1:end]:
        tokens = line.split()
        assert tokens[0].startswith("X"), line
        assert tokens[0] not in found, f"{tokens[0]} is written twice"
        positional = [token for token in tokens if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        found[tokens[0]] = (positional[1:-1], positional[-1], parameters)
    return found


def steps(found, prefix):
    """Instances prefix_1, prefix_2, ... (or prefix1, ...) in order, refusing a gap."""
    numbered = {}
    for instance in found:
        match = STEP.match(instance)
        if match and match.group(1) == prefix:
            numbered[int(match.group(2))] = found[instance]
    assert sorted(numbered) == list(range(1, len(numbered) + 1)), f"{prefix}: steps {sorted(numbered)}"
    return [numbered[step] for step in sorted(numbered)]


def many(count):
    return {"m": str(count), "mult": str(count)}


# OTA

def ota_text(params=None):
    return spice.netlist(params or CELLS["ota"], "ota")


def test_ota_ports():
    assert ota_text().splitlines()[1] == ".subckt ota inp inn out vref ipr vdd vss"


def test_every_child_appears_once_with_its_ports():
    params = CELLS["ota"]
    found = instances(ota_text(), "ota")
    children = spice.ota_children(params)
    assert [cell for _, cell, _, _ in children] == [getattr(params, role) for role in Ota.CHILDREN]
    for role, cell, child, order in children:
        placed = [(nets, parameters) for nets, model, parameters in found.values() if model == cell]
        assert len(placed) == 1, f"{cell} is placed {len(placed)} times"
        assert order == spice.ports(spice.netlist(child, cell), cell)
        assert placed[0] == ([spice.OTA_NETS[role][port] for port in order], {})
    cells = [model for _, model, _ in found.values() if not model.startswith("sky130_fd_pr__")]
    assert len(cells) == len(children)


def test_miller_loop_closes_through_the_folded_node():
    found = instances(ota_text(), "ota")
    wired = {role: dict(zip(order, found[f"X{role}"][0])) for role, _, _, order in spice.ota_children(CELLS["ota"])}
    assert [wired["cascodes"][f"d{name}"] for name in ("5a", "5b", "6a", "6b")] == ["x", "x", "y", "y"]
    assert (wired["load"]["in"], wired["load"]["out"]) == ("y", "x")
    assert (wired["compensation"]["ccb"], wired["compensation"]["cca"]) == ("out", "xz")
    assert found["XM11"][0] == ["out", "x", "vss", "vss"]


def test_second_stage_load_is_units_of_the_bias_load_diode():
    params = CELLS["ota"]
    bias = CELLS[params.bias]
    nets, model, parameters = instances(ota_text(), "ota")["XM12"]
    assert nets == ["out", "vload", "vdd", "vdd"]
    assert model == kit.model_name("pfet_01v8_lvt")
    assert parameters == {"W": f"{bias.load_w:g}", "L": f"{bias.load_l:g}", **many(params.stage_load)}
    diode = instances(spice.netlist(bias, params.bias), params.bias)["XMPLOAD"]
    assert diode[0] == ["vload", "vload", "vdd", "vdd"]
    assert (diode[1], diode[2]["W"], diode[2]["L"]) == (model, parameters["W"], parameters["L"])


@pytest.mark.parametrize("segments", [1, 2, 7])
def test_nulling_resistor_runs_from_x_to_xz(segments):
    params = Ota(rz_segments=segments)
    chain = steps(instances(ota_text(params), "ota"), "RZ")
    assert len(chain) == segments
    ends = [chain[0][0][0]] + [nets[1] for nets, _, _ in chain]
    assert ends[0] == "x" and ends[-1] == "xz"
    assert all(chain[index][0][0] == ends[index] for index in range(segments))
    assert len(set(ends)) == segments + 1
    for nets, model, parameters in chain:
        assert nets[2] == "vss" and model == kit.model_name("res_xhigh_po", params.rz_w)
        assert parameters == {"L": f"{params.rz_l:g}"}


def test_same_class_with_the_same_ports_is_taken():
    found = instances(ota_text(Ota(pair="pair_split_abba")), "ota")
    assert found["Xpair"][1] == "pair_split_abba"


@pytest.mark.parametrize("role, cell", [
    ("pair", "mirror_cascode"),
    ("pair", "nocell"),
    ("pair", "ota"),
    ("bias", "pr_bias"),
    ("tail", "mirror_degen"),
    ("compensation", "cap_array"),
])
def test_wrong_child_is_named(role, cell):
    with pytest.raises(ValueError, match=rf"^{role}: {cell} "):
        ota_text(Ota(**{role: cell}))


# BIAS

STACKS = {"MP3": ("p", "branch", "vbn", "vbp"), "MP4": ("p", "branch", "vbp", "vbp"),
          "MPREF": ("p", "vref", "vref", "vbp"), "MPSINK": ("p", "sink", "gsink", "vbp"),
          "MPLINE": ("p", "line", "nline", "vbp"), "MNLINE": ("n", "line", "nline", "nline"),
          "MNTAIL": ("n", "tail", "gtail", "nline"), "MNCASCODE": ("n", "cascode", "vcp", "nline"),
          "MNLOAD": ("n", "load", "vload", "nline"), "MPVCN": ("p", "vcn", "vcn", "vbp")}

BIASES = {"default": CELLS["bias"], "single": Bias(p_series=1, n_series=1, startup=1),
          "uneven": Bias(p_series=2, n_series=5, startup=4, branch=1)}


def walk(chain, first):
    """Drains along a stack of (drain, gate, source, body) lines from the rail first."""
    nets = [first]
    for (drain, _, source, _), _, _ in chain:
        assert source == nets[-1], f"the stack breaks at {source}, after {nets[-1]}"
        nets.append(drain)
    return nets


@pytest.mark.parametrize("params", BIASES.values(), ids=BIASES)
def test_every_stack_is_series_units_in_parallel(params):
    found = instances(spice.netlist(params, "bias"), "bias")
    for name, (polarity, count, drain, gate) in STACKS.items():
        series, w, l = (getattr(params, f"{polarity}_{size}") for size in ("series", "w", "l"))
        rail = "vdd" if polarity == "p" else "vss"
        units = getattr(params, count)
        chain = steps(found, name)
        assert len(chain) == series, name
        nets = walk(chain, rail)
        assert nets[-1] == drain and len(set(nets)) == series + 1, name
        for (_, step_gate, _, body), model, parameters in chain:
            assert (step_gate, body) == (gate, rail), name
            assert model == kit.model_name(f"{polarity}fet_01v8_lvt"), name
            assert parameters == {"W": f"{w:g}", "L": f"{l:g}", **many(units)}, name


@pytest.mark.parametrize("params", BIASES.values(), ids=BIASES)
def test_ipr_is_one_unit_through_ipr_series_stacks(params):
    chain = steps(instances(spice.netlist(params, "bias"), "bias"), "MPIPR")
    assert len(chain) == params.p_series * params.ipr_series
    assert walk(chain, "vdd")[-1] == "ipr"
    assert all(parameters == {"W": f"{params.p_w:g}", "L": f"{params.p_l:g}", **many(1)}
               for _, _, parameters in chain)


@pytest.mark.parametrize("params", BIASES.values(), ids=BIASES)
def test_startup_diodes_run_from_vbp_to_vbn(params):
    chain = steps(instances(spice.netlist(params, "bias"), "bias"), "MSTART")
    assert len(chain) == params.startup
    nets = ["vbp"]
    for (drain, gate, source, body), model, parameters in chain:
        assert drain == gate == nets[-1] and body == "vss"
        assert model == kit.model_name("nfet_01v8_lvt")
        assert parameters == {"W": f"{params.startup_w:g}", "L": f"{params.startup_l:g}", **many(1)}
        nets.append(source)
    assert nets[-1] == "vbn" and len(set(nets)) == params.startup + 1


def test_core_devices():
    params = CELLS["bias"]
    found = instances(spice.netlist(params, "bias"), "bias")
    assert found["XMN1"][0] == ["vbn", "vbn", "vss", "vss"] and found["XMN1"][2]["m"] == str(params.core)
    assert found["XMN2"][0] == ["vbp", "vbn", "nr", "vss"] and found["XMN2"][2]["m"] == str(params.pair)
    core = steps(found, "RCORE")
    assert len(core) == params.res_segments
    assert core[0][0][0] == "nr" and core[-1][0][1] == "vss"


def test_bias_ports():
    assert spice.netlist(CELLS["bias"], "bias").splitlines()[1] == \
        ".subckt bias gsink gtail vcn vcp vload vref ipr vdd vss"


@pytest.mark.parametrize("old, new, name", [
    ("", "", "nobias"),
    (".ends bias", ".end", "bias"),
    ("XMN1 vbn", "MN1 vbn", "bias"),
    ("XMN2 ", "XMN1 ", "bias"),
], ids=["missing", "no_ends", "bare_element", "written_twice"])
def test_garbled_netlist_is_refused(old, new, name):
    text = spice.netlist(CELLS["bias"], "bias")
    assert old in text
    with pytest.raises(AssertionError):
        instances(text.replace(old, new), name)


def test_gap_in_a_chain_is_refused():
    with pytest.raises(AssertionError):
        steps({"XMSTART1": None, "XMSTART3": None}, "MSTART")
