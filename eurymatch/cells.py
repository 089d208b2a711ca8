from .params import CascodeStack, MirrorCascode, MirrorDegen, PairSplit, PrBias, PseudoRes, ResArray, Ring

CELLS = {
    "pair_split": PairSplit(w=10, l=2, fingers=8, pattern="common_centroid_2d", dummies=3),
    "pair_split_abba": PairSplit(w=5, l=2, fingers=4, pattern="ABBA", dummies=1),
    "ring_nwell": Ring(tap="n", inner_w=20, inner_h=10),
    "ring_sub": Ring(tap="p", inner_w=20, inner_h=10),
    "res_array": ResArray(w=0.69, l=33.4, names=("R2", "R3", "R4", "R5"), segments=2, pattern="ABBA", dummies=1),
    "res_array_wide": ResArray(w=2.85, l=20, names=("Rw1", "Rw2"), segments=2, pattern="ABBA", dummies=1),
    "mirror_degen": MirrorDegen(device="nfet_01v8_lvt", w=5, l=5, outputs=("d3a", "d3b", "d4a", "d4b"), ratio=16,
                                reference_series=2, fingers=2, pattern="ABBA", dummies=2, res_w=0.69, res_l=33.4,
                                res_segments=2),
    "mirror_degen_tail": MirrorDegen(device="pfet_01v8_lvt", w=10, l=7.5, outputs=("tail",), ratio=64,
                                     reference_series=2, fingers=2, pattern="ABBA", dummies=2, res_w=0.69, res_l=9.9,
                                     res_segments=1),
    "pseudo_res": PseudoRes(w=1, l=10, pairs=2, replica=20),
    "pr_bias": PrBias(w=1, l=20, ratio=30, pdiode=10, stack=3),
    "mirror_cascode": MirrorCascode(w=2, l=4, fingers=2, cascode_w=2, cascode_l=1, cascode_fingers=2,
                                    bias_w=0.42, bias_l=12),
    "mirror_cascode_half": MirrorCascode(w=2, l=4, fingers=1, cascode_w=2, cascode_l=1, cascode_fingers=1,
                                         bias_w=0.42, bias_l=12),
    "cascode_stack": CascodeStack(w=4, l=1, fingers=2),
    "cascode_stack_half": CascodeStack(w=4, l=1, fingers=1),
}
