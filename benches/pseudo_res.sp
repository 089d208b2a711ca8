pseudo_res conductance at rest and odd symmetry of the inverting-side pseudo-resistor
* ipr stands in for the OTA's PTAT output: 1.65 nA at 27 C, in proportion to absolute temperature
.option gmin=1e-16 reltol=1e-4
vdd vdd 0 {vdd}
bipr vdd ipr i = 1.65e-9 * (temper + 273.15) / 300.15
xbias ipr vp vbc vdd 0 pr_bias
vref ref 0 0.45
vinn inn ref 0
vd out inn 0
xdut out inn ref ref ipr vp vbc vdd 0 pseudo_res
.nodeset v(vp)={vdd - 0.35} v(vbc)=0.4 v(ipr)=0.23
.nodeset v(xdut.n1m)=0.45 v(xdut.n1w)=0.45 v(xdut.n1q)=0.45 v(xdut.n1yw)=0.75 v(xdut.n1yq)=0.75 v(xdut.n1g)=0.4 v(xdut.n1d)=0.12
.nodeset v(xdut.p1m)=0.45 v(xdut.p1w)=0.45 v(xdut.p1q)=0.45 v(xdut.p1yw)=0.75 v(xdut.p1yq)=0.75 v(xdut.p1g)=0.4 v(xdut.p1d)=0.12

.control
dc vd -0.2 0.2 1m
meas dc i_minus find i(vd) at=-0.2
meas dc i_plus find i(vd) at=0.2
meas dc i_low find i(vd) at=-1m
meas dc i_high find i(vd) at=1m
let conductance_ps = -(i_high - i_low) / 2m * 1e12
let symmetry_pct = 100 * abs(i_plus + i_minus) / abs(i_plus)
print conductance_ps symmetry_pct
.endc
.end
