mirror_cascode output resistance from gm and gds at the operating point of M8 and M10, against a simulated one
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlist/mirror_cascode.spice
.option gmin=1e-15
vdd vdd 0 1.2
iin in 0 150n
ibias vcp 0 25n
vout out 0 0.6
xdut in out vcp vdd 0 mirror_cascode

.control
op
let gm10 = @m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmb10 = @m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gds10 = @m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds8 = @m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
let hand_mohm = (gm10 + gmb10 + gds10 + gds8) / (gds10 * gds8) * 1e-6
let vsd8_mv = (v(vdd) - v(xdut.s8)) * 1e3
let vsd10_mv = (v(xdut.s8) - v(out)) * 1e3
print gm10 gmb10 gds10 gds8 hand_mohm vsd8_mv vsd10_mv
alter vout dc = 0.55
op
let low = i(vout)
alter vout dc = 0.65
op
let sim_mohm = 0.1 / abs(i(vout) - op2.low) * 1e-6
print sim_mohm
.endc
.end
