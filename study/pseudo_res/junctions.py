#!/usr/bin/env python3
"""Odd symmetry of the extracted pseudo-resistor with each node's junctions in their own wells.

Magic puts all of a node's diffusion area and perimeter on one device of that node. The middle
node of a pseudo-resistor (n1, p1) has its diffusions half in one pair's well and half in the
next, so the extracted netlist models the whole junction in one of them. This script moves each
well's share onto a device of that well and runs benches/pseudo_res.sp at the three corners.
"""
import argparse
import re
import subprocess
import sys
from collections import defaultdict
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
JUNCTION = re.compile(r" (ad|as|pd|ps)=([0-9.eE+-]+)")


def split(text):
    """The netlist with every node's junction shared among its wells by device width."""
    lines = text.splitlines()
    terminals = defaultdict(list)          # node to [(line index, 'd' or 's', body, width)]
    for index, line in enumerate(lines):
        fields = line.split()
        if not line.startswith("X") or "fet" not in line:
            continue
        width = float(re.search(r" w=([0-9.eE+-]+)", line)[1])
        drain, _, source, body = fields[1:5]
        terminals[drain].append((index, "d", body, width))
        terminals[source].append((index, "s", body, width))

    values = {}
    for index, line in enumerate(lines):
        if line.startswith("X") and "fet" in line:
            values[index] = dict((key, float(value)) for key, value in JUNCTION.findall(line))

    moved = []
    for node, found in terminals.items():
        wells = {body for _, _, body, _ in found}
        if len(wells) < 2:
            continue
        area = sum(values[index]["a" + side] for index, side, _, _ in found)
        perimeter = sum(values[index]["p" + side] for index, side, _, _ in found)
        total_width = sum(width for *_, width in found)
        for index, side, _, _ in found:
            values[index]["a" + side] = values[index]["p" + side] = 0.0
        for well in sorted(wells):
            share = sum(width for _, _, body, width in found if body == well) / total_width
            index, side, _, _ = next(item for item in found if item[2] == well)
            values[index]["a" + side] += share * area
            values[index]["p" + side] += share * perimeter
            moved.append((node, well, share * area, share * perimeter))

    for index, found in values.items():
        lines[index] = JUNCTION.sub(lambda match: f" {match[1]}={found[match[1]]:.6g}", lines[index])
    return "\n".join(lines) + "\n", moved


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted"))
    parser.add_argument("--keep", action="store_true", help="run the netlist as extracted, for comparison")
    args = parser.parse_args(argv)
    folder = Path(args.extracted)
    cell = (folder / "pseudo_res.spice").read_text()
    bias = (folder / "pr_bias.spice").read_text()
    if not args.keep:
        cell, moved = split(cell)
        for node, well, area, perimeter in moved:
            print(f"{node} in {well}: {area:.3f} um2, {perimeter:.2f} um")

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
