from .. import kit
from ..params import MirrorDegen
from .draw import (MARGIN, PAD_HALF_X, PAD_HALF_Y, RING_GAP, RING_WIDTH, RISER, RISER_PITCH, TRACK,
                   WELL_OVER_TAP, Box, Script, draw_ring, finish, label_area, ring_label_area, via1, via2)
from .row import GATE_M1_NEAR, GATE_TRACK_NEAR, GATE_TRACK_STEP, Member, MosRow, ResistorRow

BACK = 0.3               # poly end cap beyond the diffusion on a row's side without gate contacts
ROW_GAP = 0.4            # between two rows that share no tracks
BACK_TO_BACK = 1.2       # diffusion to diffusion of two rows back to back, a tap strip between them
STRAP = 1.0              # off-gate strap width, under the 3 um of wide-metal spacing
TAP = 0.5                # tap strip height
TAP_SPACE = 0.35         # diffusion to a tap strip
COLUMN_SPACE = 0.5       # transistors or resistors to the column of shared risers
DIFF_SHIFTS = {"n": 0.155, "p": 0.18}   # generator's diffusion centre from its origin, away from the gate contacts
SHARED = 2 * (GATE_TRACK_NEAR + GATE_TRACK_STEP)   # diffusion to diffusion of two rows facing on one off track
RESISTOR_GAP = 1.0       # between the two resistor rows


class Routing:
    """Metal2 tracks of both blocks, each run to its net's metal3 riser or to the ring band.

    A row centred at x = 0 of its view reports the left end of a track, and the track spans the
    row from there to the mirror image of that end.
    """

    def __init__(self):
        self.tracks = {}         # net to [(y, left, right, block)]
        self.rails = set()

    def view(self, script, block):
        routing = self

        class Recorder:
            def add(self, net, y, left):
                ends = sorted((script.x(left), script.x(-left)))
                routing.tracks.setdefault(net, []).append((y, *ends, block))

        return Recorder()

    def blocks(self, net):
        return {block for *_, block in self.tracks[net]}

    def draw(self, script, riser_x, inner):
        """Risers at riser_x, each track run to its riser, and the rail tracks onto the ring band on
        their block's outer side. Returns the label area of every riser."""
        areas = {}
        for net, tracks in self.tracks.items():
            if net in self.rails:
                for y, left, right, block in tracks:
                    band = inner.left - RING_WIDTH / 2 if block != "resistors" else inner.right + RING_WIDTH / 2
                    script.paint("m2", min(band - PAD_HALF_X, left), y - TRACK / 2, max(band + PAD_HALF_X, right),
                                 y + TRACK / 2)
                    via1(script, band, y)
                continue
            x = riser_x[net]
            ys = [y for y, *_ in tracks]
            low, high = min(ys) - 0.25, max(ys) + 0.25
            script.paint("m3", x - RISER / 2, low, x + RISER / 2, high)
            for y, left, right, _ in tracks:
                script.paint("m2", min(left, x - RISER / 2), y - TRACK / 2, max(right, x + RISER / 2), y + TRACK / 2)
                via2(script, x, y)
            areas[net] = label_area(x, (low + high) / 2)
        return areas


def orientations(count):
    """Gates up for each row from the bottom: the lower rows face in pairs, the reference row in the
    middle has its gates up, and the upper rows mirror the lower ones."""
    half = count // 2
    return [index % 2 == 0 if index < half else True if index == half else (count - 1 - index) % 2 == 1
            for index in range(count)]


def row_centres(rows, ups):
    """Diffusion centre of each row, the reference row at y = 0 and the rest mirrored about it, and
    the height of every tap strip: one between each two rows back to back, one below the reference row."""
    half = len(rows) // 2
    w = rows[half].w
    gate = rows[half].reach()[0]
    centres, taps = {half: 0.0}, []
    top_edge, top_reach, last_up = w / 2, gate, True
    for index in range(half + 1, len(rows)):
        up = ups[index]
        if last_up and not up and index - 1 != half:
            bottom = top_edge + SHARED
        elif up and not last_up:
            bottom = top_edge + BACK_TO_BACK
            taps += [top_edge + BACK_TO_BACK / 2, -(top_edge + BACK_TO_BACK / 2)]
        elif index == half + 1 and half <= 2:
            # no rows back to back, so a strip above the reference row as well keeps the lone pairs near a tap
            strip = top_edge + top_reach + TAP_SPACE + TAP / 2
            taps.append(strip)
            bottom = strip + TAP / 2 + TAP_SPACE + (0.0 if up else rows[index].reach()[0])
        else:
            bottom = top_edge + top_reach + ROW_GAP + (0.0 if up else rows[index].reach()[0])
        if index == half + 1:
            taps.append(-(w / 2 + (bottom - w / 2) / 2))
        centres[index] = bottom + rows[index].w / 2
        top_edge = bottom + rows[index].w
        top_reach, last_up = (rows[index].reach()[0] if up else BACK), up
    for index in range(half):
        centres[index] = -centres[len(rows) - 1 - index]
    return [centres[index] for index in range(len(rows))], sorted(taps)


def tap_strip(script, tap, y, left, right):
    """A line of tap with its contacts, li and metal1, like one side of a ring."""
    diff_type, contact_type = ("nsd", "nsc") if tap == "n" else ("psd", "psc")
    script.paint(diff_type, left, y - TAP / 2, right, y + TAP / 2)
    for layer, half in ((contact_type, 0.085), ("li", 0.165), ("mcon", 0.085), ("m1", 0.2)):
        script.paint(layer, left + 0.3 - half, y - half, right - 0.3 + half, y + half)


def strap_off_gates(script, off_gates):
    """Metal1 from each dummy or isolation gate to its row's rail track, the second gate track."""
    for left, right, near, sign in off_gates:
        rail = near + sign * (GATE_TRACK_NEAR + GATE_TRACK_STEP - GATE_M1_NEAR)
        middle = (left + right) / 2
        script.paint("m1", middle - STRAP / 2, min(near, rail - PAD_HALF_Y), middle + STRAP / 2,
                     max(near, rail + PAD_HALF_Y))
        via1(script, middle, rail)


def riser_positions(nets, start):
    return {net: kit.snap(start + index * RISER_PITCH) for index, net in enumerate(nets)}


def layout(params: MirrorDegen, name):
    script = Script()
    script.start(name)
    routing = Routing()
    rail = params.rail
    routing.rails.add(rail)

    # transistor rows
    stack = params.reference_nets()
    members = {"g": Member("g", "g", stack[0], tuple(stack[1:-1]))}
    members.update({net: Member("g", net, params.source(net)) for net in params.outputs})
    plans = params.array_rows()
    ups = orientations(len(plans))
    rows = [MosRow(params.device, params.w, params.l, members, plan, params.dummies, ["g", rail], gates_up=up)
            for plan, up in zip(plans, ups)]
    for row in rows:
        row.short_bars = True
    recorder = routing.view(script, "devices")
    shift = DIFF_SHIFTS[params.polarity]
    devices = None
    centres, taps = row_centres(rows, ups)
    for row, up, centre in zip(rows, ups, centres):
        box, off_gates = row.draw(script, recorder, centre + (shift if up else -shift))
        strap_off_gates(script, off_gates)
        devices = box.union(devices)

    # resistor rows beside, right of a column of risers for the nets that both blocks carry, or below
    # where that gives the smaller box
    resistor_rows = [ResistorRow(params.res_w, params.res_l, sequence, ends, rail)
                     for sequence, ends in params.resistor_rows()]
    shared = ["sref", *(params.source(net) for net in params.outputs)]
    column = COLUMN_SPACE + (len(shared) - 1) * RISER_PITCH + RISER + COLUMN_SPACE
    half_width = max((row.count - 1) / 2 * row.pitch + row.w / 2 + 0.3 for row in resistor_rows)
    reach = max(max(row.reach(0), row.reach(1)) for row in resistor_rows)
    height = len(resistor_rows) * 2 * reach + (len(resistor_rows) - 1) * RESISTOR_GAP
    width = devices.right - devices.left
    beside = (width + column + 2 * half_width) * max(devices.top - devices.bottom, height)
    below = max(width, 2 * half_width) * (devices.top - devices.bottom + ROW_GAP + height)
    if beside <= below:
        offset = kit.snap(devices.right + column + half_width)
        view = script.shifted(offset)
        recorder = routing.view(view, "resistors")
        origins = [0.0] if len(resistor_rows) == 1 else [-(RESISTOR_GAP / 2 + reach), RESISTOR_GAP / 2 + reach]
    else:
        offset, view = 0.0, script
        recorder = routing.view(view, "below")
        # a tap strip between the lowest row and the resistors, whose bodies are no tap
        strip = devices.bottom - TAP_SPACE - TAP / 2
        taps.append(strip)
        top = strip - TAP / 2 - ROW_GAP - reach
        origins = [top - index * (2 * reach + RESISTOR_GAP) for index in range(len(resistor_rows))]
    resistors = None
    for row, origin in zip(resistor_rows, origins):
        box = row.draw(view, recorder, origin)
        resistors = Box(offset + box.left, box.bottom, offset + box.right, box.top).union(resistors)
    content = devices.union(resistors)

    # risers: over the transistors, in the column, or over the resistors
    if beside <= below:
        own = [net for net in routing.tracks if net not in routing.rails and net not in shared]
        over_devices = [net for net in own if routing.blocks(net) == {"devices"}]
        over_resistors = [net for net in own if routing.blocks(net) == {"resistors"}]
        riser_x = riser_positions(shared, devices.right + COLUMN_SPACE + RISER / 2)
        riser_x.update(riser_positions(over_resistors, offset - (len(over_resistors) - 1) * RISER_PITCH / 2))
    else:
        over_devices = [net for net in routing.tracks if net not in routing.rails]
        riser_x = {}
    riser_x.update(riser_positions(over_devices, -(len(over_devices) - 1) * RISER_PITCH / 2))

    inner, sub_inner, outer = mirror_rings(script, rail, content)
    tap = "p" if rail == "vss" else "n"
    for y in taps:
        tap_strip(script, tap, y, devices.left, devices.right)
        via1(script, devices.left + 1.0, y)
        routing.tracks[rail].append((y, devices.left + 0.5, devices.left + 1.5, "devices"))
    areas = routing.draw(script, riser_x, inner)

    mirror_ports(script, params, areas, inner, sub_inner)
    return finish(script, name, outer)


def mirror_rings(script, rail, content):
    """The substrate ring alone for NMOS, inside it an n-well ring on vdd for PMOS. Returns the inner
    box of the inner ring, that of the substrate ring, and the outer box."""
    inner = content.grow(MARGIN)
    if rail == "vdd":
        well = draw_ring(script, "n", inner).grow(WELL_OVER_TAP)
        script.paint("nwell", well.left, well.bottom, well.right, well.top)
        sub_inner = well.grow(RING_GAP)
    else:
        sub_inner = inner
    return inner, sub_inner, draw_ring(script, "p", sub_inner)


def mirror_ports(script, params, areas, inner, sub_inner):
    """Ports, and labels on the sources so that the geometry check can name them."""
    for net in ["g", *params.outputs]:
        script.port(net, "m3", areas[net])
    if params.rail == "vdd":
        script.port("vdd", "m1", ring_label_area(inner))
    script.port("vss", "m1", ring_label_area(sub_inner))
    for net in [*params.reference_nets()[:-1], *(params.source(net) for net in params.outputs)]:
        script.label(net, "m3", areas[net])
