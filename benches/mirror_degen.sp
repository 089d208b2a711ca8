mirror_degen sink currents with the drains at 0.6 V and at 0.25 V
.param iref = 29.6875n
.option gmin=1e-15 noopiter
vdd vdd 0 {vdd}
iref vdd g {iref}
vd3a d3a 0 0.6
vd3b d3b 0 0.6
vd4a d4a 0 0.6
vd4b d4b 0 0.6
xdut g d3a d3b d4a d4b 0 mirror_degen

.control
op
let high3a = -i(vd3a)
let high3b = -i(vd3b)
let high4a = -i(vd4a)
let high4b = -i(vd4b)

alter vd3a dc = 0.25
alter vd3b dc = 0.25
alter vd4a dc = 0.25
alter vd4b dc = 0.25
op
let i3a_ua = op1.high3a * 1e6
let i3b_ua = op1.high3b * 1e6
let i4a_ua = op1.high4a * 1e6
let i4b_ua = op1.high4b * 1e6
let compliance_3a_pct = 100 * (-i(vd3a) / op1.high3a - 1)
let compliance_3b_pct = 100 * (-i(vd3b) / op1.high3b - 1)
let compliance_4a_pct = 100 * (-i(vd4a) / op1.high4a - 1)
let compliance_4b_pct = 100 * (-i(vd4b) / op1.high4b - 1)
print i3a_ua i3b_ua i4a_ua i4b_ua
print compliance_3a_pct compliance_3b_pct compliance_4a_pct compliance_4b_pct
.endc
.end
