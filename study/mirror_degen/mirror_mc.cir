degenerated sink and tail mirrors, tt mismatch over fixed seeds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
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

* The circuit is parsed before .control runs, so set rndseed alone leaves the first draw
* unseeded. setseed followed by mc_source redraws every instance from the fixed seed.
.control
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  set rndseed = $seed
  setseed $seed
  mc_source
  op
  echo MC $seed $&i(vm3a) $&i(vm3b) $&i(vm4a) $&i(vm4b) $&i(vtail)
  destroy all
end
.endc
.end
