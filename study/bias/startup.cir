bias start-up inside the ota from a supply ramp
* The ota runs in unity gain with inp on vref and ipr into pr_bias, so every line of the bias cell
* carries its own load. Every node starts at 0 V.
{models}
.temp {temp}
.option gmin=1e-15
{includes}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xdut vref out out vref ipr vdd 0 ota
cload out 0 2p
xprbias ipr vp vbc vdd 0 pr_bias

.control
* A step of 2 us at most: with larger steps the trapezoidal rule let nodes of the mirrors run
* past the rails at the moment the core starts, and the run settled in no state of the circuit.
save all @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2u {stop} 0 2u uic
let core = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let last = length(core) - 1
let core_end_na = core[last] * 1e9
let threshold = 0.9 * core[last]
meas tran t90 when core=threshold rise=1
let t90_ms = t90 * 1e3
let vref_end = v(vref)[last]
let out_end = v(out)[last]
print core_end_na t90_ms vref_end out_end
.endc
.end
