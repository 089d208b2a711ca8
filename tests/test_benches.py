import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from eurymatch.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, timeout=300)
    return run.stdout + run.stderr


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text) if re.match(r"[-+.\d]", value)}


def control(bench):
    text = (BENCHES / bench).read_text()
    return text[text.index(".control"):]


# COPIES OF THE CELLS INSIDE THE BENCHES

def test_op_copy_chain_is_the_bias_core_resistor():
    bias = CELLS["bias"]
    segments = re.findall(r"^xcore\d+ \S+ \S+ 0 (\S+) L=(\S+)$", (BENCHES / "op.sp").read_text(), re.M)
    assert len(segments) == bias.res_segments
    assert {model for model, _ in segments} == {"sky130_fd_pr__res_xhigh_po_0p35"}
    assert bias.res_w == 0.35
    assert {float(length) for _, length in segments} == {bias.res_l}


def test_offset_copies_are_the_cascodes():
    stack = CELLS["cascode_stack"]
    copies = re.findall(r"^xcopy\w+ .* W=(\S+) L=(\S+) m=(\d+) mult=(\d+)$", (BENCHES / "offset.sp").read_text(), re.M)
    assert len(copies) == len(stack.names)
    units = 2 * stack.fingers
    assert set(copies) == {(f"{stack.w:g}", f"{stack.l:g}", str(units), str(units))}


def test_bias_bench_ratio_is_the_drawn_ratio():
    bias = CELLS["bias"]
    drawn = bias.sink / (bias.line * bias.tail / bias.line)
    assert "sink_na / tail_na / 1.2" in (BENCHES / "bias.sp").read_text()
    assert drawn == pytest.approx(1.2)


# TIAN'S PROBE ON AN IDEAL AMPLIFIER

def amplifier(title, rout):
    return f"""{title}
.param vdd=1.2 cload=2e-12
.subckt ota inp inn out vref ipr vdd vss
vref vref 0 0.45
egain gain 0 inp inn 1e4
rpole gain pole 1
cpole pole 0 {{1 / (2 * 3.14159265 * 10)}}
ebuffer drive 0 pole 0 1
rout drive out {rout}
.ends
"""


def bench_network(bench):
    lines = (BENCHES / bench).read_text().split(".control")[0].splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".nodeset")) + "\n"


def open_loop(title, rout, folder):
    return figures(ngspice(amplifier(title, rout) + bench_network("open_loop.sp") + control("open_loop.sp"), folder))


def test_open_loop_probe_on_an_ideal_amplifier(tmp_path):
    found = open_loop("ideal amplifier in the open_loop bench: gain 1e4, one pole at 10 Hz", "1k", tmp_path)

    # A0 beta at DC, where Rdc closes the loop; above the corners beta = Cf / (Cf + Cin)
    assert found["a0_db"] == pytest.approx(80.0, abs=0.05)
    beta = 0.2 / 20.2
    assert found["ugf_khz"] == pytest.approx(1e4 * beta * 10 / 1e3, rel=0.02)
    assert found["pm_deg"] == pytest.approx(180 - 89.4, abs=1.0)


# TIAN'S PROBE WHERE THE OUTPUT RESISTANCE LOADS THE NETWORK

def soft_loop(frequency):
    # exact return ratio: inp carries no signal, inn is the divider of Cf (with Rdc) over Cin
    s = 2j * math.pi * frequency
    gain = 1e4 / (1 + s / (2 * math.pi * 10))
    cin = 1 / (s * 20e-12)
    feedback = 1 / (1 / 1e12 + s * 0.2e-12)
    load = 1 / (s * 2e-12 + 1 / (feedback + cin))
    return gain * cin / (feedback + cin) * load / (72e6 + load)


def test_open_loop_probe_with_output_resistance_near_the_network(tmp_path):
    found = open_loop("amplifier of gain 1e4 and one pole at 10 Hz behind 72 Mohm", "72e6", tmp_path)

    frequencies = [10 ** (exponent / 2000) for exponent in range(0, 12001)]
    crossover = next(f for f in frequencies if abs(soft_loop(f)) < 1)
    margin = 180 + math.degrees(cmath.phase(soft_loop(crossover)))
    assert 45 < margin < 60
    assert found["a0_db"] == pytest.approx(20 * math.log10(abs(soft_loop(1e-4))), abs=0.05)
    assert found["ugf_khz"] == pytest.approx(crossover / 1e3, rel=0.02)
    assert found["pm_deg"] == pytest.approx(margin, abs=1.0)


# ZERO-CURRENT STATE

STOPPED = """op bench on a bias whose core carries nothing
.param vdd=1.2 cload=2e-12
.subckt stopped vdd
rnr nr 0 1k
rsupply vdd 0 1meg
.ends
.subckt ota inp inn out vref ipr vdd vss
xbias vdd stopped
rout out 0 1meg
rref vref 0 1meg
rsupply vdd 0 1meg
ripr ipr 0 1meg
.ends
vdd vdd 0 {vdd}
vipr ipr 0 0.25
xdut vref out out vref ipr vdd 0 ota
bcopy copy 0 v = v(xdut.xbias.nr)
vcore copy core1 0
rcore core1 0 3meg
"""


def test_op_bench_fails_in_the_zero_current_state(tmp_path):
    log = ngspice(STOPPED + control("op.sp"), tmp_path)
    assert re.search(r"^Error", log, re.M), log[-2000:]
    assert figures(log)["core_na"] == pytest.approx(0.0, abs=1e-6)


def test_op_bench_passes_a_running_core(tmp_path):
    log = ngspice(STOPPED.replace("rnr nr 0 1k", "vnr nr 0 0.075") + control("op.sp"), tmp_path)
    assert not re.search(r"^Error", log, re.M), log[-2000:]
    assert figures(log)["core_na"] == pytest.approx(25.0)
