Case 1 gate bias sweep for f_lower, ff 85 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include stacks.inc
.include amps.inc
.temp 85
* The default gmin of 1 pS per junction is as large as the whole conductance a 1 Hz corner needs
.option gmin=1e-16

vref ref 0 0.4
vin in 0 dc 0 ac 1
vsgt vsgt 0 0
vsgp vsgp 0 0
Ef1 ctl_f1 ref vsgt 0 -1
Ef4 ctl_f4 ref vsgt 0 -1
Ef8 ctl_f8 ref vsgt 0 -1
Vt1 ctl_t1 vsgt 0
Vt4 ctl_t4 vsgt 0
Vt8 ctl_t8 vsgt 0
Vp2 ctl_p2 vsgp 0
Vp4 ctl_p4 vsgp 0

.control
set num_threads=1
set wr_singlescale
echo "row vsg f1 f4 f8 p2 p4 d"
let v = -0.5
while v < 0.0001
  alter vsgt dc = $&v
  alter vsgp dc = $&v
  ac dec 50 1u 10k
  foreach tag f1 f4 f8 p2 p4 d
    meas ac gmid find vdb(out_$tag) at=1k
    let tgt = gmid - 3.0103
    meas ac fl_$tag when vdb(out_$tag)=$&tgt cross=1
  end
  echo "row $&v $&fl_f1 $&fl_f4 $&fl_f8 $&fl_p2 $&fl_p4 $&fl_d"
  destroy all
  let v = v + 0.005
end
.endc
.end
