#!/usr/bin/env python3
import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
SUPPORT = [HERE / "followed_start.inc", HERE / ".spiceinit"]

# name: (lib line, temperature, supply)
CORNERS = {
    "tt": (f".lib {KIT_LIB} tt", 27, 1.2),
    "ss_1v1_85c": (f".lib {HERE.parent / 'corners.lib'} ss_rhigh", 85, 1.1),
    "ff_1v3_0c": (f".lib {HERE.parent / 'corners.lib'} ff_rlow", 0, 1.3),
}
CROSSINGS = {
    "ss_rlow_1v1_0c": (f".lib {HERE.parent / 'corners.lib'} ss_rlow", 0, 1.1),
    "ss_rhigh_1v1_0c": (f".lib {HERE.parent / 'corners.lib'} ss_rhigh", 0, 1.1),
    "ff_rlow_1v1_85c": (f".lib {HERE.parent / 'corners.lib'} ff_rlow", 85, 1.1),
    "ff_rhigh_1v1_85c": (f".lib {HERE.parent / 'corners.lib'} ff_rhigh", 85, 1.1),
}
ALL = {**CORNERS, **CROSSINGS}
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")
THD = re.compile(r"THD:\s*([-+0-9.eE]+)\s*%")


def run(deck, circuit, ipr_tt, corner, vref, folder):
    """Run one deck at one corner in its own folder. Returns the printed figures."""
    lib, temperature, supply = ALL[corner]
    folder.mkdir(parents=True, exist_ok=True)
    for path in SUPPORT + [HERE / deck]:
        shutil.copy(path, folder / path.name)
    shutil.copy(HERE / circuit, folder / "followed.inc")
    ipr = ipr_tt * (temperature + 273.15) / 300.15
    (folder / "corner.inc").write_text(
        f"{lib}\n.temp {temperature}\n.param supply={supply} vref={vref} ipr={ipr:.6g} celsius={temperature}\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found[1]] = float(found[2])
        found = THD.search(line)
        if found:
            figures["thd_pct"] = float(found[1])
    if result.returncode or not figures or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise RuntimeError(f"{deck} at {corner}: no result or an ngspice error, see {folder / 'run.log'}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corners", nargs="+", default=list(ALL), choices=list(ALL))
    parser.add_argument("--circuit", default="followed.inc")
    parser.add_argument("--ipr", type=float, default=1.65e-9, help="ipr at 27 C, which scales as T")
    parser.add_argument("--vref", type=float, default=0.45)
    parser.add_argument("--run", default=str(ROOT / "build/study/pseudo_res"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    base = Path(args.run) / f"{Path(args.circuit).stem}_{Path(args.deck).stem}_vref{args.vref:g}"
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {corner: pool.submit(run, args.deck, args.circuit, args.ipr, corner, args.vref, base / corner)
                for corner in args.corners}
        results = {corner: job.result() for corner, job in jobs.items()}

    names = sorted({name for figures in results.values() for name in figures})
    print(f"{'figure':24s}" + "".join(f"{corner:>18s}" for corner in args.corners))
    for name in names:
        print(f"{name:24s}" + "".join(f"{results[corner].get(name, float('nan')):18.5g}" for corner in args.corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
