Compact pseudo-resistor: THD and output drift at 1 kHz, 400 mVpp unless compact.py --swing sets it
.include corner.inc
.include compact.inc
.option gmin=1e-16 reltol=1e-4
vdd vdd 0 {supply}
vref ref 0 {vref}
iipr vdd vn {ipr}
Xb vn vp vbc vdd 0 pr_bias
vin in 0 dc 0 ac 1 sin(0 1m 1k)
Xa in out inp inn ref vdd vn vp vbc amplifier

.control
op
echo operating point begins
print all
echo operating point ends
let start = v(out)

* drive for swing_pp from this point's own gain
save out
ac lin 1 1k 1k
let gain_1k = vm(out)
let amplitude = swing_pp / 2 / gain_1k
alter @vin[sin] = [ 0 $&amplitude 1k ]

tran 2u $&run_end 0 2u
let last = run_end - 1m
meas tran out_dc avg v(out) from=$&last to=$&run_end
meas tran out_pp pp v(out) from=$&last to=$&run_end
let early_end = early_start + 1m
meas tran out_early avg v(out) from=$&early_start to=$&early_end
let drift_mv = (out_dc - op1.start) * 1e3
let settle_mv = (out_dc - out_early) * 1e3
let swing_mv = out_pp * 1e3
print drift_mv settle_mv swing_mv

set nfreqs = 10
set fourgridsize = 1024
linearize v(out)
fourier 1k v(out)
.endc
.end
