* cap_array, extracted by Magic
.subckt cap_array in_n in_p out fb_p inn inp vss
X0 inn in_n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 inp in_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 inn out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 inp fb_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 inn inn__label41xn0 40.8
Rw1 inn inn__label41xt3 37.9
Rw2 inp inp__label42xn0 40.8
Cw0 inn__label41xn0 vss 3e-14
Cw1 inn__label41xt3 in_n 2e-14
Cw2 inp__label42xn0 vss 5e-14
Cw3 innx vss 1e-12
.ends cap_array
