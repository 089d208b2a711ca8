import math
import re
from collections import Counter
from string import ascii_lowercase

import pytest

from eurymatch import kit, spice
from eurymatch.cells import CELLS
from eurymatch.params import PrBias, PseudoRes

DEVICE = re.compile(r"^(X\w+) (.+?) (sky130_fd_pr__\w+) W=(\S+) L=(\S+)(?: m=(\S+) mult=(\S+))?$")
PORTS = ("out", "inn", "ref", "inp", "vn", "vp", "vbc", "vdd", "vss")
PFET, NFET, MIM = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1"
VARIED = PseudoRes(w=0.5, l=4.2, series=3, replica=24, replica_rows=2, load=5, load_row=2, self_w=1.5, self_l=0.5,
                   self_fingers=4, hold=2, cap_w=8)


def instances(text):
    """Instance name to (nets, model, W, L, units) of every kit device; units is None without m."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        assert match, line
        name, nets, model, w, l, m, mult = match.groups()
        assert m == mult, line
        found[name] = (tuple(nets.split()), model, float(w), float(l), None if m is None else int(m))
    return found


def electrical(devices):
    """Devices whatever their names. Drain and source of a transistor swap freely, as the layout may draw
    either way round, and a device without m is one unit."""
    found = Counter()
    for nets, model, w, l, units in devices:
        units = 1 if units is None else units
        if model != MIM:
            drain, gate, source, body = nets
            nets = (frozenset((drain, source)), gate, body)
        found[(nets, model, w, l, units)] += 1
    return found


def expected_side(params, side, first, second):
    """Every device of one side but the off fingers, written out from the fields of params."""
    net = params.nets(side)
    found = []

    def add(drain, gate, source, body, model, w, l, units=1):
        found.append(((drain, gate, source, body), model, w, l, units))

    # elements, series units from each end to m
    for end, inner in ((first, net["first"]), (second, net["second"])):
        chain = [end, *inner, net["m"]]
        assert len(chain) == params.series + 1
        for step in range(1, params.series + 1):
            add(chain[step], net["g"], chain[step - 1], net["w"], PFET, params.w, params.l)

    # replica, its cascode, and the level shift
    add(net["t"], net["g"], net["q"], net["q"], PFET, params.w, params.l, params.replica)
    add(net["d"], net["g"], net["t"], net["q"], PFET, params.self_w, params.self_l, params.self_fingers)
    add(net["d"], "vn", "vss", "vss", NFET, params.shift_w, params.shift_l)
    add(net["g"], "vbc", net["d"], "vss", NFET, params.common_w, params.common_l)
    stack = ["vdd", *net["loads"], net["g"]]
    assert len(stack) == params.load + 1
    for step in range(1, params.load + 1):
        add(stack[step], "vp", stack[step - 1], "vdd", PFET, params.load_w, params.load_l)

    # followers of m, one for each well
    for role, well in (("w", net["w"]), ("q", net["q"])):
        top, bottom, cascode = net[f"y{role}"], net[f"z{role}"], net[f"x{role}"]
        add(top, "vp", "vdd", "vdd", PFET, params.source_w, params.source_l)
        add(bottom, net["m"], top, top, PFET, params.follow_w, params.follow_l)
        add(well, well, top, top, PFET, params.follow_w, params.follow_l)
        add(bottom, bottom, "vss", "vss", NFET, params.mirror_w, params.mirror_l)
        add(cascode, bottom, "vss", "vss", NFET, params.mirror_w, params.mirror_l)
        add(well, "vbc", cascode, "vss", NFET, params.cascode_w, params.cascode_l, params.cascode_fingers)

    # MiM, the plate on the quiet node first
    found += [((net["g"], net["w"]), MIM, params.cap_w, params.cap_w, params.hold),
              ((net["m"], first), MIM, params.centre_first, params.centre_first, None),
              ((net["m"], second), MIM, params.centre_w, params.centre_w, None)]
    return found


def params_nets(params):
    nets = set(PORTS)
    for side, _, _ in params.SIDES:
        for value in params.nets(side).values():
            nets.update(value if isinstance(value, tuple) else (value,))
    return nets


# REFUSED VALUES

@pytest.mark.parametrize("field, fields", [
    ("device", {"device": "nfet_01v8_lvt"}),
    ("device", {"device": "pfet_01v8"}),
    ("l", {"l": 0.3}),
    ("w", {"w": 0.3}),
    ("follow_l", {"follow_l": 0.3}),
    ("shift_l", {"shift_l": 25}),
    ("cascode_l", {"cascode_l": 0.1}),
    ("load_w", {"load_w": 0.2}),
    ("series", {"series": 0}),
    ("replica", {"replica": 0}),
    ("replica_rows", {"replica_rows": -2}),
    ("load", {"load": 1.5}),
    ("hold", {"hold": 0}),
    ("cascode_fingers", {"cascode_fingers": True}),
    ("self_w", {"self_w": 0.3}),
    ("self_w", {"self_w": 120}),
    ("self_l", {"self_l": 0.1}),
    ("self_fingers", {"self_fingers": 0}),
    ("self_fingers", {"self_fingers": 2.5}),
    ("load_row", {"load_row": 0}),
    ("load_row", {"load_row": True}),
    ("replica_rows", {"replica": 30, "replica_rows": 4}),
    ("replica_rows", {"replica": 20, "replica_rows": 4}),
    ("replica_rows", {"replica": 18, "replica_rows": 3}),
    ("cap_w", {"cap_w": 40}),
    ("cap_w", {"cap_w": 1.5}),
    ("centre_w", {"centre_w": 1}),
    ("centre_first", {"centre_first": 31}),
    ("multiplier", {"multiplier": 2}),
    ("multiplier", {"fingers": 2}),
])
def test_pseudo_res_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        PseudoRes(**{"w": 0.42, "l": 4.2, **fields})


def test_pseudo_res_takes_the_edges():
    PseudoRes(w=0.42, l=4.2, cap_w=kit.MIM_MAX, centre_w=kit.MIM_MIN, replica=12, replica_rows=2)


@pytest.mark.parametrize("field, fields", [
    ("device", {"device": "pfet_01v8_lvt"}),
    ("ratio", {"ratio": 0}),
    ("ratio", {"ratio": 6}),
    ("ratio", {"ratio": 10}),
    ("feed", {"feed": 0}),
    ("feed", {"feed": 1.5}),
    ("vbc_sources", {"vbc_sources": 0}),
    ("stack", {"stack": 2.0}),
    ("gate_l", {"gate_l": 0.1}),
    ("punit_l", {"punit_l": 0.3}),
    ("l", {"l": 0.1}),
    ("w", {"w": 120}),
    ("multiplier", {"multiplier": 3}),
])
def test_pr_bias_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        PrBias(**fields)


# PSEUDO_RES NETLIST

def test_committed_pseudo_res_lines():
    lines = spice.netlist(CELLS["pseudo_res"], "pseudo_res").splitlines()
    for line in (
        ".subckt pseudo_res out inn ref inp vn vp vbc vdd vss",
        "XN1E11 n1a1 n1g out n1w sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3.5",
        "XN1E14 n1m n1g n1a3 n1w sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3.5",
        "XN1E21 n1b1 n1g inn n1w sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3.5",
        "XN1E24 n1m n1g n1b3 n1w sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3.5",
        "XN1REPLICA n1t n1g n1q n1q sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3.5 m=16 mult=16",
        "XN1SELF n1d n1g n1t n1q sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 m=6 mult=6",
        "XN1SHIFT n1d vn vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=10 m=1 mult=1",
        "XN1COMMON n1g vbc n1d vss sky130_fd_pr__nfet_01v8_lvt W=1 L=10 m=1 mult=1",
        "XN1LOAD_A1 n1l1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8",
        "XN1LOAD_B1 n1l4 vp n1l3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8",
        "XN1LOAD_C2 n1g vp n1l7 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8",
        "XN1FOLLOW_W n1yw n1m n1zw n1yw sky130_fd_pr__pfet_01v8_lvt W=1 L=8 m=1 mult=1",
        "XN1FOLLOW_Q n1yq n1m n1zq n1yq sky130_fd_pr__pfet_01v8_lvt W=1 L=8 m=1 mult=1",
        "XN1COPY_W n1w n1w n1yw n1yw sky130_fd_pr__pfet_01v8_lvt W=1 L=8 m=1 mult=1",
        "XN1COPY_Q n1q n1q n1yq n1yq sky130_fd_pr__pfet_01v8_lvt W=1 L=8 m=1 mult=1",
        "XN1CASCODE_W n1w vbc n1xw vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=2 mult=2",
        "XN1HOLD n1g n1w sky130_fd_pr__cap_mim_m3_1 W=6 L=6 m=1 mult=1",
        "XN1CENTREA n1m out sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5",
        "XP1E11 p1a1 p1g ref p1w sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3.5",
        "XP1E24 p1m p1g p1b3 p1w sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3.5",
        "XP1REPLICA p1t p1g p1q p1q sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3.5 m=16 mult=16",
        "XP1SELF p1d p1g p1t p1q sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 m=6 mult=6",
        "XP1CENTREB p1m inp sky130_fd_pr__cap_mim_m3_1 W=2 L=2",
        ".ends pseudo_res",
    ):
        assert line in lines


@pytest.mark.parametrize("params", [CELLS["pseudo_res"], VARIED], ids=["committed", "varied"])
def test_netlist_holds_the_devices_of_params(params):
    found = instances(spice.netlist(params, "demo"))
    expected = []
    for side, first, second in params.SIDES:
        expected += expected_side(params, side, first, second)
    kept = [value for name, value in found.items() if "OFF" not in name]
    assert electrical(kept) == electrical(expected)


@pytest.mark.parametrize("params", [CELLS["pseudo_res"], VARIED], ids=["committed", "varied"])
def test_netlist_holds_the_nets_of_params(params):
    text = spice.netlist(params, "demo")
    nets = {net for nets, *_ in instances(text).values() for net in nets}
    assert nets == params_nets(params)
    assert tuple(spice.ports(text, "demo")) == PORTS


def test_varied_object_reaches_the_netlist():
    lines = spice.netlist(VARIED, "demo").splitlines()
    assert "XN1E13 n1m n1g n1a2 n1w sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4.2" in lines
    assert "XP1E21 p1b1 p1g inp p1w sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4.2" in lines
    assert "XN1REPLICA n1t n1g n1q n1q sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4.2 m=24 mult=24" in lines
    assert "XN1SELF n1d n1g n1t n1q sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.5 m=4 mult=4" in lines
    assert "XN1HOLD n1g n1w sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=2 mult=2" in lines
    assert not any(line.startswith("XN1E14") for line in lines)
    loads = [line.split()[:5] for line in lines if line.startswith("XP1LOAD")]
    assert loads == [["XP1LOAD_A1", "p1l1", "vp", "vdd", "vdd"], ["XP1LOAD_A2", "p1l2", "vp", "p1l1", "vdd"],
                     ["XP1LOAD_B1", "p1l3", "vp", "p1l2", "vdd"], ["XP1LOAD_B2", "p1l4", "vp", "p1l3", "vdd"],
                     ["XP1LOAD_C", "p1g", "vp", "p1l4", "vdd"]]


@pytest.mark.parametrize("params", [CELLS["pseudo_res"], VARIED], ids=["committed", "varied"])
def test_load_rows_hold_at_most_load_row(params):
    for side, _, _ in params.SIDES:
        rows = [row for section in params.column_sections(side) for row in section.rows
                if any(name.startswith("load_") for name in row.members)]
        assert len(rows) == math.ceil(params.load / params.load_row)
        names = [name for row in rows for name in row.members]
        assert names == [f"load_{letter}" for letter in ascii_lowercase[:len(rows)]]
        sizes = [count for row in rows for _, count in row.placements]
        assert sum(sizes) == params.load
        assert all(size <= params.load_row for size in sizes)


@pytest.mark.parametrize("params", [CELLS["pseudo_res"], VARIED], ids=["committed", "varied"])
def test_replica_keeps_to_its_own_well(params):
    found = instances(spice.netlist(params, "demo"))
    for side, _, _ in params.SIDES:
        net = params.nets(side)
        on_q = {name: nets for name, (nets, *_) in found.items() if nets[-1] == net["q"]}
        assert net["q"] != net["w"]
        assert on_q.pop(f"X{side.upper()}REPLICA") == (net["t"], net["g"], net["q"], net["q"])
        assert on_q.pop(f"X{side.upper()}SELF") == (net["d"], net["g"], net["t"], net["q"])
        # the rest of the replica's well is dummies shorted to it
        assert on_q and all("OFF" in name and set(nets) == {net["q"]} for name, nets in on_q.items())


@pytest.mark.parametrize("params", [CELLS["pseudo_res"], VARIED, CELLS["pr_bias"]],
                         ids=["pseudo_res", "varied", "pr_bias"])
def test_only_kit_devices_carry_m_and_with_equal_mult(params):
    for line in spice.netlist(params, "demo").splitlines():
        tokens = line.split()
        counts = {key: value for key, _, value in (token.partition("=") for token in tokens) if key in ("m", "mult")}
        if counts:
            assert line.startswith("X") and any(token.startswith("sky130_fd_pr__") for token in tokens), line
            assert set(counts) == {"m", "mult"} and counts["m"] == counts["mult"], line


@pytest.mark.parametrize("params", [CELLS["pseudo_res"], VARIED, CELLS["pr_bias"]],
                         ids=["pseudo_res", "varied", "pr_bias"])
def test_off_fingers_have_their_gates_on_their_body(params):
    off = {name: nets for name, (nets, *_) in instances(spice.netlist(params, "demo")).items() if "OFF" in name}
    assert off
    for name, (drain, gate, source, body) in off.items():
        assert gate == body, name


# PR_BIAS NETLIST

def test_committed_pr_bias_lines():
    lines = [line for line in spice.netlist(CELLS["pr_bias"], "pr_bias").splitlines()[1:]
             if not line.startswith("XOFF")]
    assert lines == [
        ".subckt pr_bias ipr vp vbc vdd vss",
        "XIPR ipr ipr vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=10 m=8 mult=8",
        "XFEED vp ipr vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=10 m=3 mult=3",
        "XVBC1 vbc7 vbc vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4",
        "XVBC2 vbc6 vbc vbc7 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4",
        "XVBC3 vbc5 vbc vbc6 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4",
        "XVBC4 vbc4 vbc vbc5 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4",
        "XVBC5 vbc3 vbc vbc4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4",
        "XVBC6 vbc2 vbc vbc3 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4",
        "XVBC7 vbc1 vbc vbc2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4",
        "XVBC8 vbc vbc vbc1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4",
        "XDIODE vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 m=1 mult=1",
        "XSOURCE vbc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 m=2 mult=2",
        ".ends pr_bias",
    ]


def test_pr_bias_follows_the_object():
    params = PrBias(w=2, l=5, ratio=12, feed=5, stack=3, vbc_sources=3, punit_w=1, punit_l=4, gate_w=2, gate_l=2)
    found = {name: value for name, value in instances(spice.netlist(params, "demo")).items() if "OFF" not in name}
    assert found == {
        "XIPR": (("ipr", "ipr", "vss", "vss"), NFET, 2.0, 5.0, 12),
        "XFEED": (("vp", "ipr", "vss", "vss"), NFET, 2.0, 5.0, 5),
        "XVBC1": (("vbc2", "vbc", "vss", "vss"), NFET, 2.0, 2.0, None),
        "XVBC2": (("vbc1", "vbc", "vbc2", "vss"), NFET, 2.0, 2.0, None),
        "XVBC3": (("vbc", "vbc", "vbc1", "vss"), NFET, 2.0, 2.0, None),
        "XDIODE": (("vp", "vp", "vdd", "vdd"), PFET, 1.0, 4.0, 1),
        "XSOURCE": (("vbc", "vp", "vdd", "vdd"), PFET, 1.0, 4.0, 3),
    }
