from .. import kit
from . import array
from ..params import MirrorDegen
from .draw import MARGIN, RING_GAP, WELL_OVER_TAP, Script, draw_ring, finish, ring_label_area
from .row import DIFF_SHIFT, Member, MosRow, ResistorRow, Wiring, off_gate_straps

ROW_SPACE = 1.5          # MOS lanes to the resistor lanes


def layout(params: MirrorDegen, name):
    if params.pattern == "common_centroid_2d":
        return array.layout(params, name), groups(params, name, params.rail)
    script = Script()
    script.start(name)
    wiring = Wiring(script)
    rail = params.rail
    ring = "well" if rail == "vdd" else "sub"
    wiring.tie(rail, ring)

    # transistor row above, gates up and source and drain lanes below
    through = tuple(params.reference_nets()[1:-1])
    members = {"g": Member("g", "g", "sref", through)}
    members.update({net: Member("g", net, params.source(net)) for net in params.outputs})
    mos = MosRow(params.device, params.w, params.l, members, params.placements(), params.dummies, ["g"])
    lane_reach = mos.reach()[1]
    origin = ROW_SPACE / 2 + lane_reach + params.w / 2 + DIFF_SHIFT
    content, off_gates = mos.draw(script, wiring, origin)

    # resistor row below
    ends = {"g": ("sref", rail)}
    ends.update({net: (params.source(net), rail) for net in params.outputs})
    resistors = ResistorRow(params.res_w, params.res_l, params.resistor_sequence(), ends, rail)
    content = content.union(resistors.draw(script, wiring, -(ROW_SPACE / 2 + resistors.reach(1))))
    content = wiring.draw(content)

    # rings: the substrate ring alone for NMOS, inside it an n-well ring on vdd for PMOS
    inner = content.grow(MARGIN)
    if rail == "vdd":
        well = draw_ring(script, "n", inner).grow(WELL_OVER_TAP)
        script.paint("nwell", well.left, well.bottom, well.right, well.top)
        sub_inner = well.grow(RING_GAP)
    else:
        sub_inner = inner
    outer = draw_ring(script, "p", sub_inner)
    off_gate_straps(script, off_gates, inner)
    wiring.draw_ties({ring: inner})

    # ports, and labels on the sources so that the geometry check can name them
    for net in ["g", *params.outputs]:
        script.port(net, "m3", wiring.areas[net])
    if rail == "vdd":
        script.port("vdd", "m1", ring_label_area(inner))
    script.port("vss", "m1", ring_label_area(sub_inner))
    for net in [*params.reference_nets()[:-1], *(params.source(net) for net in params.outputs)]:
        script.label(net, "m3", wiring.areas[net])
    return finish(script, name, outer), groups(params, name, rail)


def groups(params, name, rail):
    reference = {"name": "Mref", "gate": "g", "drain": "g", "source": "sref"}
    if params.reference_series > 1:
        reference["through"] = params.reference_nets()[1:-1]
    devices = [reference]
    devices += [{"name": params.device_name(net), "gate": "g", "drain": net, "source": params.source(net)}
                for net in params.outputs]
    resistors = [{"name": "Rref", "ends": ["sref", rail]}]
    resistors += [{"name": params.resistor_name(net), "ends": [params.source(net), rail]} for net in params.outputs]
    rings = [{"name": "ring_sub", "tap": "p", "net": "vss", "encloses": ["devices", "degeneration"]}]
    if rail == "vdd":
        rings.insert(0, {"name": "ring_nwell", "tap": "n", "net": "vdd", "encloses": ["devices", "degeneration"]})
    return {
        "cell": name,
        "grid_um": kit.GRID_UM,
        "groups": [
            {"name": "devices", "device": params.device, "members": devices},
            {"name": "degeneration", "kind": "resistor", "device": kit.model_name("res_xhigh_po", params.res_w),
             "members": resistors},
        ],
        "rings": rings,
    }
