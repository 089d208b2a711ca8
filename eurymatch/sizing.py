import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import corners
from .cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "netlist"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# kit card of res_xhigh_po (resbody model), which the combined library does not apply
RES_TC1 = -1.47e-3 - 5e-7 * 2000
RES_TC2 = 2.7e-6
RES_TNOM = 25.0

NATIVE = (2.0, 0.9)              # nfet_03v3_nvt in a model bin, the nearest to M11's W 2 um, L 1 um
CF = 200e-15                     # one unit of the capacitor array, as the pseudo_res conductance row takes it
CIN = 20e-12
CLOAD = 2e-12
BAND = (100.0, 20e3)
PROBE_DROP = 0.2                 # source to drain of the probe element, past 4 kT/q at every point

# device paths in the ota schematic, and the cell whose parameter object sizes them
DEVICES = {
    "m1a": ("xpair.xm1a", "pfet"), "m1b": ("xpair.xm1b", "pfet"), "m2a": ("xpair.xm2a", "pfet"),
    "m2b": ("xpair.xm2b", "pfet"), "m3a": ("xsinks.xm3a", "nfet"), "m3b": ("xsinks.xm3b", "nfet"),
    "m4a": ("xsinks.xm4a", "nfet"), "m4b": ("xsinks.xm4b", "nfet"), "m5a": ("xcascodes.xm5a", "nfet"),
    "m5b": ("xcascodes.xm5b", "nfet"), "m6a": ("xcascodes.xm6a", "nfet"), "m6b": ("xcascodes.xm6b", "nfet"),
    "m7": ("xload.xm7", "pfet"), "m8": ("xload.xm8", "pfet"), "m9": ("xload.xm9", "pfet"),
    "m10": ("xload.xm10", "pfet"), "m13": ("xload.xm13", "pfet"), "mtail": ("xtail.xmtail", "pfet"),
    "m11": ("xm11", "nfet"), "m12": ("xm12", "pfet"), "mn1": ("xbias.xmn1", "nfet"),
    "sink_reference": ("xbias.xmpsink_4", "pfet"), "tail_reference": ("xbias.xmntail_4", "nfet"),
}
QUANTITIES = ("id", "gm", "gds", "gmbs", "vdsat", "vgs", "vds")
NODES = ("vref", "out", "x", "y", "tail", "d1a", "d1b", "d2a", "d2b", "vcn", "gsink", "gtail", "vcp", "vload",
         "xsinks.s3a", "xsinks.s3b", "xsinks.s4a", "xsinks.s4b", "xtail.stail", "xload.s8", "xbias.nr")
# the ota's nets near their levels, as the benches set them
NODESETS = (
    ".nodeset v(out)=0.45 v(vref)=0.45 v(xdut.tail)=0.8 v(xdut.x)=0.45 v(xdut.xz)=0.45 v(xdut.y)=0.75",
    ".nodeset v(xdut.d1a)=0.3 v(xdut.d1b)=0.3 v(xdut.d2a)=0.3 v(xdut.d2b)=0.3 v(xdut.vcn)=0.7",
    ".nodeset v(xdut.gsink)=0.49 v(xdut.gtail)=0.7 v(xdut.vcp)=0.58 v(xdut.vload)=0.88",
)
FIGURE = re.compile(r"^(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SizingError(RuntimeError):
    pass


# OPERATING POINT

def netlists(views=VIEWS):
    return [Path(views).resolve() / f"{name}.spice" for name in CELLS]


def op_deck(point, views=VIEWS):
    lines = [f"sizing operating point of the ota at {point.name}", *corners.models(point), f".temp {point.temp}",
             ".option rshunt=1e15 gminsteps=0 gmin=1e-15"]
    lines += [f".include {path}" for path in netlists(views)]
    lines += [
        f"vdd vdd 0 {point.vdd}",
        "xdut vref out out vref ipr vdd 0 ota",
        f"cload out 0 {CLOAD}",
        "vipr ipr iprin 0",
        "xprbias iprin vp vbc vdd 0 pr_bias",
        *NODESETS,
        f".nodeset v(vp)={point.vdd - 0.35:g} v(vbc)=0.4",
    ]
    lines += [".control", "op", "op", "print i(vdd) i(vipr)"]
    lines += [f"print v({node if node in ('vref', 'out') else 'xdut.' + node})" for node in NODES]
    for name, (path, kind) in DEVICES.items():
        device = f"@m.xdut.{path}.msky130_fd_pr__{kind}_01v8_lvt"
        lines.append("print " + " ".join(f"{device}[{quantity}]" for quantity in QUANTITIES))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, expected):
    """Figures printed as name = number. A line that names an expected figure and does not parse fails."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if "=" not in line or line.startswith(("*", "Note", "Warning")):
            continue
        match = FIGURE.match(line)
        name = line.split("=", 1)[0].strip()
        if match is None:
            if name in expected:
                raise SizingError(f"garbled line for {name}: {line!r}")
            continue
        found.setdefault(match[1], []).append(float(match[2]))
    missing = [name for name in expected if name not in found]
    if missing:
        raise SizingError(f"no value for {', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''}")
    return found


def expected_names():
    names = ["i(vdd)", "i(vipr)"]
    names += [f"v({node if node in ('vref', 'out') else 'xdut.' + node})" for node in NODES]
    for path, kind in DEVICES.values():
        names += [f"@m.xdut.{path}.msky130_fd_pr__{kind}_01v8_lvt[{quantity}]" for quantity in QUANTITIES]
    return names


@dataclass
class OperatingPoint:
    point: corners.Point
    nodes: dict
    devices: dict
    idd: float
    ipr: float

    def node(self, name):
        return self.nodes[name]


def read_op(point, text):
    values = parse(text, expected_names())
    nodes = {node: values[f"v({node if node in ('vref', 'out') else 'xdut.' + node})"][0] for node in NODES}
    devices = {}
    for name, (path, kind) in DEVICES.items():
        device = f"@m.xdut.{path}.msky130_fd_pr__{kind}_01v8_lvt"
        devices[name] = {quantity: abs(values[f"{device}[{quantity}]"][0]) for quantity in QUANTITIES}
    return OperatingPoint(point, nodes, devices, -values["i(vdd)"][0], values["i(vipr)"][0])


def pseudo_deck(point, op, views=VIEWS):
    """pr_bias and pseudo_res fed with the ota's ipr and vref, as benches/pseudo_res.sp holds them, and a unit
    element outside the cell at the levels of the n1 pair."""
    params = CELLS["pseudo_res"]
    vref = op.node("vref")
    lines = [f"sizing pseudo-resistor at {point.name}", *corners.models(point), f".temp {point.temp}",
             ".option gmin=1e-16 reltol=1e-4"]
    lines += [f".include {Path(views).resolve() / name}.spice" for name in ("pr_bias", "pseudo_res")]
    lines += [f"vdd vdd 0 {point.vdd}", f"iipr vdd ipr dc {op.ipr:.6g}", "xbias ipr vp vbc vdd 0 pr_bias",
              f"vref ref 0 {vref:.6g}", "vinn inn ref 0", "vd out inn 0",
              "xdut out inn ref ref ipr vp vbc vdd 0 pseudo_res",
              f".nodeset v(vp)={point.vdd - 0.35:g} v(vbc)=0.4 v(ipr)=0.23"]
    for side, _, _ in params.SIDES:
        lines.append(f".nodeset v(xdut.{side}m)={vref:.4g} v(xdut.{side}w)={vref:.4g} v(xdut.{side}q)={vref:.4g} "
                     f"v(xdut.{side}yw)={vref + 0.3:.4g} v(xdut.{side}yq)={vref + 0.3:.4g} "
                     f"v(xdut.{side}g)={vref - 0.05:.4g} v(xdut.{side}d)=0.12")

    # probe element, its terminals copied by ideal sources so that nothing loads the cell
    side = params.SIDES[0][0]
    lines += [f"eprobe_source probe_source 0 xdut.{side}m 0 1", f"eprobe_gate probe_gate 0 xdut.{side}g 0 1",
              f"eprobe_bulk probe_bulk 0 xdut.{side}w 0 1", f"vprobe probe_source probe_drain {PROBE_DROP:g}",
              f"xprobe probe_drain probe_gate probe_source probe_bulk {params.model} W={params.w:g} L={params.l:g}"]

    element, replica = current_names(params)
    lines += [".control", "op", f"let gate_d = v(xdut.{side}d)", f"let gate_g = v(xdut.{side}g)",
              "print gate_d gate_g", f"print {element} {replica}",
              "dc vd -1m 1m 1m", "let conductance = -(i(vd)[2] - i(vd)[0]) / 2m", "print conductance",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def current_names(params):
    """Vectors of the drain current of the probe element and of the n1 replica, whose line is XN1REPLICA."""
    side = params.SIDES[0][0]
    return f"@m.xprobe.m{params.model}[id]", f"@m.xdut.x{side}replica.m{params.model}[id]"


def replica_ratio(element, replica, units):
    """Current of one element unit over that of one of the replica's units. ngspice gives the replica's
    current summed over its m units."""
    per_unit = replica / units
    ratio = element / per_unit if per_unit else math.nan
    if not math.isfinite(ratio) or ratio <= 0:
        raise SizingError(f"no ratio of the element's {element:.3g} A to the replica's {replica:.3g} A")
    return ratio


def read_pseudo(text, params):
    element, replica = current_names(params)
    values = parse(text, ["gate_d", "gate_g", "conductance", element, replica])
    found = {name: values[name][0] for name in ("gate_d", "gate_g", "conductance")}
    found["replica_ratio"] = replica_ratio(values[element][0], values[replica][0], params.replica)
    return found


def run_deck(deck, folder, timeout=1800):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    try:
        run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice ran past {timeout} s in {folder}") from None
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode or re.search(r"^\s*Error", log, re.M):
        raise SizingError(f"ngspice failed in {folder}, see run.log")
    # ngspice only warns of a nodeset on a missing net, which is how a netlist older than the deck shows
    if "non-existent node" in log:
        raise SizingError(f"a nodeset names a net the netlist lacks in {folder}, see run.log")
    return run.stdout


# PAPER'S EQUATIONS

def parallel(*values):
    return 1 / sum(1 / value for value in values)


def ro(device):
    return 1 / device["gds"]


def paper_gm(m1a, m3b, m6a, r4):
    """Eq. 11 as printed: Gm = 2 gm1a / (1 + gm6a ro6a / ((gm3b ro3b || R4) || ro1a)).

    The printed form puts the intrinsic gain gm3b ro3b, a pure number, in parallel with R4 and ro1a,
    and takes R9 = gm6a ro6a as a resistance. It is evaluated with those numbers taken as ohms.
    """
    r8 = parallel(parallel(m3b["gm"] * ro(m3b), r4), ro(m1a))
    r9 = m6a["gm"] * ro(m6a)
    return 2 * m1a["gm"] / (1 + r9 / r8)


def paper_rout(m1a, m1b, m3b, m4b, m6a, m6b, m8, m10, r4, r5):
    """Eq. 12 as printed."""
    up = m8["gm"] * ro(m8) * ro(m10)
    side = parallel(m6a["gm"] * ro(m6a) * ro(m1a), parallel(ro(m3b), r4),
                    m6b["gm"] * ro(m6b) * ro(m1b), parallel(ro(m4b), r5))
    return parallel(up, side)


def paper_noise(op, resistors, kp, kn, frequency, gm):
    """Eq. 17 as printed: input-referred voltage noise density in V^2/Hz at frequency.

    kp and kn are the flicker coefficients over Cox (V^2 m^2), measured on the devices themselves.
    W L is the whole gate area of a device, as the paper's halves are single devices.
    """
    d = op.devices
    kt = BOLTZMANN * op.point.kelvin
    thermal = 4 * kt * (4 * d["m1a"]["gm"] / 3 + 4 * d["m2a"]["gm"] / 3 + 4 * d["m3a"]["gm"] / 3
                        + 4 * d["m4a"]["gm"] / 3 + 2 * d["m13"]["gm"] / 3 + 4 * d["m9"]["gm"] / 3
                        + sum(1 / resistor for resistor in resistors))
    area = gate_areas()
    flicker = (kp / frequency) * (2 * d["m1a"]["gm"] ** 2 / area["m1a"] + 2 * d["m2a"]["gm"] ** 2 / area["m2a"]
                                  + 2 * (kn / kp) * d["m3a"]["gm"] ** 2 / area["m3a"]
                                  + d["m13"]["gm"] ** 2 / area["m13"] + 2 * d["m9"]["gm"] ** 2 / area["m9"])
    return (thermal + flicker) / gm ** 2


def gate_areas():
    """Gate area in m^2 of each named device, from the parameter objects."""
    pair, sinks, load = CELLS["pair_split"], CELLS["mirror_degen"], CELLS["mirror_cascode"]
    areas = {}
    for name in ("m1a", "m1b", "m2a", "m2b"):
        areas[name] = pair.w * pair.l * pair.fingers * 1e-12
    for name in ("m3a", "m3b", "m4a", "m4b"):
        areas[name] = sinks.w * sinks.l * sinks.units * 1e-12
    areas["m7"] = areas["m8"] = load.w * load.l * 2 * load.fingers * 1e-12
    areas["m9"] = areas["m10"] = load.cascode_w * load.cascode_l * 2 * load.cascode_fingers * 1e-12
    areas["m13"] = load.bias_w * load.bias_l * 1e-12
    return areas


# CIRCUIT AS BUILT

def sink_rout(device, resistor):
    """Output resistance of a source-degenerated sink."""
    return ro(device) * (1 + (device["gm"] + device["gmbs"]) * resistor) + resistor


def cascode_rout(device, below):
    return ro(device) * (1 + (device["gm"] + device["gmbs"]) * below) + below


def built_gain(op, resistors):
    """Gm, Rout, first-stage gain, second-stage gain and the product for the two-stage OTA as built.

    Each input half drives its sink and its cascode in parallel, so the cascode takes the share
    Rsink / (Rsink + 1 / (gm + gmbs)) of the half's current. Both sides reach the folded node x,
    one through the PMOS mirror, so Gm is the sum over the four halves, halved for a differential
    input split evenly. Rout at x is the mirror's output cascode against the two folded cascodes.
    """
    d = op.devices
    shares = []
    for half, sink, cascode, resistor in (("m1a", "m3a", "m5a", resistors[0]), ("m1b", "m3b", "m5b", resistors[1]),
                                          ("m2a", "m4a", "m6a", resistors[2]), ("m2b", "m4b", "m6b", resistors[3])):
        below = parallel(sink_rout(d[sink], resistor), ro(d[half]))
        into = 1 / (d[cascode]["gm"] + d[cascode]["gmbs"])
        shares.append(d[half]["gm"] * below / (below + into))
    gm = sum(shares) / 2
    down = parallel(cascode_rout(d["m5a"], parallel(sink_rout(d["m3a"], resistors[0]), ro(d["m1a"]))),
                    cascode_rout(d["m5b"], parallel(sink_rout(d["m3b"], resistors[1]), ro(d["m1b"]))))
    up = cascode_rout(d["m10"], ro(d["m8"]))
    rout = parallel(up, down)
    first = gm * rout
    second = d["m11"]["gm"] / (d["m11"]["gds"] + d["m12"]["gds"])
    return {"gm": gm, "rout": rout, "first": first, "second": second, "total": first * second}


def built_noise(op, resistors, density, frequency, gm):
    """Input-referred voltage noise density in V^2/Hz of the first stage as built.

    density(name, frequency) gives a device's gate-referred voltage noise density measured at its own
    operating point. The halves and the mirror's sources reach the output whole. A sink's noise is
    divided by its degeneration, and its resistor adds 4kT/R scaled the same way. Cascodes, the tail
    and the bias lines are common to both sides or carry no current noise to the output.
    """
    d = op.devices
    kt = BOLTZMANN * op.point.kelvin
    current = 0.0
    for name in ("m1a", "m1b", "m2a", "m2b", "m7", "m8"):
        current += d[name]["gm"] ** 2 * density(name, frequency)
    for name, resistor in zip(("m3a", "m3b", "m4a", "m4b"), resistors):
        loop = 1 + d[name]["gm"] * resistor
        current += d[name]["gm"] ** 2 * density(name, frequency) / loop ** 2
        current += 4 * kt / resistor * (d[name]["gm"] * resistor / loop) ** 2
    return current / gm ** 2


# WINDOWS

def windows(op):
    """Margins in volts of the four windows; a negative margin is a closed window.

    A device keeps its saturation down to the larger of BSIM's Vdsat and 4 kT/q, because in weak
    inversion Vdsat reads about 2 kT/q while the output conductance only settles at 4 kT/q.
    """
    d, node, point = op.devices, op.node, op.point
    thermal = BOLTZMANN * point.kelvin / CHARGE

    def saturation(name):
        return max(d[name]["vdsat"], 4 * thermal)

    def headroom(names):
        return min(d[name]["vds"] - saturation(name) for name in names)

    return {
        # input common mode: the tail above, the halves below
        "input_high": headroom(("mtail",)),
        "input_low": headroom(("m1a", "m1b", "m2a", "m2b")),
        # output swing of 400 mVpp about vref
        "output_low": node("vref") - 0.2 - saturation("m11"),
        "output_high": point.vdd - node("vref") - 0.2 - saturation("m12"),
        # folded-cascode node: the sinks and cascodes below it, the mirror above it
        "fold_sink": headroom(("m3a", "m3b", "m4a", "m4b")),
        "fold_cascode": headroom(("m5a", "m5b", "m6a", "m6b")),
        "fold_load": headroom(("m8", "m10")),
        # pseudo-resistor gate: the level shift's sink and common-gate device keep 4 kT/q
        "gate": min(node("gate_d"), node("gate_g") - node("gate_d")) - 4 * thermal,
    }


def closed(margins):
    return sorted(name for name, margin in margins.items() if margin < 0)


def worst(values, lower_is_worse=True):
    """(point name, value) of the worst point in a mapping of point name to value."""
    if not values:
        raise SizingError("no point to pick the worst from")
    pick = min if lower_is_worse else max
    name = pick(values, key=values.get)
    return name, values[name]


# SUPPLY CURRENT, F_LOWER AND THE SINGLE STAGE

def res_factor(temperature):
    """R(T) / R(27 C) of res_xhigh_po by the kit card's tc1 and tc2."""
    def scale(celsius):
        delta = celsius - RES_TNOM
        return 1 + RES_TC1 * delta + RES_TC2 * delta ** 2
    return scale(temperature) / scale(27)


def supply_with_tc(op):
    """The supply current once res_xhigh_po follows the kit's card: every current here scales as 1 / R."""
    return op.idd / res_factor(op.point.temp)


def reference_ratio(op):
    """Sink reference over tail reference, against the drawn ratio, as a fraction."""
    bias = CELLS[CELLS["ota"].bias]
    drawn = bias.sink / bias.tail
    return op.devices["sink_reference"]["id"] / op.devices["tail_reference"]["id"] / drawn - 1


def f_lower(conductance):
    return conductance / (2 * math.pi * CF)


def single_stage(op, result):
    """The paper's single folded cascode driving the load itself, at the same supply current.

    The second stage's current goes to the tail and the branches in proportion, so Gm grows with the
    first stage's current in weak inversion. f_upper = beta Gm / (2 pi (Cload + Cf)) with
    beta = Cf / (Cin + Cf), and the current for 20 kHz scales from there.
    """
    d = op.devices
    first_current = d["mtail"]["id"] + d["m8"]["id"] + d["m10"]["id"]
    stage_current = d["m12"]["id"]
    gm = result["gm"] * (first_current + stage_current) / first_current
    beta = CF / (CIN + CF)
    upper = beta * gm / (2 * math.pi * (CLOAD + CF))
    needed = (first_current + stage_current) * 20e3 / upper
    two_stage = beta * result["gm"] / (2 * math.pi * compensation())
    return {"gm": gm, "f_upper": upper, "current_for_20k": needed, "two_stage_f_upper": two_stage}


def compensation():
    """Cc from the kit's MiM figures, 2 fF/um2 and 0.19 fF/um of edge, which is close enough for a corner."""
    array = CELLS[CELLS["ota"].compensation]
    unit = array.w * array.l * 2e-15 + 2 * (array.w + array.l) * 0.19e-15
    return unit * array.units


# NOISE AND FLICKER CALIBRATION

def calibration_deck(point, op, name):
    """A diode-connected copy of one device at its own current. Its drain voltage noise is the
    device's gate-referred noise, because the diode's impedance is 1 / gm."""
    kind = DEVICES[name][1]
    current = op.devices[name]["id"]
    lines = [f"sizing noise calibration of {name} at {point.name}", *corners.models(point), f".temp {point.temp}",
             ".option gmin=1e-15", f"vdd vdd 0 dc {point.vdd} ac 1"]
    if kind == "nfet":
        lines += [f"idiode vdd diode dc {current:.6g}",
                  f"xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8_lvt {device_size(name)}"]
    else:
        lines += [f"idiode diode 0 dc {current:.6g}",
                  f"xdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt {device_size(name)}"]
    lines += [".control", "noise v(diode) vdd dec 5 10 100k", "setplot noise1",
              "let gate_10 = onoise_spectrum[0]", "let gate_10k = onoise_spectrum[15]", "print gate_10 gate_10k",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_size(name):
    pair, sinks, load = CELLS["pair_split"], CELLS["mirror_degen"], CELLS["mirror_cascode"]
    if name.startswith(("m1", "m2")):
        return f"W={pair.w:g} L={pair.l:g} m={pair.fingers} mult={pair.fingers}"
    if name.startswith(("m3", "m4")):
        return f"W={sinks.w:g} L={sinks.l:g} m={sinks.units} mult={sinks.units}"
    if name in ("m7", "m8"):
        units = 2 * load.fingers
        return f"W={load.w:g} L={load.l:g} m={units} mult={units}"
    if name in ("m9", "m10"):
        units = 2 * load.cascode_fingers
        return f"W={load.cascode_w:g} L={load.cascode_l:g} m={units} mult={units}"
    if name == "m13":
        return f"W={load.bias_w:g} L={load.bias_l:g} m=1 mult=1"
    raise SizingError(f"no size for {name}")


def native_deck(point, op):
    """nfet_03v3_nvt in M11's place as a diode at M11's current; its Vgs would be the folded node's level."""
    lines = [f"sizing native second stage at {point.name}", *corners.models(point), f".temp {point.temp}",
             ".option gmin=1e-15", f"vdd vdd 0 {point.vdd}", f"idiode vdd diode dc {op.devices['m11']['id']:.6g}",
             f"xdiode diode diode 0 0 sky130_fd_pr__nfet_03v3_nvt W={NATIVE[0]:g} L={NATIVE[1]:g}",
             ".control", "op", "let native_vgs = v(diode)", "print native_vgs", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(point, op, views=VIEWS):
    """The OTA in unity gain with an ideal source at vref's level on inp, so that vref's own noise
    stays out of the comparison."""
    lines = [f"sizing input noise of the ota at {point.name}", *corners.models(point), f".temp {point.temp}",
             ".option rshunt=1e15 gminsteps=0 gmin=1e-15"]
    lines += [f".include {path}" for path in netlists(views)]
    lines += [f"vdd vdd 0 {point.vdd}", f"vin inp 0 dc {op.node('vref'):.6g} ac 1",
              "xdut inp out out vref ipr vdd 0 ota", f"cload out 0 {CLOAD}", "vipr ipr 0 0.25", *NODESETS,
              ".control", "op", "op", f"noise v(out) vin dec 20 {BAND[0]:g} {BAND[1]:g}",
              "let band_total = inoise_total", "print band_total", "setplot previous",
              "let inoise_1k = inoise_spectrum[20]", "print inoise_1k", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flicker_coefficient(low, high, area):
    """K / Cox in V^2 m^2 from gate-referred densities (V/rtHz) at 10 Hz and 10 kHz."""
    return (low ** 2 - high ** 2) / (1 / 10 - 1 / 10e3) * area


def integrate(density_at, band=BAND, steps=400):
    """Integral of a density in V^2/Hz over band, on a logarithmic grid, as rms volts."""
    low, high = band
    total, previous = 0.0, None
    for step in range(steps + 1):
        frequency = low * (high / low) ** (step / steps)
        value = density_at(frequency)
        if previous is not None:
            total += (frequency - previous[0]) * (value + previous[1]) / 2
        previous = (frequency, value)
    return math.sqrt(total)


# ONE POINT

def evaluate(point, folder, views=VIEWS):
    op = read_op(point, run_deck(op_deck(point, views), folder / "op"))
    d = op.devices
    resistors = [op.node(node) / d[name]["id"] for node, name in
                 (("xsinks.s3a", "m3a"), ("xsinks.s3b", "m3b"), ("xsinks.s4a", "m4a"), ("xsinks.s4b", "m4b"))]
    result = {"op": op, "resistors": resistors, "built": built_gain(op, resistors)}
    result["paper_gm"] = paper_gm(d["m1a"], d["m3b"], d["m6a"], resistors[2])
    result["paper_rout"] = paper_rout(d["m1a"], d["m1b"], d["m3b"], d["m4b"], d["m6a"], d["m6b"], d["m8"], d["m10"],
                                      resistors[2], resistors[3])
    pseudo = read_pseudo(run_deck(pseudo_deck(point, op, views), folder / "pseudo"), CELLS["pseudo_res"])
    op.nodes.update(gate_d=pseudo["gate_d"], gate_g=pseudo["gate_g"])
    result["windows"] = windows(op)
    result["idd_tc"] = supply_with_tc(op)
    result["conductance"] = pseudo["conductance"]
    result["f_lower"] = f_lower(result["conductance"])
    result["replica_ratio"] = pseudo["replica_ratio"]
    result["single"] = single_stage(op, result["built"])

    gate = {}
    for name in ("m1a", "m1b", "m2a", "m2b", "m3a", "m3b", "m4a", "m4b", "m7", "m8", "m9", "m13"):
        values = parse(run_deck(calibration_deck(point, op, name), folder / f"calibration_{name}"),
                       ["gate_10", "gate_10k"])
        gate[name] = (values["gate_10"][0], values["gate_10k"][0])
    area = gate_areas()

    def density(name, frequency):
        # a flicker term in 1/f over a white floor, fitted to the two measured points
        low, high = gate[name]
        slope = (low ** 2 - high ** 2) / (1 / 10 - 1 / 10e3)
        return high ** 2 - slope / 10e3 + slope / frequency

    kp = flicker_coefficient(*gate["m1a"], area["m1a"])
    kn = flicker_coefficient(*gate["m3a"], area["m3a"])
    built_gm = result["built"]["gm"]
    result["kp"], result["kn"] = kp, kn
    result["paper_noise_1k"] = math.sqrt(paper_noise(op, resistors, kp, kn, 1e3, result["paper_gm"]))
    result["paper_noise_band"] = integrate(lambda f: paper_noise(op, resistors, kp, kn, f, result["paper_gm"]))
    result["paper_noise_built_gm"] = integrate(lambda f: paper_noise(op, resistors, kp, kn, f, built_gm))
    result["built_noise_1k"] = math.sqrt(built_noise(op, resistors, density, 1e3, built_gm))
    result["built_noise_band"] = integrate(lambda f: built_noise(op, resistors, density, f, built_gm))
    native = parse(run_deck(native_deck(point, op), folder / "native"), ["native_vgs"])["native_vgs"][0]
    result["native_vgs"] = native
    result["native_cascode"] = min(native - op.node(node) - d[name]["vdsat"]
                                   for node, name in (("d1a", "m5a"), ("d1b", "m5b"), ("d2a", "m6a"), ("d2b", "m6b")))
    noise = parse(run_deck(noise_deck(point, op, views), folder / "noise"), ["inoise_1k", "band_total"])
    result["sim_noise_1k"] = noise["inoise_1k"][0]
    result["sim_noise_band"] = noise["band_total"][0]
    return result


TC_POINTS = ("ss_1v1_85c", "ff_1v1_85c_rlow")


def check_tc(folder, views=VIEWS):
    """The supply current with the libs.tech/ngspice models, whose res_xhigh_po has a coefficient."""
    found = {}
    for name in TC_POINTS:
        point = corners.BY_NAME[name]
        deck = op_deck(point, views).replace("\n".join(corners.models(point)),
                                             "\n".join(corners.ngspice_models(point)))
        found[name] = read_op(point, run_deck(deck, folder / f"ngspice_library_{name}", timeout=3600)).idd
    return found


# REPORT

def table(rows, header):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def report(results, tc_check):
    names = list(results)
    header = ["figure", *names]

    def row(label, value, digits=3):
        return [label, *(f"{value(results[name]):.{digits}g}" for name in names)]

    db = lambda value: 20 * math.log10(value)
    sections = [table([
        row("vref (V)", lambda r: r["op"].node("vref")),
        row("supply current, combined library (uA)", lambda r: r["op"].idd * 1e6),
        row("supply current, kit tc1 applied (uA)", lambda r: r["idd_tc"] * 1e6),
        row("folded node x (V)", lambda r: r["op"].node("x")),
        row("bias core current, MN1 (nA)", lambda r: r["op"].devices["mn1"]["id"] * 1e9),
        row("sink reference (nA)", lambda r: r["op"].devices["sink_reference"]["id"] * 1e9),
        row("tail reference (nA)", lambda r: r["op"].devices["tail_reference"]["id"] * 1e9),
        row("reference ratio against 6 to 5 (%)", lambda r: reference_ratio(r["op"]) * 100),
        row("tail current (uA)", lambda r: r["op"].devices["mtail"]["id"] * 1e6),
        row("second stage current (uA)", lambda r: r["op"].devices["m12"]["id"] * 1e6),
        row("lowest cascode current (nA)",
            lambda r: min(r["op"].devices[name]["id"] for name in ("m5a", "m5b", "m6a", "m6b")) * 1e9),
        row("ipr (nA)", lambda r: r["op"].ipr * 1e9),
        row("pseudo-resistor conductance (pS)", lambda r: r["conductance"] * 1e12),
        row("f_lower (Hz)", lambda r: r["f_lower"]),
        row("element unit over replica unit, current", lambda r: r["replica_ratio"]),
    ], header), table([
        row("input, below the tail (mV)", lambda r: r["windows"]["input_high"] * 1e3),
        row("input, above the halves (mV)", lambda r: r["windows"]["input_low"] * 1e3),
        row("output, low side (mV)", lambda r: r["windows"]["output_low"] * 1e3),
        row("output, high side (mV)", lambda r: r["windows"]["output_high"] * 1e3),
        row("folded node, sinks (mV)", lambda r: r["windows"]["fold_sink"] * 1e3),
        row("folded node, cascodes (mV)", lambda r: r["windows"]["fold_cascode"] * 1e3),
        row("folded node, mirror (mV)", lambda r: r["windows"]["fold_load"] * 1e3),
        row("pseudo-resistor gate (mV)", lambda r: r["windows"]["gate"] * 1e3),
    ], header), table([
        row("Gm, Eq. 11 as printed (uS)", lambda r: r["paper_gm"] * 1e6),
        row("Gm, as built (uS)", lambda r: r["built"]["gm"] * 1e6),
        row("Rout, Eq. 12 as printed (MOhm)", lambda r: r["paper_rout"] / 1e6),
        row("Rout, as built (MOhm)", lambda r: r["built"]["rout"] / 1e6),
        row("Gm Rout, as printed (dB)", lambda r: db(r["paper_gm"] * r["paper_rout"])),
        row("first stage, as built (dB)", lambda r: db(r["built"]["first"])),
        row("second stage, as built (dB)", lambda r: db(r["built"]["second"])),
        row("a0, as built (dB)", lambda r: db(r["built"]["total"])),
    ], header), table([
        row("Eq. 17 as printed, 1 kHz (nV/rtHz)", lambda r: r["paper_noise_1k"] * 1e9),
        row("as built, 1 kHz (nV/rtHz)", lambda r: r["built_noise_1k"] * 1e9),
        row(".noise, 1 kHz (nV/rtHz)", lambda r: r["sim_noise_1k"] * 1e9),
        row("Eq. 17 as printed, band (uVrms)", lambda r: r["paper_noise_band"] * 1e6),
        row("Eq. 17 printed with Gm as built, band (uVrms)", lambda r: r["paper_noise_built_gm"] * 1e6),
        row("as built, band (uVrms)", lambda r: r["built_noise_band"] * 1e6),
        row(".noise, band (uVrms)", lambda r: r["sim_noise_band"] * 1e6),
    ], header), table([
        row("single stage Gm (uS)", lambda r: r["single"]["gm"] * 1e6),
        row("single stage f_upper (kHz)", lambda r: r["single"]["f_upper"] / 1e3),
        row("single stage current for 20 kHz (uA)", lambda r: r["single"]["current_for_20k"] * 1e6),
        row("two stages, beta Gm / 2 pi Cc (kHz)", lambda r: r["single"]["two_stage_f_upper"] / 1e3),
        row("M11 Vgs, nfet_01v8_lvt (V)", lambda r: r["op"].devices["m11"]["vgs"]),
        row("M11 Vgs, nfet_03v3_nvt (V)", lambda r: r["native_vgs"]),
        row("cascode margin with nfet_03v3_nvt M11 (mV)", lambda r: r["native_cascode"] * 1e3),
    ], header)]
    lines = []
    for title, body in zip(("Operating point", "Windows (margin, negative is closed)", "Gain",
                            "Input-referred noise of the OTA", "Single stage against two"), sections):
        lines += [title, "-" * len(title), "", body, ""]
    closed_cases = [f"{name}: {', '.join(closed(results[name]['windows']))}" for name in names
                    if closed(results[name]["windows"])]
    lines.append("Closed windows: " + ("; ".join(closed_cases) if closed_cases else "none") + ".")
    lines.append("")
    worst_name, worst_value = worst({name: results[name]["idd_tc"] for name in names}, lower_is_worse=False)
    lines.append(f"Largest supply current with the kit's tc1: {worst_value * 1e6:.3g} uA at {worst_name}.")
    for name, current in (tc_check or {}).items():
        estimate = results[name]["idd_tc"] if name in results else float("nan")
        lines.append(f"Second simulation with the libs.tech/ngspice models at {name}: {current * 1e6:.3g} uA, "
                     f"against {estimate * 1e6:.3g} uA estimated with tc1.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eurymatch.sizing")
    parser.add_argument("--points", nargs="+", default=[point.name for point in corners.POINTS],
                        choices=[point.name for point in corners.POINTS])
    parser.add_argument("--run", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--netlists", default=str(VIEWS),
                        help="folder of the cells' netlists (default: the committed views in netlist/)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--tc-check", action="store_true", help="also run the libs.tech/ngspice op (minutes)")
    parser.add_argument("--write", help="write the report to this file as well")
    args = parser.parse_args(argv)

    run = Path(args.run)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {name: pool.submit(evaluate, corners.BY_NAME[name], run / name, args.netlists)
                for name in args.points}
        check = pool.submit(check_tc, run, args.netlists) if args.tc_check else None
        results = {name: job.result() for name, job in jobs.items()}
        tc_check = check.result() if check else None
    text = report(results, tc_check)
    print(text, end="")
    if args.write:
        command = " ".join(["python3 -m eurymatch.sizing", *(argv if argv is not None else sys.argv[1:])])
        Path(args.write).write_text(f".. Written by {command}. Run it again after a change to the OTA.\n\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
