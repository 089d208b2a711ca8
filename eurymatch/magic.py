from dataclasses import dataclass, field

from . import kit
from .params import PairSplit, Ring

# MOS GENERATOR GEOMETRY
# Offsets of the kit's MOS generator, read off its output for guard 0 and one gate contact row.
SD_EXTRA = 0.29          # finger pitch is l plus this
DIFF_SHIFT = 0.18        # diffusion centre sits this far from the origin, away from the gate contacts
GATE_M1_NEAR = 0.205     # gate-contact metal1, from the diffusion edge
GATE_M1_FAR = 0.435
GATE_M1_INSET = 0.02     # gate-contact metal1 is this much narrower than l on each side
STRIPE_HALF = 0.115      # source/drain metal1 stripe half width
WELL_OVER_STRIPE = 0.325 # generator n-well beyond the outer stripe centre

# ROUTING
TRACK = 0.4              # metal2 track height
VIA1 = 0.26
VIA2 = 0.28
PAD_HALF_X = 0.18        # metal1 pad under via1 on a stripe
PAD_HALF_Y = 0.13
RISER = 0.5
RISER_PITCH = 0.9
ROW_GAP = 1.0
GATE_TRACK_NEAR = 1.0
GATE_TRACK_FAR = 1.8
GATE_BAR_END = 2.1
MARGIN = 0.6             # content to the inner edge of the n-well ring
WELL_OVER_TAP = 0.18
RING_GAP = 0.5           # n-well edge to the substrate ring

# Everything is drawn this far up and shifted down at the end, so that each generator device
# can be drawn at the origin and moved by selection without catching earlier paint.
STAGE = 500.0

PAIR_PORTS = ("inp", "inn", "d1a", "d1b", "d2a", "d2b", "tail", "nw", "vss")
PAIR_MEMBERS = {"M1a": ("inp", "d1a"), "M1b": ("inp", "d1b"), "M2a": ("inn", "d2a"), "M2b": ("inn", "d2b")}


def placement_rows(pattern):
    first = ["M1a", "M2a", "M2b", "M1b"]
    if pattern == "common_centroid_2d":
        return [first, list(reversed(first))]
    return [first + list(reversed(first))]


@dataclass
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def grow(self, amount):
        return Box(self.left - amount, self.bottom - amount, self.right + amount, self.top + amount)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))


@dataclass
class Script:
    lines: list = field(default_factory=list)

    def box(self, left, bottom, right, top):
        values = [kit.to_internal(kit.snap(value)) for value in (left, bottom + STAGE, right, top + STAGE)]
        self.lines.append("box values {} {} {} {}".format(*values))

    def paint(self, layer, left, bottom, right, top):
        self.box(left, bottom, right, top)
        self.lines.append(f"paint {layer}")

    def port(self, name, layer, area):
        self.box(area.left, area.bottom, area.right, area.top)
        self.lines.append(f"label {name} c {layer}")
        self.lines.append("port make")

    def text(self):
        return "\n".join(self.lines) + "\n"


def via1(script, x, y):
    half = VIA1 / 2
    script.paint("m1", x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y)
    script.paint("via1", x - half, y - half, x + half, y + half)


def via2(script, x, y):
    half = VIA2 / 2
    script.paint("via2", x - half, y - half, x + half, y + half)


def draw_ring(script, tap, inner):
    """Tap, contacts, li and metal1 bands on all four sides, painted as plain rectangles."""
    width = 0.6
    outer = inner.grow(width)
    diff_type, contact_type = ("nsd", "nsc") if tap == "n" else ("psd", "psc")
    centre = inner.grow(width / 2)
    sides = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, outer.bottom, inner.left, outer.top),
        Box(inner.right, outer.bottom, outer.right, outer.top),
    ]
    for side in sides:
        script.paint(diff_type, side.left, side.bottom, side.right, side.top)
    lines = [
        ("h", centre.bottom, centre.left, centre.right),
        ("h", centre.top, centre.left, centre.right),
        ("v", centre.left, centre.bottom, centre.top),
        ("v", centre.right, centre.bottom, centre.top),
    ]
    for layer, half in ((contact_type, 0.085), ("li", 0.165), ("mcon", 0.085), ("m1", 0.2)):
        for direction, at, start, end in lines:
            if direction == "h":
                script.paint(layer, start - half, at - half, end + half, at + half)
            else:
                script.paint(layer, at - half, start - half, at + half, end + half)
    return outer


def ring_label_area(inner):
    centre = inner.grow(0.3)
    return Box(centre.left - 0.2, (centre.bottom + centre.top) / 2 - 0.2, centre.left + 0.2,
               (centre.bottom + centre.top) / 2 + 0.2)


# PAIR_SPLIT


class PairLayout:
    def __init__(self, params: PairSplit, name):
        self.params = params
        self.name = name
        self.pitch = params.l + SD_EXTRA
        self.per_place = params.fingers // 2
        self.rows = placement_rows(params.pattern)
        self.script = Script()
        self.tracks = {}       # net to the y of each of its metal2 tracks
        self.dummy_gates = []
        self.track_left = 0.0
        self.content = None

    def finger_x(self, index, count):
        return (index - (count - 1) / 2) * self.pitch

    def stripe_x(self, index, count):
        return (index - count / 2) * self.pitch

    def draw_row(self, row_index, members):
        params, script = self.params, self.script
        gates_up = row_index == 0
        dummies = params.dummies
        count = len(members) * self.per_place + 2 * dummies
        width = params.w
        if len(self.rows) == 1:
            origin = width / 2 + DIFF_SHIFT
        elif gates_up:
            origin = ROW_GAP / 2 + width / 2 + DIFF_SHIFT
        else:
            origin = -(ROW_GAP / 2 + width / 2 + DIFF_SHIFT)
        bottom = origin - width / 2 + (-DIFF_SHIFT if gates_up else DIFF_SHIFT)
        top = bottom + width

        # device from the kit generator, drawn at the origin and moved into place
        contacts = "topc 1 botc 0" if gates_up else "topc 0 botc 1"
        script.lines += [
            f"set params [dict merge [sky130::sky130_fd_pr__{params.device}_defaults] "
            f"{{w {width} l {params.l} nf {count} guard 0 {contacts} full_metal 1}}]",
            f"sky130::sky130_fd_pr__{params.device}_draw $params",
            "box values -{0} -{0} {0} {0}".format(kit.to_internal(count * self.pitch + 20)),
            "select area",
            f"move n {kit.to_internal(kit.snap(origin + STAGE))}",
            "select clear",
        ]

        # stripe roles
        roles = {}
        for place, member in enumerate(members):
            first = dummies + place * self.per_place
            for offset in range(self.per_place + 1):
                roles[first + offset] = "tail" if offset % 2 == 0 else PAIR_MEMBERS[member][1]
        for stripe in range(count + 1):
            roles.setdefault(stripe, "tail")

        # metal2 tracks over the diffusion
        nets = ["tail"] + sorted({PAIR_MEMBERS[member][1] for member in members})
        step = width / len(nets)
        track_y = {net: kit.snap(bottom + (index + 0.5) * step) for index, net in enumerate(nets)}
        for net, y in track_y.items():
            self.tracks.setdefault(net, []).append(y)
        for stripe, net in roles.items():
            via1(script, self.stripe_x(stripe, count), track_y[net])

        # gate bars and gate tracks
        sign = 1 if gates_up else -1
        edge = top if gates_up else bottom
        gate_y = {"inp": kit.snap(edge + sign * GATE_TRACK_NEAR), "inn": kit.snap(edge + sign * GATE_TRACK_FAR)}
        for net, y in gate_y.items():
            self.tracks.setdefault(net, []).append(y)
        half_gate = params.l / 2 - GATE_M1_INSET
        bar_near, bar_far = edge + sign * GATE_M1_NEAR, edge + sign * GATE_BAR_END
        for place, member in enumerate(members):
            first = dummies + place * self.per_place
            left = self.finger_x(first, count) - half_gate
            right = self.finger_x(first + self.per_place - 1, count) + half_gate
            script.paint("m1", left, min(bar_near, bar_far), right, max(bar_near, bar_far))
            via1(script, (left + right) / 2, gate_y[PAIR_MEMBERS[member][0]])

        # dummy gates reach the n-well ring later
        for finger in list(range(dummies)) + list(range(count - dummies, count)):
            centre = self.finger_x(finger, count)
            self.dummy_gates.append((centre - half_gate, centre + half_gate, bar_near, sign))

        outer_stripe = self.stripe_x(count, count)
        row_box = Box(-outer_stripe - WELL_OVER_STRIPE, min(bar_far, bottom),
                      outer_stripe + WELL_OVER_STRIPE, max(bar_far, top))
        self.content = row_box if self.content is None else self.content.union(row_box)
        self.track_left = min(self.track_left, -outer_stripe - PAD_HALF_X)

    def draw(self):
        script = self.script
        script.lines += ["drc off", "snap internal", f"cellname rename (UNNAMED) {self.name}", f"load {self.name}"]
        for row_index, members in enumerate(self.rows):
            self.draw_row(row_index, members)

        # metal3 risers join the rows and carry the port labels
        risers = ["tail", "d1a", "d1b", "d2a", "d2b", "inp", "inn"]
        first_riser = self.content.right + 1.0
        track_right = first_riser + (len(risers) - 1) * RISER_PITCH + RISER / 2 + 0.1
        riser_areas = {}
        for index, net in enumerate(risers):
            x = kit.snap(first_riser + index * RISER_PITCH)
            ys = self.tracks[net]
            low, high = min(ys) - 0.25, max(ys) + 0.25
            script.paint("m3", x - RISER / 2, low, x + RISER / 2, high)
            for y in ys:
                via2(script, x, y)
            riser_areas[net] = Box(x - 0.2, (low + high) / 2 - 0.2, x + 0.2, (low + high) / 2 + 0.2)
        for net, ys in self.tracks.items():
            for y in ys:
                script.paint("m2", self.track_left, y - TRACK / 2, track_right, y + TRACK / 2)
        self.content = self.content.union(Box(self.content.left, self.content.bottom, track_right, self.content.top))

        # rings
        inner = self.content.grow(MARGIN)
        nwell_ring = draw_ring(script, "n", inner)
        well = nwell_ring.grow(WELL_OVER_TAP)
        script.paint("nwell", well.left, well.bottom, well.right, well.top)
        for left, right, near, sign in self.dummy_gates:
            far = inner.top + 0.3 if sign > 0 else inner.bottom - 0.3
            script.paint("m1", left, min(near, far), right, max(near, far))
        sub_inner = well.grow(RING_GAP)
        sub_ring = draw_ring(script, "p", sub_inner)

        # ports in schematic order
        areas = dict(riser_areas, nw=ring_label_area(inner), vss=ring_label_area(sub_inner))
        layers = {"nw": "m1", "vss": "m1"}
        for net in PAIR_PORTS:
            script.port(net, layers.get(net, "m3"), areas[net])
        return finish(script, self.name, sub_ring)

    def groups(self):
        members = [{"name": name, "gate": gate, "drain": drain} for name, (gate, drain) in PAIR_MEMBERS.items()]
        return {
            "cell": self.name,
            "grid_um": kit.GRID_UM,
            "groups": [{"name": "input_quad", "device": self.params.device, "members": members}],
            "rings": [
                {"name": "ring_nwell", "tap": "n", "net": "nw", "encloses": ["input_quad"]},
                {"name": "ring_sub", "tap": "p", "net": "vss", "encloses": ["input_quad"]},
            ],
        }


def finish(script, name, outline):
    everything = outline.grow(1.0)
    script.box(everything.left, everything.bottom, everything.right, everything.top)
    script.lines += [
        "select area",
        f"move s {kit.to_internal(STAGE)}",
        "select clear",
        # gds write comes first, because saving under a path renames the cell to that path
        f"gds write build/gds/{name}",
        f"save build/mag/{name}",
        "quit -noprompt",
    ]
    return script.text()


# RINGS ON THEIR OWN


def ring_script(params: Ring, name):
    script = Script()
    script.lines += ["drc off", "snap internal", f"cellname rename (UNNAMED) {name}", f"load {name}"]
    inner = Box(0.0, 0.0, params.inner_w, params.inner_h)
    outer = draw_ring(script, params.tap, inner)
    net = "nw" if params.tap == "n" else "vss"
    if params.tap == "n":
        well = outer.grow(WELL_OVER_TAP)
        script.paint("nwell", well.left, well.bottom, well.right, well.top)
    script.port(net, "m1", ring_label_area(inner))
    return finish(script, name, outer)


def ring_groups(params: Ring, name):
    ring = "ring_nwell" if params.tap == "n" else "ring_sub"
    net = "nw" if params.tap == "n" else "vss"
    return {"cell": name, "grid_um": kit.GRID_UM, "groups": [],
            "rings": [{"name": ring, "tap": params.tap, "net": net, "encloses": []}]}


def layout(params, name):
    """Tcl script and matched-group description for one cell."""
    if isinstance(params, PairSplit):
        drawing = PairLayout(params, name)
        return drawing.draw(), drawing.groups()
    if isinstance(params, Ring):
        return ring_script(params, name), ring_groups(params, name)
    raise TypeError(f"no layout writer for {type(params).__name__}")
