from .. import kit
from ..params import PrBias, PseudoRes
from ..rows import Section
from .block import (CAP_GAP, PLATE_OVER, ROW_GAP, SECTION_GAP, Cap, close_section, column_layout, draw_section,
                    draw_unit, row_heights, via3)
from .draw import (MARGIN, PAD_HALF_X, RING_WIDTH, RISER, RISER_PITCH, TRACK, WELL_OVER_TAP, Box, Script, draw_ring,
                   finish, label_area, via1, via2)
from .row import DIFF_SHIFT, MosRow, Wiring

COLUMN_GAP = 1.5         # a column's well to the band's well, past the 1.27 um n-well spacing
GAP = 1.3                # section to section, well edge to well edge
BUS = 0.5                # metal4 bus and strap width
BUS_PITCH = 1.0
STRAP_PITCH = 1.0
GLOBAL = ("vss", "vdd", "vn", "vp", "vbc")
PORTS = ("out", "inn", "ref", "inp")


class PlacedWiring(Wiring):
    """Risers from a given x, over the content, and none for a net that only one track carries.

    A net on one track is labelled there, so that extraction and the geometry check still name it.
    """

    def __init__(self, script, start, keep=(), positions=None):
        super().__init__(script)
        self.start = start
        self.keep = set(keep)
        self.positions = positions or {}

    def risers(self):
        needed = [net for net in self.tracks if len(self.tracks[net]) > 1 or net in self.keep or net in self.reaches]
        order = getattr(self, "order", None)
        if order:
            needed = [net for net in order if net in needed] + [net for net in needed if net not in order]
        return needed

    def riser_positions(self):
        found, index = {}, 0
        for net in self.risers():
            if net in self.positions:
                found[net] = self.positions[net]
            else:
                found[net] = kit.snap(self.start + index * RISER_PITCH)
                index += 1
        return found

    def extent(self, content):
        xs = list(self.riser_positions().values())
        if not xs:
            return content
        return content.union(Box(min(xs) - RISER / 2 - 0.1, content.bottom, max(xs) + RISER / 2 + 0.1, content.top))

    def draw(self, content):
        script = self.script
        for net, x in self.riser_positions().items():
            self.riser_x[net] = x
            ys = [y for y, _ in self.tracks[net]] + self.reaches.get(net, [])
            low, high = min(ys) - 0.25, max(ys) + 0.25
            script.paint("m3", x - RISER / 2, low, x + RISER / 2, high)
            for y, _ in self.tracks[net]:
                via2(script, x, y)
            self.areas[net] = label_area(x, (low + high) / 2)
        for net, tracks in self.tracks.items():
            for y, left in tracks:
                # rows are centred on x = 0, so a track that starts at -left reaches every stripe of its row
                ends = [left, -left]
                if net in self.riser_x:
                    ends += [self.riser_x[net] - RISER / 2 - 0.1, self.riser_x[net] + RISER / 2 + 0.1]
                script.paint("m2", min(ends), y - TRACK / 2, max(ends), y + TRACK / 2)
            if net not in self.riser_x:
                y, left = tracks[0]
                self.script.label(net, "m2", label_area(left + PAD_HALF_X + 0.3, y))
        return self.extent(content)


def draw_rows(script, wiring, section, bottom):
    """A section of any number of rows, listed from the bottom up, inside one ring.

    The lowest row has its gates down and the others up, so only the lowest and the highest row can
    strap dummy or isolation gates to the ring.
    """
    if len(section.rows) <= 2:
        return draw_section(script, wiring, Section(section.tap, section.net, tuple(reversed(section.rows))), bottom)
    rows = [MosRow(plan.device, plan.w, plan.l, plan.members, plan.placements, plan.dummies, plan.gate_nets,
                   gates_up=index > 0) for index, plan in enumerate(section.rows)]
    for index, plan in enumerate(section.rows[1:-1], start=1):
        if plan.off_fingers():
            raise ValueError(f"row {index} of a section on {section.net} has off gates but is neither the "
                             "lowest nor the highest")
    edge = MARGIN + RING_WIDTH + (WELL_OVER_TAP if section.tap == "n" else 0.0)
    y = bottom + edge
    content, off_gates = None, []
    for row in rows:
        gate, width, lanes = row_heights(row)
        if row.gates_up:
            origin = y + lanes + width / 2 + DIFF_SHIFT
        else:
            origin = y + gate + width / 2 - DIFF_SHIFT
        box, gates = row.draw(script, wiring, kit.snap(origin))
        content = box.union(content)
        off_gates += gates
        y = box.top + ROW_GAP

    return close_section(script, wiring, section, content, off_gates)


def stack(script, wiring, sections, bottom):
    """Sections upwards from y = bottom. Returns the content box and each section's box."""
    content, boxes = None, []
    for section in sections:
        box = draw_rows(script, wiring, section, bottom)
        boxes.append(box)
        content = box.union(content)
        bottom = box.top + GAP
    return content, boxes


def band_sections(params):
    (inner,) = params.element_sections(*params.SIDES[0])
    upper, lower = params.element_sections(*params.SIDES[1])
    return inner, upper, lower


def split_sections(params, side):
    """A side's column, and the replica section that goes into the band to even the heights."""
    sections = params.column_sections(side)
    return sections[:-1], sections[-1]


def new_tracks(wiring, before):
    """Tracks added since the snapshot before, by net."""
    return {net: tracks[len(before.get(net, [])):] for net, tracks in wiring.tracks.items()
            if len(tracks) > len(before.get(net, []))}


def snapshot(wiring):
    return {net: list(tracks) for net, tracks in wiring.tracks.items()}


def cap_over(script, cap, centre_x, tracks):
    """One MiM unit over a section, its plates taken down to that section's tracks of their nets.

    Each plate goes to the lowest track of its net, and the unit sits just above the higher of the
    two, so its metal3 stubs run straight down.
    """
    top_y = min(y for y, _ in tracks[cap.top])
    bottom_y = min(y for y, _ in tracks[cap.bottom])
    base = max(top_y, bottom_y) - TRACK / 2
    top_x, bottom_x, edge = draw_unit(script, cap.side, cap.side, centre_x, base, 1, top_y, bottom_y)
    half = cap.side / 2 + PLATE_OVER
    return Box(centre_x - half, base, centre_x + half, edge)


def draw_band(script, wiring, params, bottom):
    """Both sides' band replicas, then the elements of both sides about one centre, with the MiM units
    over the elements' sections.

    The inverting pair's section sits in the middle, and the other side's two rows above and below
    it at equal distances, so both pseudo-resistors have their centroid at the middle section's
    centre. The lower row is drawn with its gates down, as the mirror image of the upper. Returns the
    content box and the y of that centre.
    """
    content, y = None, bottom
    for side, _, _ in params.SIDES:
        box = draw_rows(script, wiring, split_sections(params, side)[1], y)
        content = box.union(content)
        y = box.top + SECTION_GAP

    inner, upper, lower = band_sections(params)
    tracks = []
    for section, flip in ((lower, True), (inner, False), (upper, False)):
        before = snapshot(wiring)
        box = draw_section(script, wiring, section, y, flip=flip)
        tracks.append((box, new_tracks(wiring, before)))
        content = content.union(box)
        y = box.top + SECTION_GAP
    (lower_box, lower_tracks), (inner_box, inner_tracks), (upper_box, upper_tracks) = tracks

    # capacitors over the wells they load, the inverting side's beside each other over its section
    (near, first, second), (far, far_first, far_second) = params.SIDES
    net, other = params.nets(near), params.nets(far)
    spread = kit.snap(params.cap_w / 2 + PLATE_OVER + CAP_GAP + params.centre_w / 2 + PLATE_OVER)
    placed = [
        cap_over(script, Cap(params.centre_first, net["m"], first), -spread, inner_tracks),
        cap_over(script, Cap(params.cap_w, net["g"], net["w"]), 0.0, inner_tracks),
        cap_over(script, Cap(params.centre_w, net["m"], second), spread, inner_tracks),
        cap_over(script, Cap(params.centre_first, other["m"], far_first), -spread, upper_tracks),
        # off the middle, so that its plate, which reaches above its section, misses the stubs above
        cap_over(script, Cap(params.cap_w, other["g"], other["w"]), -spread, lower_tracks),
        cap_over(script, Cap(params.centre_w, other["m"], far_second), spread, lower_tracks),
    ]
    for box in placed:
        content = content.union(box)
    return content, (inner_box.bottom + inner_box.top) / 2, placed


def band_order(params):
    """Band risers from left to right: the inverting side's nets, then the other side's, mirrored."""
    order = []
    for index, (side, first, second) in enumerate(params.SIDES):
        net = params.nets(side)
        nets = [first, second, net["m"], net["w"], net["g"], net["q"], net["d"]]
        order += nets if index == 0 else nets[::-1]
    return order


def strap(script, y, left, right):
    script.paint("m4", min(left, right) - BUS / 2, y - BUS / 2, max(left, right) + BUS / 2, y + BUS / 2)
    for x in (left, right):
        via3(script, x, y)


def layout(params: PseudoRes, name):
    script = Script()
    script.start(name)
    sides = [side for side, _, _ in params.SIDES]

    # column geometry from a trial drawing
    trial = Script()
    column_box, column_boxes = stack(trial, Wiring(trial), split_sections(params, sides[0])[0], 0.0)
    half = kit.snap((column_box.right - column_box.left) / 2)
    follower_centre = (column_boxes[2].bottom + column_boxes[3].top) / 2

    # band, centred on x = 0, its elements level with the followers; each side's risers on its own flank
    trial = Script()
    trial_box, trial_centre, _ = draw_band(trial, PlacedWiring(trial, 0.0), params, 0.0)
    band_bottom = kit.snap(max(0.0, follower_centre - trial_centre))
    positions = {}
    for index, (side, first, second) in enumerate(params.SIDES):
        net = params.nets(side)
        sign = -1 if index == 0 else 1
        edge = trial_box.left if index == 0 else trial_box.right
        for step, riser in enumerate([net["m"], net["w"], net["g"], net["q"], net["t"], first, second]):
            positions[riser] = kit.snap(edge + sign * (1.0 + step * RISER_PITCH))
    band = PlacedWiring(script, 0.0, keep=tuple(positions), positions=positions)
    straps = {}
    for index, side in enumerate(sides):
        net = params.nets(side)
        for step, role in enumerate(("m", "w", "g", "q", "t")):
            straps[(side, role)] = kit.snap(band_bottom + trial_centre + (step - 2) * STRAP_PITCH)
            band.reach(net[role], straps[(side, role)])
    band_box, band_centre, _ = draw_band(script, band, params, band_bottom)
    band_box = band.draw(band_box)
    for net, area in band.areas.items():
        if net in PORTS:
            script.port(net, "m3", area)
        else:
            script.label(net, "m3", area)

    # columns, the right one the mirror image of the left
    bus_nets = list(GLOBAL)
    bus_y = {net: kit.snap(-SECTION_GAP - BUS / 2 - index * BUS_PITCH) for index, net in enumerate(bus_nets)}
    offsets = {sides[0]: kit.snap(band_box.left - COLUMN_GAP - half), sides[1]: kit.snap(band_box.right + COLUMN_GAP + half)}
    top = band_box.top
    columns = {}
    for side in sides:
        net = params.nets(side)
        view = script.shifted(offsets[side], mirror=side == sides[1])
        wiring = PlacedWiring(view, kit.snap(-half + 1.0), keep=GLOBAL + tuple(net[role] for role in "mwgqt"))
        for bus in bus_nets:
            wiring.reach(bus, bus_y[bus])
        for role in "mwgqt":
            wiring.reach(net[role], straps[(side, role)])
        content, _ = stack(view, wiring, split_sections(params, side)[0], 0.0)
        content = wiring.draw(content)
        top = max(top, content.top)
        columns[side] = (view, wiring)
        for riser, area in wiring.areas.items():
            if riser not in GLOBAL:
                view.label(riser, "m3", area)
        for role in "mwgqt":
            strap(script, straps[(side, role)], view.x(wiring.riser_x[net[role]]), band.riser_x[net[role]])

    # buses along the bottom, one via3 on each column's riser
    left_edge = offsets[sides[0]] - half
    right_edge = offsets[sides[1]] + half
    for bus in bus_nets:
        xs = [view.x(wiring.riser_x[bus]) for view, wiring in columns.values() if bus in wiring.riser_x]
        y = bus_y[bus]
        script.paint("m4", left_edge - BUS, y - BUS / 2, max(xs) + BUS, y + BUS / 2)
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
    for bus in bus_nets:
        script.port(bus, "m4", label_area(left_edge + 1.0, bus_y[bus]))
    return finish(script, name, outer), groups(params, name)


def groups(params, name):
    members = []
    for side, first, second in params.SIDES:
        net = params.nets(side)
        members.append({"name": "inverting" if side == params.SIDES[0][0] else "non_inverting", "source": first,
                        "through": [*net["first"], net["m"], *net["second"]], "drain": second})
    rings = [{"name": "ring_sub", "tap": "p", "net": "vss", "encloses": ["pseudo_resistors"]}]
    return {
        "cell": name,
        "grid_um": kit.GRID_UM,
        "groups": [{"name": "pseudo_resistors", "device": kit.model_name(params.device), "members": members}],
        "rings": rings,
    }


def bias_layout(params: PrBias, name):
    groups = {"cell": name, "grid_um": kit.GRID_UM, "groups": [],
              "rings": [{"name": "ring_sub", "tap": "p", "net": "vss", "encloses": []}]}
    return column_layout(params.sections(), name, ("ipr", "vp", "vbc", "vdd", "vss")), groups
