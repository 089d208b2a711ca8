#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
SUPPORT = [HERE / "mirrors.sp", HERE / "mirror_sizes.sp", HERE.parent / "corners.lib", HERE / ".spiceinit"]

CORNERS = {  # lib line, temperature, supply, res_xhigh_po sheet resistance
    "tt": (f".lib {KIT_LIB} tt", 27, 1.2, 2000.0),
    "ss": (".lib corners.lib ss_rhigh", 85, 1.1, 2300.0),
    "ff": (".lib corners.lib ff_rlow", 0, 1.3, 1700.0),
}
EXTRA_CORNERS = {
    "ss_cold": (".lib corners.lib ss_rhigh", 0, 1.1, 2300.0),
}
ALL_CORNERS = {**CORNERS, **EXTRA_CORNERS}

AVT_N = 5.456e-3  # V um, nfet_01v8_lvt
AVT_P = 10.89e-3  # V um, pfet_01v8_lvt
AR_XHIGH = 4.64e-2  # um, res_xhigh_po
SEG_W = 0.69

SINK_RATIO, SINK_SEGMENTS = 8, 2
TAIL_RATIO, TAIL_SEGMENTS = 32, 1


# DECK HANDLING

def deck_params():
    text = (HERE / "mirror_sizes.sp").read_text()
    values = {}
    for name in ("sink_w", "sink_l", "sink_lseg", "tail_w", "tail_l", "tail_lseg"):
        values[name] = float(re.search(rf"\b{name}=([0-9.eE+-]+)", text).group(1))
    return values


# The kit res_xhigh_po body is a voltage-dependent expression, which ngspice evaluates
# without the tc1 and tc2 of its resbody model, so the resistor has no temperature
# coefficient in simulation. With --resistor-tc the segment length is scaled by the
# model's own coefficients instead.
def resistor_tc_factor(corner):
    _, temp, _, sheet = ALL_CORNERS[corner]
    tc1, tc2 = -1.47e-3 - 5e-7 * sheet, 2.7e-6
    return 1 + tc1 * (temp - 25) + tc2 * (temp - 25) ** 2


def write_deck(deck, folder, corner=None, sizes=None):
    folder.mkdir(parents=True, exist_ok=True)
    for path in SUPPORT:
        shutil.copy(path, folder / path.name)
    text = (HERE / deck).read_text()
    if corner:
        lib, temp, supply, _ = ALL_CORNERS[corner]
        text = re.sub(r"^\.lib .*$", lib, text, count=1, flags=re.M)
        text = re.sub(r"^\.temp .*$", f".temp {temp}", text, count=1, flags=re.M)
        text = re.sub(r"^\.param supply=.*$", f".param supply={supply}", text, count=1, flags=re.M)
    (folder / deck).write_text(text)
    sizes_text = (HERE / "mirror_sizes.sp").read_text()
    for name, value in (sizes or {}).items():
        sizes_text = re.sub(rf"\b{name}=[0-9.eE+-]+", f"{name}={value:g}", sizes_text)
    (folder / "mirror_sizes.sp").write_text(sizes_text)
    return folder / deck


def run_ngspice(path):
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True)
    (path.parent / "ngspice.log").write_text(result.stdout + result.stderr)
    return result.stdout


def tagged(output, tag):
    return [[float(x) for x in line.split()[1:]]
            for line in output.splitlines() if line.startswith(tag + " ")]


# CORNERS

def run_corner(corner, folder, sizes, resistor_tc=False):
    if resistor_tc:
        factor = resistor_tc_factor(corner)
        sizes = dict(sizes, sink_lseg=sizes["sink_lseg"] * factor,
                     tail_lseg=sizes["tail_lseg"] * factor)
        folder = folder / "rtc"
    output = run_ngspice(write_deck("mirror_corner.cir", folder / corner, corner, sizes))
    sink_op, tail_op = tagged(output, "SINK_OP")[0], tagged(output, "TAIL_OP")[0]
    sink_dc, tail_dc = tagged(output, "SINK_DC")[0], tagged(output, "TAIL_DC")[0]
    sinks = [(sink_dc[2 * k], sink_dc[2 * k + 1]) for k in range(4)]  # drain 0.25 V, 0.6 V
    return {
        "sink_op": dict(zip(["vg", "vgs", "iref", "gmid", "gmbid", "vr", "iout", "unit_gmid"], sink_op)),
        "tail_op": dict(zip(["vsg", "iref", "gmid", "gmbid", "vr", "iout", "vdrain_lo"], tail_op)),
        "sinks": sinks,
        "tail": (tail_dc[1], tail_dc[0]),  # drain VDD-0.2 V, VDD-0.6 V
    }


def corner_table(results):
    print("corner   sink I(0.25) uA  sink I(0.6) uA  worst dI %  VR V   "
          "tail I(VDD-0.2) uA  tail I(VDD-0.6) uA  dI %   VR V")
    for corner, r in results.items():
        worst = max(abs(low / high - 1) for low, high in r["sinks"]) * 100
        low, high = r["sinks"][0]
        tail_low, tail_high = r["tail"]
        print(f"{corner:7s}  {low * 1e6:14.4f}  {high * 1e6:14.4f}  {worst:10.2f}  "
              f"{r['sink_op']['vr']:.4f}  {tail_low * 1e6:18.4f}  {tail_high * 1e6:18.4f}  "
              f"{(tail_low / tail_high - 1) * 100:5.2f}  {r['tail_op']['vr']:.4f}")


# HAND ESTIMATE

def hand_sigma(gmid, gmbid, vr, avt, w, l, ratio, lseg, segments, body):
    gr = (gmid + (gmbid if body else 0.0)) * vr
    vt_factor = gmid / (1 + gr)
    r_factor = gr / (1 + gr)
    terms = {
        "vt_out": vt_factor * avt / math.sqrt(ratio * w * l),
        "vt_ref": vt_factor * avt / math.sqrt(w * l),
        "r_out": r_factor * AR_XHIGH / math.sqrt(SEG_W * lseg * segments),
        "r_ref": r_factor * AR_XHIGH / math.sqrt(SEG_W * lseg * segments * ratio),
    }
    return math.sqrt(sum(t * t for t in terms.values())), terms


def sizes_report(op_tt, sizes):
    sink, tail = op_tt["sink_op"], op_tt["tail_op"]
    rows = [
        ("sink", "nfet_01v8_lvt", sizes["sink_w"], sizes["sink_l"], SINK_RATIO, sizes["sink_lseg"],
         SINK_SEGMENTS, sink["vgs"], sink["gmid"], sink["gmbid"], sink["vr"], sink["iout"], AVT_N),
        ("tail", "pfet_01v8_lvt", sizes["tail_w"], sizes["tail_l"], TAIL_RATIO, sizes["tail_lseg"],
         TAIL_SEGMENTS, tail["vsg"], tail["gmid"], tail["gmbid"], tail["vr"], tail["iout"], AVT_P),
    ]
    estimates = {}
    for (name, device, w, l, ratio, lseg, segments, vgs, gmid, gmbid, vr, iout, avt) in rows:
        r_out = vr / iout
        gate = (4 * ratio + 1) * w * l if name == "sink" else (ratio + 1) * w * l
        print(f"{name}: {device} unit W={w:g} L={l:g} um ({w * l:g} um2), output {ratio} units, "
              f"reference 1 unit, gate area {gate:.0f} um2 in total")
        print(f"  |VGS| {vgs:.4f} V, gm/Id {gmid:.2f} 1/V, gmb/Id {gmbid:.2f} 1/V, "
              f"VR {vr:.4f} V, Iout {iout * 1e6:.4f} uA")
        print(f"  segment l={lseg:g} um, output {segments} segments = {r_out / 1e3:.1f} kohm, "
              f"reference {segments * ratio} segments = {ratio * r_out / 1e6:.3f} Mohm")
        for body in (False, True):
            sigma, terms = hand_sigma(gmid, gmbid, vr, avt, w, l, ratio, lseg, segments, body)
            label = "gm R" if not body else "(gm+gmb) R"
            parts = ", ".join(f"{k} {v * 100:.2f}" for k, v in terms.items())
            print(f"  hand sigma/I with {label}: {sigma * 100:.2f} % ({parts})")
            estimates[(name, body)] = sigma
    return estimates


# MONTE CARLO

def run_mc(folder, sizes, first, last):
    path = write_deck("mirror_mc.cir", folder / "mc", None, sizes)
    seeds = " ".join(str(n) for n in range(first, last + 1))
    path.write_text(re.sub(r"^foreach seed .*$", f"foreach seed {seeds}", path.read_text(),
                           count=1, flags=re.M))
    rows = tagged(run_ngspice(path), "MC")
    if len(rows) != last - first + 1:
        sys.exit(f"expected {last - first + 1} seeds, got {len(rows)}; "
                 f"see {folder / 'mc' / 'ngspice.log'}")
    names = ["M3a", "M3b", "M4a", "M4b", "tail"]
    with open(folder / "mc" / "mc.csv", "w") as table:
        table.write("seed," + ",".join(names) + "\n")
        for row in rows:
            table.write(f"{row[0]:.0f}," + ",".join(f"{x:.6e}" for x in row[1:]) + "\n")
    columns = list(zip(*rows))
    stats = {}
    for name, values in zip(names, columns[1:]):
        mean = statistics.mean(values)
        stats[name] = (mean, statistics.stdev(values) / mean)
    average = [sum(row[1:5]) / 4 for row in rows]
    stats["sink average"] = (statistics.mean(average), statistics.stdev(average) / statistics.mean(average))
    difference = [(row[1] - row[2]) / average[k] for k, row in enumerate(rows)]
    stats["M3a-M3b"] = (statistics.mean(difference), statistics.stdev(difference))
    return stats


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="/tmp/mirror_study_run", help="run folder")
    parser.add_argument("--sink", nargs=3, type=float, metavar=("W", "L", "LSEG"))
    parser.add_argument("--tail", nargs=3, type=float, metavar=("W", "L", "LSEG"))
    parser.add_argument("--no-mc", action="store_true")
    parser.add_argument("--seeds", nargs=2, type=int, default=[1, 40], metavar=("FIRST", "LAST"))
    parser.add_argument("--resistor-tc", action="store_true",
                        help="also run the corners with the kit resistor TC applied through the segment length")
    args = parser.parse_args()

    sizes = deck_params()
    if args.sink:
        sizes.update(zip(["sink_w", "sink_l", "sink_lseg"], args.sink))
    if args.tail:
        sizes.update(zip(["tail_w", "tail_l", "tail_lseg"], args.tail))
    folder = Path(args.run)

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {c: pool.submit(run_corner, c, folder, sizes) for c in ALL_CORNERS}
        mc_job = None if args.no_mc else pool.submit(run_mc, folder, sizes, *args.seeds)
        tc_jobs = {c: pool.submit(run_corner, c, folder, sizes, True)
                   for c in (ALL_CORNERS if args.resistor_tc else {})}
        results = {c: job.result() for c, job in jobs.items()}
        tc_results = {c: job.result() for c, job in tc_jobs.items()}

    print(f"sizes: {sizes}")
    print(f"tt reference: sink Iref {results['tt']['sink_op']['iref'] * 1e9:.2f} nA at "
          f"VG {results['tt']['sink_op']['vg']:.4f} V, tail Iref "
          f"{results['tt']['tail_op']['iref'] * 1e9:.2f} nA")
    worst_ref = max(max(abs(r["sink_op"]["iref"] / 59.4e-9 - 1), abs(r["tail_op"]["iref"] / 50e-9 - 1))
                    for r in results.values())
    print(f"reference device current vs source, worst over corners: {worst_ref * 100:.3f} %")
    print("Compliance, resistor TC as simulated (none)")
    corner_table(results)
    if tc_results:
        print("Compliance, kit resistor TC applied through the segment length")
        corner_table(tc_results)
    estimates = sizes_report(results["tt"], sizes)

    if mc_job:
        stats = mc_job.result()
        print(f"Monte Carlo at tt, seeds {args.seeds[0]}..{args.seeds[1]}")
        for name in ["M3a", "M3b", "M4a", "M4b", "tail"]:
            mean, rel = stats[name]
            hand = estimates[("tail" if name == "tail" else "sink", False)]
            print(f"  {name:5s} mean {mean * 1e6:.4f} uA  sigma/mean {rel * 100:.2f} %  "
                  f"hand {hand * 100:.2f} %")
        print(f"  sink average sigma/mean {stats['sink average'][1] * 100:.2f} %, "
              f"M3a-M3b sigma {stats['M3a-M3b'][1] * 100:.2f} % of mean")


if __name__ == "__main__":
    main()
