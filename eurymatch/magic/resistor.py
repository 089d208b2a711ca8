from .. import kit
from ..params import ResArray
from .draw import MARGIN, Script, draw_ring, finish, ring_label_area
from .row import ResistorRow, Wiring


def layout(params: ResArray, name):
    script = Script()
    script.start(name)
    wiring = Wiring(script)
    wiring.tie("vss", "sub")
    ends = {resistor: params.terminals(resistor) for resistor in params.names}
    row = ResistorRow(params.w, params.l, params.sequence(), ends, "vss")
    content = wiring.draw(row.draw(script, wiring, 0.0))

    inner = content.grow(MARGIN)
    outer = draw_ring(script, "p", inner)
    wiring.draw_ties({"sub": inner})

    ports = [net for resistor in params.names for net in ends[resistor]]
    for net in ports:
        script.port(net, "m3", wiring.areas[net])
    script.port("vss", "m1", ring_label_area(inner))
    return finish(script, name, outer), groups(params, name, ends)


def groups(params, name, ends):
    members = [{"name": resistor, "ends": list(ends[resistor])} for resistor in params.names]
    return {
        "cell": name,
        "grid_um": kit.GRID_UM,
        "groups": [{"name": "resistors", "kind": "resistor", "device": params.model, "members": members}],
        "rings": [{"name": "ring_sub", "tap": "p", "net": "vss", "encloses": ["resistors"]}],
    }
