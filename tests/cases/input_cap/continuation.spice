* cap_array, extracted by Magic
.subckt cap_array in_n in_p out fb_p inn inp vss
X0 inn in_n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 inp in_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 inn out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 inp fb_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 out fb_p inn vss
+ sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=4
Cw0 inn
+ vss 6e-14
Cw1 inp vss
* a comment between a line and its continuation
+ 5e-14
Cw2
+ inp
+ in_p
+ 1e-14
.ends cap_array
