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
*
* A PMOS unit on vp is a whole W=1 L=20 device and carries ten NMOS units. The load L
* is a stack of five such devices in series and carries about three NMOS units.

* ONE PAIR
.subckt prpair a b vdd vn vp vbc
.param k=20 buffer=40 hold=5 common=8
Xe1 a g m xp sky130_fd_pr__pfet_01v8_lvt W=1 L=10
Xe2 b g m xp sky130_fd_pr__pfet_01v8_lvt W=1 L=10
Xq d g xp xp sky130_fd_pr__pfet_01v8_lvt W=1 L=10 m={k}

* well follower
* A and A2 are long, so that the different drain voltages of the follower and the diode
* move their current densities apart as little as possible.
XA 0 m y y sky130_fd_pr__pfet_01v8_lvt W=10 L=10
XA2 xp xp y y sky130_fd_pr__pfet_01v8_lvt W=10 L=10
XY y vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 m={2*buffer/10}
* the sink's cascode holds its drain near d, because a sink whose current follows xp's
* level makes the copy of m, and so the conductance, depend on the level (odd symmetry)
XX x1 vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20 m={buffer}
XXc xp vbc x1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4 m={buffer}

* level shift loop, Q carries S minus L
XS d vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20 m=4
XC g vbc d 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4 m={common}
XL1 l1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
XL2 l2 vp l1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
XL3 l3 vp l2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
XL4 l4 vp l3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
XL5 g vp l4 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20

* centring caps
* Without them m is set by the elements alone, sits off the pair's midpoint at 1 kHz,
* and the pair next to the output rectifies by 10 to 20 mV. About 70 fF each pins m
* to the midpoint and takes 0.7 dB off the gain at 1 kHz.
XCa a m sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCb b m sky130_fd_pr__cap_mim_m3_1 W=6 L=6

* the loop through Q and C needs its dominant pole on g; tied to xp, the capacitor
* moves with m and costs the signal nothing
XCh g xp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m={hold}

* well diodes
* No netlist holds these. The well on xp takes the elements and Q (k + 2 units,
* about 26 um2 a unit), the well on y the buffer pair.
Xdw 0 xp sky130_fd_pr__model__parasitic__diode_pd2nw area={(k+2)*26} perim={(k+2)*14+20}
Xdy 0 y sky130_fd_pr__model__parasitic__diode_pd2nw area=20 perim=20
.ends

* PSEUDO-RESISTOR, a faces the amplifier output or vref
.subckt pseudo a b vdd vn vp vbc
Xp1 a n1 vdd vn vp vbc prpair
Xp2 n1 b vdd vn vp vbc prpair
.ends

* PR_BIAS
* ipr sets the NMOS unit on vn. The PMOS diode takes ten NMOS units in one device,
* which keeps its Vsg at 4 kT/q at ff 85 C. With one unit it sat at 25 mV there and
* every PMOS output carried twice its current.
.subckt prbias vn vdd vp vbc
.param ratio=30
XN0 vn vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20 m={ratio}
XN1 vp vn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20 m=10
XP0 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20

* common-gate bias
* C1 runs at about 100 times C's current density, so with C's source on d the loop
* holds d near kT/q ln 100 at every corner, 4.7 to 4.8 kT/q in simulation.
XP1 vbc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20
XC1a vbc vbc c1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4
XC1b c1 vbc c2 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4
XC1c c2 vbc 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4
.ends

* AMPLIFIER, ideal OTA, both input networks from kit MiM units of 10 um
.subckt amplifier in out inp inm ref vdd vn vp vbc
Eamp out 0 inp inm 1e4
XCin in inm sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=100
XCf out inm sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xrn out inm vdd vn vp vbc pseudo
XCinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=100
XCfp inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xrp ref inp vdd vn vp vbc pseudo
.ends
