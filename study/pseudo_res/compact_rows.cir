Compact pseudo-resistor: conductance at rest and odd symmetry at 0.2 V
.include corner.inc
.include compact.inc
.option gmin=1e-16 reltol=1e-4
vdd vdd 0 {supply}
iipr vdd vn {ipr}
Xb vn vp vbc vdd 0 pr_bias
vb b 0 {vref}
vd a b 0
* the inverting resistor runs from a to b, the other one has both ends on b
Xr a b b b vdd vn vp vbc pseudo_cell

.control
op
echo operating point begins
print all
echo operating point ends

save vd#branch
dc vd -0.2 0.2 1m
meas dc i_minus find i(vd) at=-0.2
meas dc i_plus find i(vd) at=0.2
meas dc i_low find i(vd) at=-1m
meas dc i_high find i(vd) at=1m
let conductance_ps = -(i_high - i_low) / 2m * 1e12
let symmetry_pct = 100 * abs(i_plus + i_minus) / abs(i_plus)
print conductance_ps symmetry_pct
.endc
.end
