read bitline charge sharing into the internal nodes of 16 rows storing 0

.include corner.spice
.include read_stack.spice

.subckt column rbl gate_upper gate_lower upper_length=1 lower_length=0.15
x1 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x2 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x3 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x4 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x5 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x6 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x7 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x8 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x9 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x10 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x11 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x12 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x13 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x14 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x15 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
x16 rbl gate_upper gate_lower read_row upper_length={upper_length} lower_length={lower_length}
.ends

* all ones until 1 ns, then all zeros
vsupply vdd 0 {vdd}
vq q 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* two operations, RWL 50 % to 50 % lasts teval
vprecharge precharge 0 pulse({vdd} 0 2n 20p 20p 1.5n 3n)
vrwl rwl 0 pulse(0 {vdd} 2.1n 30p 30p {teval-30p} 3n)
.model precharge_switch sw vt={vdd/2} vh=0.05 ron=100 roff=1e15

* The 190 fF line capacitor and the 16 cells make up about 200 fF.
cplanned rbl_planned 0 190f
splanned rbl_planned vdd precharge 0 precharge_switch
xplanned rbl_planned rwl q column

cfixed rbl_fixed 0 190f
sfixed rbl_fixed vdd precharge 0 precharge_switch
xfixed rbl_fixed q rwl column

cfixed_flipped rbl_fixed_flipped 0 190f
sfixed_flipped rbl_fixed_flipped vdd precharge 0 precharge_switch
xfixed_flipped rbl_fixed_flipped q rwl column upper_length=0.15 lower_length=1

* read current of a row storing 1 with x = 1 at rbl = vdd
vread_planned read_planned 0 {vdd}
xread_planned read_planned vdd vdd read_row
vread_flipped read_flipped 0 {vdd}
xread_flipped read_flipped vdd vdd read_row upper_length=0.15 lower_length=1

.control
set num_threads=1
tran 2p 6.6n
let high = 0.95*v(vdd)[0]
let half = 0.5*v(vdd)[0]
meas tran fall1 when v(rwl)=$&half fall=1
meas tran fall2 when v(rwl)=$&half fall=2
let sample1 = fall1 + 0.3n
let sample2 = fall2 + 0.3n

* RBL is sampled with RWL still high and 0.3 ns after RWL falls
foreach form planned fixed fixed_flipped
  meas tran start1_{$form} find v(rbl_{$form}) at=2.05n
  meas tran high1_{$form} find v(rbl_{$form}) when v(rwl)=$&high fall=1
  meas tran low1_{$form} find v(rbl_{$form}) at=$&sample1
  meas tran node_high1_{$form} find v(x{$form}.x1.node) when v(rwl)=$&high fall=1
  meas tran node_min1_{$form} min v(x{$form}.x1.node) from=2.05n to=$&sample1
  meas tran start2_{$form} find v(rbl_{$form}) at=5.05n
  meas tran high2_{$form} find v(rbl_{$form}) when v(rwl)=$&high fall=2
  meas tran low2_{$form} find v(rbl_{$form}) at=$&sample2
  let drop_high1_{$form}_mv = (start1_{$form} - high1_{$form})*1e3
  let drop_low1_{$form}_mv = (start1_{$form} - low1_{$form})*1e3
  let drop_high2_{$form}_mv = (start2_{$form} - high2_{$form})*1e3
  let drop_low2_{$form}_mv = (start2_{$form} - low2_{$form})*1e3
  print drop_high1_{$form}_mv drop_low1_{$form}_mv drop_high2_{$form}_mv drop_low2_{$form}_mv
end

let read_planned_ua = -i(vread_planned)[0]*1e6
let read_flipped_ua = -i(vread_flipped)[0]*1e6
print read_planned_ua read_flipped_ua
.endc
.end
