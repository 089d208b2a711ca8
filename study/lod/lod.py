"""Systematic offset of pair_split from the kit's length-of-diffusion model."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from eurymatch import magic  # noqa: E402
from eurymatch.cells import CELLS  # noqa: E402

LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = [("tt", 1.2, 27), ("ss", 1.1, 0), ("ss", 1.1, 85), ("ff", 1.3, 0)]
HALF_CURRENT = 0.4e-6
OUTER = 0.29  # diffusion beyond the outer gate edge, as the generator draws it


def half_fingers(params, dummies):
    """Finger positions of each half in its rows, with the row length."""
    per_place = params.fingers // 2
    places = {}
    for row in magic.placement_rows(params.pattern):
        count = len(row) * per_place + 2 * dummies
        for place, member in enumerate(row):
            first = dummies + place * per_place
            places.setdefault(member, []).extend((finger, count) for finger in range(first, first + per_place))
    return places


def source_gate_voltage(params, fingers, corner, vdd, temp, folder, name):
    pitch = params.l + magic.SD_EXTRA
    lines = []
    for index, (finger, count) in enumerate(fingers):
        near = OUTER + finger * pitch
        far = OUTER + (count - 1 - finger) * pitch
        lines.append(f"X{index} d g s vdd sky130_fd_pr__{params.device} W={params.w:g} L={params.l:g} "
                     f"nf=1 sa={near:.3f} sb={far:.3f}")
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join([
        f"* pair_split half {name}, kit LOD model",
        f".lib {LIBRARY} {corner}",
        f".temp {temp}",
        ".option reltol=1e-6",
        f"Vdd vdd 0 {vdd}",
        "Vg g 0 0.4",
        "Vd d 0 0.2",
        f"I1 vdd s {HALF_CURRENT}",
        *lines,
        ".control",
        "set num_threads=1",
        "op",
        "print v(s)-v(g)",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = re.search(r"v\(s\)-v\(g\) = ([-+\d.eE]+)", result.stdout)
    if result.returncode or not found:
        raise SystemExit(f"ngspice failed on {deck}")
    return float(found[1])


def main():
    folder = Path(os.environ.get("LOD_RUN", "build/study/lod"))
    folder.mkdir(parents=True, exist_ok=True)
    params = CELLS["pair_split"]
    print("| dummies | corner | inp minus inn (mV) | M1a minus M1b (mV) |")
    print("| --- | --- | --- | --- |")
    for dummies in (1, 2, 3, 4):
        for corner, vdd, temp in CORNERS:
            if dummies > 1 and (corner, temp) != ("tt", 27):
                continue
            vsg = {member: source_gate_voltage(params, fingers, corner, vdd, temp, folder,
                                               f"d{dummies}_{member}_{corner}_{temp}")
                   for member, fingers in half_fingers(params, dummies).items()}
            sides = (vsg["M1a"] + vsg["M1b"] - vsg["M2a"] - vsg["M2b"]) / 2
            print(f"| {dummies} | {corner} {vdd} V {temp} C | {1e3 * sides:.3f} | {1e3 * (vsg['M1a'] - vsg['M1b']):.3f} |")


if __name__ == "__main__":
    main()
