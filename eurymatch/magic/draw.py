from dataclasses import dataclass, field

from .. import kit

# ROUTING
TRACK = 0.4              # metal2 track height
VIA1 = 0.26
VIA2 = 0.28
PAD_HALF_X = 0.18        # metal1 pad under via1
PAD_HALF_Y = 0.13
RISER = 0.5
RISER_PITCH = 0.9
RISER_SPACE = 1.0        # content to the first riser
RING_WIDTH = 0.6
MARGIN = 0.6             # content to the inner edge of a ring
WELL_OVER_TAP = 0.18
RING_GAP = 0.5           # n-well edge to the substrate ring

# Everything is drawn this far up and shifted down at the end, so that each generator device
# can be drawn at the origin and moved by selection without catching earlier paint.
STAGE = 500.0


@dataclass
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def grow(self, amount):
        return Box(self.left - amount, self.bottom - amount, self.right + amount, self.top + amount)

    def union(self, other):
        if other is None:
            return self
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))


@dataclass
class Script:
    lines: list = field(default_factory=list)
    offset_x: float = 0.0
    mirror: bool = False         # x is negated before the offset is added

    def shifted(self, offset_x, mirror=False):
        """A view of this script that draws a block moved right by offset_x, mirrored if asked."""
        return Script(self.lines, self.offset_x + offset_x, mirror != self.mirror)

    def x(self, value):
        return self.offset_x + (-value if self.mirror else value)

    def box(self, left, bottom, right, top):
        left, right = sorted((self.x(left), self.x(right)))
        values = [kit.to_internal(kit.snap(value)) for value in (left, bottom + STAGE, right, top + STAGE)]
        self.lines.append("box values {} {} {} {}".format(*values))

    def paint(self, layer, left, bottom, right, top):
        self.box(left, bottom, right, top)
        self.lines.append(f"paint {layer}")

    def label(self, name, layer, area):
        self.box(area.left, area.bottom, area.right, area.top)
        self.lines.append(f"label {name} c {layer}")

    def port(self, name, layer, area):
        self.label(name, layer, area)
        self.lines.append("port make")

    def start(self, name):
        self.lines += ["drc off", "snap internal", f"cellname rename (UNNAMED) {name}", f"load {name}"]

    def place(self, call, reach, up, right=0.0):
        """Draw one kit generator device at the origin and move it to (right, up).

        A mirrored view flips the device about the centre of its bounding box, which is x = 0
        for the MOS generator and for the metal3 plate of the MiM generator.
        """
        # the MiM generator fixes the cell's bounding box to its unit, which Magic would write as a boundary
        self.lines += [*call, 'property FIXED_BBOX ""']
        self.lines += ["box values -{0} -{0} {0} {0}".format(kit.to_internal(kit.snap(reach))), "select area"]
        if self.mirror:
            self.lines.append("sideways")
        # across first, below the stage, so that the selection never passes over earlier paint
        across = kit.to_internal(kit.snap(self.x(right)))
        if across:
            self.lines.append(f"move {'e' if across > 0 else 'w'} {abs(across)}")
        self.lines.append(f"move n {kit.to_internal(kit.snap(up + STAGE))}")
        self.lines.append("select clear")

    def text(self):
        return "\n".join(self.lines) + "\n"


def generator(device, params):
    """Tcl that draws one device with the kit's own generator."""
    settings = " ".join(f"{key} {value}" for key, value in params.items())
    return [
        f"set params [dict merge [sky130::sky130_fd_pr__{device}_defaults] {{{settings}}}]",
        f"sky130::sky130_fd_pr__{device}_draw $params",
    ]


def via1(script, x, y):
    half = VIA1 / 2
    script.paint("m1", x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y)
    script.paint("via1", x - half, y - half, x + half, y + half)


def via2(script, x, y):
    half = VIA2 / 2
    script.paint("via2", x - half, y - half, x + half, y + half)


def label_area(x, y):
    return Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# RINGS

def draw_ring(script, tap, inner):
    """Tap, contacts, li and metal1 bands on all four sides, painted as plain rectangles."""
    outer = inner.grow(RING_WIDTH)
    diff_type, contact_type = ("nsd", "nsc") if tap == "n" else ("psd", "psc")
    centre = inner.grow(RING_WIDTH / 2)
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
    centre = inner.grow(RING_WIDTH / 2)
    return label_area(centre.left, (centre.bottom + centre.top) / 2)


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
