import os
import re
import shutil
import subprocess

import pytest

DECK = """Flat res_xhigh_po check
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp {temperature}
v1 a 0 0.1
x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=16.6
.control
op
let r_kohm = -0.1 / i(v1) / 1e3
print r_kohm
.endc
.end
"""


def resistance(tmp_path, temperature):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    deck = tmp_path / f"segment_{temperature}.cir"
    deck.write_text(DECK.format(pdk=os.environ["PDK_ROOT"], temperature=temperature))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^r_kohm\s*=\s*(\S+)", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    return float(found[1])


def test_combined_library_gives_res_xhigh_po_no_temperature_coefficient(tmp_path):
    # study/res_tc and the pending sizing row rest on this; when it fails, the kit has changed
    cold, hot = resistance(tmp_path, 27), resistance(tmp_path, 85)
    assert cold == pytest.approx(52.363, rel=1e-3)
    assert abs(hot / cold - 1) < 1e-3, f"{cold} kOhm at 27 C, {hot} kOhm at 85 C"
