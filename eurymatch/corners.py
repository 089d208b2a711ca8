import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Point:
    name: str
    process: str
    rescap: str                  # nominal, low or high resistors and capacitors
    temp: float
    vdd: float

    @property
    def kelvin(self):
        return self.temp + 273.15


# the three corners of the specification, then the crossings of the plan
POINTS = (
    Point("tt", "tt", "nominal", 27, 1.2),
    Point("ss_1v1_85c", "ss", "high", 85, 1.1),
    Point("ff_1v3_0c", "ff", "low", 0, 1.3),
    Point("ss_1v1_0c_rlow", "ss", "low", 0, 1.1),
    Point("ss_1v1_0c_rhigh", "ss", "high", 0, 1.1),
    Point("ff_1v1_85c_rlow", "ff", "low", 85, 1.1),
    Point("ff_1v1_85c_rhigh", "ff", "high", 85, 1.1),
)
BY_NAME = {point.name: point for point in POINTS}


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech"
    if not path.is_dir():
        raise RuntimeError(f"{path} is missing")
    return path


def models(point, mismatch=False):
    """Model lines of the combined library at point, as sign-off writes them."""
    combined = kit() / "combined"
    rescap = {"nominal": ("nom", "nom", "res_typical__cap_typical"), "low": ("low", "low", "res_low__cap_low"),
              "high": ("high", "high", "res_high__cap_high")}[point.rescap]
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    names = [f"continuous/parameters_fet_{point.process}.spice", f"continuous/parameters_res_{rescap[0]}.spice",
             f"continuous/parameters_cap_{rescap[1]}.spice"]
    names += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                              "capacitors")]
    names += [f"corners/{point.process}.spice", f"corners/{point.process}/specialized_cells.spice",
              f"rescap/{rescap[2]}.spice", f"rescap/{rescap[2]}__lin.spice"]
    return lines + [f".include {combined / name}" for name in names]


def ngspice_models(point):
    """Model lines of the kit's libs.tech/ngspice library, whose res_xhigh_po has a temperature coefficient."""
    library = kit() / "ngspice"
    rescap = {"nominal": "res_typical__cap_typical", "low": "res_low__cap_low",
              "high": "res_high__cap_high"}[point.rescap]
    names = [f"corners/{point.process}.spice", f"r+c/{rescap}.spice", f"r+c/{rescap}__lin.spice",
             f"corners/{point.process}/specialized_cells.spice"]
    return [".param mc_mm_switch=0", ".param mc_pr_switch=0"] + [f".include {library / name}" for name in names]
