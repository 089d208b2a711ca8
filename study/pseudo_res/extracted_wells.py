#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/pseudo_res.gds"))
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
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

    # A via3 on capm lands on the MiM top plate, not on met3. Treating it as a met3 via
    # shorts every hold capacitor, which merges each gate g with its well.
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
    l2n.connect(met3, l2n.make_text_layer(layout.layer(70, 5), "met3_label"))
    l2n.connect(met4, l2n.make_text_layer(layout.layer(71, 5), "met4_label"))
    l2n.extract_netlist()

    print(f"{'net':8s} {'area (um2)':>12s} {'perimeter (um)':>15s}  {'x (um)':>17s}")
    wells = db.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged()
    for well in sorted(wells.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        box = well.bbox()
        net = l2n.probe_net(nwell, db.Point(box.left + 10, box.center().y))
        name = net.expanded_name() if net else "floating"
        print(f"{name:8s} {well.area() / 1e6:12.3f} {well.perimeter() / 1e3:15.3f}"
              f"  {box.left / 1e3:8.2f} {box.right / 1e3:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
