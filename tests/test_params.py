import pytest

from eurymatch import kit, spice
from eurymatch.params import Bias, Ota, PairSplit, Primitive, Ring, is_mirrored


def refused(field, **fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        Primitive(**fields)


# DEVICES

def test_unknown_kit_device_refused():
    refused("device", device="nokit", w=1, l=1)


def test_five_devices_accepted():
    Primitive(device="nfet_01v8_lvt", w=1, l=0.15)
    Primitive(device="pfet_01v8_lvt", w=1, l=0.35)
    Primitive(device="nfet_03v3_nvt", w=1, l=0.5)
    Primitive(device="res_xhigh_po", w=0.69, l=2)
    Primitive(device="cap_mim_m3_1", w=10, l=10)


# MOS LENGTHS AND BINS

def test_pfet_length_limit():
    Primitive(device="pfet_01v8_lvt", w=1, l=0.35)
    refused("l", device="pfet_01v8_lvt", w=1, l=0.345)


def test_nfet_length_limit():
    Primitive(device="nfet_01v8_lvt", w=0.42, l=0.15)
    refused("l", device="nfet_01v8_lvt", w=0.42, l=0.145)
    refused("w", device="nfet_01v8_lvt", w=0.415, l=0.15)


def test_nvt_bins_name_the_nearest_size():
    Primitive(device="nfet_03v3_nvt", w=4, l=0.905)
    with pytest.raises(ValueError, match=r"^l:.*nearest legal l is 0.5 um"):
        Primitive(device="nfet_03v3_nvt", w=4, l=0.495)
    with pytest.raises(ValueError, match=r"^l:.*nearest legal l is 0.905 um"):
        Primitive(device="nfet_03v3_nvt", w=4, l=0.91)
    with pytest.raises(ValueError, match=r"^w:.*nearest legal w is 0.42 um"):
        Primitive(device="nfet_03v3_nvt", w=0.415, l=0.6)


# RESISTOR WIDTHS

def test_res_width_not_in_table_refused():
    refused("w", device="res_xhigh_po", w=1.0, l=2)


def test_res_width_named_device():
    for width, suffix in kit.RES_WIDTHS.items():
        assert Primitive(device="res_xhigh_po", w=width, l=2).model == f"sky130_fd_pr__res_xhigh_po_{suffix}"


def test_res_length_limit():
    Primitive(device="res_xhigh_po", w=0.35, l=0.5)
    refused("l", device="res_xhigh_po", w=0.35, l=0.495)


# MIM UNITS

def test_mim_unit_limits():
    Primitive(device="cap_mim_m3_1", w=2, l=30)
    refused("w", device="cap_mim_m3_1", w=1.995, l=10)
    refused("l", device="cap_mim_m3_1", w=10, l=30.005)


# GRID

def test_sizes_snap_to_grid():
    assert Primitive(device="pfet_01v8_lvt", w=10.0024, l=2).w == 10.0
    assert Primitive(device="pfet_01v8_lvt", w=10.0026, l=2).w == 10.005


def test_snap_happens_before_the_limit():
    refused("l", device="pfet_01v8_lvt", w=1, l=0.3474)
    assert Primitive(device="pfet_01v8_lvt", w=1, l=0.3476).l == 0.35


def test_size_that_is_no_number_refused():
    refused("w", device="pfet_01v8_lvt", w="10u", l=2)


# COUNTS

def test_counts():
    refused("fingers", device="pfet_01v8_lvt", w=1, l=1, fingers=0)
    refused("fingers", device="pfet_01v8_lvt", w=1, l=1, fingers=1.5)
    refused("multiplier", device="pfet_01v8_lvt", w=1, l=1, multiplier=0)


# PATTERNS

def test_mirrored_patterns_only():
    for pattern in ("ABBA", "interdigitated", "common_centroid_2d", "ABBAABBA", "ABCCBA"):
        Primitive(device="pfet_01v8_lvt", w=1, l=1, pattern=pattern, dummies=1)
    for pattern in ("ABAB", "AABB", "A", "abba", "AB-BA"):
        refused("pattern", device="pfet_01v8_lvt", w=1, l=1, pattern=pattern, dummies=1)


def test_matched_row_needs_dummies():
    refused("dummies", device="pfet_01v8_lvt", w=1, l=1, pattern="ABBA", dummies=0)


def test_is_mirrored():
    assert is_mirrored("ABBA")
    assert not is_mirrored("ABAB")
    assert not is_mirrored("BAAB"[::-1] + "A")


# PAIR_SPLIT AND RINGS

def test_pair_split_rules():
    PairSplit(w=10, l=2, fingers=8)
    with pytest.raises(ValueError, match="^fingers:"):
        PairSplit(w=10, l=2, fingers=6)
    with pytest.raises(ValueError, match="^multiplier:"):
        PairSplit(w=10, l=2, fingers=8, multiplier=2)
    with pytest.raises(ValueError, match="^pattern:"):
        PairSplit(w=10, l=2, fingers=8, pattern="interdigitated")
    with pytest.raises(ValueError, match="^device:"):
        PairSplit(device="cap_mim_m3_1", w=10, l=10, fingers=8)


def test_ring_rules():
    Ring(tap="n", inner_w=1, inner_h=1)
    with pytest.raises(ValueError, match="^tap:"):
        Ring(tap="x", inner_w=1, inner_h=1)
    with pytest.raises(ValueError, match="^width:"):
        Ring(tap="p", inner_w=1, inner_h=1, width=0.595)
    with pytest.raises(ValueError, match="^inner_h:"):
        Ring(tap="p", inner_w=1, inner_h=0)


def test_objects_are_frozen():
    pair = PairSplit(w=10, l=2, fingers=8)
    with pytest.raises(AttributeError):
        pair.w = 20


# BIAS AND OTA

def test_bias_and_ota_defaults_build():
    assert ".subckt bias gsink gtail vcn vcp vload vref ipr vdd vss" in spice.netlist(Bias(), "bias").splitlines()
    assert ".subckt ota inp inn out vref ipr vdd vss" in spice.netlist(Ota(), "ota").splitlines()


@pytest.mark.parametrize("field, fields", [
    ("core", {"core": 0}),
    ("startup", {"startup": 0}),
    ("p_series", {"p_series": 0}),
    ("n_series", {"n_series": -1}),
    ("ipr_series", {"ipr_series": 1.5}),
    ("line", {"line": True}),
    ("pair", {"pair": 2}),
    ("p_l", {"p_l": 0.2}),
    ("p_l", {"p_l": 0.345}),
    ("p_l", {"p_l": 20.005}),
    ("load_l", {"load_l": 0.2}),
    ("n_w", {"n_w": 0.415}),
    ("startup_w", {"startup_w": 0.415}),
    ("res_w", {"res_w": 1.0}),
    ("res_l", {"res_l": 0.495}),
    ("device", {"device": "pfet_01v8_lvt"}),
    ("device", {"device": "nokit"}),
    ("multiplier", {"multiplier": 2}),
    ("w", {"w": "4u"}),
])
def test_bias_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        Bias(**fields)


@pytest.mark.parametrize("fields", [
    {"core": 1, "pair": 2}, {"pair": 3}, {"startup": 1}, {"p_series": 1}, {"p_l": 0.35}, {"p_l": 20},
    {"n_w": 0.42}, {"res_w": 0.69}, {"res_l": 0.5},
])
def test_bias_takes_the_limits(fields):
    bias = Bias(**fields)
    assert all(getattr(bias, name) == value for name, value in fields.items())


@pytest.mark.parametrize("field, fields", [
    ("pair", {"pair": "pair split"}),
    ("pair", {"pair": ""}),
    ("load", {"load": "2load"}),
    ("bias", {"bias": None}),
    ("compensation", {"compensation": 3}),
    ("stage_l", {"stage_l": 0.145}),
    ("stage_w", {"stage_w": 0.415}),
    ("stage_w", {"stage_w": "2u"}),
    ("stage_load", {"stage_load": 0}),
    ("rz_segments", {"rz_segments": 0}),
    ("rz_w", {"rz_w": 1.0}),
    ("rz_l", {"rz_l": 1000.005}),
])
def test_ota_refuses(field, fields):
    with pytest.raises(ValueError, match=rf"^{field}:"):
        Ota(**fields)


@pytest.mark.parametrize("fields", [
    {"pair": "pair_split_abba"}, {"stage_l": 0.15}, {"stage_w": 0.42}, {"stage_load": 1}, {"rz_segments": 1},
    {"rz_l": 1000},
])
def test_ota_takes_the_limits(fields):
    ota = Ota(**fields)
    assert all(getattr(ota, name) == value for name, value in fields.items())
