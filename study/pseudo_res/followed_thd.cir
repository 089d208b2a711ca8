Followed pseudo-resistor: THD and output DC drift at 400 mVpp and 1 kHz, to steady state
.include corner.inc
.include followed.inc
.option gmin=1e-16 reltol=1e-4
vdd vdd 0 {supply}
vref ref 0 {vref}
iipr vdd vn {ipr}
Xb vn vdd vp vbc prbias
* 2.2 mV at the input gives 400 mVpp at the output at 39.2 dB
vin in 0 dc 0 sin(0 2.2m 1k)
Xa in out inp inm ref vdd vn vp vbc amplifier
.include followed_start.inc

.control
set nfreqs = 10
set fourgridsize = 1024
let stop = 1.2
op
let start = v(out)
tran 2u $&stop 0 5u
let last = $&stop - 1m
meas tran out_dc avg v(out) from=$&last to=$&stop
meas tran out_pp pp v(out) from=$&last to=$&stop
let early = 0.2
let early_end = 0.201
meas tran out_dc_200ms avg v(out) from=$&early to=$&early_end
let drift_mv = (out_dc - op1.start) * 1e3
let settle_mv = (out_dc - out_dc_200ms) * 1e3
let swing_mv = out_pp * 1e3
print drift_mv settle_mv swing_mv
linearize v(out)
fourier 1k v(out)
.endc
.end
