from .. import kit
from ..params import Ring
from .draw import WELL_OVER_TAP, Box, Script, draw_ring, finish, ring_label_area


def layout(params: Ring, name):
    script = Script()
    script.start(name)
    inner = Box(0.0, 0.0, params.inner_w, params.inner_h)
    outer = draw_ring(script, params.tap, inner)
    net = "nw" if params.tap == "n" else "vss"
    if params.tap == "n":
        well = outer.grow(WELL_OVER_TAP)
        script.paint("nwell", well.left, well.bottom, well.right, well.top)
    script.port(net, "m1", ring_label_area(inner))
    ring = "ring_nwell" if params.tap == "n" else "ring_sub"
    groups = {"cell": name, "grid_um": kit.GRID_UM, "groups": [],
              "rings": [{"name": ring, "tap": params.tap, "net": net, "encloses": []}]}
    return finish(script, name, outer), groups
