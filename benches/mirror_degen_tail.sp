mirror_degen_tail tail current with its drain 0.6 V and headroom below vdd
.param iref = 25n
.param headroom = 0.2
.option gmin=1e-15 noopiter
vdd vdd 0 {vdd}
iref g 0 {iref}
vtail tail 0 {vdd - 0.6}
vlow low 0 {vdd - headroom}
xdut g tail vdd 0 mirror_degen_tail

.control
op
let high = i(vtail)
let low = v(low)
alter vtail dc = $&low
op
let tail_ua = op1.high * 1e6
let compliance_pct = 100 * (i(vtail) / op1.high - 1)
print tail_ua compliance_pct
.endc
.end
