import functools
import re
import shlex
import shutil
import subprocess
from collections import Counter, defaultdict
from pathlib import Path

import pytest

from eurymatch import spice
from eurymatch.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"

# Sizes are compared in whole nanometres, so 1 nm is a difference and float noise is not.
NM_PER_UM = 1000

# Drain and source of a kit MOS are the same diffusion on either side of the gate, and the two
# ends of a resistor segment are alike, so each pair shares a role. The plates of a MiM unit
# differ (the writers keep the metal4 plate on the quiet node), so they keep their own.
KINDS = {
    "mos": (re.compile(r"sky130_fd_pr__[np]fet_\w+$"), ("sd", "g", "sd", "b"), {"w": None, "l": None, "nf": 1}),
    "res": (re.compile(r"sky130_fd_pr__res_\w+$"), ("end", "end", "b"), {"l": None}),
    "mim": (re.compile(r"sky130_fd_pr__cap_mim_\w+$"), ("c0", "c1"), {"w": None, "l": None, "mf": 1}),
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def nanometres(text):
    """A size in um, or in metres where the value is below 1 nm in um (1e-06, 1u)."""
    value = number(text)
    if value <= 0:
        raise NetlistError(f"{text!r} is not a size")
    microns = value * 1e6 if value < 1e-3 else value
    return round(microns * NM_PER_UM)


def multiplier(params):
    """Units in parallel. mult only sizes the kit's mismatch term, so it must equal m."""
    value = number(params.get("m", "1"))
    if value < 1 or value != int(value):
        raise NetlistError(f"m={params.get('m')} is not a whole count")
    if number(params.get("mult", "1")) != value:
        raise NetlistError(f"m={params.get('m')} with mult={params.get('mult')}: the mismatch term counts other units")
    return int(value)


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def device(tokens):
    positional = [token for token in tokens if "=" not in token]
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
    if len(positional) < 3:
        raise NetlistError(f"{tokens[0]} has no model or no nets")
    model, nets = positional[-1].lower(), positional[1:-1]
    for pattern, roles, sizes in KINDS.values():
        if pattern.match(model):
            break
    else:
        raise NetlistError(f"{tokens[0]}: {model} is neither a kit device nor a subcircuit of the netlist")
    if len(nets) != len(roles):
        raise NetlistError(f"{tokens[0]}: {model} has {len(roles)} terminals, not {len(nets)}")

    measured = []
    for size, default in sizes.items():
        if size not in params and default is None:
            raise NetlistError(f"{tokens[0]}: {model} has no {size}")
        text = params.get(size, str(default))
        measured.append((size, nanometres(text) if size in ("w", "l") else number(text)))
    label = (model, tuple(measured))
    return [(label, tuple(zip(roles, nets)))] * multiplier(params)


def split(line):
    try:
        return shlex.split(line)
    except ValueError as error:
        raise NetlistError(f"{line!r}: {error}") from None


def is_kit(model):
    return any(pattern.match(model.lower()) for pattern, _, _ in KINDS.values())


def definitions(text):
    """Every subcircuit of a netlist, by its lower-case name, as (ports, instance statements)."""
    found, current = {}, None
    for line in statements(text):
        tokens = split(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(".subckt without a name")
            if current is not None:
                raise NetlistError(f"nested subcircuit {tokens[1]} in {current}")
            current = tokens[1].lower()
            if current in found:
                raise NetlistError(f"subcircuit {tokens[1]} is defined twice")
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            if len(set(ports)) != len(ports):
                raise NetlistError(f"subcircuit {tokens[1]} repeats a port")
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{line!r} closes no subcircuit")
            if len(tokens) > 1 and tokens[1].lower() != current:
                raise NetlistError(f"{line!r} closes {tokens[1]} inside {current}")
            current = None
        elif current is None:
            raise NetlistError(f"{tokens[0]} stands outside any subcircuit")
        elif keyword[0] != "x":
            raise NetlistError(f"{tokens[0]} is not a subcircuit instance")
        else:
            found[current][1].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def flatten(found, name, nets, prefix="", within=()):
    """Kit devices of subcircuit name, each instance of another subcircuit expanded in its place.

    nets maps the ports to the nets of the caller, and every other net takes the instance path as a prefix.
    """
    if name in within:
        raise NetlistError(f"{' in '.join(reversed((*within, name)))}: a subcircuit inside itself never ends")
    _, body = found[name]
    rename = lambda net: nets[net] if net in nets else prefix + net
    devices = []
    for tokens in body:
        positional = [token for token in tokens if "=" not in token]
        model = positional[-1].lower()
        if is_kit(model) or model not in found:
            devices += [(label, tuple((role, rename(net)) for role, net in terminals))
                        for label, terminals in device(tokens)]
            continue

        # a subcircuit of the netlist; both writers give such instances no parameters, so m would go unread
        inner_ports, outer = found[model][0], positional[1:-1]
        if len(outer) != len(inner_ports):
            raise NetlistError(f"{tokens[0]}: {model} has {len(inner_ports)} ports, not {len(outer)}")
        if len(positional) != len(tokens):
            raise NetlistError(f"{tokens[0]}: parameters on an instance of {model} are not read")
        connections = {port: rename(net) for port, net in zip(inner_ports, outer)}
        devices += flatten(found, model, connections, f"{prefix}{tokens[0]}/", (*within, name))
    return devices


def parse(text, name):
    """Ports and flat devices of subcircuit name, one device per unit of m."""
    found = definitions(text)
    if name.lower() not in found:
        raise NetlistError(f"no subcircuit {name}")
    ports = found[name.lower()][0]
    return ports, flatten(found, name.lower(), {port: port for port in ports})


def read(path, name):
    if not Path(path).is_file():
        raise NetlistError(f"{path} is missing")
    return parse(Path(path).read_text(), name)


def kind_name(label):
    model, sizes = label
    return " ".join([model] + [f"{size}={value / NM_PER_UM:g}" if size in ("w", "l") else f"{size}={value}"
                               for size, value in sizes])


class Graph:
    """Both netlists as one graph of devices and nets, coloured so that equal colours mean equal
    places in the circuit. Ports start with their own names, every other net alike."""

    def __init__(self, sides):
        self.sides = sides
        self.colour = {}
        for side, (ports, devices) in enumerate(sides):
            for _, terminals in devices:
                for _, net in terminals:
                    self.colour[(side, net)] = ("net",)
            for port in ports:
                self.colour[(side, port)] = ("port", port)
        self.colour = self.renumber(self.colour)

    @staticmethod
    def renumber(signatures):
        order = {signature: index for index, signature in enumerate(sorted(set(signatures.values()), key=repr))}
        return {key: order[signature] for key, signature in signatures.items()}

    def refine(self, colour):
        count = len(set(colour.values()))
        while True:
            touching = defaultdict(list)
            for side, (_, devices) in enumerate(self.sides):
                for label, terminals in devices:
                    seen = (label, tuple(sorted((role, colour[(side, net)]) for role, net in terminals)))
                    for role, net in terminals:
                        touching[(side, net)].append((role, seen))
            signatures = {key: (value, tuple(sorted(touching[key], key=repr))) for key, value in colour.items()}
            colour = self.renumber(signatures)
            if len(set(colour.values())) == count:
                return colour
            count = len(set(colour.values()))

    def classes(self, colour):
        members = defaultdict(lambda: ([], []))
        for (side, net), value in colour.items():
            members[value][side].append(net)
        return members

    def match(self, colour):
        """A map of nets from side 0 to side 1 under which the devices agree, or None."""
        colour = self.refine(colour)
        classes = self.classes(colour)
        if any(len(left) != len(right) for left, right in classes.values()):
            return None
        open_classes = [nets for nets in classes.values() if len(nets[0]) > 1]
        if not open_classes:
            mapping = {left[0]: right[0] for left, right in classes.values()}
            return mapping if self.agrees(mapping) else None

        # nets no refinement tells apart: pin one pair and try again
        left, right = min(open_classes, key=lambda nets: len(nets[0]))
        fresh = max(colour.values()) + 1
        for candidate in sorted(right):
            pinned = dict(colour)
            pinned[(0, left[0])] = pinned[(1, candidate)] = fresh
            mapping = self.match(pinned)
            if mapping is not None:
                return mapping
        return None

    def agrees(self, mapping):
        def canonical(devices, rename):
            return Counter((label, tuple(sorted((role, rename(net)) for role, net in terminals)))
                           for label, terminals in devices)
        return canonical(self.sides[0][1], mapping.get) == canonical(self.sides[1][1], lambda net: net)

    def unmatched(self):
        """Nets of each side whose place in the circuit the other side lacks."""
        found = ([], [])
        for nets in self.classes(self.refine(self.colour)).values():
            if len(nets[0]) != len(nets[1]):
                for side in (0, 1):
                    found[side].extend(nets[side])
        return [sorted(nets) for nets in found]


def differences(reference, candidate):
    """What keeps candidate from being the reference's circuit, empty where it is."""
    found = []
    if reference[0] != candidate[0]:
        found.append(f"ports {' '.join(reference[0])} against {' '.join(candidate[0])}")
    counts = Counter(label for label, _ in reference[1]), Counter(label for label, _ in candidate[1])
    for label in sorted(set(counts[0]) | set(counts[1]), key=repr):
        if counts[0][label] != counts[1][label]:
            found.append(f"{kind_name(label)}: {counts[0][label]} in the reference, {counts[1][label]} in the view")
    if found:
        return found

    graph = Graph([reference, candidate])
    if graph.match(graph.colour) is None:
        left, right = graph.unmatched()
        found.append("connections differ")
        if left or right:
            found.append(f"unmatched nets of the reference: {' '.join(left[:12]) or 'none'}")
            found.append(f"unmatched nets of the view: {' '.join(right[:12]) or 'none'}")
    return found


# COMPARISON

PLAIN = """\
* plain
.subckt cell a b vss
XM1 a b n1 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=2 mult=2
XM2 n1 b vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=1
XR1 a r1 vss sky130_fd_pr__res_xhigh_po_0p69 L=33.4
XR2 r1 b vss sky130_fd_pr__res_xhigh_po_0p69 L=33.4
XC1 n1 b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=3 mult=3
.ends cell
"""

VIEW = """\
* Generated by `vlsirtools.SpiceNetlister`
.SUBCKT cell
+ a b vss
* No parameters

xM1a
+ a b inner vss
+ sky130_fd_pr__nfet_01v8_lvt
+ w='5e-06' l='0.5u' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' mult='1' m='1'

xM1b
+ a b inner vss
+ sky130_fd_pr__nfet_01v8_lvt
+ w='5' l='0.5' mult='1' m='1'

xM2
+ inner b vss vss
+ sky130_fd_pr__nfet_01v8_lvt
+ w='5.0004' l='0.5' mult='1' m='1'

xR1
+ a mid vss
+ sky130_fd_pr__res_xhigh_po_0p69
+ l='33.4' mult='1' m='1'

xR2
+ mid b vss
+ sky130_fd_pr__res_xhigh_po_0p69
+ l='33.4' mult='1' m='1'

xC1
+ inner b
+ sky130_fd_pr__cap_mim_m3_1
+ w='10' l='10' m='3' mult='3'

.ENDS
"""


def compare(candidate_text, reference_text=PLAIN):
    return differences(parse(reference_text, "cell"), parse(candidate_text, "cell"))


def edit(old, new, text=PLAIN):
    assert old in text
    return text.replace(old, new, 1)


def test_equal_netlists_agree():
    assert compare(PLAIN) == []


def test_other_names_units_and_split_multiplier_agree():
    assert compare(VIEW) == []


DIFFERING = {
    "width_one_nm_more": ("XM2 n1 b vss vss sky130_fd_pr__nfet_01v8_lvt W=5 ",
                          "XM2 n1 b vss vss sky130_fd_pr__nfet_01v8_lvt W=5.001 "),
    "resistor_length": ("XR2 r1 b vss sky130_fd_pr__res_xhigh_po_0p69 L=33.4",
                        "XR2 r1 b vss sky130_fd_pr__res_xhigh_po_0p69 L=33.5"),
    "resistor_width": ("XR2 r1 b vss sky130_fd_pr__res_xhigh_po_0p69", "XR2 r1 b vss sky130_fd_pr__res_xhigh_po_1p41"),
    "multiplier": ("W=10 L=10 m=3 mult=3", "W=10 L=10 m=4 mult=4"),
    "gate_and_drain_swapped": ("XM2 n1 b vss", "XM2 b n1 vss"),
    "resistor_body_swapped": ("XR2 r1 b vss", "XR2 r1 vss b"),
    "mim_plates_swapped": ("XC1 n1 b", "XC1 b n1"),
    "rename_that_joins_nets": ("XR2 r1 b", "XR2 n1 b"),
    "port_renamed": (".subckt cell a b vss", ".subckt cell a bb vss"),
    "port_order": (".subckt cell a b vss", ".subckt cell b a vss"),
    "missing_device": ("XR2 r1 b vss sky130_fd_pr__res_xhigh_po_0p69 L=33.4\n", ""),
    "extra_device": (".ends", "XDUMMY vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5\n.ends"),
}

AGREEING = {
    "width_below_half_a_nm": ("L=0.5 m=1", "L=0.5004 m=1"),
    "drain_and_source_swapped": ("XM2 n1 b vss", "XM2 vss b n1"),
    "resistor_ends_swapped": ("XR2 r1 b vss", "XR2 b r1 vss"),
}


@pytest.mark.parametrize("old, new", DIFFERING.values(), ids=DIFFERING)
def test_edit_is_found(old, new):
    assert compare(edit(old, new))


@pytest.mark.parametrize("old, new", AGREEING.values(), ids=AGREEING)
def test_edit_is_the_same_circuit(old, new):
    assert compare(edit(old, new)) == []


def test_consistent_rename_agrees():
    assert compare(PLAIN.replace("n1", "mid").replace("r1", "n1")) == []


def test_nets_only_a_search_tells_apart_agree():
    # two equal chains between the same ports, named crosswise, which refinement alone cannot pair
    chains = ".subckt cell a b vss\n" + "".join(
        f"XR{chain}{index} {ends[index]} {ends[index + 1]} vss sky130_fd_pr__res_xhigh_po_0p69 L=10\n"
        for chain, ends in (("p", ["a", "p1", "p2", "b"]), ("q", ["a", "q1", "q2", "b"])) for index in range(3))
    crossed = chains.replace("p1", "swap").replace("q1", "p1").replace("swap", "q1")
    assert compare(crossed + ".ends cell\n", chains + ".ends cell\n") == []
    joined = chains.replace("q2 b", "p2 b")
    assert compare(joined + ".ends cell\n", chains + ".ends cell\n")


@pytest.mark.parametrize("text", [
    "",
    "garbage that is no netlist\n",
    PLAIN.replace(".ends cell\n", ""),
    PLAIN.replace("W=5 L=0.5 m=1", "W=abc L=0.5 m=1"),
    PLAIN.replace("W=5 L=0.5 m=1", "L=0.5 m=1"),
    PLAIN.replace("m=3 mult=3", "m=1.5 mult=1.5"),
    PLAIN.replace("m=3 mult=3", "m=3 mult=1"),
    PLAIN.replace("m=2 mult=2", "m=2"),
    PLAIN.replace("XM2 n1 b vss vss", "XM2 n1 b vss"),
    PLAIN.replace("sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=1", "nokit__nfet_01v8_lvt W=5 L=0.5 m=1"),
    PLAIN.replace("XM2 n1", "M2 n1"),
    PLAIN.replace(".subckt cell", ".subckt other"),
    PLAIN.replace("L=33.4\n", "L='33.4\n", 1),
], ids=["empty", "garbled", "no_ends", "bad_number", "no_width", "fractional_m", "mult_not_m", "mult_missing",
        "three_terminal_mos",
        "nokit", "bare_element", "other_subcircuit", "open_quote"])
def test_broken_netlist_is_refused(text):
    with pytest.raises(NetlistError):
        parse(text, "cell")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(NetlistError):
        read(tmp_path / "cell.spice", "cell")


# HIERARCHY

TWO_LEVEL = """\
.subckt cell a b c vss
Xleft a b vss half
Xright c b vss half
XC1 a c sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=3 mult=3
.ends cell
.subckt half d g vss
XM1 d g n1 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=2 mult=2
XR1 n1 vss vss sky130_fd_pr__res_xhigh_po_0p69 L=33.4
.ends half
"""

FLAT = """\
.subckt cell a b c vss
XM1 a b p vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=2 mult=2
XR1 p vss vss sky130_fd_pr__res_xhigh_po_0p69 L=33.4
XM2 c b q vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=2 mult=2
XR2 q vss vss sky130_fd_pr__res_xhigh_po_0p69 L=33.4
XC1 a c sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=3 mult=3
.ends cell
"""


def test_two_levels_agree_with_the_flat_circuit():
    assert compare(TWO_LEVEL, FLAT) == []
    assert compare(FLAT, TWO_LEVEL) == []
    _, devices = parse(TWO_LEVEL, "cell")
    nets = {net for _, terminals in devices for _, net in terminals}
    assert {"Xleft/n1", "Xright/n1"} <= nets and "n1" not in nets


WIRED_WRONG = {
    "gate_on_another_port": ("Xright c b vss half", "Xright c a vss half"),
    "drain_and_gate_crossed": ("Xright c b vss half", "Xright b c vss half"),
}


@pytest.mark.parametrize("old, new", WIRED_WRONG.values(), ids=WIRED_WRONG)
def test_child_wired_to_the_wrong_net_is_found(old, new):
    assert compare(edit(old, new, TWO_LEVEL), FLAT)


def test_inner_nets_of_two_instances_stay_apart():
    assert compare(TWO_LEVEL, FLAT.replace(" q ", " p "))


# quarter holds half, so a half that holds quarter is a loop
LOOP = TWO_LEVEL + ".subckt quarter d g vss\nXup d g vss half\n.ends quarter\n"

BROKEN_HIERARCHY = {
    "unknown_subcircuit": ("Xright c b vss half", "Xright c b vss nohalf", "neither a kit device nor a subcircuit"),
    "instantiates_itself": ("XR1 n1", "Xagain d g vss half\nXR1 n1", "inside itself"),
    "instantiates_itself_through_another": ("XR1 n1", "Xdown d g vss quarter\nXR1 n1", "inside itself"),
    "one_port_short": ("Xright c b vss half", "Xright c b half", "3 ports, not 2"),
    "one_port_over": ("Xright c b vss half", "Xright c b vss vss half", "3 ports, not 4"),
    "parameter_on_instance": ("Xright c b vss half", "Xright c b vss half m=2", "parameters"),
    "defined_twice": (".ends half\n", ".ends half\n.subckt HALF d g vss\n.ends HALF\n", "defined twice"),
    "ends_another": (".ends half\n", ".ends cell\n", "closes cell inside half"),
    "ends_nothing": (".ends half\n", ".ends half\n.ends half\n", "closes no subcircuit"),
    "device_outside": (".subckt cell", "XM9 a b a vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5\n.subckt cell",
                       "outside any subcircuit"),
    "port_repeated": (".subckt half d g vss", ".subckt half d d vss", "repeats a port"),
}


@pytest.mark.parametrize("old, new, reason", BROKEN_HIERARCHY.values(), ids=BROKEN_HIERARCHY)
def test_broken_hierarchy_is_refused(old, new, reason):
    with pytest.raises(NetlistError, match=reason):
        parse(edit(old, new, LOOP), "cell")


def test_plain_reference_of_the_ota_holds_every_child():
    text = plain_netlist("ota")
    children = {cell for _, cell, _, _ in spice.ota_children(CELLS["ota"])}
    assert set(definitions(text)) == {"ota"} | children
    assert len(parse(text, "ota")[1]) > sum(len(parse(text, cell)[1]) for cell in children)


# CELLS

@functools.cache
def hdl21_run():
    """(directory of Hdl21 netlists, stderr of the view) for every cell, or (None, reason)."""
    if shutil.which("make") is None:
        return None, "make is not on PATH, so .venv-hdl21 cannot be built"
    made = subprocess.run(["make", "-s", ".venv-hdl21/.done"], cwd=ROOT, capture_output=True, text=True,
                          timeout=1200)
    if made.returncode:
        return None, f"make .venv-hdl21/.done failed:\n{(made.stdout + made.stderr)[-3000:]}"
    if not VENV_PYTHON.exists():
        return None, f"make .venv-hdl21/.done left no {VENV_PYTHON}"
    directory = Path(ROOT / "build" / "test_hdl21")
    shutil.rmtree(directory, ignore_errors=True)
    run = subprocess.run([str(VENV_PYTHON), "-m", "eurymatch.hdl21_view", str(directory), *CELLS], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    return directory, run.stderr


def hdl21_netlist(name):
    directory, report = hdl21_run()
    if directory is None:
        pytest.fail(report)
    path = directory / f"{name}.spice"
    if not path.is_file():
        said = [line for line in report.splitlines() if line.startswith(f"hdl21_view: {name}:")]
        pytest.fail(f"the Hdl21 view wrote no netlist for {name}: {' '.join(said) or report[-3000:]}")
    return path


def plain_netlist(name):
    """The plain writer's netlist of a cell, followed by those of the cells it instantiates, to any depth."""
    texts, wanted, written = [], [name], set()
    while wanted:
        cell = wanted.pop()
        if cell in written:
            continue
        written.add(cell)
        texts.append(spice.netlist(CELLS[cell], cell))
        for _, body in definitions(texts[-1]).values():
            for tokens in body:
                model = [token for token in tokens if "=" not in token][-1]
                if model in CELLS:
                    wanted.append(model)
    return "".join(texts)


@pytest.mark.parametrize("name", list(CELLS))
def test_hdl21_view_matches_plain_writer(name):
    path = hdl21_netlist(name)
    reference = parse(plain_netlist(name), name)
    view = read(path, name)
    assert "vlsirtools" in path.read_text()
    found = differences(reference, view)
    assert not found, f"{name}: the Hdl21 view differs from eurymatch.spice:\n" + "\n".join(found)


def test_hdl21_ota_defines_each_child_once():
    found = definitions(hdl21_netlist("ota").read_text())
    children = {cell for _, cell, _, _ in spice.ota_children(CELLS["ota"])}
    assert set(found) == {"ota"} | children
    placed = Counter([token for token in tokens if "=" not in token][-1] for tokens in found["ota"][1])
    assert all(placed[cell] == 1 for cell in children)


def test_class_without_builder_is_named():
    directory, report = hdl21_run()
    if directory is None:
        pytest.fail(report)
    script = ("from dataclasses import dataclass\n"
              "from eurymatch import hdl21_view\n"
              "@dataclass(frozen=True)\n"
              "class Spare:\n"
              "    w: float = 1.0\n"
              "try:\n"
              "    hdl21_view.module(Spare(), 'spare')\n"
              "except TypeError as error:\n"
              "    print(error)\n")
    run = subprocess.run([str(VENV_PYTHON), "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "no Hdl21 builder for Spare" in run.stdout
