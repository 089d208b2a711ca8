res_array member values at 0.1 V
vr2 r2a 0 0.1
vr3 r3a 0 0.1
vr4 r4a 0 0.1
vr5 r5a 0 0.1
xdut r2a 0 r3a 0 r4a 0 r5a 0 0 res_array

.control
op
let r2_kohm = -0.1 / i(vr2) / 1e3
let r3_kohm = -0.1 / i(vr3) / 1e3
let r4_kohm = -0.1 / i(vr4) / 1e3
let r5_kohm = -0.1 / i(vr5) / 1e3
print r2_kohm r3_kohm r4_kohm r5_kohm
.endc
.end
