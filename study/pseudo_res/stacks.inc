* Pseudo-resistor variants, terminal a faces the amplifier output
* All series elements pfet_01v8_lvt W=0.42 L=10, bulk tied to the a-side terminal

* Shared gate line
.subckt fixed1 a b g
X1 b g a a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
.ends

.subckt fixed4 a b g
X1 n1 g a a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X2 n2 g n1 n1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X3 n3 g n2 n2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X4 b g n3 n3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
.ends

.subckt fixed8 a b g
X1 n1 g a a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X2 n2 g n1 n1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X3 n3 g n2 n2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X4 n4 g n3 n3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X5 n5 g n4 n4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X6 n6 g n5 n5 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X7 n7 g n6 n6 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X8 b g n7 n7 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
.ends

* Gate tracks the element's a-side node, gate = node - V(vsg)
.subckt track1 a b vsg
E1 g1 a vsg 0 -1
X1 b g1 a a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
.ends

.subckt track4 a b vsg
E1 g1 a vsg 0 -1
E2 g2 n1 vsg 0 -1
E3 g3 n2 vsg 0 -1
E4 g4 n3 vsg 0 -1
X1 n1 g1 a a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X2 n2 g2 n1 n1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X3 n3 g3 n2 n2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X4 b g4 n3 n3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
.ends

.subckt track8 a b vsg
E1 g1 a vsg 0 -1
E2 g2 n1 vsg 0 -1
E3 g3 n2 vsg 0 -1
E4 g4 n3 vsg 0 -1
E5 g5 n4 vsg 0 -1
E6 g6 n5 vsg 0 -1
E7 g7 n6 vsg 0 -1
E8 g8 n7 vsg 0 -1
X1 n1 g1 a a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X2 n2 g2 n1 n1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X3 n3 g3 n2 n2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X4 n4 g4 n3 n3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X5 n5 g5 n4 n4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X6 n6 g6 n5 n5 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X7 n7 g7 n6 n6 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X8 b g8 n7 n7 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
.ends

* Back-to-back pair, common source m, floating gate bias gate = m - V(vsg)
.subckt pair a b vsg
E1 g m vsg 0 -1
X1 a g m m sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X2 b g m m sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
.ends

.subckt pair2 a b vsg
Xp1 a n1 vsg pair
Xp2 n1 b vsg pair
.ends

.subckt pair4 a b vsg
Xp1 a n1 vsg pair
Xp2 n1 n2 vsg pair
Xp3 n2 n3 vsg pair
Xp4 n3 b vsg pair
.ends

* Diode-connected back-to-back pair
.subckt diodepair a b
X1 a m m m sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X2 b m m m sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
.ends

* Shared gate line and one shared well at terminal a
.subckt fixed8well a b g
X1 n1 g a a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X2 n2 g n1 a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X3 n3 g n2 a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X4 n4 g n3 a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X5 n5 g n4 a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X6 n6 g n5 a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X7 n7 g n6 a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
X8 b g n7 a sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
.ends

