from .. import kit
from ..params import CapArray
from ..spice import cap_ports
from .block import CAP_GAP, PLATE_OVER, PLATE_OVER_Y, TOP_INSIDE_Y, TOP_STUB, TOP_STUB_X, via3
from .draw import MARGIN, PAD_HALF_X, RING_WIDTH, Box, Script, draw_ring, finish, generator, via1, via2
from .row import LANE_PITCH, Wiring

# MIM GENERATOR GEOMETRY
# The generator's capm sits left of the metal3 plate's centre, and its metal4 strap on the
# bottom plate (via3 down to the plate) runs beside capm on the right.
CAPM_SHIFT = 0.73        # capm centre left of the plate centre
STRAP_NEAR = 1.16        # strap's left edge right of capm
STRAP_WIDTH = 0.48

# ARRAY WIRING
GAP_TRACK = 0.3          # metal4 track between two rows of units (met4.1)
GAP_SPACE = 0.8          # between the two tracks of one gap
TRACK_TO_PLATE = 0.6     # bottom plate edge to a gap track; the strap ends 0.06 inside the plate (met4.2)
PLATE_MIN_GAP = 1.14     # bottom plate to bottom plate, capm.11 less the plate's 0.2 um margin
VIA2_TO_CAPM = 0.45      # bottom-plate via2 centre right of capm (capm.8), left of the strap's via3 column
TIE_HALF = 0.5           # metal4 from a dummy's top plate to its strap
PAD_HALF = 0.25          # metal4 pad around the via3 on a riser


class GapWiring(Wiring):
    """Metal2 tracks under the rows as in Wiring, and metal4 tracks in the gaps between rows that
    end on their own net's riser."""

    def __init__(self, script, gap_nets):
        super().__init__(script)
        self.gap_tracks = {}

        # the gap nets take the first risers, so their tracks cross no other riser
        for net in gap_nets:
            self.tracks[net] = []

    def add_gap(self, net, y, left):
        self.gap_tracks.setdefault(net, []).append((y, left))
        self.reach(net, y)

    def draw(self, content):
        grown = super().draw(content)
        for net, tracks in self.gap_tracks.items():
            x = self.riser_x[net]
            for y, left in tracks:
                self.script.paint("m4", left, y - GAP_TRACK / 2, x + PAD_HALF, y + GAP_TRACK / 2)
                self.script.paint("m4", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
                via3(self.script, x, y)
        return grown


def gap_nets(params: CapArray):
    """(down, up): the top net each unit takes down to the gap below its row, and the one taken up.

    With one top net in each direction no stub crosses a track, so an array has at most two top nets.
    """
    tops = []
    for group in params.groups:
        if group[1] not in tops:
            tops.append(group[1])
    if len(tops) > 2:
        raise ValueError(f"groups: the array routes at most two top nets between its rows, not {', '.join(tops)}")
    return tops[0], (tops[1] if len(tops) > 1 else None)


def bottom_order(params: CapArray):
    nets = []
    for group in params.groups:
        if group[2] not in nets:
            nets.append(group[2])
    return nets + [params.dummy_net]


def gap_height(params: CapArray):
    tracks = len([net for net in gap_nets(params) if net])
    return max(PLATE_MIN_GAP, 2 * TRACK_TO_PLATE + tracks * GAP_TRACK + (tracks - 1) * GAP_SPACE)


def draw_unit(script, w, l, centre_x, bottom):
    """One MiM unit with its metal3 plate's lower edge at y = bottom. Returns the plate's centre y."""
    centre_y = kit.snap(bottom + PLATE_OVER_Y + l / 2)
    settings = {"w": w, "l": l, "nx": 1, "ny": 1, "guard": 0}
    script.place(generator("cap_mim_m3_1", settings), max(w, l) + 5, centre_y, centre_x)
    return centre_y


def layout(params: CapArray, name):
    script = Script()
    script.start(name)
    down, up = gap_nets(params)
    wiring = GapWiring(script, [net for net in (down, up) if net])
    grid = params.placement()
    nets = {group[0]: (group[1], group[2]) for group in params.groups}
    dummy = (params.dummy_net, params.dummy_net)
    bottoms = bottom_order(params)

    # grid of the array with its dummy ring, ring row and column at index -1 and at rows, columns
    pitch_x = kit.snap(params.w + 2 * PLATE_OVER + CAP_GAP)
    plate_h = params.l + 2 * PLATE_OVER_Y
    pitch_y = kit.snap(plate_h + gap_height(params))
    rows, columns = params.rows, params.columns
    plate_left = -params.w / 2 - PLATE_OVER
    left = kit.snap(-pitch_x + plate_left)
    capm_right = params.w / 2 - CAPM_SHIFT

    for row in range(-1, rows + 1):
        bottom = row * pitch_y
        owners = [(column, grid.get((row, column))) for column in range(-1, columns + 1)]
        plates = [(column, nets[owner] if owner else dummy) for column, owner in owners]

        # bottom plates: via2 beside capm down to metal2 tracks under the row
        used = [net for net in bottoms if any(bottom_net == net for _, (_, bottom_net) in plates)]
        centre_y = kit.snap(bottom + plate_h / 2)
        track_y = {net: kit.snap(centre_y + (index - (len(used) - 1) / 2) * LANE_PITCH)
                   for index, net in enumerate(used)}
        starts = {}
        for column, (top, bottom_net) in plates:
            centre_x = kit.snap(column * pitch_x)
            draw_unit(script, params.w, params.l, centre_x, bottom)
            via_x = kit.snap(centre_x + capm_right + VIA2_TO_CAPM)
            via2(script, via_x, track_y[bottom_net])
            starts.setdefault(bottom_net, via_x - PAD_HALF_X)

            # top plates: the down net to the gap below, the up net to the gap above, a dummy's to its own strap
            stub_x = centre_x - params.w / 2 + TOP_STUB_X
            plate_low = centre_y - params.l / 2 + TOP_INSIDE_Y
            plate_high = centre_y + params.l / 2 - TOP_INSIDE_Y
            if top == params.dummy_net:
                strap = centre_x + capm_right + STRAP_NEAR
                script.paint("m4", centre_x + capm_right - TOP_INSIDE_Y - 0.3, centre_y - TIE_HALF,
                             strap + STRAP_WIDTH / 2, centre_y + TIE_HALF)
            elif top == down:
                track = bottom - TRACK_TO_PLATE - GAP_TRACK
                script.paint("m4", stub_x - TOP_STUB / 2, track, stub_x + TOP_STUB / 2, plate_low + 0.5)
            else:
                track = bottom + plate_h + TRACK_TO_PLATE + GAP_TRACK
                script.paint("m4", stub_x - TOP_STUB / 2, plate_high - 0.5, stub_x + TOP_STUB / 2, track)

        for net in used:
            wiring.add(net, track_y[net], starts[net])

        # gap tracks start at the array's left edge, so both top nets see the same length
        tops = {top for _, (top, _) in plates}
        if down in tops:
            wiring.add_gap(down, kit.snap(bottom - TRACK_TO_PLATE - GAP_TRACK / 2), left)
        if up in tops:
            wiring.add_gap(up, kit.snap(bottom + plate_h + TRACK_TO_PLATE + GAP_TRACK / 2), left)

    content = Box(left, -pitch_y, kit.snap(columns * pitch_x - plate_left), kit.snap(rows * pitch_y + plate_h))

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
