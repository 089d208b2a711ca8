ota input offset in unity gain with inp on vref, and the lowest folded-branch current
* Each cascode of the folded branches is copied by a device of its own size whose terminals follow
* its gate, source and drain, because the extracted netlist offers node voltages and no device
* currents. The copy has its own mismatch draw, a few percent of the branch current.
* The operating point is solved twice, the second time from the first solution. In ngspice's HSPICE
* mode, source stepping can stop on a point that is no solution (a second solve leaves it at once),
* with the output at a rail, in about one sample in fifteen.
.option rshunt=1e15 gminsteps=0
vdd vdd 0 {vdd}
vipr ipr 0 0.25
xdut vref out out vref ipr vdd 0 ota
cload out 0 {cload}
bgate gate 0 v = v(xdut.vcn)
bfold fold 0 v = v(xdut.x)
bmirror mirror 0 v = v(xdut.y)
b5a s5a 0 v = v(xdut.d1a)
b5b s5b 0 v = v(xdut.d1b)
b6a s6a 0 v = v(xdut.d2a)
b6b s6b 0 v = v(xdut.d2b)
v5a fold d5a 0
v5b fold d5b 0
v6a mirror d6a 0
v6b mirror d6b 0
xcopy5a d5a gate s5a 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 m=4 mult=4
xcopy5b d5b gate s5b 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 m=4 mult=4
xcopy6a d6a gate s6a 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 m=4 mult=4
xcopy6b d6b gate s6b 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 m=4 mult=4
.nodeset v(out)=0.45 v(vref)=0.45 v(xdut.tail)=0.8 v(xdut.x)=0.45 v(xdut.xz)=0.45 v(xdut.y)=0.75
.nodeset v(xdut.d1a)=0.3 v(xdut.d1b)=0.3 v(xdut.d2a)=0.3 v(xdut.d2b)=0.3 v(xdut.vcn)=0.7
.nodeset v(xdut.gsink)=0.49 v(xdut.gtail)=0.7 v(xdut.vcp)=0.58 v(xdut.vload)=0.88

.control
op
op
let vos_mv = (v(out) - v(vref)) * 1e3
let branch_5a = i(v5a)
let branch_5b = i(v5b)
let branch_6a = i(v6a)
let branch_6b = i(v6b)
let lowest = branch_5a
if branch_5b < lowest
  let lowest = branch_5b
end
if branch_6a < lowest
  let lowest = branch_6a
end
if branch_6b < lowest
  let lowest = branch_6b
end
let branch_min_na = lowest * 1e9
print vos_mv branch_min_na
.endc
.end
