* Feedback pseudo-resistor with a buffered well and a two-sided level shift.
*
* Each back-to-back pair (e1, e2 about the common source m) sits in a well on xp,
* which the follower A and the matched diode A2 hold at m and drive with the buffer
* current. Q is k units identical to e1 with its source and well on xp, so it sees
* the elements' own bias, and carries k unit currents. Its gate g, which the pair
* shares, therefore lies one element Vsg (at the unit current) from m on either side,
* and Q's gate capacitance to xp carries g along with m at signal frequencies. The
* common-gate device C closes the loop from Q's drain d to g. Every source and sink
* is a unit of pr_bias's lines.

* ONE PAIR
.subckt prpair a b vdd vn vp vpl vbc
.param k=10 buffer=15 hold=5
Xe1 a g m xp sky130_fd_pr__pfet_01v8_lvt W=1 L=10
Xe2 b g m xp sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XA 0 m y y sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XA2 xp xp y y sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XQ d g xp xp sky130_fd_pr__pfet_01v8_lvt W=1 L=10 m={k}
XC g vbc d 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4
XY y vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 m={2*buffer}
XX xp vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20 m={buffer}
XL g vpl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
XS d vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20
* the loop through Q and C needs its dominant pole on g; tied to xp, the capacitor
* moves with m and costs the signal nothing
XCh g xp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m={hold}
* n-well to substrate diodes, which no netlist of ours holds: the elements' and the
* replica's well on xp (k + 2 units, about 26 um2 a unit), the buffer's well on y
Xdw 0 xp sky130_fd_pr__model__parasitic__diode_pd2nw area={(k+2)*26} perim={(k+2)*14+20}
Xdy 0 y sky130_fd_pr__model__parasitic__diode_pd2nw area=20 perim=20
.ends

* PSEUDO-RESISTOR, a faces the amplifier output or vref
.subckt pseudo a b vdd vn vp vpl vbc
Xp1 a n1 vdd vn vp vpl vbc prpair
Xp2 n1 b vdd vn vp vpl vbc prpair
.ends

* PR_BIAS: ipr into vn; vn and vp carry one unit current per unit, vpl a fifth
.subckt prbias vn vdd vp vpl vbc
.param ratio=30
XN0 vn vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20 m={ratio}
XN1 vp vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XP0 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
XN2 vpl vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XP2 vpl vpl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 m=5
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
