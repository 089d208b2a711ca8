import argparse
import json
import sys
from pathlib import Path

from . import magic, spice
from .cells import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eurymatch.build")
    parser.add_argument("view", choices=("netlist", "tcl"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")
    for cell in args.cells:
        params = CELLS[cell]
        if args.view == "netlist":
            path = Path("build/netlist") / f"{cell}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(spice.netlist(params, cell))
        else:
            script, groups = magic.layout(params, cell)
            for folder in ("build/tcl", "build/gds", "build/mag"):
                Path(folder).mkdir(parents=True, exist_ok=True)
            Path(f"build/tcl/{cell}.tcl").write_text(script)
            Path(f"build/gds/{cell}.json").write_text(json.dumps(groups, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
