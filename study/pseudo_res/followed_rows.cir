Followed pseudo-resistor: conductance at rest and odd symmetry at 0.2 V
.include corner.inc
.include followed.inc
.option gmin=1e-16 reltol=1e-4
vdd vdd 0 {supply}
iipr vdd vn {ipr}
Xb vn vdd vp vbc prbias
vb b 0 {vref}
vd a b 0
Xr a b vdd vn vp vbc pseudo
.nodeset v(vn)=0.3 v(vp)={supply-0.45} v(vbc)=0.4 v(xr.n1)={vref}
.nodeset v(xr.xp1.m)={vref} v(xr.xp1.xp)={vref} v(xr.xp1.y)=0.75 v(xr.xp1.g)=0.35 v(xr.xp1.d)=0.12
.nodeset v(xr.xp2.m)={vref} v(xr.xp2.xp)={vref} v(xr.xp2.y)=0.75 v(xr.xp2.g)=0.35 v(xr.xp2.d)=0.12

.control
dc vd -0.2 0.2 1m
meas dc i_minus find i(vd) at=-0.2
meas dc i_plus find i(vd) at=0.2
meas dc i_low find i(vd) at=-1m
meas dc i_high find i(vd) at=1m
let g_ps = -(i_high - i_low) / 2m * 1e12
let i_plus_pa = -i_plus * 1e12
let i_minus_pa = -i_minus * 1e12
let symmetry_pct = 100 * abs(i_plus_pa + i_minus_pa) / abs(i_plus_pa)
let f_from_g_hz = g_ps * 1e-12 / (2 * 3.14159265 * 218e-15)
print g_ps i_plus_pa i_minus_pa symmetry_pct f_from_g_hz
.endc
.end
