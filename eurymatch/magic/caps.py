from .. import kit
from ..params import CapArray
from ..spice import cap_ports
from .block import CAP_GAP, PLATE_OVER, PLATE_OVER_Y, channel, draw_unit
from .draw import MARGIN, PAD_HALF_X, RING_WIDTH, TRACK, Box, Script, draw_ring, finish, via1
from .row import LANE_PITCH, Wiring

ROW_SPACE = 1.5          # bottom plate to the next row's tracks (capm.2b, capm.11)


def track_order(params: CapArray):
    """Nets of a channel from the bottom: bottom nets outside, top nets inside, each top net
    between two tracks of the dummy net, so no other net runs beside it."""
    bottoms = [group[2] for group in params.groups]
    tops = []
    for group in params.groups:
        if group[1] not in tops:
            tops.append(group[1])
    first, second = tops[:(len(tops) + 1) // 2], tops[(len(tops) + 1) // 2:]
    side = lambda nets: [group[2] for group in params.groups if group[1] in nets]
    lower = [net for net in side(first) if net in bottoms]
    upper = [net for net in side(second) if net in bottoms]

    # the centre groups' bottom nets go outermost, so the feedback plates sit far from the top nets
    centre = {params.group(name)[2] for name in params.centre}
    lower = [net for net in lower if net in centre] + [net for net in lower if net not in centre]
    upper = [net for net in upper if net not in centre] + [net for net in upper if net in centre]
    dummy = [params.dummy_net]
    return lower + dummy + first + dummy + (second + dummy if second else []) + upper


def layout(params: CapArray, name):
    script = Script()
    script.start(name)
    wiring = Wiring(script)
    grid = params.placement()
    order = track_order(params)
    nets = {group[0]: (group[1], group[2]) for group in params.groups}
    dummy = (params.dummy_net, params.dummy_net)

    # grid of the array with its dummy ring, ring row and column at index -1 and at rows, columns
    pitch_x = kit.snap(params.w + 2 * PLATE_OVER + CAP_GAP)
    pitch_y = kit.snap(channel(len(order)) + params.l + 2 * PLATE_OVER_Y + ROW_SPACE)
    rows, columns = params.rows, params.columns
    plate_left = -params.w / 2 - PLATE_OVER

    # units row by row, from the ring row below the array to the one above it
    for row in range(-1, rows + 1):
        bottom = row * pitch_y
        heights = [kit.snap(bottom + TRACK / 2 + index * LANE_PITCH) for index in range(len(order))]
        track_y = {net: heights[order.index(net)] for net in order}
        used = set()
        for column in range(-1, columns + 1):
            owner = grid.get((row, column))
            top, bottom_net = nets[owner] if owner else dummy
            draw_unit(script, params.w, params.l, kit.snap(column * pitch_x), bottom, len(order),
                      track_y[top], track_y[bottom_net])
            used |= {top, bottom_net}

        # every track of a row starts at the array's left edge, so both top nets see the same length
        for net, y in zip(order, heights):
            if net in used:
                wiring.add(net, y, -pitch_x + plate_left - PAD_HALF_X)

    content = Box(-pitch_x + plate_left, -pitch_y, columns * pitch_x - plate_left,
                  (rows + 1) * pitch_y - ROW_SPACE)

    # substrate ring around the units and risers, on a track to the dummy net's riser
    inner = wiring.extent(content).grow(MARGIN)
    outer = draw_ring(script, "p", inner)
    band_x, band_y = inner.left - RING_WIDTH / 2, kit.snap(inner.bottom - RING_WIDTH / 2)
    via1(script, band_x, band_y)
    wiring.add(params.dummy_net, band_y, band_x - PAD_HALF_X)
    wiring.draw(content)

    for net in cap_ports(params):
        script.port(net, "m3", wiring.areas[net])
    return finish(script, name, outer), groups(params, name)


def groups(params: CapArray, name):
    members = {group[0]: {"name": group[0], "plates": [[group[1], group[2]]]} for group in params.groups}
    rest = [name_ for name_ in members if name_ not in params.centre]
    found = [{"name": "array", "kind": "capacitor", "device": kit.model_name("cap_mim_m3_1"),
              "dummy_net": params.dummy_net, "members": [members[name_] for name_ in rest]}]
    if params.centre:
        # the centre units pair up about the centre, so together they sit on the array's centroid
        found.append({"name": "centre", "kind": "capacitor", "device": kit.model_name("cap_mim_m3_1"),
                      "dummy_net": params.dummy_net,
                      "members": [{"name": "centre", "plates": [plate for name_ in params.centre
                                                                for plate in members[name_]["plates"]]},
                                  {"name": "others", "plates": [plate for name_ in rest
                                                                for plate in members[name_]["plates"]]}]})
    return {
        "cell": name,
        "grid_um": kit.GRID_UM,
        "groups": found,
        "rings": [{"name": "ring_sub", "tap": "p", "net": params.dummy_net,
                   "encloses": [group["name"] for group in found]}],
    }
