from .. import kit
from ..params import CascodeStack, MirrorCascode
from .block import column_layout


def _member(name, member):
    return {"name": name, "gate": member.gate, "drain": member.drain, "source": member.source}


def _group(name, row):
    return {"name": name, "device": kit.model_name(row.device),
            "members": [_member(member, row.members[member]) for member in row.members]}


def mirror_layout(params: MirrorCascode, name):
    sources, cascodes, _ = params.rows()
    groups = {
        "cell": name,
        "grid_um": kit.GRID_UM,
        "groups": [_group("sources", sources), _group("cascodes", cascodes)],
        "rings": [{"name": "ring_nwell", "tap": "n", "net": "vdd", "encloses": ["sources", "cascodes"]},
                  {"name": "ring_sub", "tap": "p", "net": "vss", "encloses": ["sources", "cascodes"]}],
    }
    return column_layout(params.sections(), name, ("in", "out", "vcp", "vdd", "vss")), groups


def stack_layout(params: CascodeStack, name):
    (row,) = params.rows()
    ports = [f"s{net}" for net in params.names] + [f"d{net}" for net in params.names] + ["vcn", "vss"]
    groups = {
        "cell": name,
        "grid_um": kit.GRID_UM,
        "groups": [_group("cascodes", row)],
        "rings": [{"name": "ring_sub", "tap": "p", "net": "vss", "encloses": ["cascodes"]}],
    }
    return column_layout(params.sections(), name, ports), groups
