Case 2 non-inverting input start-up through the pseudo-resistor, tt 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include stacks.inc
.temp 27
* The default gmin of 1 pS per junction is as large as the whole conductance a 1 Hz corner needs
.option gmin=1e-16

* Gate biases from case1_tune_tt.cir, f_lower 1 Hz and 50 Hz with Cf = 200 fF
vref ref 0 0.4

* 1 Hz set
vgf8a gf8a 0 0.3811
vst8a st8a 0 0.0189
vsp4a sp4a 0 0.0168
Xf8a ref inp_f8a gf8a fixed8
Xt8a ref inp_t8a st8a track8
Xp4a ref inp_p4a sp4a pair4
Cf8a inp_f8a 0 20.2p
Ct8a inp_t8a 0 20.2p
Cp4a inp_p4a 0 20.2p

* 50 Hz set
vgf8b gf8b 0 0.2318
vst8b st8b 0 0.1682
vsp4b sp4b 0 0.1688
Xf8b ref inp_f8b gf8b fixed8
Xt8b ref inp_t8b st8b track8
Xp4b ref inp_p4b sp4b pair4
Cf8b inp_f8b 0 20.2p
Ct8b inp_t8b 0 20.2p
Cp4b inp_p4b 0 20.2p

.ic v(inp_f8a)=0 v(inp_t8a)=0 v(inp_p4a)=0 v(inp_f8b)=0 v(inp_t8b)=0 v(inp_p4b)=0

.control
set num_threads=1
save v(inp_f8a) v(inp_t8a) v(inp_p4a) v(inp_f8b) v(inp_t8b) v(inp_p4b)
tran 10m 1000 uic
foreach tag f8a t8a p4a f8b t8b p4b
  meas tran t300m_$tag when v(inp_$tag)=0.3 cross=1
  meas tran t390m_$tag when v(inp_$tag)=0.39 cross=1
  meas tran v10s_$tag find v(inp_$tag) at=10
  meas tran v100s_$tag find v(inp_$tag) at=100
  meas tran vend_$tag find v(inp_$tag) at=1000
end
.endc
.end
