import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "study/pseudo_res/compact.py"
_loader = importlib.util.spec_from_file_location("compact", SCRIPT)
compact = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(compact)

RUNS = compact.RUNS / "extracted_gmin"
EXTRACT = ["signoff", "extract", "signoff/preamp.toml", *compact.CELLS]


def extract_if_needed():
    """Extract both cells when a netlist is missing or older than its layout."""
    netlists = [compact.CIRCUITS["extracted"] / f"{cell}.spice" for cell in compact.CELLS]
    layouts = [ROOT / "build/gds" / f"{cell}.gds" for cell in compact.CELLS]
    missing = [path for path in layouts if not path.is_file()]
    if missing:
        pytest.fail(f"no layout {' '.join(map(str, missing))}: run make layouts")
    if all(netlist.is_file() and netlist.stat().st_mtime >= layout.stat().st_mtime
           for netlist, layout in zip(netlists, layouts)):
        return
    result = subprocess.run(EXTRACT, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    if result.returncode or not all(netlist.is_file() for netlist in netlists):
        pytest.fail(f"{' '.join(EXTRACT)} failed:\n{(result.stdout + result.stderr)[-3000:]}")


def test_extracted_output_at_rest_does_not_move_with_gmin():
    extract_if_needed()
    try:
        cells, _ = compact.load_cells("extracted")
        table = compact.measure_wells(compact.LAYOUT, RUNS / "wells.txt")
        diodes = compact.well_diodes(compact.read_wells(table))
        outputs = [compact.run_point("op", "tt", cells, diodes, RUNS / f"gmin_{gmin:g}", gmin=gmin)[1]
                   for gmin in (1e-15, 1e-16)]
        compact.gmin_shift(*outputs)
    except compact.StudyError as error:
        pytest.fail(str(error))
