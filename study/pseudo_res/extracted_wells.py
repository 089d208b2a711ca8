#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

from wells import connectivity

ROOT = Path(__file__).resolve().parent.parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/pseudo_res.gds"))
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    l2n, nwell = connectivity(layout, top)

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
