Case 1 THD of the shared-well stack at 400 mVpp 1 kHz, tt 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include stacks.inc
.temp 27
* The default gmin of 1 pS per junction is as large as the whole conductance a 1 Hz corner needs
.option gmin=1e-16 reltol=1e-4

vref ref 0 0.4
vin in 0 dc 0 ac 1 sin(0 2.02m 1k)

* gate lines from case1_well_tune_tt.cir, f_lower 1 Hz and 50 Hz
vg_w8a ctl_w8a 0 0.4311
vg_w8b ctl_w8b 0 0.2322

Cin_w8a in inm_w8a 20p
Cf_w8a out_w8a inm_w8a 200f
Eamp_w8a out_w8a ref ref inm_w8a 1e4
Xr_w8a out_w8a inm_w8a ctl_w8a fixed8well

Cin_w8b in inm_w8b 20p
Cf_w8b out_w8b inm_w8b 200f
Eamp_w8b out_w8b ref ref inm_w8b 1e4
Xr_w8b out_w8b inm_w8b ctl_w8b fixed8well

.control
set num_threads=1
set nfreqs = 10
set fourgridsize = 1024
set tags = ( w8a w8b )

ac dec 50 1u 10k
foreach tag $tags
  meas ac gmid find vdb(out_$tag) at=1k
  let tgt = gmid - 3.0103
  meas ac fl_$tag when vdb(out_$tag)=$&tgt cross=1
end
destroy all

save v(out_w8a) v(out_w8b)
foreach tstop 0.02 2
  echo "==== tran to $tstop s"
  tran 2u $tstop 0 2u
  let tend = $tstop
  let tlast = tend - 1m
  foreach tag $tags
    meas tran dc_$tag avg v(out_$tag) from=$&tlast to=$&tend
    meas tran pp_$tag pp v(out_$tag) from=$&tlast to=$&tend
    fourier 1k v(out_$tag)
  end
  if $tstop > 0.1
    foreach tw 0.1 0.25 0.5 1 1.5
      let tb = $tw - 1m
      echo "---- output DC over the period ending at $tw s"
      foreach tag $tags
        meas tran dcat_$tag avg v(out_$tag) from=$&tb to=$tw
      end
    end
  end
  destroy all
end
.endc
.end
