Case 1 THD at 400 mVpp 1 kHz, f_lower near 1 Hz, ff 85 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include stacks.inc
.include amps.inc
.temp 85
* The default gmin of 1 pS per junction is as large as the whole conductance a 1 Hz corner needs
.option gmin=1e-16 reltol=1e-4

vref ref 0 0.4
vin in 0 dc 0 ac 1 sin(0 2.02m 1k)

* fixed gate lines, absolute
vf1 ctl_f1 0 0.7496
vf4 ctl_f4 0 0.6807
vf8 ctl_f8 0 0.6479

* tracking offsets, same Vsg at rest as the fixed lines
vt1 ctl_t1 0 -0.3496
vt4 ctl_t4 0 -0.2807
vt8 ctl_t8 0 -0.2479
vp2 ctl_p2 0 -0.2820
vp4 ctl_p4 0 -0.2504

.control
set num_threads=1
set nfreqs = 10
set fourgridsize = 1024
set tags = ( f1 f4 f8 t1 t4 t8 p2 p4 d )

* small-signal corner
ac dec 50 1u 10k
foreach tag $tags
  meas ac gmid find vdb(out_$tag) at=1k
  let tgt = gmid - 3.0103
  meas ac fl_$tag when vdb(out_$tag)=$&tgt cross=1
end
destroy all

* early periods, then the long run
save v(out_f1) v(out_f4) v(out_f8) v(out_t1) v(out_t4) v(out_t8) v(out_p2) v(out_p4) v(out_d)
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
