* pseudo_res, extracted by Magic
.subckt pseudo_res out inn ref inp vn vp vbc vdd vss
X0 n1a1 n1g out n1w sky130_fd_pr__pfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4.2
X1 n1yw n1m n1zw n1yw sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X2 n1yq n1m n1zq n1yq sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X3 n1d n1g n1q n1q sky130_fd_pr__pfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4.2
X4 p1a1 p1g ref p1w sky130_fd_pr__pfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4.2
X5 p1yw p1m p1zw p1yw sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X6 p1yq p1m p1zq p1yq sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145
+ ps=1.29 w=1 l=8
X7 p1d p1g p1q p1q sky130_fd_pr__pfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4.2
X8 vss vss vss n1yw sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=2.2105k ps=7.4k w=1 l=8
X9 vss n1zw n1zw vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=8
X10 n1g n1w sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 n1w vss 4.23e-13
Cw1 vss n1yq 1.1e-13
Cw2 n1w n1g 1.85e-13
Cw3 p1q vss 20f
Cw4 vdd vss 2e-14
Cw5 inn vss 7.9031e-15
.ends

* pr_bias, extracted by Magic
.subckt pr_bias ipr vp vbc vdd vss
X0 vp ipr vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=20
.ends
