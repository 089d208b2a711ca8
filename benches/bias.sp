bias cell reference currents, their ratio and vref, with each output held near its level in the ota
.option rshunt=1e15 gminsteps=0
vdd vdd 0 {vdd}
vsink gsink 0 0.45
vtail gtail 0 {vdd - 0.45}
vcp vcp 0 {vdd - 0.55}
vipr ipr 0 0.25
xdut gsink gtail vcn vcp vload vref ipr vdd 0 bias

.control
op
op
let sink_na = i(vsink) * 1e9
let tail_na = -i(vtail) * 1e9
* six PMOS units into the sinks' g against five into the tail's g, through the NMOS line
let ratio_error_pct = 100 * (sink_na / tail_na / 1.2 - 1)
let vref_v = v(vref)
let ipr_na = i(vipr) * 1e9
print sink_na tail_na ratio_error_pct vref_v ipr_na
.endc
.end
