Case 1 gate bias sweep for the shared-well stack, tt 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include stacks.inc
.temp 27
* The default gmin of 1 pS per junction is as large as the whole conductance a 1 Hz corner needs
.option gmin=1e-16

vref ref 0 0.4
vin in 0 dc 0 ac 1
vsg vsg 0 0
Eg_w8 ctl_w8 ref vsg 0 -1

Cin_w8 in inm_w8 20p
Cf_w8 out_w8 inm_w8 200f
Eamp_w8 out_w8 ref ref inm_w8 1e4
Xr_w8 out_w8 inm_w8 ctl_w8 fixed8well

.control
set num_threads=1
echo "row vsg w8"
let v = -0.1
while v < 0.2001
  alter vsg dc = $&v
  ac dec 50 1u 10k
  meas ac gmid find vdb(out_w8) at=1k
  let tgt = gmid - 3.0103
  meas ac fl_w8 when vdb(out_w8)=$&tgt cross=1
  echo "row $&v $&fl_w8"
  destroy all
  let v = v + 0.005
end
.endc
.end
