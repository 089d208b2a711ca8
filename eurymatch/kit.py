from decimal import ROUND_HALF_UP, Decimal

GRID_UM = 0.005

MOS = {
    "nfet_01v8_lvt": {"polarity": "n", "lmin": 0.15, "lmax": 20.0, "wmin": 0.42, "wmax": 100.0},
    "pfet_01v8_lvt": {"polarity": "p", "lmin": 0.35, "lmax": 20.0, "wmin": 0.42, "wmax": 100.0},
    "nfet_03v3_nvt": {"polarity": "n", "lmin": 0.5, "lmax": 0.905, "wmin": 0.42, "wmax": 100.0},
}

# model bins of nfet_03v3_nvt (combined library), as (lmin, lmax) and (wmin, wmax) in um
NVT_L_BINS = [(0.5, 0.6), (0.6, 0.905)]
NVT_W_BINS = [(0.42, 0.7), (0.7, 1.0), (1.0, 4.0), (4.0, 100.0)]

# the generator draws res_xhigh_po in these widths only, and Magic extracts the width-named device
RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
RES_LMIN = 0.5
RES_LMAX = 1000.0

MIM_MIN = 2.0
MIM_MAX = 30.0

DEVICES = tuple(MOS) + ("res_xhigh_po", "cap_mim_m3_1")


def snap(value):
    steps = (Decimal(str(value)) / Decimal(str(GRID_UM))).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return float(steps * Decimal(str(GRID_UM)))


def to_internal(value):
    """Magic internal units of 5 nm."""
    return int((Decimal(str(value)) / Decimal(str(GRID_UM))).to_integral_value(rounding=ROUND_HALF_UP))


def model_name(device, w=None):
    if device == "res_xhigh_po":
        return f"sky130_fd_pr__res_xhigh_po_{RES_WIDTHS[w]}"
    return f"sky130_fd_pr__{device}"


def nearest_in_range(value, low, high):
    return min(max(value, low), high)
