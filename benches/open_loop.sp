ota loop gain in the capacitive-feedback loop by Tian's probe, with Cin and Cf of the plan
* The probe breaks the loop at the output: vprobe in series towards the feedback network, iprobe into
* the output node. inp carries the same network to vss as inn, so the input pair's gate capacitance
* loads a held node and not vref. rfb is each input's DC path, 1e12 ohm with a corner near 8 mHz.
.option rshunt=1e15 gminsteps=0
.param vprobe_ac=1 iprobe_ac=0 rfb=1e12
vdd vdd 0 {vdd}
vipr ipr 0 0.25
xdut inp inn out vref ipr vdd 0 ota
cload out 0 {cload}
vprobe out feedback dc 0 ac {vprobe_ac}
iprobe 0 out dc 0 ac {iprobe_ac}

* INVERTING SIDE
cf feedback inn 0.2p
rdc feedback inn {rfb}
cin inn 0 20p

* NON-INVERTING SIDE
cfp inp 0 0.2p
rdcp inp vref {rfb}
cinp inp 0 20p

.nodeset v(out)=0.45 v(inn)=0.45 v(inp)=0.45 v(vref)=0.45 v(xdut.tail)=0.8 v(xdut.x)=0.45 v(xdut.xz)=0.45 v(xdut.y)=0.75
.nodeset v(xdut.d1a)=0.3 v(xdut.d1b)=0.3 v(xdut.d2a)=0.3 v(xdut.d2b)=0.3 v(xdut.vcn)=0.7
.nodeset v(xdut.gsink)=0.49 v(xdut.gtail)=0.7 v(xdut.vcp)=0.58 v(xdut.vload)=0.88

.control
ac dec 20 1e-4 1e8
alterparam vprobe_ac=0
alterparam iprobe_ac=1
reset
ac dec 20 1e-4 1e8
let a = ac1.v(out)
let b = ac1.i(vprobe)
let c = ac2.v(out)
let d = ac2.i(vprobe)
let loop = -1 / (1 - 1 / (2 * (b * c - a * d) + a + d))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac a0_db find loop_db at=1e-4
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
let ugf_khz = ugf / 1e3
let pm_deg = 180 + phase_ugf
print a0_db ugf_khz pm_deg
.endc
.end
