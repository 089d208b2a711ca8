import math
import re
import subprocess

import pytest

from eurymatch import corners, sizing, spice
from eurymatch.cells import CELLS


def device(gm=10e-6, gds=10e-9, gmbs=2e-6, vdsat=0.06, vds=0.3, id=100e-9, vgs=0.4):
    return {"gm": gm, "gds": gds, "gmbs": gmbs, "vdsat": vdsat, "vds": vds, "id": id, "vgs": vgs}


def operating_point(point="tt", **changes):
    devices = {name: device() for name in sizing.DEVICES}
    for name, values in changes.items():
        devices[name].update(values)
    nodes = {node: 0.3 for node in sizing.NODES}
    nodes.update(vref=0.45, gate_d=0.2, gate_g=0.4)
    return sizing.OperatingPoint(corners.BY_NAME[point], nodes, devices, 2.3e-6, 1.65e-9)


# EQUATIONS

def test_eq11_as_printed_against_a_hand_value():
    # gm3b ro3b = 100, R4 = 200 kOhm, ro1a = 100 MOhm, gm6a ro6a = 100
    half = device(gm=10e-6, gds=10e-9)
    sink = device(gm=20e-6, gds=200e-9)
    cascode = device(gm=5e-6, gds=50e-9)
    r8 = 1 / (1 / 100 + 1 / 200e3 + 1 / 100e6)
    assert sizing.paper_gm(half, sink, cascode, 200e3) == pytest.approx(2 * 10e-6 / (1 + 100 / r8), rel=1e-12)
    assert sizing.paper_gm(half, sink, cascode, 200e3) == pytest.approx(10.0e-6, rel=1e-3)


def test_built_gain_against_a_hand_value():
    op = operating_point()
    resistors = [200e3] * 4
    found = sizing.built_gain(op, resistors)

    # each half: sink 100 MOhm (1 + 12 uS 200 kOhm) + 200 kOhm in parallel with ro 100 MOhm
    sink = 100e6 * (1 + 12e-6 * 200e3) + 200e3
    below = 1 / (1 / sink + 1 / 100e6)
    share = 10e-6 * below / (below + 1 / 12e-6)
    assert found["gm"] == pytest.approx(2 * share, rel=1e-9)
    down = (100e6 * (1 + 12e-6 * below) + below) / 2
    up = 100e6 * (1 + 12e-6 * 100e6) + 100e6
    assert found["rout"] == pytest.approx(1 / (1 / up + 1 / down), rel=1e-9)
    assert found["second"] == pytest.approx(10e-6 / 20e-9)
    assert found["total"] == pytest.approx(found["first"] * found["second"])


def test_res_factor_follows_the_card():
    delta = 85 - 25
    expected = (1 + sizing.RES_TC1 * delta + sizing.RES_TC2 * delta ** 2) / (1 + sizing.RES_TC1 * 2
                                                                              + sizing.RES_TC2 * 4)
    assert sizing.res_factor(85) == pytest.approx(expected)
    assert sizing.res_factor(27) == pytest.approx(1.0)
    assert sizing.res_factor(85) < 0.9 < 1.0 < sizing.res_factor(0)


def test_supply_with_tc_grows_when_hot():
    hot = operating_point("ss_1v1_85c")
    assert sizing.supply_with_tc(hot) == pytest.approx(hot.idd / sizing.res_factor(85))
    assert sizing.supply_with_tc(hot) > hot.idd


def test_f_lower_against_a_hand_value():
    # 2 pi 200 fF 10 Hz
    assert sizing.f_lower(2 * math.pi * 200e-15 * 10) == pytest.approx(10.0)


def test_integral_of_a_flat_density():
    assert sizing.integrate(lambda frequency: 1e-16) == pytest.approx(math.sqrt(1e-16 * (20e3 - 100)), rel=1e-9)


def test_flicker_coefficient_of_a_pure_flicker_density():
    # S(f) = K / (W L f) with K = 1e-24 V^2 m^2 and W L = 1e-10 m^2
    area = 1e-10
    low, high = math.sqrt(1e-24 / area / 10), math.sqrt(1e-24 / area / 10e3)
    assert sizing.flicker_coefficient(low, high, area) == pytest.approx(1e-24, rel=1e-9)


# WINDOWS

@pytest.mark.parametrize("margin, is_closed", [(1e-4, False), (-1e-4, True)])
def test_tail_window_just_open_and_just_closed(margin, is_closed):
    op = operating_point(mtail={"vds": 0.2 + margin, "vdsat": 0.2})
    found = sizing.windows(op)
    assert found["input_high"] == pytest.approx(margin)
    assert ("input_high" in sizing.closed(found)) is is_closed


@pytest.mark.parametrize("vdsat, limit", [(0.02, "thermal"), (0.2, "vdsat")])
def test_tail_window_takes_the_larger_of_vdsat_and_four_kt(vdsat, limit):
    thermal = 4 * sizing.BOLTZMANN * 300.15 / sizing.CHARGE
    op = operating_point(mtail={"vds": 0.3, "vdsat": vdsat})
    expected = 0.3 - (thermal if limit == "thermal" else vdsat)
    assert sizing.windows(op)["input_high"] == pytest.approx(expected, abs=1e-12)


def test_tail_window_closed_by_four_kt_alone():
    # 90 mV of Vsd is past BSIM's 50 mV Vdsat but short of 4 kT/q, 103 mV at 27 C
    op = operating_point(mtail={"vds": 0.09, "vdsat": 0.05})
    assert "input_high" in sizing.closed(sizing.windows(op))


@pytest.mark.parametrize("margin, is_closed", [(1e-4, False), (-1e-4, True)])
def test_output_window_just_open_and_just_closed(margin, is_closed):
    op = operating_point(m11={"vdsat": 0.45 - 0.2 - margin})
    assert ("output_low" in sizing.closed(sizing.windows(op))) is is_closed


@pytest.mark.parametrize("sink, common, margin", [(0.01, -0.005, -0.005), (-0.002, 0.03, -0.002),
                                                   (0.001, 0.002, 0.001)])
def test_gate_window_takes_the_smaller_device(sink, common, margin):
    thermal = 4 * sizing.BOLTZMANN * 300.15 / sizing.CHARGE
    op = operating_point()
    op.nodes.update(gate_d=thermal + sink, gate_g=2 * thermal + sink + common)
    found = sizing.windows(op)
    assert found["gate"] == pytest.approx(margin, abs=1e-9)
    assert ("gate" in sizing.closed(found)) is (margin < 0)


# WORST POINT

@pytest.mark.parametrize("values", [{"tt": 2.0, "ff_1v3_0c": 3.0}, {"ff_1v3_0c": 3.0, "tt": 2.0}])
def test_worst_picks_the_least_in_either_order(values):
    assert sizing.worst(values) == ("tt", 2.0)


@pytest.mark.parametrize("values", [{"tt": 2.0, "ff_1v3_0c": 3.0}, {"ff_1v3_0c": 3.0, "tt": 2.0}])
def test_worst_picks_the_greatest_in_either_order(values):
    assert sizing.worst(values, lower_is_worse=False) == ("ff_1v3_0c", 3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.worst({})


# OPERATING-POINT OUTPUT

def op_text(skip=None, replace=None):
    lines = []
    for name in sizing.expected_names():
        if name == skip:
            continue
        value = "1.0e-06"
        if name == replace:
            value = "abc"
        lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def test_complete_op_output_reads():
    op = sizing.read_op(corners.BY_NAME["tt"], op_text())
    assert op.idd == pytest.approx(-1e-6)
    assert op.devices["m1a"]["gm"] == pytest.approx(1e-6)


def test_missing_op_line_fails():
    with pytest.raises(sizing.SizingError, match="no value"):
        sizing.read_op(corners.BY_NAME["tt"], op_text(skip="@m.xdut.xpair.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm]"))


def test_garbled_op_line_fails():
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.read_op(corners.BY_NAME["tt"], op_text(replace="v(xdut.tail)"))


def test_empty_op_output_fails():
    with pytest.raises(sizing.SizingError):
        sizing.read_op(corners.BY_NAME["tt"], "")


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        corners.models(corners.BY_NAME["tt"])


def test_wrong_pdk_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="missing"):
        corners.models(corners.BY_NAME["tt"])


# PSEUDO-RESISTOR OUTPUT

def pseudo_text(skip=None, replace=None):
    """0.96 pA in the probe element and 1 pA in each unit of the replica."""
    params = CELLS["pseudo_res"]
    element, replica = sizing.current_names(params)
    values = {"gate_d": 0.12, "gate_g": 0.41, element: 0.96e-12, replica: params.replica * 1e-12,
              "conductance": 5e-12}
    lines = [f"{name} = {'abc' if name == replace else f'{value:e}'}" for name, value in values.items()
             if name != skip]
    return "\n".join(lines) + "\n"


def test_replica_ratio_against_a_hand_value():
    # 32 units at 32 pA in all, against 0.96 pA in one element unit
    assert sizing.replica_ratio(0.96e-12, 32e-12, 32) == pytest.approx(0.96)


@pytest.mark.parametrize("element, replica", [(1e-12, 0.0), (1e-12, -32e-12), (0.0, 32e-12)])
def test_replica_ratio_without_a_ratio_fails(element, replica):
    with pytest.raises(sizing.SizingError, match="no ratio"):
        sizing.replica_ratio(element, replica, 32)


def test_complete_pseudo_output_reads():
    found = sizing.read_pseudo(pseudo_text(), CELLS["pseudo_res"])
    assert found["replica_ratio"] == pytest.approx(0.96)
    assert (found["gate_d"], found["gate_g"], found["conductance"]) == pytest.approx((0.12, 0.41, 5e-12))


def test_replica_vector_is_named_from_the_netlist():
    params = CELLS["pseudo_res"]
    line = next(line for line in spice.netlist(params, "pseudo_res").splitlines() if line.startswith("XN1REPLICA"))
    assert sizing.current_names(params)[1] == f"@m.xdut.{line.split()[0].lower()}.m{line.split()[5]}[id]"


@pytest.mark.parametrize("vector", [0, 1])
def test_missing_current_fails(vector):
    name = sizing.current_names(CELLS["pseudo_res"])[vector]
    with pytest.raises(sizing.SizingError, match="no value"):
        sizing.read_pseudo(pseudo_text(skip=name), CELLS["pseudo_res"])


@pytest.mark.parametrize("vector", [0, 1])
def test_garbled_current_fails(vector):
    name = sizing.current_names(CELLS["pseudo_res"])[vector]
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.read_pseudo(pseudo_text(replace=name), CELLS["pseudo_res"])


def test_missing_conductance_fails():
    with pytest.raises(sizing.SizingError, match="no value"):
        sizing.read_pseudo(pseudo_text(skip="conductance"), CELLS["pseudo_res"])


def test_pseudo_deck_sets_only_nets_of_the_cell():
    params = CELLS["pseudo_res"]
    deck = sizing.pseudo_deck(corners.BY_NAME["tt"], operating_point())
    nets = {net for line in spice.netlist(params, "pseudo_res").splitlines() if line.startswith("X")
            for net in line.split()[1:5]}
    named = re.findall(r"v\(xdut\.(\w+)\)=", deck)
    assert named and set(named) <= nets
    for side, _, _ in params.SIDES:
        assert {f"{side}{role}" for role in ("m", "w", "q", "yw", "yq", "g", "d")} <= set(named)


def test_pseudo_deck_probes_one_unit_element():
    params = CELLS["pseudo_res"]
    deck = sizing.pseudo_deck(corners.BY_NAME["tt"], operating_point()).splitlines()
    unit = f"{params.model} W={params.w:g} L={params.l:g}"
    assert f"xprobe probe_drain probe_gate probe_source probe_bulk {unit}" in deck
    for terminal, net in (("source", "n1m"), ("gate", "n1g"), ("bulk", "n1w")):
        assert f"eprobe_{terminal} probe_{terminal} 0 xdut.{net} 0 1" in deck
    assert "vprobe probe_source probe_drain 0.2" in deck
    assert "print " + " ".join(sizing.current_names(params)) in deck


def test_nodeset_on_a_missing_net_fails(monkeypatch, tmp_path):
    # a netlist older than the deck only draws this warning from ngspice
    log = "Warning : Nodeset on non-existent node - xdut.n1q, ignored\nconductance = 5e-12\n"
    monkeypatch.setattr(sizing.shutil, "which", lambda name: "/bin/ngspice")
    monkeypatch.setattr(sizing.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, log, ""))
    with pytest.raises(sizing.SizingError, match="nodeset"):
        sizing.run_deck("deck\n", tmp_path / "run")
