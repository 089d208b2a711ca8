mirror_degen_tail tail current with its drain 0.6 V and 0.2 V below vdd
.param iref = 50n
.option gmin=1e-15
vdd vdd 0 {vdd}
iref g 0 {iref}
vtail tail 0 {vdd - 0.6}
xdut g tail vdd 0 mirror_degen_tail

.control
op
let high = i(vtail)
alter vtail dc = $&vdd - 0.2
op
let tail_ua = op1.high * 1e6
let compliance_pct = 100 * (i(vtail) / op1.high - 1)
print tail_ua compliance_pct
.endc
.end
