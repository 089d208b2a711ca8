from dataclasses import dataclass

from . import kit

PATTERNS = ("ABBA", "interdigitated", "common_centroid_2d")


def _refuse(name, message):
    raise ValueError(f"{name}: {message}")


def _positive_int(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        _refuse(name, f"{value!r} must be a whole number of at least {minimum}")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _refuse(name, f"{value!r} is not a size in um")
    return kit.snap(value)


def is_mirrored(sequence):
    return len(sequence) >= 2 and sequence == sequence[::-1]


def check_pattern(pattern):
    if pattern in PATTERNS:
        return
    if not isinstance(pattern, str) or not pattern.isalpha() or not pattern.isupper():
        _refuse("pattern", f"{pattern!r} is neither {', '.join(PATTERNS)} nor a sequence of letters")
    if not is_mirrored(pattern):
        _refuse("pattern", f"{pattern} is not mirrored, so the centroids of its devices do not coincide")


def _check_mos(device, w, l):
    rule = kit.MOS[device]
    if device == "nfet_03v3_nvt":
        if not any(low <= l <= high for low, high in kit.NVT_L_BINS):
            nearest = kit.nearest_in_range(l, kit.NVT_L_BINS[0][0], kit.NVT_L_BINS[-1][1])
            _refuse("l", f"{l} um has no model bin for nfet_03v3_nvt, nearest legal l is {nearest} um")
        if not any(low <= w <= high for low, high in kit.NVT_W_BINS):
            nearest = kit.nearest_in_range(w, kit.NVT_W_BINS[0][0], kit.NVT_W_BINS[-1][1])
            _refuse("w", f"{w} um has no model bin for nfet_03v3_nvt, nearest legal w is {nearest} um")
        return
    if not rule["lmin"] <= l <= rule["lmax"]:
        _refuse("l", f"{l} um is outside {rule['lmin']} to {rule['lmax']} um for {device}")
    if not rule["wmin"] <= w <= rule["wmax"]:
        _refuse("w", f"{w} um is outside {rule['wmin']} to {rule['wmax']} um for {device}")


def _check_size(device, w, l):
    if device in kit.MOS:
        _check_mos(device, w, l)
    elif device == "res_xhigh_po":
        if w not in kit.RES_WIDTHS:
            widths = ", ".join(str(width) for width in kit.RES_WIDTHS)
            _refuse("w", f"{w} um is not a res_xhigh_po width ({widths} um)")
        if not kit.RES_LMIN <= l <= kit.RES_LMAX:
            _refuse("l", f"{l} um is outside {kit.RES_LMIN} to {kit.RES_LMAX} um for res_xhigh_po")
    else:
        for name, value in (("w", w), ("l", l)):
            if not kit.MIM_MIN <= value <= kit.MIM_MAX:
                _refuse(name, f"{value} um is outside {kit.MIM_MIN} to {kit.MIM_MAX} um for a cap_mim_m3_1 unit")


@dataclass(frozen=True, kw_only=True)
class Primitive:
    device: str
    w: float
    l: float
    fingers: int = 1
    multiplier: int = 1
    pattern: str | None = None
    dummies: int = 0

    def __post_init__(self):
        if self.device not in kit.DEVICES:
            _refuse("device", f"{self.device!r} is not one of {', '.join(kit.DEVICES)}")
        object.__setattr__(self, "w", _number("w", self.w))
        object.__setattr__(self, "l", _number("l", self.l))
        _check_size(self.device, self.w, self.l)
        _positive_int("fingers", self.fingers)
        _positive_int("multiplier", self.multiplier)
        if self.pattern is not None:
            check_pattern(self.pattern)
            _positive_int("dummies", self.dummies)
        else:
            _positive_int("dummies", self.dummies, minimum=0)

    @property
    def model(self):
        return kit.model_name(self.device, self.w)


@dataclass(frozen=True, kw_only=True)
class PairSplit(Primitive):
    """Differential pair whose two sides are each split into two halves."""

    device: str = "pfet_01v8_lvt"
    pattern: str = "common_centroid_2d"
    dummies: int = 1

    def __post_init__(self):
        super().__post_init__()
        if self.device not in kit.MOS:
            _refuse("device", f"{self.device} is not a transistor")
        if self.pattern not in ("common_centroid_2d", "ABBA"):
            _refuse("pattern", f"{self.pattern} is not a placement of pair_split (common_centroid_2d or ABBA)")
        # each half sits in two mirrored places, each with an even finger count to share sources
        if self.fingers % 4:
            _refuse("fingers", f"{self.fingers} fingers per half is not a multiple of 4")
        if self.multiplier != 1:
            _refuse("multiplier", "pair_split repeats fingers, not instances, so multiplier must be 1")


@dataclass(frozen=True, kw_only=True)
class Ring:
    """Guard ring of tap and metal1 around an inner box."""

    tap: str
    inner_w: float
    inner_h: float
    width: float = 0.6

    def __post_init__(self):
        if self.tap not in ("n", "p"):
            _refuse("tap", f"{self.tap!r} is neither n (n-well ring) nor p (substrate ring)")
        for name in ("inner_w", "inner_h", "width"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        if self.inner_w <= 0 or self.inner_h <= 0:
            _refuse("inner_w" if self.inner_w <= 0 else "inner_h", "the inner box must have a positive size")
        if self.width < 0.6:
            _refuse("width", f"{self.width} um is narrower than the 0.6 um that holds contacts and metal1")
