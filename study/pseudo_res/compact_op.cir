Compact pseudo-resistor: operating point, inputs against vref and f_lower
.include corner.inc
.include compact.inc
.option gmin=1e-16 reltol=1e-4
vdd vdd 0 {supply}
vref ref 0 {vref}
iipr vdd vn {ipr}
Xb vn vp vbc vdd 0 pr_bias
vin in 0 dc 0 ac 1
Xa in out inp inn ref vdd vn vp vbc amplifier

.control
op
echo operating point begins
print all
echo operating point ends
let inn_mv = (v(inn) - v(ref)) * 1e3
let inp_mv = (v(inp) - v(ref)) * 1e3
print inn_mv inp_mv

save out
ac dec 40 0.05 10k
meas ac gain_1k_db find vdb(out) at=1k
let target = gain_1k_db - 3.0103
meas ac f_lower_hz when vdb(out)=$&target cross=1
.endc
.end
