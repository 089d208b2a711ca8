from dataclasses import dataclass

from .. import kit
from .draw import MARGIN, PAD_HALF_X, RING_WIDTH, TRACK, WELL_OVER_TAP, Box, Script, draw_ring, finish, generator, via1, via2
from .row import DIFF_SHIFT, LANE_PITCH, MosRow, Wiring, off_gate_straps

ROW_GAP = 1.0            # lanes of the upper row to the lanes of the lower row
SECTION_GAP = 1.5        # outer edge of one section, well included, to the next

# MIM GENERATOR GEOMETRY
# Offsets of the kit's cap_mim_m3_1 generator from the centre of a square unit of half side h,
# read off its output for guard 0.
PLATE_OVER = 0.93        # metal3 bottom plate reaches h plus this on the left and right
PLATE_OVER_Y = 0.2       # and h plus this at the top and bottom
TOP_INSIDE_Y = 0.195     # metal4 top plate stops this far inside h at the bottom
BOTTOM_STUB_X = 0.67     # bottom-plate stub, h plus this right of the centre, under the generator's strap
TOP_STUB_X = 0.3         # top-plate stub, h minus this left of the centre

# MIM WIRING
STUB = 0.4               # metal3 stub width
TOP_STUB = 0.5           # metal4 stub width
VIA3 = 0.32
PAD_HALF = 0.2           # metal3 pad under the top-plate via3
PAD_SPACE = 1.4          # pad to the bottom plate (capm.2b, capm.11)
PAD_TO_TRACK = 0.6       # pad to the highest track
CAP_GAP = 1.5            # bottom plate to bottom plate


@dataclass(frozen=True)
class Cap:
    side: float
    top: str                     # net on the metal4 plate
    bottom: str                  # net on the metal3 plate


def via3(script, x, y):
    half = VIA3 / 2
    script.paint("via3", x - half, y - half, x + half, y + half)


def row_heights(row):
    """(gate side, diffusion, lane side) of a MosRow."""
    gate, lanes = row.reach()
    return gate, row.w, lanes


def close_section(script, wiring, section, content, off_gates):
    """The ring round a section's rows, its well, and a track along the bottom band to the net's riser.
    Returns the section's box."""
    inner = content.grow(MARGIN)
    outer = draw_ring(script, section.tap, inner)
    off_gate_straps(script, off_gates, inner)
    band_x, band_y = inner.left - RING_WIDTH / 2, kit.snap(inner.bottom - RING_WIDTH / 2)
    via1(script, band_x, band_y)
    wiring.add(section.net, band_y, band_x - PAD_HALF_X)
    if section.tap == "n":
        well = outer.grow(WELL_OVER_TAP)
        script.paint("nwell", well.left, well.bottom, well.right, well.top)
        return well
    return outer


def draw_section(script, wiring, section, bottom, flip=False):
    """One section with its lowest edge, well included, at y = bottom. Returns its outer box.

    A flipped section of one row has its gates down, the mirror image in y of the unflipped one.
    """
    rows = [MosRow(plan.device, plan.w, plan.l, plan.members, plan.placements, plan.dummies, plan.gate_nets,
                   gates_up=index == 0 and not flip) for index, plan in enumerate(section.rows)]
    if not 1 <= len(rows) <= 2:
        raise ValueError(f"a section holds one or two rows, not {len(rows)}")
    if flip and len(rows) != 1:
        raise ValueError("only a section of one row can be flipped")
    edge = MARGIN + RING_WIDTH + (WELL_OVER_TAP if section.tap == "n" else 0.0)
    lowest = bottom + edge

    # the upper row has its gates up and the lower row its gates down, lanes facing each other
    upper = row_heights(rows[0])
    if flip:
        origins = [lowest + upper[0] + upper[1] / 2 - DIFF_SHIFT]
    elif len(rows) == 1:
        origins = [lowest + upper[2] + upper[1] / 2 + DIFF_SHIFT]
    else:
        lower = row_heights(rows[1])
        middle = lowest + lower[0] + lower[1] + lower[2] + ROW_GAP / 2
        origins = [middle + ROW_GAP / 2 + upper[2] + upper[1] / 2 + DIFF_SHIFT,
                   middle - ROW_GAP / 2 - lower[2] - lower[1] / 2 - DIFF_SHIFT]

    content, off_gates = None, []
    for row, origin in zip(rows, origins):
        box, gates = row.draw(script, wiring, origin)
        content = box.union(content)
        off_gates += gates

    return close_section(script, wiring, section, content, off_gates)


def channel(tracks):
    """Height of a channel of tracks under a line of MiM units, up to their bottom plates."""
    return TRACK + (tracks - 1) * LANE_PITCH + PAD_TO_TRACK + 2 * PAD_HALF + PAD_SPACE


def draw_unit(script, w, l, centre_x, bottom, tracks, top_y, bottom_y):
    """One MiM unit above a channel of tracks starting at y = bottom, its top plate taken down to
    the track at top_y and its bottom plate to the one at bottom_y.

    Returns the x of the top-plate and bottom-plate stubs and the unit's top edge.
    """
    pad_y = kit.snap(bottom + TRACK + (tracks - 1) * LANE_PITCH + PAD_TO_TRACK + PAD_HALF)
    centre_y = kit.snap(pad_y + PAD_HALF + PAD_SPACE + PLATE_OVER_Y + l / 2)
    settings = {"w": w, "l": l, "nx": 1, "ny": 1, "guard": 0}
    script.place(generator("cap_mim_m3_1", settings), max(w, l) + 5, centre_y, centre_x)

    # bottom plate: metal3 straight down
    bottom_x = centre_x + w / 2 + BOTTOM_STUB_X
    script.paint("m3", bottom_x - STUB / 2, bottom_y - TRACK / 2, bottom_x + STUB / 2, centre_y - l / 2)
    via2(script, bottom_x, bottom_y)

    # top plate: metal4 down past the bottom plate, via3 to a metal3 pad, metal3 down
    top_x = centre_x - w / 2 + TOP_STUB_X
    script.paint("m4", top_x - TOP_STUB / 2, pad_y - PAD_HALF, top_x + TOP_STUB / 2,
                 centre_y - l / 2 + TOP_INSIDE_Y + 0.5)
    via3(script, top_x, pad_y)
    script.paint("m3", top_x - STUB / 2, top_y - TRACK / 2, top_x + STUB / 2, pad_y + PAD_HALF)
    via2(script, top_x, top_y)
    return top_x, bottom_x, centre_y + l / 2 + PLATE_OVER_Y


def draw_caps(script, wiring, caps, bottom):
    """MiM units in one line centred on x = 0, each plate taken down to a track of its net.

    The tracks lie below the units, lowest first in the order the nets first appear. Returns the box.
    """
    nets = []
    for cap in caps:
        for net in (cap.bottom, cap.top):
            if net not in nets:
                nets.append(net)
    track_y = {net: kit.snap(bottom + TRACK / 2 + index * LANE_PITCH) for index, net in enumerate(nets)}

    widths = [cap.side + 2 * PLATE_OVER for cap in caps]
    x = -(sum(widths) + CAP_GAP * (len(caps) - 1)) / 2
    lefts = {}
    top = bottom
    for cap, width in zip(caps, widths):
        centre_x = kit.snap(x + width / 2)
        x += width + CAP_GAP
        top_x, bottom_x, edge = draw_unit(script, cap.side, cap.side, centre_x, bottom, len(nets),
                                          track_y[cap.top], track_y[cap.bottom])
        lefts[cap.bottom] = min(lefts.get(cap.bottom, bottom_x), bottom_x)
        lefts[cap.top] = min(lefts.get(cap.top, top_x), top_x)
        top = max(top, edge)

    for net in nets:
        wiring.add(net, track_y[net], lefts[net] - PAD_HALF_X)
    half_width = (sum(widths) + CAP_GAP * (len(caps) - 1)) / 2
    return Box(-half_width, bottom, half_width, top)


def draw_column(script, wiring, sections, caps=(), bottom=0.0):
    """Sections stacked upwards from y = bottom, then the MiM units. Returns the content box."""
    content = None
    for section in sections:
        box = draw_section(script, wiring, section, bottom)
        content = box.union(content)
        bottom = box.top + SECTION_GAP
    if caps:
        content = draw_caps(script, wiring, caps, bottom).union(content)
    return content


def column_layout(sections, name, ports):
    """A cell of one column inside a substrate ring, its ports on the risers. Returns the script."""
    script = Script()
    script.start(name)
    wiring = Wiring(script)
    content = draw_column(script, wiring, sections)

    # substrate ring around the rows and risers, on a track to the vss riser
    inner = wiring.extent(content).grow(MARGIN)
    outer = draw_ring(script, "p", inner)
    band_x, band_y = inner.left - RING_WIDTH / 2, kit.snap(inner.bottom - RING_WIDTH / 2)
    via1(script, band_x, band_y)
    wiring.add("vss", band_y, band_x - PAD_HALF_X)
    wiring.draw(content)

    for net in ports:
        script.port(net, "m3", wiring.areas[net])
    for net, area in wiring.areas.items():
        if net not in ports:
            script.label(net, "m3", area)
    return finish(script, name, outer)
