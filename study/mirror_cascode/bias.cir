mirror_cascode bias diode length: M7's source-drain voltage and the swing at one corner
.include corner.inc
.option gmin=1e-15
vdd vdd 0 {supply}
xm7 s7 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=4
xm8 s8 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=4
xm9 in vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4
xm10 out vcp s8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4
xm13 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l={lbias}
ibias vcp 0 25n
iin in 0 150n
vout out 0 {supply / 2}
vtop top 0 {supply - 0.3}

.control
op
let mid = i(vout)
let vsd7_mv = (v(vdd) - v(s7)) * 1e3
let top = v(top)
alter vout dc = $&top
op
let swing_pct = 100 * (i(vout) / op1.mid - 1)
print op1.vsd7_mv swing_pct
.endc
.end
