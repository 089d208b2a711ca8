from ..params import CapArray, CascodeStack, MirrorCascode, MirrorDegen, PairSplit, PrBias, PseudoRes, ResArray, Ring
from . import array, caps, cascode, mirror, pair, pseudo, resistor, ring
from .pair import MEMBERS as PAIR_MEMBERS
from .pair import placement_rows

WRITERS = {PairSplit: pair.layout, Ring: ring.layout, ResArray: resistor.layout, MirrorDegen: mirror.layout,
           PseudoRes: pseudo.layout, PrBias: pseudo.bias_layout, MirrorCascode: cascode.mirror_layout,
           CascodeStack: cascode.stack_layout, CapArray: caps.layout}


def layout(params, name):
    """Tcl script and matched-group description for one cell."""
    writer = WRITERS.get(type(params))
    if writer is None:
        raise TypeError(f"no layout writer for {type(params).__name__}")
    return writer(params, name)
