read currents of the bitcell and the reference cell

.param vdd=1.2

vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}

* WWL is 0 and both write bit lines are at vdd in every cell.

* stored 1, rwl at vdd
vread_one rbl_one 0 {vdd}
xone vdd vdd rbl_one 0 vdd vdd 0 cim_bitcell

* stored 1, rwl at vdd/2
vread_half rbl_half 0 {vdd}
xhalf vdd vdd rbl_half 0 half vdd 0 cim_bitcell

* stored 0, rwl at vdd
vread_zero rbl_zero 0 {vdd}
xzero vdd vdd rbl_zero 0 vdd vdd 0 cim_bitcell

* reference cell, rwl at vdd
vread_ref rbl_ref 0 {vdd}
xref rbl_ref vdd vdd 0 cim_refcell

* The latch is bistable and the write port is off, so the stored bit is set by a nodeset.
.nodeset v(xone.q)={vdd} v(xone.qb)=0
.nodeset v(xhalf.q)={vdd} v(xhalf.qb)=0
.nodeset v(xzero.q)=0 v(xzero.qb)={vdd}

.control
op
let i_read_ua = -i(vread_one)*1e6
let i_read_half_ua = -i(vread_half)*1e6
let i_ref_ua = -i(vread_ref)*1e6
let i_off_na = -i(vread_zero)*1e9
print i_read_ua i_read_half_ua i_ref_ua i_off_na

* stored states, for the log
print v(xone.q) v(xhalf.q) v(xzero.q)
.endc
.end
