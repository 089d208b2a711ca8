from .. import kit
from ..params import PrBias, PseudoRes
from .block import SECTION_GAP, Cap, column_layout, draw_column, via3
from .draw import MARGIN, PAD_HALF_X, RING_WIDTH, Box, Script, draw_ring, finish, label_area, via1, via2
from .row import Wiring

COLUMN_GAP = 3.0         # riser of one column to the ring of the next
BUS = 0.5                # metal4 bus width
BUS_PITCH = 1.0
GLOBAL = ("vss", "vdd", "vn", "vp", "vbc")


def pairs(params: PseudoRes):
    """(node, first end, second end) of every pair, inverting side first."""
    found = []
    for side, first, last in (("n", "out", "inn"), ("p", "ref", "inp")):
        ends = [first] + [f"{side}{index}" for index in range(1, params.pairs)] + [last]
        found += [(f"{side}{index}", a, b) for index, (a, b) in enumerate(zip(ends, ends[1:]), start=1)]
    return found


def column_order(params: PseudoRes):
    """Pairs from left to right, the two sides alternating, the right half the mirror image of the left.

    Each pseudo-resistor then has its centroid on the centre line.
    """
    if params.pairs % 2:
        raise ValueError(f"pairs: the mirrored layout needs an even number of pairs, not {params.pairs}")
    named = {node: (node, a, b) for node, a, b in pairs(params)}
    left = [f"{'n' if index % 2 == 0 else 'p'}{index // 2 + 1}" for index in range(params.pairs)]
    right = [f"{'n' if index % 2 == 0 else 'p'}{params.pairs - index // 2}" for index in reversed(range(params.pairs))]
    return [named[node] for node in left + right]


def pair_caps(params, node, first, second):
    net = params.pair_nets(node)
    caps = [Cap(params.cap_w, net["g"], net["w"]) for _ in range(params.hold)]
    return caps + [Cap(params.centre_w, net["m"], first), Cap(params.centre_w, net["m"], second)]


def layout(params: PseudoRes, name):
    script = Script()
    script.start(name)
    order = column_order(params)
    count = len(order)

    # one column per pair, at a pitch taken from a trial column
    trial = Script()
    trial_wiring = Wiring(trial)
    sample = order[0]
    content = draw_column(trial, trial_wiring, params.pair_sections(*sample), pair_caps(params, *sample))
    extent = trial_wiring.extent(content)
    width = extent.right - extent.left
    pitch = kit.snap(width + COLUMN_GAP)

    bus_nets = list(GLOBAL) + [f"{side}{index}" for side in "np" for index in range(1, params.pairs)]
    bus_y = {net: kit.snap(-SECTION_GAP - BUS / 2 - index * BUS_PITCH) for index, net in enumerate(bus_nets)}

    columns, top = [], 0.0
    for index, (node, first, second) in enumerate(order):
        mirror = index >= count // 2
        # x = 0 of a column is the centre of its rows, and a mirrored column has its risers on its left
        centre = index * pitch - extent.left if not mirror else index * pitch + extent.right
        view = script.shifted(centre, mirror)
        wiring = Wiring(view)
        box = draw_column(view, wiring, params.pair_sections(node, first, second),
                          pair_caps(params, node, first, second))
        for net in bus_nets:
            if net in wiring.tracks:
                wiring.reach(net, bus_y[net])
        box = wiring.draw(box)
        top = max(top, box.top)
        columns.append((view, wiring, node))

        # names of every riser, for extraction and the geometry check
        for net, area in wiring.areas.items():
            if net not in bus_nets and net not in ("out", "inn", "ref", "inp"):
                view.label(net, "m3", area)

    # buses along the bottom, one via3 on each column's riser
    left_edge, right_edge = 0.0, count * pitch - COLUMN_GAP
    for net in bus_nets:
        xs = [view.x(wiring.riser_x[net]) for view, wiring, _ in columns if net in wiring.riser_x]
        y = bus_y[net]
        script.paint("m4", min(xs + [left_edge]) - BUS, y - BUS / 2, max(xs) + BUS, y + BUS / 2)
        for x in xs:
            via3(script, x, y)

    # substrate ring around everything, tied to the vss bus at its left band
    lowest = min(bus_y.values()) - BUS / 2
    inner = Box(left_edge, lowest, right_edge, top).grow(MARGIN)
    outer = draw_ring(script, "p", inner)
    band_x = inner.left - RING_WIDTH / 2
    via1(script, band_x, bus_y["vss"])
    script.paint("m2", band_x - PAD_HALF_X, bus_y["vss"] - 0.2, band_x + PAD_HALF_X, bus_y["vss"] + 0.2)
    script.paint("m3", band_x - 0.3, bus_y["vss"] - 0.3, band_x + 0.3, bus_y["vss"] + 0.3)
    via2(script, band_x, bus_y["vss"])
    via3(script, band_x, bus_y["vss"])
    script.paint("m4", band_x - BUS, bus_y["vss"] - BUS / 2, left_edge, bus_y["vss"] + BUS / 2)

    # ports in schematic order
    ends = {}
    for view, wiring, _ in columns:
        for net in ("out", "inn", "ref", "inp"):
            if net in wiring.areas:
                ends[net] = (view, wiring.areas[net])
    for net in ("out", "inn", "ref", "inp"):
        view, area = ends[net]
        view.port(net, "m3", area)
    for net in ("vn", "vp", "vbc", "vdd", "vss"):
        script.port(net, "m4", label_area(left_edge + 1.0, bus_y[net]))
    for net in bus_nets:
        if net not in GLOBAL:
            script.label(net, "m4", label_area(left_edge + 1.0, bus_y[net]))
    return finish(script, name, outer), groups(params, name)


def groups(params, name):
    members, pair_groups, rings = [], [], []
    for label, side in (("inverting", "n"), ("non_inverting", "p")):
        chain = [(node, a, b) for node, a, b in pairs(params) if node.startswith(side)]
        through = []
        for node, a, b in chain:
            through += [f"{node}m", b]
        members.append({"name": label, "source": chain[0][1], "through": through[:-1], "drain": chain[-1][2]})
        for node, a, b in chain:
            pair_groups.append({"name": f"pair_{node}", "device": kit.model_name(params.device),
                                "members": [{"name": node, "gate": f"{node}g", "source": a, "through": [f"{node}m"],
                                             "drain": b}]})
            rings.append({"name": f"ring_{node}w", "tap": "n", "net": f"{node}w", "encloses": [f"pair_{node}"]})
    rings.append({"name": "ring_sub", "tap": "p", "net": "vss", "encloses": ["pseudo_resistors"]})
    return {
        "cell": name,
        "grid_um": kit.GRID_UM,
        "groups": [{"name": "pseudo_resistors", "device": kit.model_name(params.device), "members": members},
                   *pair_groups],
        "rings": rings,
    }


def bias_layout(params: PrBias, name):
    groups = {"cell": name, "grid_um": kit.GRID_UM, "groups": [],
              "rings": [{"name": "ring_sub", "tap": "p", "net": "vss", "encloses": []}]}
    return column_layout(params.sections(), name, ("ipr", "vp", "vbc", "vdd", "vss")), groups
