* cap_array, extracted by Magic
.subckt cap_array in_n in_p out fb_p inn inp vss
X0 inn in_n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 inp in_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 inn out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 inp fb_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 inn vss 1.2e-13
Cw1 inn in_n 7.02e-14
Cw2 inp vss 1.5e-13
Cw3 inp in_p 4e-14
Cw4 inp fb_p 1e-14
.ends cap_array
