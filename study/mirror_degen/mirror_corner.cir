degenerated sink and tail mirrors, operating point and drain compliance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include mirrors.sp
.include mirror_sizes.sp
.temp 27
.param supply=1.2
.option gmin=1e-15 reltol=1e-4 abstol=1e-16

* SUPPLIES
vdd vdd 0 {supply}
vss vss 0 0

* SINK MIRROR
isink vdd sref 59.4n
vsinkd sdrain 0 0.6
vm3a sdrain da 0
vm3b sdrain db 0
vm4a sdrain dc 0
vm4b sdrain dd 0
xsink sref da db dc dd vss sink_mirror wu={sink_w} lu={sink_l} lseg={sink_lseg}

* TAIL MIRROR
itail tref vss 50n
vtaild tdrain 0 {supply-0.6}
vtail tout tdrain 0
xtail tref tout vdd vss tail_mirror wu={tail_w} lu={tail_l} lseg={tail_lseg}

.control
op
let sink_vg = v(sref)
let sink_vs = v(xsink.sref)
let sink_vgs = sink_vg - sink_vs
let sink_iref = @m.xsink.xref.msky130_fd_pr__nfet_01v8_lvt[id]
let sink_gmid = @m.xsink.xref.msky130_fd_pr__nfet_01v8_lvt[gm] / sink_iref
let sink_gmbid = @m.xsink.xref.msky130_fd_pr__nfet_01v8_lvt[gmbs] / sink_iref
let sink_vr = v(xsink.sa)
let sink_iout = i(vm3a)
let sink_unit_gmid = @m.xsink.xm3a.x1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xsink.xm3a.x1.msky130_fd_pr__nfet_01v8_lvt[id]
echo SINK_OP $&sink_vg $&sink_vgs $&sink_iref $&sink_gmid $&sink_gmbid $&sink_vr $&sink_iout $&sink_unit_gmid

let tail_vsg = v(xtail.sref) - v(tref)
let tail_iref = @m.xtail.xref.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_iref = abs(tail_iref)
let tail_gmid = @m.xtail.xref.msky130_fd_pr__pfet_01v8_lvt[gm] / tail_iref
let tail_gmbid = @m.xtail.xref.msky130_fd_pr__pfet_01v8_lvt[gmbs] / tail_iref
let tail_vr = v(vdd) - v(xtail.stail)
let tail_iout = i(vtail)
let tail_lo = v(tdrain)
let tail_hi = tail_lo + 0.4
echo TAIL_OP $&tail_vsg $&tail_iref $&tail_gmid $&tail_gmbid $&tail_vr $&tail_iout $&tail_lo
set tail_lo = "$&tail_lo"
set tail_hi = "$&tail_hi"

dc vsinkd 0.25 0.6 0.35
echo SINK_DC $&i(vm3a) $&i(vm3b) $&i(vm4a) $&i(vm4b)

dc vtaild $tail_lo $tail_hi 0.4
echo TAIL_DC $&i(vtail)
.endc
.end
