from .params import PairSplit, Ring

CELLS = {
    "pair_split": PairSplit(w=10, l=2, fingers=8, pattern="common_centroid_2d", dummies=3),
    "pair_split_abba": PairSplit(w=5, l=2, fingers=4, pattern="ABBA", dummies=1),
    "ring_nwell": Ring(tap="n", inner_w=20, inner_h=10),
    "ring_sub": Ring(tap="p", inner_w=20, inner_h=10),
}
