* Feedback pseudo-resistors and pr_bias as extracted from the layout
*
* followed.py copies this file into build/study/pseudo_res/<run>/<corner>/, so the
* paths below reach build/extracted from there. Run
* "signoff extract signoff/preamp.toml pseudo_res pr_bias" first.
.include ../../../../extracted/pseudo_res.spice
.include ../../../../extracted/pr_bias.spice

* CELL WITH ITS WELL DIODES
* The extracted netlist holds no well diodes, and the wells are internal nets of the flat
* cell. A node written as xcell.n1w here is the same node as n1w inside the instance
* xcell once ngspice flattens the deck, so the diodes reach the wells without a copy of
* the netlist.
*
* Areas (um2) and perimeters (um) are those of the n-well polygons (64/20) in
* build/gds/pseudo_res.gds. extracted_wells.py traces each well through its taps to the
* met3 and met4 labels in klayout and prints the figures. Magic's netlist already holds each
* well's capacitance to vss, so a deck with these diodes counts it twice. junctions.py
* --wells-once writes a copy of the cell without Magic's figure.
.subckt pseudo_cell out inn ref inp vdd vn vp vbc
Xcell out inn ref inp vn vp vbc vdd 0 pseudo_res

* elements and Q
Xdn1w 0 xcell.n1w sky130_fd_pr__model__parasitic__diode_pd2nw area=2886.162 perim=484.70
Xdn2w 0 xcell.n2w sky130_fd_pr__model__parasitic__diode_pd2nw area=2886.162 perim=484.70
Xdp1w 0 xcell.p1w sky130_fd_pr__model__parasitic__diode_pd2nw area=2886.162 perim=484.70
Xdp2w 0 xcell.p2w sky130_fd_pr__model__parasitic__diode_pd2nw area=2886.162 perim=484.70

* buffers
Xdn1y 0 xcell.n1y sky130_fd_pr__model__parasitic__diode_pd2nw area=662.310 perim=118.86
Xdn2y 0 xcell.n2y sky130_fd_pr__model__parasitic__diode_pd2nw area=662.310 perim=118.86
Xdp1y 0 xcell.p1y sky130_fd_pr__model__parasitic__diode_pd2nw area=662.310 perim=118.86
Xdp2y 0 xcell.p2y sky130_fd_pr__model__parasitic__diode_pd2nw area=662.310 perim=118.86

* sources and loads, one well per pair
Xdvdd 0 vdd sky130_fd_pr__model__parasitic__diode_pd2nw area={4*3086.398} perim={4*442.54}

.nodeset v(xcell.n1)=0.4 v(xcell.p1)=0.4
.nodeset v(xcell.n1m)=0.4 v(xcell.n1w)=0.4 v(xcell.n1y)=0.7 v(xcell.n1g)=0.3 v(xcell.n1d)=0.2
.nodeset v(xcell.n2m)=0.4 v(xcell.n2w)=0.4 v(xcell.n2y)=0.7 v(xcell.n2g)=0.3 v(xcell.n2d)=0.2
.nodeset v(xcell.p1m)=0.4 v(xcell.p1w)=0.4 v(xcell.p1y)=0.7 v(xcell.p1g)=0.3 v(xcell.p1d)=0.2
.nodeset v(xcell.p2m)=0.4 v(xcell.p2w)=0.4 v(xcell.p2y)=0.7 v(xcell.p2g)=0.3 v(xcell.p2d)=0.2
.ends

* PSEUDO-RESISTOR, for followed_rows.cir
* The inverting resistor runs from a to b. The other one has both ends on b and
* carries no current through the deck's meter.
* The deck's nodesets name the schematic's nodes. ngspice skips a nodeset on a missing
* node but stops with a syntax error when a parameter value follows it, so the sources
* below give those names to the matching nets of the cell.
.subckt pseudo a b vdd vn vp vbc
Xcells a b b b vdd vn vp vbc pseudo_cell
Vmid n1 xcells.xcell.n1 0
Vm1 xp1.m xcells.xcell.n1m 0
Vw1 xp1.xp xcells.xcell.n1w 0
Vy1 xp1.y xcells.xcell.n1y 0
Vg1 xp1.g xcells.xcell.n1g 0
Vd1 xp1.d xcells.xcell.n1d 0
Vm2 xp2.m xcells.xcell.n2m 0
Vw2 xp2.xp xcells.xcell.n2w 0
Vy2 xp2.y xcells.xcell.n2y 0
Vg2 xp2.g xcells.xcell.n2g 0
Vd2 xp2.d xcells.xcell.n2d 0
.ends

* PR_BIAS, the study's vn is the cell's ipr
.subckt prbias vn vdd vp vbc
Xcell vn vp vbc vdd 0 pr_bias
.ends

* AMPLIFIER, as in followed.inc with the extracted cell in place of Xrn and Xrp
.subckt amplifier in out inp inm ref vdd vn vp vbc
Eamp out 0 inp inm 1e4
XCin in inm sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=100
XCf out inm sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=100
XCfp inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xr out inm ref inp vdd vn vp vbc pseudo_cell
.ends

* saved vectors
* The flattened cell has about 2000 nodes. Saving them all over 1.2 s takes some 4 GB
* per run, and the decks read only these.
.save v(out) v(inm) v(inp) v(a) v(b) i(vd)
