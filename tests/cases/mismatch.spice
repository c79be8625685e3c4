drain currents of a pair of kit devices with their mismatch drawn
vgate g 0 {vdd}
vdrain_a da 0 {vdd}
vdrain_b db 0 {vdd}
xdut da db g 0 0 mismatch_pair
.control
op
let id_a_ua = -i(vdrain_a)*1e6
let id_b_ua = -i(vdrain_b)*1e6
print id_a_ua id_b_ua
.endc
.end
