* cap_array, extracted by Magic
.subckt cap_array in_n in_p out fb_p inn inp vss
X0 inn in_n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 inp in_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 inn out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 inp fb_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 inn vss 1.5f
C1 inn vss 1.5e-15
C2 inn vss 1.5fF
C3 INN vss 1.5F
C4 inn vss 0.0015p
C5 inn vss 1500a
C6 inn vss 1.5e-3pF
C7 inn vss .0000015n
C8 inn vss 1.5e-21meg
C9 inn vss 0.75f m=2
C10 inp vss 15f
.ends cap_array
