import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# BUDGETS
# Bounding-box budgets in um2 from the plan's Area table. A second size of a primitive
# shares the budget of its family.
BUDGETS = {
    "pair_split": 2500, "mirror_degen": 4500, "mirror_degen_tail": 6000, "mirror_cascode": 1500,
    "cascode_stack": 1500, "res_array": 1500, "cap_array": 48000, "cap_array_small": 2500, "pseudo_res": 10000,
    "pr_bias": 3500, "bias": 4000, "second_stage": 1000, "ota": 26500, "preamp": 100000,
}
FAMILIES = {"pair_split_abba": "pair_split", "mirror_cascode_half": "mirror_cascode",
            "cascode_stack_half": "cascode_stack", "res_array_wide": "res_array",
            "mirror_degen_small": "mirror_degen", "mirror_degen_tail_small": "mirror_degen_tail"}
UNBUDGETED = ("ring_nwell", "ring_sub")   # test cells of the ring drawing, never placed in a block
ASPECT_MAX = 3.0
ONE_ROW = ("pair_split_abba",)            # the one-row ABBA pattern has the aspect of its row

GATE_LAYERS = ((66, 20), (65, 20))        # poly over diff
MIM_LAYER = (89, 44)                      # capm
PENDING_KEY = re.compile(r"^eurymatch:area:(\w+)\s")


class AreaError(Exception):
    pass


def budget(cell):
    if cell in UNBUDGETED:
        return None
    family = FAMILIES.get(cell, cell)
    if family not in BUDGETS:
        raise AreaError(f"{cell} has no budget in the area table")
    return BUDGETS[family]


def measure(gds_path):
    """(width, height, gate area, MiM area) in um and um2 of the one top cell of a GDS."""
    path = Path(gds_path)
    if not path.is_file():
        raise AreaError(f"GDS not found: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"cannot read GDS {gds_path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{gds_path} has {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.bbox()
    if box.empty():
        raise AreaError(f"{gds_path} is empty")

    def region(numbers):
        return db.Region(top.begin_shapes_rec(layout.layer(*numbers))).merged()

    square = layout.dbu ** 2
    gate = (region(GATE_LAYERS[0]) & region(GATE_LAYERS[1])).area() * square
    mim = region(MIM_LAYER).area() * square
    return box.width() * layout.dbu, box.height() * layout.dbu, gate, mim


def pending_cells(path):
    """Cells whose area is listed as open in signoff/pending."""
    if path is None:
        return set()
    file = Path(path)
    if not file.is_file():
        raise AreaError(f"pending list not found: {path}")
    return {match.group(1) for line in file.read_text().splitlines() if (match := PENDING_KEY.match(line))}


def judge(cell, width, height, area_budget):
    """Reasons the cell misses its budget or its aspect ratio, empty when it meets both."""
    reasons = []
    area = width * height
    if area_budget is not None:
        if area > area_budget:
            reasons.append(f"{area:.0f} um2 over its budget of {area_budget} um2")
        aspect = max(width, height) / min(width, height)
        if aspect > ASPECT_MAX and cell not in ONE_ROW:
            reasons.append(f"aspect ratio {aspect:.2f} over {ASPECT_MAX:g}")
    return reasons


def report(gds_paths, pending=None):
    """Lines of the report and the exit status: 0 met or listed, 1 over and not listed, 2 not measured."""
    lines = [f"{'cell':24s} {'box (um)':>19s} {'area (um2)':>11s} {'budget':>8s} {'aspect':>7s} {'fill':>7s}  result"]
    status = 0
    try:
        listed = pending_cells(pending)
    except AreaError as error:
        return [f"area FAIL: cannot check: {error}"], 2
    for gds_path in gds_paths:
        cell = Path(gds_path).stem
        try:
            area_budget = budget(cell)
            width, height, gate, mim = measure(gds_path)
        except AreaError as error:
            lines.append(f"area FAIL: {cell}: cannot measure: {error}")
            status = 2
            continue
        area = width * height
        reasons = judge(cell, width, height, area_budget)
        if not reasons and cell in listed:
            result = "FAIL: met, yet still listed in signoff/pending"
            status = max(status, 1)
        elif not reasons:
            result = "ok" if area_budget is not None else "no budget"
        elif cell in listed:
            result = "OPEN, listed in signoff/pending: " + ", ".join(reasons)
        else:
            result = "FAIL: " + ", ".join(reasons)
            status = max(status, 1)
        shown = f"{area_budget:8d}" if area_budget is not None else f"{'-':>8s}"
        lines.append(f"{cell:24s} {width:8.2f} x {height:8.2f} {area:11.0f} {shown} "
                     f"{max(width, height) / min(width, height):7.2f} {100 * (gate + mim) / area:6.1f}%  {result}")
    return lines, status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eurymatch.area")
    parser.add_argument("--pending", help="signoff/pending, whose eurymatch:area:CELL lines are open items")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    lines, status = report(args.gds, args.pending)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
