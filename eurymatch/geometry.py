import json
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "urpm": (79, 20), "capm": (89, 44),
}
METAL_STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
LABEL_DATATYPES = (5, 16)
IMPLANTS = {"n": "nsdm", "p": "psdm"}
KINDS = ("mos", "resistor", "capacitor")
USAGE = "usage: python3 -m eurymatch.geometry GDS JSON [GDS JSON ...]"


class CheckError(Exception):
    pass


@dataclass(eq=False)
class Gate:
    box: db.Box
    poly_net: str | None
    sd_nets: tuple


@dataclass(eq=False)
class Body:
    box: db.Box
    heads: dict  # net cluster id to net name


@dataclass(eq=False)
class Unit:
    box: db.Box
    top: str | None
    bottom: str | None


@dataclass
class Lattice:
    pitch: list  # x, y
    origin: list

    def position(self, column, row):
        return (self.origin[0] + column * self.pitch[0], self.origin[1] + row * self.pitch[1])

    def place(self, point, tolerance):
        """Column and row of the grid position within tolerance of point, or None."""
        index = tuple(round((value - start) / step)
                      for value, start, step in zip(point, self.origin, self.pitch))
        if all(abs(value - exact) <= tolerance for value, exact in zip(point, self.position(*index))):
            return index
        return None


# SPEC

def require(item, what, fields, optional=None):
    if not isinstance(item, dict):
        raise CheckError(f"{what} is not an object")
    for key in fields:
        if key not in item:
            raise CheckError(f"missing key '{key}' in {what}")
    for key, kind in {**fields, **(optional or {})}.items():
        if key not in item:
            continue
        value = item[key]
        # bool is an int in Python, so a bare isinstance would accept true as a grid
        if isinstance(value, bool) or not isinstance(value, kind):
            raise CheckError(f"key '{key}' in {what} has the wrong type")


def load_member(member, group):
    require(member, f"member of group {group['name']}", {"name": str})
    what = f"member {member['name']} of group {group['name']}"
    if group["kind"] == "mos":
        require(member, what, {"drain": str}, {"gate": str, "source": str, "through": list})
        through = member.get("through", [])
        if not all(isinstance(net, str) for net in through):
            raise CheckError(f"key 'through' in {what} must list net names")
        if through and "source" not in member:
            raise CheckError(f"key 'through' in {what} needs a source")
        return
    if group["kind"] == "capacitor":
        require(member, what, {"plates": list})
        if not member["plates"]:
            raise CheckError(f"key 'plates' in {what} lists no plate pairs")
        for plates in member["plates"]:
            if (not isinstance(plates, list) or len(plates) != 2
                    or not all(isinstance(net, str) for net in plates)):
                raise CheckError(f"key 'plates' in {what} must list pairs of exactly two net names")
            if plates[0] == plates[1]:
                raise CheckError(f"key 'plates' in {what} names {plates[0]} twice in one pair")
        return
    require(member, what, {"ends": list})
    ends = member["ends"]
    if len(ends) != 2 or not all(isinstance(end, str) for end in ends):
        raise CheckError(f"key 'ends' in {what} must list exactly two net names")
    if ends[0] == ends[1]:
        raise CheckError(f"key 'ends' in {what} names {ends[0]} twice")


def load_spec(json_path):
    path = Path(json_path)
    if not path.is_file():
        raise CheckError(f"JSON not found: {json_path}")
    try:
        spec = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CheckError(f"cannot read JSON {json_path}: {error}")

    require(spec, "spec", {"cell": str, "grid_um": (int, float), "groups": list, "rings": list})
    if spec["grid_um"] <= 0:
        raise CheckError("grid_um must be positive")

    names = set()
    for group in spec["groups"]:
        require(group, "group", {"name": str, "device": str, "members": list})
        if group["name"] in names:
            raise CheckError(f"group {group['name']} is given twice")
        if not group["members"]:
            raise CheckError(f"group {group['name']} has no members")
        names.add(group["name"])
        group.setdefault("kind", "mos")
        if group["kind"] not in KINDS:
            raise CheckError(f"group {group['name']} has kind '{group['kind']}', "
                             f"expected 'mos', 'resistor' or 'capacitor'")
        if group["kind"] == "capacitor":
            require(group, f"group {group['name']}", {"dummy_net": str})
        for member in group["members"]:
            load_member(member, group)

    for ring in spec["rings"]:
        require(ring, "ring", {"name": str, "tap": str, "net": str, "encloses": list})
        if ring["tap"] not in IMPLANTS:
            raise CheckError(f"ring {ring['name']} has tap '{ring['tap']}', expected 'n' or 'p'")
        for name in ring["encloses"]:
            if name not in names:
                raise CheckError(f"ring {ring['name']} encloses unknown group {name}")
    return spec


# LAYOUT AND NETS

class Design:
    def __init__(self, gds_path, cell_name=None):
        path = Path(gds_path)
        if not path.is_file():
            raise CheckError(f"GDS not found: {gds_path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"cannot read GDS {gds_path}: {error}")
        self.cell = self.top_cell(cell_name)
        self.cell.flatten(-1, True)
        if self.cell.bbox().empty():
            raise CheckError(f"layout {gds_path} is empty")
        self.dbu = Fraction(repr(self.layout.dbu))
        self.extract()
        self.find_gates()
        self.find_bodies()
        self.find_units()

    def top_cell(self, cell_name):
        tops = self.layout.top_cells()
        if not tops:
            raise CheckError("layout has no cells")
        named = [cell for cell in tops if cell.name == cell_name]
        if named:
            return named[0]
        if len(tops) == 1:
            return tops[0]
        raise CheckError(f"layout has {len(tops)} top cells and none is named {cell_name}")

    def index(self, layer, datatype):
        return self.layout.layer(layer, datatype)

    def region(self, name):
        return db.Region(self.layout.begin_shapes(self.cell, self.index(*LAYERS[name]))).merged()

    def extract(self):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        layers = {name: self.l2n.make_polygon_layer(self.index(*numbers), name)
                  for name, numbers in LAYERS.items() if name != "via3"}
        layers["sd"] = layers["diff"] - layers["poly"]
        self.l2n.register(layers["sd"], "sd")

        # a poly resistor body must not short its two heads
        layers["poly_wire"] = layers["poly"] - layers["polyres"]
        self.l2n.register(layers["poly_wire"], "poly_wire")
        self.layers = layers

        # device terminals to li
        for name in ("poly_wire", "sd", "tap", "licon"):
            self.l2n.connect(layers[name])
        for name in ("poly_wire", "sd", "tap"):
            self.l2n.connect(layers[name], layers["licon"])
        self.l2n.connect(layers["licon"], layers["li"])

        # metal stack; a via3 on a MiM's capm reaches the top plate, not the metal3 bottom plate under it
        layers["via3"] = self.l2n.make_polygon_layer(self.index(*LAYERS["via3"])) - layers["capm"]
        self.l2n.register(layers["via3"], "via3")
        for lower, upper in zip(METAL_STACK, METAL_STACK[1:]):
            self.l2n.connect(layers[lower])
            self.l2n.connect(layers[lower], layers[upper])
        self.l2n.connect(layers["met4"])

        # label and pin texts
        for metal in ("li", "met1", "met2", "met3", "met4"):
            number = LAYERS[metal][0]
            for datatype in LABEL_DATATYPES:
                texts = self.l2n.make_text_layer(self.index(number, datatype), f"{metal}.{datatype}")
                self.l2n.connect(layers[metal], texts)

        self.l2n.extract_netlist()

    def net_name(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return net.name if net is not None and net.name else None

    def find_gates(self):
        diff = self.region("diff")
        self.rows = list(diff.each())
        self.gates = []
        for polygon in (self.region("poly") & diff).merged().each():
            box = polygon.bbox()
            middle = box.center().y

            # source and drain are probed one dbu outside the vertical gate edges
            left = self.net_name("sd", db.Point(box.left - 1, middle))
            right = self.net_name("sd", db.Point(box.right + 1, middle))
            poly_net = self.net_name("poly_wire", inner_point(polygon))
            self.gates.append(Gate(box, poly_net, (left, right)))

    def find_bodies(self):
        self.resistor_rows = list(self.region("urpm").each())
        self.bodies = []
        for polygon in (self.region("poly") & self.region("polyres")).merged().each():
            box = polygon.bbox()
            middle = box.center()

            # heads are probed one dbu outside every edge, so a bar in either direction works
            probes = (db.Point(middle.x, box.bottom - 1), db.Point(middle.x, box.top + 1),
                      db.Point(box.left - 1, middle.y), db.Point(box.right + 1, middle.y))
            heads = {}
            for point in probes:
                net = self.l2n.probe_net(self.layers["poly_wire"], point)
                if net is not None:
                    heads[net.cluster_id] = net.name or None
            self.bodies.append(Body(box, heads))

    def find_units(self):
        self.units = []
        for polygon in self.region("capm").each():
            box = polygon.bbox()
            centre = box.center()
            self.units.append(Unit(box, self.net_name("met4", centre), self.net_name("met3", centre)))


def inner_point(polygon):
    # the vertex mean of a convex piece lies inside it; the bbox centre of a ring does not
    piece = max(polygon.decompose_convex(db.Polygon.PO_any), key=lambda part: part.area())
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)),
                    round(sum(p.y for p in points) / len(points)))


def on_member(item, member):
    """A gate's diffusion nets fit the member: its drain, or two different nets of its stack."""
    if member.get("source") is None:
        return member["drain"] in item.sd_nets
    stack = {member["drain"], member["source"], *member.get("through", ())}
    return len(set(item.sd_nets)) == 2 and set(item.sd_nets) <= stack


def member_gates(gates, member):
    gate = member.get("gate")
    return [item for item in gates if (gate is None or item.poly_net == gate) and on_member(item, member)]


def follow_chain(carriers, body, entry, finish, dbu):
    chain = []
    while True:
        place = f"body at x={microns(Fraction(body.box.center().x), dbu)} um"
        if len(body.heads) != 2:
            return None, f"{place} has {len(body.heads)} head nets, expected 2"
        chain.append(body)
        onward = next(key for key in body.heads if key != entry)
        if body.heads[onward] == finish:
            return chain, None

        others = [item for item in carriers[onward] if item is not body]
        if len(others) != 1:
            net = body.heads[onward] or "an unnamed net"
            return None, f"{place} leads to {net}, which carries {len(others)} other bodies, not 1"
        if others[0] in chain:
            return None, f"{place} leads back into its own chain"
        body, entry = others[0], onward


def resistor_chain(design, member):
    start, finish = member["ends"]
    carriers = {}
    for body in design.bodies:
        for key in body.heads:
            carriers.setdefault(key, []).append(body)

    chains, reasons = [], []
    for body in design.bodies:
        for key, name in body.heads.items():
            if name == start:
                chain, reason = follow_chain(carriers, body, key, finish, design.dbu)
                if chain:
                    chains.append(chain)
                else:
                    reasons.append(reason)
    if len(chains) == 1:
        return chains[0], None
    if chains:
        return None, f"{len(chains)} chains run from {start} to {finish}, expected exactly one"
    if not reasons:
        return None, f"no body has a head on {start}"
    return None, "; ".join(reasons)


def member_units(units, member):
    plates = {tuple(pair) for pair in member["plates"]}
    return [unit for unit in units if (unit.top, unit.bottom) in plates]


def resolve(group, design):
    parts, failures = {}, []
    for member in group["members"]:
        name = member["name"]
        if group["kind"] == "capacitor":
            units = member_units(design.units, member)
            if units:
                parts[name] = units
            else:
                failures.append(f"no unit for member {name} in group {group['name']}")
        elif group["kind"] == "resistor":
            chain, reason = resistor_chain(design, member)
            if chain:
                parts[name] = chain
            else:
                failures.append(
                    f"no resistor chain for member {name} in group {group['name']}: {reason}")
        else:
            gates = member_gates(design.gates, member)
            if gates:
                parts[name] = gates
            else:
                failures.append(f"no gate for member {name} in group {group['name']}")
    return parts, failures


def centroid(boxes):
    # Box.area() is a float in the Python binding; width * height stays an exact integer
    areas = [box.width() * box.height() for box in boxes]
    total = 2 * sum(areas)
    x = Fraction(sum(area * (box.left + box.right) for area, box in zip(areas, boxes)), total)
    y = Fraction(sum(area * (box.bottom + box.top) for area, box in zip(areas, boxes)), total)
    return x, y


def microns(value, dbu):
    return f"{float(value * dbu):.4f}"


def box_centre(box):
    return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)


def fit_axis(values, near):
    """Pitch, origin and indices of evenly spaced values along one axis, without a pitch for one position."""
    ordered = sorted(values)
    gaps = [high - low for low, high in zip(ordered, ordered[1:]) if high - low > near]
    mean = sum(values) / len(values)
    if not gaps:
        return None, mean, [0] * len(values)

    # A least squares fit from rough indices. A member shifted as a whole drags the origin only
    # part of the way, so the centroid rule and not this one reports it.
    step = min(gaps)
    indices = [round((value - ordered[0]) / step) for value in values]
    middle = Fraction(sum(indices), len(indices))
    pitch = (sum((index - middle) * (value - mean) for index, value in zip(indices, values))
             / sum((index - middle) ** 2 for index in indices))
    return pitch, mean - pitch * middle, indices


def fit_lattice(boxes, spares, tolerance):
    """The grid that every box centre sits on within tolerance, regular along x and along y.

    Along an axis where the boxes take one position, the nearest spare box straight beside them
    sets the pitch.
    """
    centres = [box_centre(box) for box in boxes]

    # centres nearer than half a unit share a column or row
    near = Fraction(min(min(box.width(), box.height()) for box in boxes), 2)
    fits = [fit_axis([centre[axis] for centre in centres], near) for axis in (0, 1)]
    if fits[0][0] is None and fits[1][0] is None:
        raise CheckError("member units take one grid position, too few to find the pitch")

    pitch = [fit[0] for fit in fits]
    origin = [fit[1] for fit in fits]
    for axis, across in ((0, 1), (1, 0)):
        if pitch[axis] is not None:
            continue
        lines = {origin[across] + index * pitch[across] for index in fits[across][2]}
        distances = [abs(spare[axis] - origin[axis]) for spare in map(box_centre, spares)
                     if any(abs(spare[across] - line) <= tolerance for line in lines)]
        distances = [distance for distance in distances if distance > near]
        if not distances:
            side = "column" if axis == 0 else "row"
            raise CheckError(f"member units fill one {side} and no dummy beside it gives the pitch")
        pitch[axis] = min(distances)

    lattice = Lattice(pitch, origin)
    for centre, index in zip(centres, zip(fits[0][2], fits[1][2])):
        if lattice.place(centre, tolerance) != index:
            raise CheckError("units are not on one grid")
    return lattice


# CHECKS

def check_centroids(spec, members, design, grid):
    failures = []
    for group in spec["groups"]:
        centres = {name: centroid([part.box for part in parts])
                   for name, parts in members[group["name"]].items()}
        names = list(centres)
        for position, first in enumerate(names):
            for second in names[position + 1:]:
                (ax, ay), (bx, by) = centres[first], centres[second]
                if abs(ax - bx) > grid or abs(ay - by) > grid:
                    failures.append(
                        f"centroid mismatch: group {group['name']}: {first} at "
                        f"({microns(ax, design.dbu)}, {microns(ay, design.dbu)}) um and {second} at "
                        f"({microns(bx, design.dbu)}, {microns(by, design.dbu)}) um are more than "
                        f"{spec['grid_um']} um apart")
    return failures


def check_dummy_ring(group, parts, design, grid):
    name = group["name"]
    boxes = [unit.box for units in parts.values() for unit in units]
    if not boxes:
        return []
    spares = [unit.box for unit in design.units if unit.top == unit.bottom == group["dummy_net"]]
    try:
        lattice = fit_lattice(boxes, spares, grid)
    except CheckError as error:
        return [f"cannot check: group {name}: {error}"]

    taken = [lattice.place(box_centre(box), grid) for box in boxes]
    dummies = {lattice.place(box_centre(box), grid) for box in spares}

    columns = [column for column, _ in taken]
    rows = [row for _, row in taken]
    left, right = min(columns) - 1, max(columns) + 1
    bottom, top = min(rows) - 1, max(rows) + 1
    sides = {
        "left": [(left, row) for row in range(bottom, top + 1)],
        "right": [(right, row) for row in range(bottom, top + 1)],
        "bottom": [(column, bottom) for column in range(left, right + 1)],
        "top": [(column, top) for column in range(left, right + 1)],
    }

    failures = []
    for side, positions in sides.items():
        empty = [position for position in positions if position not in dummies]
        if empty:
            x, y = lattice.position(*empty[0])
            failures.append(
                f"dummy ring incomplete: group {name}: {len(empty)} of {len(positions)} positions on "
                f"the {side} side hold no dummy unit, first at ({microns(x, design.dbu)}, "
                f"{microns(y, design.dbu)}) um")
    return failures


def check_dummies(spec, members, design, grid):
    failures = []
    for group in spec["groups"]:
        if group["kind"] == "capacitor":
            failures += check_dummy_ring(group, members[group["name"]], design, grid)
            continue

        owners = {}
        for name, parts in members[group["name"]].items():
            for part in parts:
                owners.setdefault(part, name)

        # MOS rows are diffusion, resistor rows are urpm
        if group["kind"] == "resistor":
            rows, items, noun = design.resistor_rows, design.bodies, "body"
        else:
            rows, items, noun = design.rows, design.gates, "gate"

        for row in rows:
            in_row = [item for item in items if row.inside(item.box.center())]
            if not any(item in owners for item in in_row):
                continue
            in_row.sort(key=lambda item: item.box.left + item.box.right)
            for end, item in (("left", in_row[0]), ("right", in_row[-1])):
                if item in owners:
                    failures.append(
                        f"missing end dummy: group {group['name']}: {end} end {noun} at x="
                        f"{microns(Fraction(item.box.center().x), design.dbu)} um is member "
                        f"{owners[item]}")
    return failures


def encloses(polygon, box):
    if box.empty():
        return True
    for hole in range(polygon.holes()):
        inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
        if (db.Region(box) - inside).is_empty():
            return True
    return False


def check_ring(ring, design, met1, members):
    name = ring["name"]
    taps = (design.region("tap") & design.region(IMPLANTS[ring["tap"]])).merged()
    closed = [polygon for polygon in taps.each() if polygon.holes()]
    if not closed:
        return f"ring not closed: {name}: no {ring['tap']}-tap polygon with a hole"

    nets = [design.net_name("tap", inner_point(polygon)) for polygon in closed]
    on_net = [polygon for polygon, net in zip(closed, nets) if net == ring["net"]]
    if not on_net:
        found = ", ".join(sorted({net or "unnamed" for net in nets}))
        return f"ring on wrong net: {name}: tap ring is on {found}, expected {ring['net']}"

    target = db.Box()
    for group in ring["encloses"]:
        for parts in members[group].values():
            for part in parts:
                target += part.box
    if ring["encloses"] and target.empty():
        return f"cannot check: ring {name}: enclosed groups have no gates, resistor bodies or MiM units"

    fault = "met1 over the tap ring has no hole"
    for tap in on_net:
        if not encloses(tap, target):
            fault = f"tap ring does not enclose {', '.join(ring['encloses'])}"
            continue
        for metal in met1.overlapping(db.Region(tap)).each():
            if metal.holes() and encloses(metal, target):
                return None
            if metal.holes():
                fault = f"met1 ring does not enclose {', '.join(ring['encloses'])}"
    return f"ring not closed: {name}: {fault}"


def check_rings(spec, members, design):
    met1 = design.region("met1")
    results = (check_ring(ring, design, met1, members) for ring in spec["rings"])
    return [result for result in results if result]


# ENTRY POINTS

def run(gds_path, json_path):
    cell = Path(gds_path).stem
    problems = []
    spec = design = None
    try:
        spec = load_spec(json_path)
        cell = spec["cell"]
    except CheckError as error:
        problems.append(f"cannot check: {error}")
    try:
        design = Design(gds_path, spec["cell"] if spec else None)
    except CheckError as error:
        problems.append(f"cannot check: {error}")
    if problems:
        return cell, problems

    grid = Fraction(str(spec["grid_um"])) / design.dbu
    members = {}
    for group in spec["groups"]:
        members[group["name"]], missing = resolve(group, design)
        problems += missing
    return cell, (problems + check_centroids(spec, members, design, grid)
                  + check_dummies(spec, members, design, grid) + check_rings(spec, members, design))


def check(gds_path, json_path):
    try:
        return run(gds_path, json_path)[1]
    # klayout reports odd input as RuntimeError from deep inside; keep the promise not to raise
    except Exception as error:
        return [f"cannot check: {type(error).__name__}: {error}"]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if not arguments or len(arguments) % 2:
        print(USAGE, file=sys.stderr)
        return 2

    status = 0
    for gds_path, json_path in zip(arguments[::2], arguments[1::2]):
        try:
            cell, failures = run(gds_path, json_path)
        except Exception as error:
            cell, failures = Path(gds_path).stem, [f"cannot check: {type(error).__name__}: {error}"]
        if not failures:
            print(f"geometry ok: {cell}")
        for failure in failures:
            print(f"geometry FAIL: {cell}: {failure}")
        if any(failure.startswith("cannot check") for failure in failures):
            status = 2
        elif failures:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
