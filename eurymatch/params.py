from dataclasses import dataclass

from . import kit
from .rows import Member, Row, Section

PATTERNS = ("ABBA", "interdigitated", "common_centroid_2d")


def _refuse(name, message):
    raise ValueError(f"{name}: {message}")


def _positive_int(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        _refuse(name, f"{value!r} must be a whole number of at least {minimum}")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _refuse(name, f"{value!r} is not a size in um")
    return kit.snap(value)


def _snap_fields(item, names):
    for name in names:
        object.__setattr__(item, name, _number(name, getattr(item, name)))


def _units_only(item, cell):
    if item.fingers != 1 or item.multiplier != 1:
        _refuse("multiplier", f"{cell} repeats units, so fingers and multiplier must be 1")


def _one_of(name, value, choices, what):
    if value not in choices:
        _refuse(name, f"{value} is not {what} ({' or '.join(choices)})")


def _split(count, most):
    """count as near-equal parts of at most most each, larger parts first."""
    parts = -(-count // most)
    return [count // parts + (1 if index < count % parts else 0) for index in range(parts)]


def is_mirrored(sequence):
    return len(sequence) >= 2 and sequence == sequence[::-1]


def check_pattern(pattern):
    if pattern in PATTERNS:
        return
    if not isinstance(pattern, str) or not pattern.isalpha() or not pattern.isupper():
        _refuse("pattern", f"{pattern!r} is neither {', '.join(PATTERNS)} nor a sequence of letters")
    if not is_mirrored(pattern):
        _refuse("pattern", f"{pattern} is not mirrored, so the centroids of its devices do not coincide")


def _check_mos(device, w, l, names=("w", "l")):
    rule = kit.MOS[device]
    if device == "nfet_03v3_nvt":
        if not any(low <= l <= high for low, high in kit.NVT_L_BINS):
            nearest = kit.nearest_in_range(l, kit.NVT_L_BINS[0][0], kit.NVT_L_BINS[-1][1])
            _refuse(names[1], f"{l} um has no model bin for nfet_03v3_nvt, nearest legal l is {nearest} um")
        if not any(low <= w <= high for low, high in kit.NVT_W_BINS):
            nearest = kit.nearest_in_range(w, kit.NVT_W_BINS[0][0], kit.NVT_W_BINS[-1][1])
            _refuse(names[0], f"{w} um has no model bin for nfet_03v3_nvt, nearest legal w is {nearest} um")
        return
    if not rule["lmin"] <= l <= rule["lmax"]:
        _refuse(names[1], f"{l} um is outside {rule['lmin']} to {rule['lmax']} um for {device}")
    if not rule["wmin"] <= w <= rule["wmax"]:
        _refuse(names[0], f"{w} um is outside {rule['wmin']} to {rule['wmax']} um for {device}")


def _check_res(w, l, names=("w", "l")):
    if w not in kit.RES_WIDTHS:
        widths = ", ".join(str(width) for width in kit.RES_WIDTHS)
        _refuse(names[0], f"{w} um is not a res_xhigh_po width ({widths} um)")
    if not kit.RES_LMIN <= l <= kit.RES_LMAX:
        _refuse(names[1], f"{l} um is outside {kit.RES_LMIN} to {kit.RES_LMAX} um for res_xhigh_po")


def _check_size(device, w, l, names=("w", "l")):
    if device in kit.MOS:
        _check_mos(device, w, l, names)
    elif device == "res_xhigh_po":
        _check_res(w, l, names)
    else:
        for name, value in zip(names, (w, l)):
            if not kit.MIM_MIN <= value <= kit.MIM_MAX:
                _refuse(name, f"{value} um is outside {kit.MIM_MIN} to {kit.MIM_MAX} um for a cap_mim_m3_1 unit")


@dataclass(frozen=True, kw_only=True)
class Primitive:
    device: str
    w: float
    l: float
    fingers: int = 1
    multiplier: int = 1
    pattern: str | None = None
    dummies: int = 0

    def __post_init__(self):
        if self.device not in kit.DEVICES:
            _refuse("device", f"{self.device!r} is not one of {', '.join(kit.DEVICES)}")
        object.__setattr__(self, "w", _number("w", self.w))
        object.__setattr__(self, "l", _number("l", self.l))
        _check_size(self.device, self.w, self.l)
        _positive_int("fingers", self.fingers)
        _positive_int("multiplier", self.multiplier)
        if self.pattern is not None:
            check_pattern(self.pattern)
            _positive_int("dummies", self.dummies)
        else:
            _positive_int("dummies", self.dummies, minimum=0)

    @property
    def model(self):
        return kit.model_name(self.device, self.w)


@dataclass(frozen=True, kw_only=True)
class PairSplit(Primitive):
    """Differential pair whose two sides are each split into two halves."""

    device: str = "pfet_01v8_lvt"
    pattern: str = "common_centroid_2d"
    dummies: int = 1

    def __post_init__(self):
        super().__post_init__()
        _one_of("device", self.device, tuple(kit.MOS), "a transistor")
        _one_of("pattern", self.pattern, ("common_centroid_2d", "ABBA"), "a placement of pair_split")
        # each half sits in two mirrored places, each with an even finger count to share sources
        if self.fingers % 4:
            _refuse("fingers", f"{self.fingers} fingers per half is not a multiple of 4")
        if self.multiplier != 1:
            _refuse("multiplier", "pair_split repeats fingers, not instances, so multiplier must be 1")


@dataclass(frozen=True, kw_only=True)
class Ring:
    """Guard ring of tap and metal1 around an inner box."""

    tap: str
    inner_w: float
    inner_h: float
    width: float = 0.6

    def __post_init__(self):
        if self.tap not in ("n", "p"):
            _refuse("tap", f"{self.tap!r} is neither n (n-well ring) nor p (substrate ring)")
        _snap_fields(self, ("inner_w", "inner_h", "width"))
        if self.inner_w <= 0 or self.inner_h <= 0:
            _refuse("inner_w" if self.inner_w <= 0 else "inner_h", "the inner box must have a positive size")
        if self.width < 0.6:
            _refuse("width", f"{self.width} um is narrower than the 0.6 um that holds contacts and metal1")


def mirrored_sequence(names, count, pattern, centre=()):
    """count places of each name about centre, reading the same backwards, so every name is centred.

    ABBA alternates the order of the names from block to block, interdigitated repeats it.
    An odd count works for a single name only, whose odd place goes in the middle of centre.
    """
    if count % 2 and (len(names) != 1 or len(centre) % 2):
        raise ValueError(f"{count} places of {len(names)} names cannot be mirrored about the centre")
    half = []
    for block in range(count // 2):
        forward = pattern == "interdigitated" or block % 2 == 0
        half += list(names) if forward else list(reversed(names))
    middle = list(centre)
    if count % 2:
        middle[len(middle) // 2:len(middle) // 2] = list(names)
    return half + middle + list(reversed(half))



@dataclass(frozen=True, kw_only=True)
class ResArray(Primitive):
    """Matched res_xhigh_po resistors in one row, each a series chain of equal segments."""

    device: str = "res_xhigh_po"
    names: tuple = ("R1", "R2")
    segments: int = 2                # per resistor
    pattern: str = "ABBA"
    dummies: int = 1

    def __post_init__(self):
        super().__post_init__()
        if self.device != "res_xhigh_po":
            _refuse("device", f"{self.device} is not res_xhigh_po")
        _one_of("pattern", self.pattern, ("ABBA", "interdigitated"), "a one-row placement")
        if not self.names or len(set(self.names)) != len(self.names) or not all(
                isinstance(name, str) and name.isidentifier() for name in self.names):
            _refuse("names", f"{self.names!r} must be distinct resistor names")
        _positive_int("segments", self.segments)
        if self.segments % 2 and len(self.names) > 1:
            _refuse("segments", f"{self.segments} segments per resistor cannot be split evenly about the centre")
        _units_only(self, "res_array")

    def sequence(self):
        """Owner of every segment from left to right, None for a dummy."""
        placed = mirrored_sequence(self.names, self.segments, self.pattern)
        return [None] * self.dummies + placed + [None] * self.dummies

    def terminals(self, name):
        return f"{name.lower()}a", f"{name.lower()}b"


@dataclass(frozen=True, kw_only=True)
class MirrorDegen(Primitive):
    """Source-degenerated mirror: a diode-connected reference and outputs ratio times its current.

    Each unit is one finger of w by l. The reference is reference_series units in series, and
    each output ratio / reference_series units in parallel. outputs names the drain nets, and
    the device and source of each output follow from it (d3a gives M3a and s3a, tail gives
    Mtail and stail). Each output's resistor is res_segments segments of res_l in series, the
    reference's ratio times as many.
    """

    device: str = "nfet_01v8_lvt"
    outputs: tuple = ("d3a", "d3b", "d4a", "d4b")
    ratio: int = 8                   # output current over reference current
    reference_series: int = 1
    fingers: int = 2                 # per placement of an output
    pattern: str = "ABBA"
    dummies: int = 1
    res_w: float = 0.69
    res_l: float = 10.0
    res_segments: int = 2
    res_dummies: int = 1
    rows: int = 1                # output rows of a 2-D array, half below the reference row and half above
    res_rows: int = 1            # resistor rows, each holding an equal share of every resistor

    def __post_init__(self):
        super().__post_init__()
        _one_of("device", self.device, tuple(kit.MOS), "a transistor")
        _one_of("pattern", self.pattern, ("ABBA", "interdigitated", "common_centroid_2d"), "a placement of mirror_degen")
        if not self.outputs or len(set(self.outputs)) != len(self.outputs) or not all(
                isinstance(net, str) and net.isidentifier() and net not in ("g", "vss", "vdd") for net in self.outputs):
            _refuse("outputs", f"{self.outputs!r} must be distinct drain net names other than g, vss and vdd")
        _positive_int("ratio", self.ratio)
        _positive_int("reference_series", self.reference_series)
        if self.fingers % 2:
            _refuse("fingers", f"{self.fingers} fingers per placement must be even to share the source stripes")
        if self.ratio % self.reference_series or self.units % (2 * self.fingers):
            _refuse("ratio", f"a ratio of {self.ratio} over {self.reference_series} reference units in series "
                    f"does not give an even number of {self.fingers}-finger placements per output")
        if self.multiplier != 1:
            _refuse("multiplier", "mirror_degen repeats fingers, not instances, so multiplier must be 1")
        _snap_fields(self, ("res_w", "res_l"))
        _check_res(self.res_w, self.res_l, ("res_w", "res_l"))
        _positive_int("res_segments", self.res_segments)
        if self.res_segments % 2 and len(self.outputs) > 1:
            _refuse("res_segments", f"{self.res_segments} segments per output cannot be split evenly about the centre")
        _positive_int("res_dummies", self.res_dummies)
        self._check_rows()

    def _check_rows(self):
        _positive_int("rows", self.rows)
        _positive_int("res_rows", self.res_rows)
        if self.pattern != "common_centroid_2d":
            if self.rows != 1 or self.res_rows != 1:
                _refuse("rows", f"{self.pattern} is one row, so rows and res_rows must be 1")
            return

        # every placement below the reference row has its partner, reversed in x, in the row mirrored above it;
        # the ratio check already makes the placements per output even
        placements = self.units // self.fingers
        if self.rows % 2:
            _refuse("rows", f"{self.rows} output rows cannot be mirrored about the reference row")
        if len(self.outputs) * placements // 2 % (self.rows // 2):
            _refuse("rows", f"{len(self.outputs) * placements // 2} placements below the centre do not fill "
                    f"{self.rows // 2} rows equally")
        if self.res_rows not in (1, 2):
            _refuse("res_rows", f"{self.res_rows} resistor rows; the array holds one or two")
        if self.res_rows == 2 and self.res_segments % 2:
            _refuse("res_rows", f"{self.res_segments} segments per output cannot be shared by two rows")

    @property
    def units(self):
        """Units in parallel in each output."""
        return self.ratio // self.reference_series

    def reference_nets(self):
        """Nets along the reference stack from its source to g."""
        inner = [f"nref{index}" if self.reference_series > 2 else "nref" for index in range(1, self.reference_series)]
        return ["sref", *inner, "g"]

    @property
    def polarity(self):
        return kit.MOS[self.device]["polarity"]

    @property
    def rail(self):
        """Net of the bulk, the dummy gates and the resistor bodies' substrate."""
        return "vss" if self.polarity == "n" else "vdd"

    @staticmethod
    def suffix(net):
        return net[1:] if net.startswith("d") else net

    def device_name(self, net):
        return f"M{self.suffix(net)}"

    def source(self, net):
        return f"s{self.suffix(net)}"

    def resistor_name(self, net):
        return f"R{self.suffix(net)}"

    def placements(self):
        """(drain net, fingers) of every placement from left to right; g is the reference."""
        count = self.units // self.fingers
        names = mirrored_sequence(self.outputs, count, self.pattern, centre=["g"])
        return [(net, self.reference_series if net == "g" else self.fingers) for net in names]

    def resistor_sequence(self):
        """Drain net whose resistor owns each segment from left to right, None for a dummy."""
        centre = ["g"] * (self.ratio * self.res_segments)
        placed = mirrored_sequence(self.outputs, self.res_segments, "ABBA" if self.pattern == "common_centroid_2d"
                                   else self.pattern, centre=centre)
        return [None] * self.res_dummies + placed + [None] * self.res_dummies

    def array_rows(self):
        """Placements of every transistor row from the bottom: the lower output rows, the reference
        row, and each lower row again above, reversed, at the same distance from the centre."""
        if self.pattern != "common_centroid_2d":
            return [self.placements()]
        order = []
        for block in range(self.units // self.fingers // 2):
            order += list(self.outputs) if block % 2 == 0 else list(reversed(self.outputs))
        slots = len(order) // (self.rows // 2)
        lower = [[(net, self.fingers) for net in order[start:start + slots]]
                 for start in range(0, len(order), slots)]
        upper = [list(reversed(row)) for row in reversed(lower)]
        return lower + [[("g", self.reference_series)]] + upper

    def resistor_rows(self):
        """(sequence, ends) of every resistor row from the bottom. With two rows each resistor runs
        from its top net through a middle net in the lower row to its bottom net in the upper row,
        and the upper row is the lower one reversed."""
        ends = {"g": ("sref", self.rail)}
        ends.update({net: (self.source(net), self.rail) for net in self.outputs})
        if self.res_rows == 1:
            return [(self.resistor_sequence(), ends)]
        half = self.res_segments // 2
        order = []
        for block in range(half):
            order += list(self.outputs) if block % 2 == 0 else list(reversed(self.outputs))
        middle = len(order) // 2
        dummies = [None] * self.res_dummies
        lower = dummies + order[:middle] + ["g"] * (self.ratio * half) + order[middle:] + dummies
        lower_ends = {name: (first, self.middle_net(name)) for name, (first, _) in ends.items()}
        upper_ends = {name: (self.middle_net(name), second) for name, (_, second) in ends.items()}
        return [(lower, lower_ends), (list(reversed(lower)), upper_ends)]

    def transistor_rows(self):
        """Every transistor row as a rows.Row, which yields its dummies and isolation fingers."""
        stack = self.reference_nets()
        members = {net: Member("g", net, self.source(net)) for net in self.outputs}
        members["g"] = Member("g", "g", stack[0], tuple(stack[1:-1]))
        gates = ("g", self.rail) if self.pattern == "common_centroid_2d" else ("g",)
        return [Row(self.device, self.w, self.l, members, tuple(plan), self.dummies, gates)
                for plan in self.array_rows()]

    def middle_net(self, name):
        return f"m{self.source(name)}" if name != "g" else "msref"


@dataclass(frozen=True, kw_only=True)
class MirrorCascode(Primitive):
    """High-swing PMOS cascode mirror load: sources M7 and M8, cascodes M9 and M10, and M13.

    M9's drain (in) is the mirror's input and drives the gates of M7 and M8, M10's drain is out,
    and M13 is the diode that turns the bias current drawn from vcp into the cascode gate. w, l
    and fingers size one placement of M7 or M8, cascode_w, cascode_l and cascode_fingers one of
    M9 or M10, each member placed in the pattern's order twice.
    """

    device: str = "pfet_01v8_lvt"
    fingers: int = 2
    pattern: str = "ABBA"
    dummies: int = 1
    cascode_w: float = 2.0
    cascode_l: float = 1.0
    cascode_fingers: int = 2
    bias_w: float = 0.42
    bias_l: float = 12.0

    def __post_init__(self):
        super().__post_init__()
        _one_of("device", self.device, ("pfet_01v8_lvt",), "the load of the folded branches")
        _one_of("pattern", self.pattern, ("ABBA",), "the load's placement")
        _positive_int("cascode_fingers", self.cascode_fingers)
        _snap_fields(self, ("cascode_w", "cascode_l", "bias_w", "bias_l"))
        _check_mos(self.device, self.cascode_w, self.cascode_l, ("cascode_w", "cascode_l"))
        _check_mos(self.device, self.bias_w, self.bias_l, ("bias_w", "bias_l"))
        if self.multiplier != 1:
            _refuse("multiplier", "mirror_cascode repeats fingers, not instances, so multiplier must be 1")

    def rows(self):
        sources = Row(self.device, self.w, self.l, {"M7": Member("in", "s7", "vdd"), "M8": Member("in", "s8", "vdd")},
                      tuple((name, self.fingers) for name in mirrored_sequence(("M7", "M8"), 2, "ABBA")),
                      self.dummies, ("in",))
        cascodes = Row(self.device, self.cascode_w, self.cascode_l,
                       {"M9": Member("vcp", "in", "s7"), "M10": Member("vcp", "out", "s8")},
                       tuple((name, self.cascode_fingers) for name in mirrored_sequence(("M9", "M10"), 2, "ABBA")),
                       self.dummies, ("vcp",))
        bias = Row(self.device, self.bias_w, self.bias_l, {"M13": Member("vcp", "vcp", "vdd")}, (("M13", 1),),
                   self.dummies, ("vcp",))
        return sources, cascodes, bias

    def sections(self):
        sources, cascodes, bias = self.rows()
        return [Section("n", "vdd", (bias,)), Section("n", "vdd", (cascodes, sources))]


@dataclass(frozen=True, kw_only=True)
class CascodeStack(Primitive):
    """NMOS cascodes M5a, M5b, M6a and M6b on one shared gate vcn, in one mirrored row.

    Each member's source is its sink's drain (s5a and so on) and its drain its own net (d5a and
    so on). fingers is per placement, and each member has two placements.
    """

    device: str = "nfet_01v8_lvt"
    fingers: int = 2
    pattern: str = "ABBA"
    dummies: int = 1
    names: tuple = ("5a", "5b", "6a", "6b")

    def __post_init__(self):
        super().__post_init__()
        _one_of("device", self.device, ("nfet_01v8_lvt",), "a cascode of the folded branches")
        _one_of("pattern", self.pattern, ("ABBA", "interdigitated"), "a one-row placement")
        if self.multiplier != 1:
            _refuse("multiplier", "cascode_stack repeats fingers, not instances, so multiplier must be 1")

    def members(self):
        return {f"M{name}": Member("vcn", f"d{name}", f"s{name}") for name in self.names}

    def rows(self):
        order = mirrored_sequence(tuple(self.members()), 2, self.pattern)
        return (Row(self.device, self.w, self.l, self.members(), tuple((name, self.fingers) for name in order),
                    self.dummies, ("vcn",)),)

    def sections(self):
        return [Section("p", "vss", self.rows())]


@dataclass(frozen=True, kw_only=True)
class CapArray(Primitive):
    """MiM units of w by l on a rows by columns grid, each group point-symmetric about the centre,
    inside one ring of dummy units and a substrate ring.

    groups holds (name, top net, bottom net, units). The groups named in centre have one unit
    each and take the middle places in pairs about the centre. Places left over are dummies at
    the centre, with both plates on dummy_net, like the ring.
    """

    device: str = "cap_mim_m3_1"
    pattern: str = "common_centroid_2d"
    dummies: int = 1
    groups: tuple = ()
    centre: tuple = ()
    columns: int = 2
    dummy_net: str = "vss"

    def __post_init__(self):
        super().__post_init__()
        _one_of("device", self.device, ("cap_mim_m3_1",), "a MiM unit")
        _one_of("pattern", self.pattern, ("common_centroid_2d",), "a MiM array placement")
        if self.dummies != 1:
            _refuse("dummies", "the array has exactly one ring of dummy units")
        _positive_int("columns", self.columns)
        names = [group[0] for group in self.groups] if all(isinstance(group, tuple) and len(group) == 4
                                                            for group in self.groups) else None
        if not self.groups or names is None or len(set(names)) != len(names):
            _refuse("groups", f"{self.groups!r} must be distinct (name, top, bottom, units) entries")
        for name, top, bottom, units in self.groups:
            if not all(isinstance(net, str) and net.isidentifier() for net in (name, top, bottom)) or top == bottom:
                _refuse("groups", f"{name!r} needs two different net names")
            if self.dummy_net in (top, bottom):
                _refuse("groups", f"{name} uses the dummy net {self.dummy_net}")
            _positive_int("groups", units)
            if name in self.centre and units != 1:
                _refuse("centre", f"{name} has {units} units, and a centre group has one")
            if name not in self.centre and units % 2:
                _refuse("groups", f"{name} has {units} units, which cannot be placed in pairs about the centre")
        if any(name not in names for name in self.centre) or len(self.centre) % 2:
            _refuse("centre", f"{self.centre!r} must name an even number of the groups")
        if self.rows * self.columns % 2:
            _refuse("columns", f"{self.rows} rows by {self.columns} columns have a middle place that no pair can take")

    @property
    def units(self):
        return sum(group[3] for group in self.groups)

    @property
    def rows(self):
        return -(-self.units // self.columns)

    def group(self, name):
        return next(group for group in self.groups if group[0] == name)

    def placement(self):
        """Group name, or None for a dummy, at each (row, column) of the grid, row 0 at the bottom."""
        rows, columns = self.rows, self.columns
        mirror = lambda place: (rows - 1 - place[0], columns - 1 - place[1])
        middle = ((rows - 1) / 2, (columns - 1) / 2)
        half = sorted({min(place, mirror(place)) for place in
                       ((row, column) for row in range(rows) for column in range(columns))})
        by_distance = sorted(half, key=lambda place: ((place[0] - middle[0]) ** 2 + (place[1] - middle[1]) ** 2,
                                                      place))
        grid = {}

        # centre groups in pairs, then the spare places as dummies, nearest the centre first
        centre = list(self.centre)
        spare = rows * columns - self.units
        for place in by_distance:
            if centre:
                grid[place], grid[mirror(place)] = centre[0], centre[1]
                centre = centre[2:]
            elif spare:
                grid[place] = grid[mirror(place)] = None
                spare -= 2

        # the other groups alternate by the parity of the place, each in pairs about the centre
        quota = {name: units // 2 for name, _, _, units in self.groups if name not in self.centre}
        order = list(quota)
        for place in half:
            if place in grid:
                continue
            preferred = order[(place[0] + place[1]) % len(order)]
            name = preferred if quota[preferred] else next(other for other in order if quota[other])
            quota[name] -= 1
            grid[place] = grid[mirror(place)] = name
        return grid


@dataclass(frozen=True, kw_only=True)
class PseudoRes(Primitive):
    """Both feedback pseudo-resistors, each one back-to-back pfet pair with followed wells and a replica level shift.

    w and l size one unit element. Each element of a pair is series units in series, and the replica
    is replica units in parallel in a well of its own. Two identical followers of the common source
    m drive the elements' well and the replica's well: a follower and a copy diode of follow_w by
    follow_l from a source on vp, whose drain diode and sink of mirror_w by mirror_l set the copy's
    current equal to the follower's, with a cascode on vbc. The level shift holds the replica at a
    sink on vn against a stack of load devices on vp, closed through a common-gate device on vbc.
    The gate holds hold MiM units of cap_w to the elements' well, and the common source a MiM of
    centre_w to the pair's second end and one of centre_first to its first end.
    """

    device: str = "pfet_01v8_lvt"
    w: float = 0.42
    l: float = 3.5
    series: int = 4
    replica: int = 16
    replica_rows: int = 4
    follow_w: float = 1.0
    follow_l: float = 8.0
    source_w: float = 0.84
    source_l: float = 8.0
    mirror_w: float = 0.75
    mirror_l: float = 3.0
    cascode_w: float = 2.0
    cascode_l: float = 0.5
    cascode_fingers: int = 2
    shift_w: float = 3.0
    shift_l: float = 10.0
    common_w: float = 1.0
    common_l: float = 10.0
    load_w: float = 0.42
    load_l: float = 8.0
    load: int = 8
    load_row: int = 3
    self_w: float = 2.0
    self_l: float = 0.35
    self_fingers: int = 6
    hold: int = 1
    cap_w: float = 6.0
    centre_w: float = 2.0
    centre_first: float = 2.5

    SIDES = (("n1", "out", "inn"), ("p1", "ref", "inp"))

    def __post_init__(self):
        super().__post_init__()
        _one_of("device", self.device, ("pfet_01v8_lvt",), "the element of a pseudo-resistor")
        for name in ("series", "replica", "replica_rows", "cascode_fingers", "self_fingers", "load", "load_row", "hold"):
            _positive_int(name, getattr(self, name))
        sizes = ("follow_w", "follow_l", "source_w", "source_l", "mirror_w", "mirror_l", "cascode_w", "cascode_l",
                 "shift_w", "shift_l", "common_w", "common_l", "load_w", "load_l", "self_w", "self_l", "cap_w", "centre_w",
                 "centre_first")
        _snap_fields(self, sizes)
        pfet, nfet = "pfet_01v8_lvt", "nfet_01v8_lvt"
        for device, prefix in ((pfet, "follow"), (pfet, "source"), (nfet, "mirror"), (nfet, "cascode"),
                               (nfet, "shift"), (nfet, "common"), (pfet, "load"), (pfet, "self")):
            _check_mos(device, getattr(self, f"{prefix}_w"), getattr(self, f"{prefix}_l"), (f"{prefix}_w", f"{prefix}_l"))
        for name in ("cap_w", "centre_w", "centre_first"):
            _check_size("cap_mim_m3_1", getattr(self, name), getattr(self, name), (name, name))
        _units_only(self, "pseudo_res")
        if self.replica % self.replica_rows or (self.replica // self.replica_rows) % 2:
            _refuse("replica_rows", f"{self.replica} replica units in {self.replica_rows} rows do not give an even "
                    "count in every row, so a row would not end on the replica's well")
        if self.replica_rows % 2:
            _refuse("replica_rows", f"{self.replica_rows} rows do not pair into sections of two")

    def nets(self, side):
        """Nets of one side's pair, by role."""
        names = ("m", "g", "w", "q", "d", "t", "yw", "zw", "xw", "yq", "zq", "xq")
        nets = {role: f"{side}{role}" for role in names}
        nets["first"] = tuple(f"{side}a{step}" for step in range(1, self.series))
        nets["second"] = tuple(f"{side}b{step}" for step in range(1, self.series))
        nets["loads"] = tuple(f"{side}l{step}" for step in range(1, self.load))
        return nets

    def element_rows(self, side, first, second):
        """The two elements, each a row of series units from one end to m."""
        net = self.nets(side)
        rows = []
        for name, end, through in (("e1", first, net["first"]), ("e2", second, net["second"])):
            rows.append(Row(self.device, self.w, self.l, {name: Member(net["g"], net["m"], end, through)},
                            ((name, self.series),), 1, (net["g"],)))
        return rows

    def element_sections(self, side, first, second):
        """The elements of the inverting side share one section; the other side's sit in two, above and below."""
        net = self.nets(side)
        rows = self.element_rows(side, first, second)
        if side == self.SIDES[0][0]:
            return [Section("n", net["w"], tuple(rows))]
        return [Section("n", net["w"], (row,)) for row in rows]

    def column_sections(self, side):
        """Everything of one side but its elements, from the bottom up."""
        net = self.nets(side)
        g, d, q, well = net["g"], net["d"], net["q"], net["w"]
        nfet, pfet = "nfet_01v8_lvt", "pfet_01v8_lvt"

        # both followers' drain diodes and sinks in one row, x_w z_w | x_q z_q about the shared vss stripes
        mirrors = Row(nfet, self.mirror_w, self.mirror_l,
                      {"drain_w": Member(net["zw"], "vss", net["zw"]), "sink_w": Member(net["zw"], net["xw"], "vss"),
                       "sink_q": Member(net["zq"], "vss", net["xq"]), "drain_q": Member(net["zq"], net["zq"], "vss")},
                      (("drain_w", 1), ("sink_w", 1), ("sink_q", 1), ("drain_q", 1)), 0, (net["zw"], net["zq"]))
        shift = Row(nfet, self.shift_w, self.shift_l, {"shift": Member("vn", d, "vss")}, (("shift", 1),), 0, ("vn",))
        common = Row(nfet, self.common_w, self.common_l, {"common": Member("vbc", g, d)}, (("common", 1),), 0,
                     ("vbc",))
        cascodes = Row(nfet, self.cascode_w, self.cascode_l,
                       {"cascode_w": Member("vbc", well, net["xw"]), "cascode_q": Member("vbc", q, net["xq"])},
                       (("cascode_w", self.cascode_fingers), ("cascode_q", self.cascode_fingers)), 0, ("vbc",))
        followers = [Row(pfet, self.follow_w, self.follow_l,
                         {f"follow_{tag}": Member(net["m"], net[f"y{tag}"], net[f"z{tag}"]),
                          f"copy_{tag}": Member(target, target, net[f"y{tag}"])},
                         ((f"follow_{tag}", 1), (f"copy_{tag}", 1)), 0, (net["m"], target))
                     for tag, target in (("w", well), ("q", q))]
        sources = Row(pfet, self.source_w, self.source_l,
                      {"source_w": Member("vp", "vdd", net["yw"]), "source_q": Member("vp", net["yq"], "vdd")},
                      (("source_w", 1), ("source_q", 1)), 0, ("vp",))
        # the load stack in rows of at most load_row devices
        nets = ("vdd", *net["loads"], g)
        bounds = list(range(0, self.load, self.load_row)) + [self.load]
        loads = [Row(pfet, self.load_w, self.load_l,
                     {f"load_{chr(ord('a') + index)}": Member("vp", nets[end], nets[begin], nets[begin + 1:end])},
                     ((f"load_{chr(ord('a') + index)}", end - begin),), 0, ("vp",))
                 for index, (begin, end) in enumerate(zip(bounds, bounds[1:]))]
        per_row = self.replica // self.replica_rows
        replica = Row(self.device, self.w, self.l, {"replica": Member(g, net["t"], q)}, (("replica", per_row),), 1,
                      (g,))
        # a wide device at the replica's gate holds the replica's drain a few kT/q below its source
        cascode = Row(self.device, self.self_w, self.self_l, {"self": Member(g, d, net["t"])},
                      (("self", self.self_fingers),), 0, (g,))

        # rows from the bottom up; only the lowest and highest row of a section may hold off gates
        sections = [Section("p", "vss", (cascodes, shift, common, mirrors)),
                    Section("n", "vdd", (sources, *loads)),
                    Section("n", net["yq"], (followers[1],)), Section("n", net["yw"], (followers[0],))]
        sections += [Section("n", q, (replica, cascode, replica) if index == 0 else (replica, replica))
                     for index in range(self.replica_rows // 2)]
        return sections

    def all_sections(self):
        found = []
        for side, first, second in self.SIDES:
            found += self.element_sections(side, first, second) + self.column_sections(side)
        return found


@dataclass(frozen=True, kw_only=True)
class PrBias(Primitive):
    """ipr into an NMOS diode, and the lines vn, vp and vbc of pseudo_res.

    The diode on ipr is ratio fingers of w by l, and feed such fingers carry the current of the PMOS
    diode on vp, so every copy of vn is a whole number of identical fingers. vbc is a stack of stack
    gate devices fed by vbc_sources PMOS units of punit_w by punit_l.
    """

    device: str = "nfet_01v8_lvt"
    w: float = 4.0
    l: float = 10.0
    ratio: int = 8
    feed: int = 3
    punit_w: float = 0.42
    punit_l: float = 8.0
    vbc_sources: int = 2
    stack: int = 8
    gate_w: float = 1.0
    gate_l: float = 4.0

    def __post_init__(self):
        super().__post_init__()
        _one_of("device", self.device, ("nfet_01v8_lvt",), "the mirror unit of pr_bias")
        for name in ("ratio", "feed", "vbc_sources", "stack"):
            _positive_int(name, getattr(self, name))
        if self.ratio % 4:
            _refuse("ratio", f"{self.ratio} diode fingers do not fill two rows of an even count")
        _snap_fields(self, ("punit_w", "punit_l", "gate_w", "gate_l"))
        _check_mos("pfet_01v8_lvt", self.punit_w, self.punit_l, ("punit_w", "punit_l"))
        _check_mos("nfet_01v8_lvt", self.gate_w, self.gate_l, ("gate_w", "gate_l"))
        _units_only(self, "pr_bias")

    def sections(self):
        """The NMOS diode in two rows, the fingers that feed vp with the vbc stack, and the PMOS diode with
        vbc's sources."""
        nfet, pfet = self.device, "pfet_01v8_lvt"
        diode = Row(nfet, self.w, self.l, {"ipr": Member("ipr", "ipr", "vss")}, (("ipr", self.ratio // 2),), 0,
                    ("ipr",))
        feed = Row(nfet, self.w, self.l, {"feed": Member("ipr", "vp", "vss")}, (("feed", self.feed),), 0, ("ipr",))
        through = tuple(f"vbc{step}" for step in range(self.stack - 1, 0, -1))
        stack = Row(nfet, self.gate_w, self.gate_l, {"vbc": Member("vbc", "vbc", "vss", through)},
                    (("vbc", self.stack),), 0, ("vbc",))
        pmos = Row(pfet, self.punit_w, self.punit_l,
                   {"diode": Member("vp", "vp", "vdd"), "source": Member("vp", "vbc", "vdd")},
                   (("diode", 1), ("source", self.vbc_sources)), 0, ("vp",))
        return [Section("p", "vss", (diode, diode)), Section("p", "vss", (feed, stack)), Section("n", "vdd", (pmos,))]


@dataclass(frozen=True, kw_only=True)
class Bias(Primitive):
    """Weak-inversion constant-gm reference with the lines of the OTA.

    The core diode MN1 is core units of w by l, and MN2, degenerated by res_segments segments of
    res_xhigh_po, is pair units of pair_w by pair_l. PMOS mirror units hang from the core's gate
    line vbp, NMOS mirror units from a diode that line units of PMOS feed. A unit is p_series (or
    n_series) devices in series, so that it runs in strong inversion and matches better than a
    single device of the same area. Each count names units in parallel.
    """

    device: str = "nfet_01v8_lvt"
    w: float = 4.0
    l: float = 8.0
    core: int = 2
    pair_w: float = 4.0
    pair_l: float = 4.0
    pair: int = 16
    res_w: float = 0.35
    res_l: float = 40.0
    res_segments: int = 10
    p_w: float = 0.5
    p_l: float = 20.0
    p_series: int = 4
    n_w: float = 0.42
    n_l: float = 20.0
    n_series: int = 4
    branch: int = 3              # PMOS units in each core branch
    sink: int = 6                # into mirror_degen's g
    line: int = 4                # into the NMOS line's diode, and the units of that diode
    tail: int = 5                # out of mirror_degen_tail's g
    cascode: int = 5             # out of mirror_cascode's vcp
    load: int = 2                # into the load diode
    load_w: float = 2.0          # load diode, also the unit of the second stage's load
    load_l: float = 2.0
    vref: int = 2
    vref_w: float = 3.5
    vref_l: float = 20.0
    vcn: int = 2
    replica_w: float = 4.0       # one finger of cascode_stack
    replica_l: float = 1.0
    shift_w: float = 2.0
    shift_l: float = 4.0
    ipr_series: int = 3          # PMOS units in series, a third of a unit's current
    startup: int = 2
    startup_w: float = 0.42
    startup_l: float = 20.0

    COUNTS = ("core", "pair", "res_segments", "p_series", "n_series", "branch", "sink", "line", "tail", "cascode",
              "load", "vref", "vcn", "ipr_series", "startup")

    def __post_init__(self):
        super().__post_init__()
        _one_of("device", self.device, ("nfet_01v8_lvt",), "the core of the bias cell")
        for name in self.COUNTS:
            _positive_int(name, getattr(self, name))
        _units_only(self, "bias")
        sizes = {"pair": "nfet_01v8_lvt", "p": "pfet_01v8_lvt", "n": "nfet_01v8_lvt", "load": "pfet_01v8_lvt",
                 "vref": "nfet_01v8_lvt", "replica": "nfet_01v8_lvt", "shift": "nfet_01v8_lvt",
                 "startup": "nfet_01v8_lvt"}
        for prefix, device in sizes.items():
            names = (f"{prefix}_w", f"{prefix}_l")
            _snap_fields(self, names)
            _check_mos(device, getattr(self, names[0]), getattr(self, names[1]), names)
        _snap_fields(self, ("res_w", "res_l"))
        _check_res(self.res_w, self.res_l, ("res_w", "res_l"))
        if self.pair <= self.core:
            _refuse("pair", f"{self.pair} units of MN2 against {self.core} of MN1 give the core no gain to settle on")


@dataclass(frozen=True, kw_only=True)
class Ota:
    """Two-stage split folded cascode OTA assembled from the cells named here.

    The first stage is the cells pair to compensation, the bias cell makes every line, and the
    second stage is one nfet_01v8_lvt of stage_w by stage_l with stage_load units of the bias
    cell's load diode above it. Miller compensation runs from the folded node through a nulling
    resistor of rz_segments res_xhigh_po segments into the compensation cell.
    """

    pair: str = "pair_split"
    sinks: str = "mirror_degen"
    tail: str = "mirror_degen_tail"
    cascodes: str = "cascode_stack"
    load: str = "mirror_cascode"
    compensation: str = "cap_array_small"
    bias: str = "bias"
    stage_w: float = 2.0
    stage_l: float = 1.0
    stage_load: int = 25
    rz_w: float = 0.35
    rz_l: float = 29.0
    rz_segments: int = 7

    CHILDREN = ("pair", "sinks", "tail", "cascodes", "load", "compensation", "bias")

    def __post_init__(self):
        for name in self.CHILDREN:
            value = getattr(self, name)
            if not isinstance(value, str) or not value.isidentifier():
                _refuse(name, f"{value!r} is not a cell name")
        _snap_fields(self, ("stage_w", "stage_l", "rz_w", "rz_l"))
        _check_mos("nfet_01v8_lvt", self.stage_w, self.stage_l, ("stage_w", "stage_l"))
        _check_res(self.rz_w, self.rz_l, ("rz_w", "rz_l"))
        _positive_int("stage_load", self.stage_load)
        _positive_int("rz_segments", self.rz_segments)
