cascode_stack drain current against the current drawn from each source, drains at 0.38 V
* 75 nA is half a folded branch, and 0.38 V the second stage's lowest Vgs, where the folded-cascode node sits
.param ihalf = 75n
.param vcn = 0.55
.param vfold = 0.38
.option gmin=1e-15
vdd vdd 0 {vdd}
vvcn vcn 0 {vcn}
i5a s5a 0 {ihalf}
i5b s5b 0 {ihalf}
i6a s6a 0 {ihalf}
i6b s6b 0 {ihalf}
vd5a d5a 0 {vfold}
vd5b d5b 0 {vfold}
vd6a d6a 0 {vfold}
vd6b d6b 0 {vfold}
xdut s5a s5b s6a s6b d5a d5b d6a d6b vcn 0 cascode_stack

.control
op
let transfer_5a_pct = 100 * (abs(i(vd5a)) / 75n - 1)
let transfer_5b_pct = 100 * (abs(i(vd5b)) / 75n - 1)
let transfer_6a_pct = 100 * (abs(i(vd6a)) / 75n - 1)
let transfer_6b_pct = 100 * (abs(i(vd6b)) / 75n - 1)
let source_mv = v(s5a) * 1e3
print transfer_5a_pct transfer_5b_pct transfer_6a_pct transfer_6b_pct source_mv
.endc
.end
