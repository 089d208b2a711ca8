#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

from compact import FLOATING_WELLS, WELLS_HEADER

ROOT = Path(__file__).resolve().parent.parent.parent


def connectivity(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer, datatype, name):
        return l2n.make_polygon_layer(layout.layer(layer, datatype), name)

    nwell = drawn(64, 20, "nwell")
    tap = drawn(65, 44, "tap")
    licon = drawn(66, 44, "licon")
    li = drawn(67, 20, "li")
    mcon = drawn(67, 44, "mcon")
    met1 = drawn(68, 20, "met1")
    via = drawn(68, 44, "via")
    met2 = drawn(69, 20, "met2")
    via2 = drawn(69, 44, "via2")
    met3 = drawn(70, 20, "met3")
    via3_all = drawn(70, 44, "via3_all")
    capm = drawn(89, 44, "capm")
    met4 = drawn(71, 20, "met4")

    # A via3 on capm lands on the MiM top plate, not on met3. Counting it as a met3 via
    # shorts every hold capacitor and merges each gate with its well.
    via3 = via3_all - capm
    via3_top_plate = via3_all & capm
    l2n.register(via3, "via3")
    l2n.register(via3_top_plate, "via3_top_plate")

    chain = [nwell, tap, licon, li, mcon, met1, via, met2, via2, met3, via3, met4]
    for layer in chain + [capm, via3_top_plate]:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(capm, via3_top_plate)
    l2n.connect(via3_top_plate, met4)

    # net names
    for conductor, layer, name in [(li, 67, "li"), (met1, 68, "met1"), (met2, 69, "met2"), (met3, 70, "met3"),
                                   (met4, 71, "met4")]:
        l2n.connect(conductor, l2n.make_text_layer(layout.layer(layer, 5), f"{name}_label"))
    l2n.extract_netlist()
    return l2n, nwell


def measure(gds):
    """One row (net, area um2, perimeter um) per n-well polygon, and the wells that cannot be named."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    l2n, nwell = connectivity(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)

    rows, problems = [], []
    for net in circuit.each_net():
        region = l2n.shapes_of_net(net, nwell, True).merged()
        for polygon in region.each():
            box = polygon.bbox()
            where = f"{box.left * layout.dbu:.2f} {box.bottom * layout.dbu:.2f} um"
            if not net.name:
                problems.append(f"the well at {where} reaches no labelled net through its taps")
            elif "," in net.name:
                problems.append(f"the well at {where} joins the nets {net.name}")
            else:
                rows.append((net.name, polygon.area() * layout.dbu ** 2, polygon.perimeter() * layout.dbu))

    drawn = db.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged().area() * layout.dbu ** 2
    named = sum(row[1] for row in rows)
    if not problems and abs(drawn - named) > 1e-3:
        problems.append(f"{drawn:.3f} um2 of n-well is drawn but {named:.3f} um2 is on nets")
    return sorted(rows), problems


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/pseudo_res.gds"))
    parser.add_argument("--out", help="write the table here as well")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"wells: no layout at {args.gds}", file=sys.stderr)
        return 1

    rows, problems = measure(args.gds)
    table = "\n".join([" ".join(WELLS_HEADER)] + [f"{net} {area:.3f} {perimeter:.3f}" for net, area, perimeter in rows])
    print(table)
    nets = {row[0] for row in rows}
    problems += [f"no n-well polygon on {net}" for net in FLOATING_WELLS if net not in nets]
    if problems:
        for problem in problems:
            print(f"wells: {problem}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(table + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
