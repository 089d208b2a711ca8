ota supply current with the bias started, unity gain with inp on vref
* The copy chain carries the core resistor's voltage, so it reads the core current on the schematic
* and on the extracted netlist alike. It must match the bias cell's RCORE chain (tests/test_benches.py).
.option rshunt=1e15 gminsteps=0
vdd vdd 0 {vdd}
vipr ipr 0 0.25
xdut vref out out vref ipr vdd 0 ota
cload out 0 {cload}
bcopy copy 0 v = v(xdut.xbias.nr)
vcore copy core1 0
xcore1 core1 core2 0 sky130_fd_pr__res_xhigh_po_0p35 L=40
xcore2 core2 core3 0 sky130_fd_pr__res_xhigh_po_0p35 L=40
xcore3 core3 core4 0 sky130_fd_pr__res_xhigh_po_0p35 L=40
xcore4 core4 core5 0 sky130_fd_pr__res_xhigh_po_0p35 L=40
xcore5 core5 core6 0 sky130_fd_pr__res_xhigh_po_0p35 L=40
xcore6 core6 core7 0 sky130_fd_pr__res_xhigh_po_0p35 L=40
xcore7 core7 core8 0 sky130_fd_pr__res_xhigh_po_0p35 L=40
xcore8 core8 core9 0 sky130_fd_pr__res_xhigh_po_0p35 L=40
xcore9 core9 core10 0 sky130_fd_pr__res_xhigh_po_0p35 L=40
xcore10 core10 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=40
.nodeset v(out)=0.45 v(vref)=0.45 v(xdut.tail)=0.8 v(xdut.x)=0.45 v(xdut.xz)=0.45 v(xdut.y)=0.75
.nodeset v(xdut.d1a)=0.3 v(xdut.d1b)=0.3 v(xdut.d2a)=0.3 v(xdut.d2b)=0.3 v(xdut.vcn)=0.7
.nodeset v(xdut.gsink)=0.49 v(xdut.gtail)=0.7 v(xdut.vcp)=0.58 v(xdut.vload)=0.88

.control
op
op
let idd_ua = -i(vdd) * 1e6
let core_na = i(vcore) * 1e9
let ipr_na = i(vipr) * 1e9
print idd_ua core_na ipr_na
* a reference left in its zero-current state voids the run
if core_na < 1
  echo "Error: the bias core carries no current"
  let zero_current_state = undefined_vector_of_a_stopped_bias
end
.endc
.end
