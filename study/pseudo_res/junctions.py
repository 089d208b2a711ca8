#!/usr/bin/env python3
"""Odd symmetry of the extracted pseudo-resistor with each transistor's own junctions.

Magic puts the rest of a node's diffusion area and perimeter, taps included, on one device of
that node, whatever well or substrate that device sits in. This script gives every transistor
its own junctions back and runs benches/pseudo_res.sp at the three corners. With --write it also leaves the
two cells, so treated, in build/extracted/split with a copy of extracted.inc that includes them,
for followed.py --circuit.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {
    "tt": (f".lib {KIT_LIB} tt", 27, 1.2),
    "ss_1v1_85c": (f".lib {ROOT / 'study/corners.lib'} ss_rhigh", 85, 1.1),
    "ff_1v3_0c": (f".lib {ROOT / 'study/corners.lib'} ff_rlow", 0, 1.3),
}
FIGURE = re.compile(r"^(conductance_ps|symmetry_pct)\s*=\s*(\S+)", re.M)
JUNCTION = re.compile(r" (ad|as|pd|ps)=([0-9.eE+-]+[a-zA-Z]*)")


def split(text):
    """The netlist with each transistor's own junctions: half of each stripe beside its gate.

    The generator's stripes are 0.29 um wide, so a terminal of a finger of width w has
    0.145 w um2 and w + 0.29 um, the figures Magic gives every device that it does not load
    with the rest of a node.
    """
    lines, moved = [], []
    for line in text.splitlines():
        if line.startswith("X") and "fet" in line:
            found_width = re.search(r" w=([0-9.eE+-]+)", line)
            if not found_width:
                raise ValueError(f"no width in {line!r}")
            width = float(found_width[1])
            own = {"ad": 0.145 * width, "as": 0.145 * width, "pd": width + 0.29, "ps": width + 0.29}
            found = dict(JUNCTION.findall(line))
            if any(abs(scale(found[key]) - own[key]) > 1e-6 for key in own):
                moved.append((line.split()[0], found))
            line = JUNCTION.sub(lambda match: f" {match[1]}={own[match[1]]:.6g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n", moved


def wells_once(text):
    """The netlist without Magic's capacitance from each floating n-well to vss.

    The study decks add the kit's n-well diode to every well, and that diode carries the well's
    capacitance, so Magic's own figure for it would count the well twice.
    """
    wells = {line.split()[4] for line in text.splitlines()
             if line.startswith("X") and "pfet" in line and line.split()[4] != "vdd"}
    kept, dropped = [], 0.0
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("C") and {fields[1], fields[2]} & wells and "vss" in fields[1:3]:
            dropped += scale(fields[3])
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", sorted(wells), dropped


def scale(value):
    found = re.fullmatch(r"([0-9.e+-]+)(k|m|u|)", value.lower())
    if not found:
        raise ValueError(f"cannot read the junction figure {value!r}")
    return float(found[1]) * {"": 1, "k": 1e3, "m": 1e-3, "u": 1e-6}[found[2]]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted"))
    parser.add_argument("--keep", action="store_true", help="run the netlist as extracted, for comparison")
    parser.add_argument("--write", action="store_true", help="leave the treated cells in build/extracted/split")
    parser.add_argument("--wells-once", action="store_true",
                        help="also drop Magic's well capacitance, for decks that add the well diodes")
    args = parser.parse_args(argv)
    folder = Path(args.extracted)
    cell = (folder / "pseudo_res.spice").read_text()
    bias = (folder / "pr_bias.spice").read_text()
    if not args.keep:
        cell, moved = split(cell)
        bias, moved_bias = split(bias)
        for device, found in moved + moved_bias:
            print(f"{device}: {' '.join(f'{key}={value}' for key, value in found.items())} set to its own")
    if args.wells_once:
        cell, wells, dropped = wells_once(cell)
        print(f"dropped {dropped * 1e15:.1f} fF from {len(wells)} wells to vss")
    if args.write:
        target = ROOT / "build/extracted/split"
        target.mkdir(parents=True, exist_ok=True)
        (target / "pseudo_res.spice").write_text(cell)
        (target / "pr_bias.spice").write_text(bias)
        wrapper = (HERE / "extracted.inc").read_text().replace("/extracted/pseudo_res.spice", "/extracted/split/pseudo_res.spice")
        (target / "extracted.inc").write_text(wrapper.replace("/extracted/pr_bias.spice", "/extracted/split/pr_bias.spice"))

    bench = (ROOT / "benches/pseudo_res.sp").read_text().split("\n", 1)[1]
    for corner, (lib, temperature, supply) in CORNERS.items():
        run = ROOT / "build/study/junctions" / ("kept" if args.keep else "split") / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text((HERE / ".spiceinit").read_text())
        (run / "cells.spice").write_text(cell + bias)
        deck = (f"pseudo_res odd symmetry, junctions {'as extracted' if args.keep else 'split by well'}\n"
                f"{lib}\n.temp {temperature}\n.param vdd={supply}\n.include cells.spice\n{bench}")
        (run / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, timeout=600)
        figures = dict(FIGURE.findall(result.stdout))
        if result.returncode or len(figures) != 2:
            print(f"{corner}: no result, see {run}", file=sys.stderr)
            (run / "run.log").write_text(result.stdout + result.stderr)
            return 1
        print(f"{corner}: conductance {float(figures['conductance_ps']):.2f} pS, "
              f"odd symmetry {float(figures['symmetry_pct']):.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
