* cap_array, extracted by Magic
Cw0 inn vss 6e-14
Cw1 inp vss 6e-14
