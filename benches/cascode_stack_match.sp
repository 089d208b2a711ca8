cascode_stack currents with every source at 0.25 V and every drain at 0.38 V, for the mismatch rows
.param vcn = 0.55
.option gmin=1e-15
vdd vdd 0 {vdd}
vvcn vcn 0 {vcn}
vs5a s5a 0 0.25
vs5b s5b 0 0.25
vs6a s6a 0 0.25
vs6b s6b 0 0.25
vd5a d5a 0 0.38
vd5b d5b 0 0.38
vd6a d6a 0 0.38
vd6b d6b 0 0.38
xdut s5a s5b s6a s6b d5a d5b d6a d6b vcn 0 cascode_stack

.control
op
let sum = abs(i(vd5a)) + abs(i(vd5b)) + abs(i(vd6a)) + abs(i(vd6b))
let branch_difference_pct = 100 * (abs(i(vd5a)) + abs(i(vd5b)) - abs(i(vd6a)) - abs(i(vd6b))) / sum
let i5a_na = abs(i(vd5a)) * 1e9
let i6a_na = abs(i(vd6a)) * 1e9
print branch_difference_pct i5a_na i6a_na
.endc
.end
