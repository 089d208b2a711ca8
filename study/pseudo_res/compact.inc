* PSEUDO_RES WITH ITS WELL DIODES
* compact.py writes cells.spice (pseudo_res and pr_bias) and wells.inc into the run folder.
* A node written xcell.n1w here is the node n1w inside the instance xcell once ngspice
* flattens the deck, so the diodes in wells.inc reach the cell's wells.
.include cells.spice

.subckt pseudo_cell out inn ref inp vdd vn vp vbc
Xcell out inn ref inp vn vp vbc vdd 0 pseudo_res
.include wells.inc
.ends

* AMPLIFIER
.subckt amplifier in out inp inn ref vdd vn vp vbc
Eamp out 0 inp inn 1e6
XCin in inn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=100
XCf out inn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=100
XCfp inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xr out inn ref inp vdd vn vp vbc pseudo_cell
.ends
