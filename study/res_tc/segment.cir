One res_xhigh_po_0p69 segment of 16.6 um at 0.1 V
.include library.inc
.temp {temperature}
v1 a 0 0.1
x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=16.6

.control
op
let r_kohm = -0.1 / i(v1) / 1e3
print r_kohm
.endc
.end
