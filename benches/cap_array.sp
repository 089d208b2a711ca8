cap_array Cin/Cf of each side at 1 kHz, with both OTA-facing nets held at AC ground
* One plate net is driven at a time and the others sit at AC ground, as in_p and fb_p sit on vss
* in the preamplifier, so coupling from the other side's plates stays out of each ratio.
vdd vdd 0 {vdd}
vinn inn 0 0
vinp inp 0 0
vin_n in_n 0 dc 0 ac 1
vout out 0 dc 0 ac 0
vin_p in_p 0 dc 0 ac 0
vfb fb_p 0 dc 0 ac 0
xdut in_n in_p out fb_p inn inp 0 cap_array

.control
ac lin 1 1k 1k
let input_n = mag(i(vinn))
alter @vin_n[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1k 1k
let feedback_n = mag(i(vinn))
alter @vout[acmag] = 0
alter @vin_p[acmag] = 1
ac lin 1 1k 1k
let input_p = mag(i(vinp))
alter @vin_p[acmag] = 0
alter @vfb[acmag] = 1
ac lin 1 1k 1k
let feedback_p = mag(i(vinp))
let ratio_n = ac1.input_n / ac2.feedback_n
let ratio_p = ac3.input_p / feedback_p
let cin_n_pf = ac1.input_n / (2 * pi * 1k) * 1e12
let cf_n_ff = ac2.feedback_n / (2 * pi * 1k) * 1e15
print ratio_n ratio_p cin_n_pf cf_n_ff
.endc
.end
