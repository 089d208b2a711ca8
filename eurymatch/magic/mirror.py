from .. import kit
from ..params import MirrorDegen
from . import array
from .draw import Script, finish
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

    inner, sub_inner, outer = array.mirror_rings(script, rail, content)
    off_gate_straps(script, off_gates, inner)
    wiring.draw_ties({ring: inner})
    array.mirror_ports(script, params, wiring.areas, inner, sub_inner)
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
