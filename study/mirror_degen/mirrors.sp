* SINK MIRROR
.subckt sink_unit8 d g s vss wu=1 lu=1
x1 d g s vss sky130_fd_pr__nfet_01v8_lvt w={wu} l={lu}
x2 d g s vss sky130_fd_pr__nfet_01v8_lvt w={wu} l={lu}
x3 d g s vss sky130_fd_pr__nfet_01v8_lvt w={wu} l={lu}
x4 d g s vss sky130_fd_pr__nfet_01v8_lvt w={wu} l={lu}
x5 d g s vss sky130_fd_pr__nfet_01v8_lvt w={wu} l={lu}
x6 d g s vss sky130_fd_pr__nfet_01v8_lvt w={wu} l={lu}
x7 d g s vss sky130_fd_pr__nfet_01v8_lvt w={wu} l={lu}
x8 d g s vss sky130_fd_pr__nfet_01v8_lvt w={wu} l={lu}
.ends sink_unit8

.subckt res_seg2 top bottom sub lseg=1
x1 top n1 sub sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
x2 n1 bottom sub sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
.ends res_seg2

.subckt res_seg8 top bottom sub lseg=1
x1 top n1 sub sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
x2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
x3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
x4 n3 n4 sub sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
x5 n4 n5 sub sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
x6 n5 n6 sub sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
x7 n6 n7 sub sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
x8 n7 bottom sub sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
.ends res_seg8

* Each sink is 8 units over 2 segments, the reference 1 unit over 16 segments.
.subckt sink_mirror ref da db dc dd vss wu=1 lu=1 lseg=1
xref ref ref sref vss sky130_fd_pr__nfet_01v8_lvt w={wu} l={lu}
xrref1 sref rmid vss res_seg8 lseg={lseg}
xrref2 rmid vss vss res_seg8 lseg={lseg}

xm3a da ref sa vss sink_unit8 wu={wu} lu={lu}
xm3b db ref sb vss sink_unit8 wu={wu} lu={lu}
xm4a dc ref sc vss sink_unit8 wu={wu} lu={lu}
xm4b dd ref sd vss sink_unit8 wu={wu} lu={lu}

xr2 sa vss vss res_seg2 lseg={lseg}
xr3 sb vss vss res_seg2 lseg={lseg}
xr4 sc vss vss res_seg2 lseg={lseg}
xr5 sd vss vss res_seg2 lseg={lseg}
.ends sink_mirror

* TAIL MIRROR
.subckt tail_unit8 d g s vdd wu=1 lu=1
x1 d g s vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l={lu}
x2 d g s vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l={lu}
x3 d g s vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l={lu}
x4 d g s vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l={lu}
x5 d g s vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l={lu}
x6 d g s vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l={lu}
x7 d g s vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l={lu}
x8 d g s vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l={lu}
.ends tail_unit8

* The tail is 32 units over 1 segment, the reference 1 unit over 32 segments.
* Resistor substrate terminals go to vss, also for the segments that sit at vdd.
.subckt tail_mirror ref out vdd vss wu=1 lu=1 lseg=1
xref ref ref sref vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l={lu}
xrref1 vdd r1 vss res_seg8 lseg={lseg}
xrref2 r1 r2 vss res_seg8 lseg={lseg}
xrref3 r2 r3 vss res_seg8 lseg={lseg}
xrref4 r3 sref vss res_seg8 lseg={lseg}

xm1 out ref stail vdd tail_unit8 wu={wu} lu={lu}
xm2 out ref stail vdd tail_unit8 wu={wu} lu={lu}
xm3 out ref stail vdd tail_unit8 wu={wu} lu={lu}
xm4 out ref stail vdd tail_unit8 wu={wu} lu={lu}

xr1 vdd stail vss sky130_fd_pr__res_xhigh_po_0p69 l={lseg}
.ends tail_mirror
