* Capacitive-feedback amplifiers with ideal op-amp, one per pseudo-resistor variant
* Bias node ctl_<tag> is the absolute gate line for fixed stacks and the
* gate-to-source offset for tracking stacks and pairs

Cin_f1 in inm_f1 20p
Cf_f1 out_f1 inm_f1 200f
Eamp_f1 out_f1 ref ref inm_f1 1e4
Xr_f1 out_f1 inm_f1 ctl_f1 fixed1

Cin_f4 in inm_f4 20p
Cf_f4 out_f4 inm_f4 200f
Eamp_f4 out_f4 ref ref inm_f4 1e4
Xr_f4 out_f4 inm_f4 ctl_f4 fixed4

Cin_f8 in inm_f8 20p
Cf_f8 out_f8 inm_f8 200f
Eamp_f8 out_f8 ref ref inm_f8 1e4
Xr_f8 out_f8 inm_f8 ctl_f8 fixed8

Cin_t1 in inm_t1 20p
Cf_t1 out_t1 inm_t1 200f
Eamp_t1 out_t1 ref ref inm_t1 1e4
Xr_t1 out_t1 inm_t1 ctl_t1 track1

Cin_t4 in inm_t4 20p
Cf_t4 out_t4 inm_t4 200f
Eamp_t4 out_t4 ref ref inm_t4 1e4
Xr_t4 out_t4 inm_t4 ctl_t4 track4

Cin_t8 in inm_t8 20p
Cf_t8 out_t8 inm_t8 200f
Eamp_t8 out_t8 ref ref inm_t8 1e4
Xr_t8 out_t8 inm_t8 ctl_t8 track8

Cin_p2 in inm_p2 20p
Cf_p2 out_p2 inm_p2 200f
Eamp_p2 out_p2 ref ref inm_p2 1e4
Xr_p2 out_p2 inm_p2 ctl_p2 pair2

Cin_p4 in inm_p4 20p
Cf_p4 out_p4 inm_p4 200f
Eamp_p4 out_p4 ref ref inm_p4 1e4
Xr_p4 out_p4 inm_p4 ctl_p4 pair4

Cin_d in inm_d 20p
Cf_d out_d inm_d 200f
Eamp_d out_d ref ref inm_d 1e4
Xr_d out_d inm_d diodepair
