mirror_cascode output current, output resistance at mid-rail and output 0.3 V below vdd
* ibranch is one folded branch of the plan, ibias the cascode bias drawn from vcp
.param ibranch = 150n
.param ibias = 25n
.option gmin=1e-15
vdd vdd 0 {vdd}
iin in 0 {ibranch}
ibias vcp 0 {ibias}
vout out 0 {vdd / 2}
vlow low 0 {vdd / 2 - 0.05}
vhigh high 0 {vdd / 2 + 0.05}
vtop top 0 {vdd - 0.3}
xdut in out vcp vdd 0 mirror_cascode

.control
op
let mid = i(vout)
let vsd7 = v(vdd) - v(xdut.s7)
let low = v(low)
let high = v(high)
let top = v(top)
alter vout dc = $&low
op
let below = i(vout)
alter vout dc = $&high
op
let above = i(vout)
alter vout dc = $&top
op
let out_ua = abs(op1.mid) * 1e6
let rout_mohm = 0.1 / abs(op3.above - op2.below) * 1e-6
let swing_pct = 100 * (i(vout) / op1.mid - 1)
let vsd7_mv = op1.vsd7 * 1e3
print out_ua rout_mohm swing_pct vsd7_mv
.endc
.end
