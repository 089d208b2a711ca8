* Feedback pseudo-resistor with followed wells and a two-sided level shift.
*
* Each back-to-back pair (e1, e2 about the common source m) sits in its own n-well w,
* which the follower A drives from m. A and the diode A2 carry one current density,
* so A2 copies m onto x. Q is k units identical to e1 with its source on x and its
* well on w, and carries k unit currents, so its gate g lies one element Vsg (at the
* unit current) away from m on either side of it. The common-gate device C closes the
* loop from Q's drain d to g. Every source and sink is a unit of pr_bias's lines.

* ONE PAIR
.subckt prpair a b vdd vn vp vpl vbc
.param k=45 follow=6
Xe1 a g m w sky130_fd_pr__pfet_01v8_lvt W=1 L=10
Xe2 b g m w sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XA 0 m w w sky130_fd_pr__pfet_01v8_lvt W=1 L=10 m={follow}
XA2 x x w w sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XQ d g x w sky130_fd_pr__pfet_01v8_lvt W=1 L=10 m={k}
XC g vbc d 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4
XW w vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 m={follow}
XL g vpl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
XS d vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20
* n-well to substrate diode of the pair's well, which no netlist of ours holds
Xdw 0 w sky130_fd_pr__model__parasitic__diode_pd2nw area=22 perim=47
.ends

* PSEUDO-RESISTOR, a faces the amplifier output or vref
.subckt pseudo a b vdd vn vp vpl vbc
Xp1 a n1 vdd vn vp vpl vbc prpair
Xp2 n1 b vdd vn vp vpl vbc prpair
.ends

* PR_BIAS: ipr into vn; vn and vp carry one unit current per unit, vpl a tenth
.subckt prbias vn vdd vp vpl vbc
.param ratio=30
XN0 vn vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20 m={ratio}
XN1 vp vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XP0 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
XN2 vpl vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XP2 vpl vpl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 m=10
* common-gate bias: a diode like C at C's current, on a weak diode that holds d near 0.2 V
XP1 vbc vpl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
XC1 vbc vbc s 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4
XD2 s s 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
.ends

* AMPLIFIER, ideal OTA, both input networks from kit MiM units of 10 um
.subckt amplifier in out inp inm ref vdd vn vp vpl vbc
Eamp out 0 inp inm 1e4
XCin in inm sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=100
XCf out inm sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xrn out inm vdd vn vp vpl vbc pseudo
XCinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=100
XCfp inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xrp ref inp vdd vn vp vpl vbc pseudo
.ends
