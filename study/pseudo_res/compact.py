#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS_LIB = HERE.parent / "corners.lib"
RUNS = ROOT / "build/study/pseudo_res/compact"
LAYOUT = ROOT / "build/gds/pseudo_res.gds"
CIRCUITS = {"schematic": ROOT / "build/netlist", "extracted": ROOT / "build/extracted"}
CELLS = {"pseudo_res": "out inn ref inp vn vp vbc vdd vss", "pr_bias": "ipr vp vbc vdd vss"}
IPR_27C = 1.65e-9
VREF = 0.45
SWING = 0.4             # output swing of the thd deck (Vpp)

# name: (lib line, temperature, supply)
POINTS = {
    "tt": (f".lib {KIT_LIB} tt", 27, 1.2),
    "ss_1v1_85c": (f".lib {CORNERS_LIB} ss_rhigh", 85, 1.1),
    "ff_1v3_0c": (f".lib {CORNERS_LIB} ff_rlow", 0, 1.3),
    "ss_rlow_1v1_0c": (f".lib {CORNERS_LIB} ss_rlow", 0, 1.1),
    "ss_rhigh_1v1_0c": (f".lib {CORNERS_LIB} ss_rhigh", 0, 1.1),
    "ff_rlow_1v1_85c": (f".lib {CORNERS_LIB} ff_rlow", 85, 1.1),
    "ff_rhigh_1v1_85c": (f".lib {CORNERS_LIB} ff_rhigh", 85, 1.1),
}

# deck, figures it must print, ngspice time-out in seconds
DECKS = {
    "op": ("compact_op.cir", ("f_lower_hz", "gain_1k_db", "inn_mv", "inp_mv"), 900),
    "thd": ("compact_thd.cir", ("drift_mv", "settle_mv", "swing_mv", "thd_pct"), 4 * 3600),
    "rows": ("compact_rows.cir", ("conductance_ps", "symmetry_pct"), 1800),
}

# elements' well, replica's well and the two followers' wells of each side
FLOATING_WELLS = [f"{side}{well}" for side in ("n1", "p1") for well in ("w", "q", "yw", "yq")]
WELLS_HEADER = ("net", "area_um2", "perimeter_um")
RAIL_MARGIN = 0.1
GMIN_LIMIT = 1e-3
DECK_GMIN = ".option gmin=1e-16"

FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)\s*$")
DUMP_LINE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")
DUMP_BEGINS, DUMP_ENDS = "operating point begins", "operating point ends"
FOURIER_OUT = re.compile(r"^Fourier analysis for v\(out\):\s*\n\s*No\. Harmonics:.*?THD:\s*(\S+)\s*%", re.M)
TROUBLE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|no simulations run", re.I | re.M)
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class StudyError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not found:
        raise StudyError(f"cannot read the number {text!r}")
    return float(found[1]) * SUFFIX[found[2]]


def lines_of(text):
    """Netlist lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


# WELLS

def read_wells(path):
    """Area and perimeter of each floating well, summed over its polygons, from a wells.py table."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no wells table at {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0]) != WELLS_HEADER:
        raise StudyError(f"{path}: the first row must be '{' '.join(WELLS_HEADER)}'")

    wells = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise StudyError(f"{path}: row {number} has {len(row)} fields, not 3: {' '.join(row)}")
        net, area, perimeter = row
        try:
            area, perimeter = float(area), float(perimeter)
        except ValueError:
            raise StudyError(f"{path}: row {number} has a figure that is not a number: {' '.join(row)}") from None
        if not (area > 0 and perimeter > 0 and math.isfinite(area) and math.isfinite(perimeter)):
            raise StudyError(f"{path}: row {number} needs a positive area and perimeter: {' '.join(row)}")
        summed = wells.get(net, (0.0, 0.0))
        wells[net] = (summed[0] + area, summed[1] + perimeter)

    missing = [net for net in FLOATING_WELLS if net not in wells]
    if missing:
        raise StudyError(f"{path}: no polygon for the floating wells {' '.join(missing)}")
    return {net: wells[net] for net in FLOATING_WELLS}


def well_diodes(wells):
    lines = [f"Xd{net} 0 xcell.{net} sky130_fd_pr__model__parasitic__diode_pd2nw area={area:.3f} perim={perimeter:.3f}"
             for net, (area, perimeter) in wells.items()]
    return "\n".join(lines) + "\n"


def measure_wells(gds, table):
    """Run wells.py on the layout and leave its table at table."""
    gds = Path(gds)
    if not gds.is_file():
        raise StudyError(f"no layout at {gds}: run make layouts, or give --wells a table")
    table.parent.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE") or sys.executable
    result = subprocess.run([python, str(HERE / "wells.py"), str(gds), "--out", str(table)],
                            capture_output=True, text=True, timeout=1800)
    if result.returncode:
        raise StudyError(f"wells.py failed on {gds}:\n{result.stderr.strip()}")
    return table


# CELLS

def check_cells(text):
    """Both cells with their ports, and every floating well a net of pseudo_res."""
    for cell, ports in CELLS.items():
        found = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)
        if not found or found[1].split() != ports.split():
            raise StudyError(f"no .subckt {cell} {ports} in the cells")
    body = text[re.search(r"^\.subckt pseudo_res ", text, re.M | re.I).start():]
    body = body[:re.search(r"^\.ends", body, re.M | re.I).start()]
    nets = {field.lower() for line in lines_of(body) if line[:1] in "XxMm" for field in line.split()[1:5]}
    missing = [net for net in FLOATING_WELLS if net not in nets]
    if missing:
        raise StudyError(f"pseudo_res has no net {' '.join(missing)}: is the netlist older than the circuit?")


def drop_well_capacitance(text):
    """The netlist without Magic's capacitors from a floating well to vss, and the farads dropped."""
    kept, dropped = [], 0.0
    for line in lines_of(text):
        fields = line.split()
        if line[:1] in "Cc" and len(fields) >= 4 and "vss" in fields[1:3] and set(fields[1:3]) & set(FLOATING_WELLS):
            dropped += value(fields[3])
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def load_cells(circuit, folder=None):
    """Text of pseudo_res and pr_bias, and the well capacitance dropped from an extracted cell."""
    folder = Path(folder or CIRCUITS[circuit])
    paths = [folder / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        how = "make netlists" if circuit == "schematic" else "signoff extract signoff/preamp.toml pseudo_res pr_bias"
        raise StudyError(f"missing {' '.join(missing)}: run {how}")
    cell, bias = (path.read_text() for path in paths)
    dropped = 0.0
    if circuit == "extracted":
        cell, dropped = drop_well_capacitance(cell)
    text = cell + "\n" + bias
    check_cells(text)
    return text, dropped


# RUNS

def corner_include(point, vref, stop, early, swing=SWING):
    lib, temperature, supply = POINTS[point]
    ipr = IPR_27C * (temperature + 273.15) / 300.15
    return (f"{lib}\n.temp {temperature}\n"
            f".param supply={supply} vref={vref} ipr={ipr:.6g}\n"
            f".csparam run_end={stop} early_start={early} swing_pp={swing}\n")


def prepare(deck, point, cells, diodes, folder, vref=VREF, gmin=None, stop=1.2, early=0.2, swing=SWING):
    deck_file = DECKS[deck][0]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / ".spiceinit", folder / ".spiceinit")
    shutil.copy(HERE / "compact.inc", folder / "compact.inc")
    text = (HERE / deck_file).read_text()
    if gmin is not None:
        if text.count(DECK_GMIN) != 1:
            raise StudyError(f"{deck_file} does not set '{DECK_GMIN}' once")
        text = text.replace(DECK_GMIN, f".option gmin={gmin:g}")
    (folder / deck_file).write_text(text)
    (folder / "cells.spice").write_text(cells)
    (folder / "wells.inc").write_text(diodes)
    (folder / "corner.inc").write_text(corner_include(point, vref, stop, early, swing))


def operating_point(output):
    """Node voltages from the deck's dump of the operating point; branch currents are left out."""
    begins, ends = output.find(DUMP_BEGINS), output.find(DUMP_ENDS)
    if begins < 0 or ends < begins:
        raise StudyError("no operating point in the output")
    nodes = {}
    for line in output[begins + len(DUMP_BEGINS):ends].strip().splitlines():
        found = DUMP_LINE.match(line.strip())
        if not found:
            raise StudyError(f"cannot read the operating point line {line.strip()!r}")
        if "#branch" in found[1]:
            continue
        try:
            nodes[found[1]] = float(found[2])
        except ValueError:
            raise StudyError(f"cannot read the operating point line {line.strip()!r}") from None
    if not nodes:
        raise StudyError("the operating point holds no node")
    return nodes


def judge(deck, output, supply):
    """The deck's figures from an ngspice log, or StudyError with the reason the run fails."""
    trouble = TROUBLE.search(output)
    if trouble:
        line = output[output.rfind("\n", 0, trouble.start()) + 1:output.find("\n", trouble.start())].strip()
        raise StudyError(f"ngspice reported: {line}")

    nodes = operating_point(output)
    outside = {name: volts for name, volts in nodes.items()
               if not math.isfinite(volts) or volts < -RAIL_MARGIN or volts > supply + RAIL_MARGIN}
    if outside:
        listed = ", ".join(f"{name} = {volts:.4g} V" for name, volts in sorted(outside.items())[:8])
        raise StudyError(f"{len(outside)} nodes more than {RAIL_MARGIN} V outside 0 to {supply} V: {listed}")

    after = output[output.find(DUMP_ENDS):]
    figures = {}
    for line in after.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found[1]] = found[2]
    if deck == "thd":
        fourier = FOURIER_OUT.findall(after)
        if len(fourier) != 1:
            raise StudyError(f"{len(fourier)} THD figures of v(out) in the output, not one")
        figures["thd_pct"] = fourier[0]

    result = {}
    for name in DECKS[deck][1]:
        if name not in figures:
            raise StudyError(f"no {name} in the output")
        try:
            result[name] = float(figures[name])
        except ValueError:
            raise StudyError(f"cannot read {name} = {figures[name]}") from None
        if not math.isfinite(result[name]):
            raise StudyError(f"{name} = {figures[name]}")
    return result


def run_point(deck, point, cells, diodes, folder, **options):
    """Run one deck at one point in its own folder. Returns its figures and the ngspice log."""
    prepare(deck, point, cells, diodes, folder, **options)
    deck_file, _, timeout = DECKS[deck]
    try:
        result = subprocess.run(["ngspice", "-b", deck_file], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{deck} at {point}: ngspice ran past {timeout} s, see {folder}") from None
    except OSError as error:
        raise StudyError(f"{deck} at {point}: cannot start ngspice: {error}") from None
    output = result.stdout + "\n" + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode:
        raise StudyError(f"{deck} at {point}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    try:
        return judge(deck, output, POINTS[point][2]), output
    except StudyError as error:
        raise StudyError(f"{deck} at {point}: {error}, see {folder / 'run.log'}") from None


def gmin_shift(first, second, limit=GMIN_LIMIT):
    """v(out) at rest in the second log minus the first; StudyError when it moves by more than limit."""
    first_out, second_out = (operating_point(output).get("out") for output in (first, second))
    if first_out is None or second_out is None:
        raise StudyError("no v(out) in the operating point")
    shift = second_out - first_out
    if abs(shift) > limit:
        raise StudyError(f"v(out) moves by {shift * 1e3:.3f} mV with gmin, more than {limit * 1e3:g} mV")
    return shift


# JUNCTIONS

def junctions(text):
    """Each transistor's drain and source areas against the 0.145 w um2 of its own stripe."""
    devices = []
    for line in lines_of(text):
        fields = line.split()
        if not fields or fields[0][:1] not in "Xx" or len(fields) < 6 or "fet" not in fields[5]:
            continue
        parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if not {"w", "ad", "as"} <= parameters.keys():
            raise StudyError(f"no w, ad or as in {line!r}")
        width = value(parameters["w"])
        devices.append({"device": fields[0], "drain": fields[1], "source": fields[3], "bulk": fields[4],
                        "w": width, "own": 0.145 * width,
                        "ad": value(parameters["ad"]), "as": value(parameters["as"])})
    if not devices:
        raise StudyError("no transistor in the netlist")
    return devices


def print_junctions(path):
    devices = junctions(Path(path).read_text())
    largest = max(devices, key=lambda device: max(device["ad"], device["as"]))
    terminal = "ad" if largest["ad"] >= largest["as"] else "as"
    print(f"largest junction: {largest['device']} {terminal}={largest[terminal]:.6g} um2 against "
          f"{largest['own']:.6g} um2 drawn (w={largest['w']:g} um, bulk {largest['bulk']})")

    over = [device for device in devices if max(device["ad"], device["as"]) > 1.01 * device["own"]]
    print(f"{len(over)} of {len(devices)} transistors carry more than their own diffusion by 1 %")
    if over:
        print(f"{'device':10s} {'drain':10s} {'source':10s} {'bulk':10s} {'w':>6s} {'own':>9s} {'ad':>11s} {'as':>11s}")
        for device in sorted(over, key=lambda device: -max(device["ad"], device["as"])):
            print(f"{device['device']:10s} {device['drain']:10s} {device['source']:10s} {device['bulk']:10s} "
                  f"{device['w']:6g} {device['own']:9.4g} {device['ad']:11.6g} {device['as']:11.6g}")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", choices=[*DECKS, "junctions"])
    parser.add_argument("--circuit", choices=list(CIRCUITS), default="schematic")
    parser.add_argument("--cells", help="folder of pseudo_res.spice and pr_bias.spice, instead of the circuit's")
    parser.add_argument("--points", nargs="+", choices=list(POINTS), default=list(POINTS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--wells", help="wells table in the wells.py format, instead of measuring the layout")
    parser.add_argument("--layout", default=str(LAYOUT))
    parser.add_argument("--stop", type=float, default=1.2, help="end of the thd transient (s)")
    parser.add_argument("--early", type=float, default=0.2, help="start of the 1 ms window for settle_mv (s)")
    parser.add_argument("--vref", type=float, default=VREF)
    parser.add_argument("--swing", type=float, default=SWING, help="output swing of the thd deck (Vpp)")
    parser.add_argument("--run", default=str(RUNS))
    args = parser.parse_args(argv)

    try:
        if args.deck == "junctions":
            print_junctions(Path(args.cells or CIRCUITS["extracted"]) / "pseudo_res.spice")
            return 0
        if args.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        if args.deck == "thd" and not 0 < args.early <= args.stop - 2e-3:
            raise StudyError(f"--stop {args.stop} leaves no room for the settle window at {args.early} s")
        if not 0 < args.swing < 1:
            raise StudyError(f"--swing {args.swing} Vpp is not between 0 and 1 V")

        base = Path(args.run) / f"{args.circuit}_{args.deck}"
        cells, dropped = load_cells(args.circuit, args.cells)
        table = Path(args.wells) if args.wells else measure_wells(args.layout, base / "wells.txt")
        diodes = well_diodes(read_wells(table))
    except StudyError as error:
        print(f"compact: {error}", file=sys.stderr)
        return 1
    if args.circuit == "extracted":
        print(f"dropped {dropped * 1e15:.1f} fF of Magic's capacitance from the floating wells to vss")

    options = {"vref": args.vref, "stop": args.stop, "early": args.early, "swing": args.swing}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {point: pool.submit(run_point, args.deck, point, cells, diodes, base / point, **options)
                for point in args.points}
    results, failures = {}, []
    for point, job in jobs.items():
        try:
            results[point] = job.result()[0]
        except StudyError as error:
            failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"compact: {failure}", file=sys.stderr)
        return 1

    print(f"{'figure':16s}" + "".join(f"{point:>18s}" for point in args.points))
    for name in DECKS[args.deck][1]:
        print(f"{name:16s}" + "".join(f"{results[point][name]:18.5g}" for point in args.points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
