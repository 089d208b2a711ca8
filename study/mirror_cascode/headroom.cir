mirror_cascode headroom at ss, 1.1 V, 85 C: the output where the current has fallen 1 %, against the Vdsat sum
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.include ../../netlist/mirror_cascode.spice
.option gmin=1e-15
vdd vdd 0 1.1
iin in 0 150n
ibias vcp 0 25n
vout out 0 0.55
xdut in out vcp vdd 0 mirror_cascode

.control
op
let vsd8_mv = (v(vdd) - v(xdut.s8)) * 1e3
let vt_mv = 1.380649e-23 * (85 + 273.15) / 1.602177e-19 * 1e3
let hand_headroom_mv = vsd8_mv + 4 * vt_mv
let mid = i(vout)
dc vout 0.55 1.1 1m
let ratio = i(vout) / op1.mid
meas dc edge when ratio=0.99 fall=1
let sim_headroom_mv = (1.1 - edge) * 1e3
print op1.vsd8_mv op1.hand_headroom_mv sim_headroom_mv
.endc
.end
