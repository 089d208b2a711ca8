* cap_array, extracted by Magic
.subckt cap_array in_n in_p out fb_p inn vss
X0 inn in_n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 inp in_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 inn vss 6e-14
Cw1 in_p vss 6e-14
.ends cap_array
