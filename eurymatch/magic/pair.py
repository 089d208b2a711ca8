from .. import kit
from ..params import PairSplit
from .draw import MARGIN, RING_GAP, WELL_OVER_TAP, Script, draw_ring, finish, ring_label_area
from .row import DIFF_SHIFT, Member, MosRow, Wiring, off_gate_straps

ROW_GAP = 1.0
PORTS = ("inp", "inn", "d1a", "d1b", "d2a", "d2b", "tail", "nw", "vss")
MEMBERS = {"M1a": ("inp", "d1a"), "M1b": ("inp", "d1b"), "M2a": ("inn", "d2a"), "M2b": ("inn", "d2b")}


def placement_rows(pattern):
    first = ["M1a", "M2a", "M2b", "M1b"]
    if pattern == "common_centroid_2d":
        return [first, list(reversed(first))]
    return [first + list(reversed(first))]


def layout(params: PairSplit, name):
    script = Script()
    script.start(name)
    wiring = Wiring(script)
    members = {member: Member(gate, drain, "tail") for member, (gate, drain) in MEMBERS.items()}
    per_place = params.fingers // 2
    rows = placement_rows(params.pattern)

    # rows
    content, off_gates = None, []
    for index, names in enumerate(rows):
        row = MosRow(params.device, params.w, params.l, members, [(member, per_place) for member in names],
                     params.dummies, ["inp", "inn"], gates_up=index == 0)
        offset = params.w / 2 + DIFF_SHIFT
        if len(rows) == 1:
            origin = offset
        else:
            origin = ROW_GAP / 2 + offset if index == 0 else -(ROW_GAP / 2 + offset)
        box, gates = row.draw(script, wiring, origin)
        content = box.union(content)
        off_gates += gates
    content = wiring.draw(content)

    # rings
    inner = content.grow(MARGIN)
    well = draw_ring(script, "n", inner).grow(WELL_OVER_TAP)
    script.paint("nwell", well.left, well.bottom, well.right, well.top)
    off_gate_straps(script, off_gates, inner)
    sub_inner = well.grow(RING_GAP)
    sub_ring = draw_ring(script, "p", sub_inner)

    # ports in schematic order
    areas = dict(wiring.areas, nw=ring_label_area(inner), vss=ring_label_area(sub_inner))
    for net in PORTS:
        script.port(net, "m1" if net in ("nw", "vss") else "m3", areas[net])
    return finish(script, name, sub_ring), groups(params, name)


def groups(params, name):
    members = [{"name": member, "gate": gate, "drain": drain} for member, (gate, drain) in MEMBERS.items()]
    return {
        "cell": name,
        "grid_um": kit.GRID_UM,
        "groups": [{"name": "input_quad", "device": params.device, "members": members}],
        "rings": [
            {"name": "ring_nwell", "tap": "n", "net": "nw", "encloses": ["input_quad"]},
            {"name": "ring_sub", "tap": "p", "net": "vss", "encloses": ["input_quad"]},
        ],
    }
