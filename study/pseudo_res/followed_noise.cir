Followed pseudo-resistor: input noise that the pseudo-resistors and their bias add, 100 Hz to 20 kHz
.include corner.inc
.include followed.inc
.option gmin=1e-16 reltol=1e-4
vdd vdd 0 {supply}
vref ref 0 {vref}
iipr vdd vn {ipr}
Xb vn vdd vp vbc prbias
vin in 0 dc 0 ac 1
Xa in out inp inm ref vdd vn vp vbc amplifier
.include followed_start.inc

.control
op
noise v(out) vin dec 50 100 20k
setplot noise1
let band = integ(inoise_spectrum * inoise_spectrum)
let vn_in_uvrms = sqrt(band[length(band) - 1]) * 1e6
* the sweep has 50 points a decade from 100 Hz, so point 80 is 4 kHz
let vn_4k_nv = inoise_spectrum[80] * 1e9
let f_4k = frequency[80]
print vn_in_uvrms vn_4k_nv f_4k
.endc
.end
