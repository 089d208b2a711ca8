Followed pseudo-resistor: operating point, windows, currents and f_lower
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
.csparam four_ut={4 * 8.617e-5 * (celsius + 273.15)}

.control
op
let inn_mv = (v(inm) - v(ref)) * 1e3
let inp_mv = (v(inp) - v(ref)) * 1e3
let out_mv = (v(out) - v(ref)) * 1e3
print inn_mv inp_mv out_mv
let vsg_n1 = v(xa.xrn.xp1.m) - v(xa.xrn.xp1.g)
let well_n1 = v(xa.xrn.xp1.y) - v(xa.xrn.xp1.m)
let copy_mv_n1 = (v(xa.xrn.xp1.xp) - v(xa.xrn.xp1.m)) * 1e3
let gate_n1 = v(xa.xrn.xp1.g)
let drain_n1 = v(xa.xrn.xp1.d)
let common_n1 = v(xa.xrn.xp1.g) - v(xa.xrn.xp1.d)
print vsg_n1 well_n1 copy_mv_n1 gate_n1 drain_n1 common_n1
let vsg_n2 = v(xa.xrn.xp2.m) - v(xa.xrn.xp2.g)
let well_n2 = v(xa.xrn.xp2.y) - v(xa.xrn.xp2.m)
let copy_mv_n2 = (v(xa.xrn.xp2.xp) - v(xa.xrn.xp2.m)) * 1e3
let gate_n2 = v(xa.xrn.xp2.g)
let drain_n2 = v(xa.xrn.xp2.d)
let common_n2 = v(xa.xrn.xp2.g) - v(xa.xrn.xp2.d)
print vsg_n2 well_n2 copy_mv_n2 gate_n2 drain_n2 common_n2
let vsg_p1 = v(xa.xrp.xp1.m) - v(xa.xrp.xp1.g)
let well_p1 = v(xa.xrp.xp1.y) - v(xa.xrp.xp1.m)
let copy_mv_p1 = (v(xa.xrp.xp1.xp) - v(xa.xrp.xp1.m)) * 1e3
let gate_p1 = v(xa.xrp.xp1.g)
let drain_p1 = v(xa.xrp.xp1.d)
let common_p1 = v(xa.xrp.xp1.g) - v(xa.xrp.xp1.d)
print vsg_p1 well_p1 copy_mv_p1 gate_p1 drain_p1 common_p1
let vsg_p2 = v(xa.xrp.xp2.m) - v(xa.xrp.xp2.g)
let well_p2 = v(xa.xrp.xp2.y) - v(xa.xrp.xp2.m)
let copy_mv_p2 = (v(xa.xrp.xp2.xp) - v(xa.xrp.xp2.m)) * 1e3
let gate_p2 = v(xa.xrp.xp2.g)
let drain_p2 = v(xa.xrp.xp2.d)
let common_p2 = v(xa.xrp.xp2.g) - v(xa.xrp.xp2.d)
print vsg_p2 well_p2 copy_mv_p2 gate_p2 drain_p2 common_p2
let supply_na = -i(vdd) * 1e9
let bias_na = (@m.xb.xn0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xn1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xc1c.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9
let vgs_vn = v(vn)
let vsg_vp = v(vdd) - v(vp)
let four_ut_v = four_ut
print supply_na bias_na vgs_vn vsg_vp
print four_ut_v
let pair_na = (abs(@m.xa.xrn.xp1.xy.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xa.xrn.xp1.xl5.msky130_fd_pr__pfet_01v8_lvt[id])) * 1e9
let ipr_na = @iipr[current] * 1e9
print pair_na ipr_na
let q_total_pa = @m.xa.xrn.xp1.xq.msky130_fd_pr__pfet_01v8_lvt[id] * 1e12
print q_total_pa

ac dec 40 0.05 10k
meas ac gain_db find vdb(out) at=1k
meas ac peak_db max vdb(out) from=1 to=10k
meas ac gain_100_db find vdb(out) at=100
let peaking_db = peak_db - gain_db
let target = gain_db - 3.0103
meas ac f_lower_hz when vdb(out)=$&target cross=1
print peaking_db
.endc
.end
