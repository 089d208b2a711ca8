#!/usr/bin/env python3
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from eurymatch import corners, sizing  # noqa: E402

FIGURES = ("core_end_na", "t90_ms", "vref_end", "out_end")
RAMPS = {"10us": ("10u", "40m"), "10ms": ("10m", "40m")}


def run(point, ramp, folder):
    rise, stop = RAMPS[ramp]
    includes = "\n".join(f".include {path}" for path in sizing.netlists())
    deck = (HERE / "startup.cir").read_text().format(models="\n".join(corners.models(point)), temp=point.temp,
                                                     includes=includes, ramp=rise, vdd=point.vdd, stop=stop)
    text = sizing.run_deck(deck, folder, timeout=7200)
    figures = {name: values[0] for name, values in sizing.parse(text, FIGURES).items() if name in FIGURES}
    print(f"done {ramp} {point.name} {figures}", file=sys.stderr, flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--points", nargs="+", default=[point.name for point in corners.POINTS])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run", default=str(ROOT / "build" / "study" / "bias"))
    args = parser.parse_args(argv)

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for ramp in RAMPS:
            for name in args.points:
                jobs[(ramp, name)] = pool.submit(run, corners.BY_NAME[name], ramp, Path(args.run) / ramp / name)
        results = {key: job.result() for key, job in jobs.items()}

    print(f"{'ramp':6s} {'point':18s} {'core (nA)':>10s} {'op (nA)':>8s} {'t90 (ms)':>9s} {'vref (V)':>9s} "
          f"{'out (V)':>8s}  reached")
    missed = 0
    for (ramp, name), figures in results.items():
        point = corners.BY_NAME[name]
        op = sizing.read_op(point, sizing.run_deck(sizing.op_deck(point), Path(args.run) / "op" / name))
        core = op.devices["mn1"]["id"] * 1e9
        reached = abs(figures["core_end_na"] / core - 1) < 0.01 and abs(figures["out_end"] - op.node("vref")) < 0.01
        missed += not reached
        print(f"{ramp:6s} {name:18s} {figures['core_end_na']:10.3f} {core:8.3f} {figures['t90_ms']:9.3f} "
              f"{figures['vref_end']:9.4f} {figures['out_end']:8.4f}  {'yes' if reached else 'NO'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
