read bitline disturb of rows rewritten from 1 to 0

.param vdd=1.2

vsupply vdd 0 {vdd}
vinput high 0 {vdd}

* write 1, read, write the second pattern, read
* EVAL lasts 2 ns, so that RWL rises fully at ss_cold, where the driver takes about 0.9 ns.
vword word 0 pwl(0 0 0.5n 0 0.52n {vdd} 1.5n {vdd} 1.52n 0 6.5n 0 6.52n {vdd} 7.5n {vdd} 7.52n 0)
veval eval 0 pwl(0 0 2.5n 0 2.52n {vdd} 4.5n {vdd} 4.52n 0 8.5n 0 8.52n {vdd} 10.5n {vdd} 10.52n 0)
vprecharge precharge 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 5.5n 0 5.52n {vdd} 8n {vdd} 8.02n 0)
.model precharge_switch sw vt={vdd/2} vh=0.05 ron=100 roff=1e15

* rewritten to 0
vbit_zeros wbl_zeros 0 pwl(0 {vdd} 6n {vdd} 6.02n 0)
vbitbar_zeros wblb_zeros 0 pwl(0 0 6n 0 6.02n {vdd})
crbl_zeros rbl_zeros 0 200f
sprecharge_zeros rbl_zeros high precharge 0 precharge_switch
xzeros high high high high high high high high high high high high high high high high word word word word word word word word word word word word word word word word eval wbl_zeros wblb_zeros rbl_zeros vdd 0 cim_tile16

* rewritten to 1
crbl_ones rbl_ones 0 200f
sprecharge_ones rbl_ones high precharge 0 precharge_switch
xones high high high high high high high high high high high high high high high high word word word word word word word word word word word word word word word word eval high 0 rbl_ones vdd 0 cim_tile16

* every row starts at 0
.ic v(xzeros.xc0.q)=0 v(xzeros.xc0.qb)={vdd} v(xones.xc0.q)=0 v(xones.xc0.qb)={vdd}
.ic v(xzeros.xc1.q)=0 v(xzeros.xc1.qb)={vdd} v(xones.xc1.q)=0 v(xones.xc1.qb)={vdd}
.ic v(xzeros.xc2.q)=0 v(xzeros.xc2.qb)={vdd} v(xones.xc2.q)=0 v(xones.xc2.qb)={vdd}
.ic v(xzeros.xc3.q)=0 v(xzeros.xc3.qb)={vdd} v(xones.xc3.q)=0 v(xones.xc3.qb)={vdd}
.ic v(xzeros.xc4.q)=0 v(xzeros.xc4.qb)={vdd} v(xones.xc4.q)=0 v(xones.xc4.qb)={vdd}
.ic v(xzeros.xc5.q)=0 v(xzeros.xc5.qb)={vdd} v(xones.xc5.q)=0 v(xones.xc5.qb)={vdd}
.ic v(xzeros.xc6.q)=0 v(xzeros.xc6.qb)={vdd} v(xones.xc6.q)=0 v(xones.xc6.qb)={vdd}
.ic v(xzeros.xc7.q)=0 v(xzeros.xc7.qb)={vdd} v(xones.xc7.q)=0 v(xones.xc7.qb)={vdd}
.ic v(xzeros.xc8.q)=0 v(xzeros.xc8.qb)={vdd} v(xones.xc8.q)=0 v(xones.xc8.qb)={vdd}
.ic v(xzeros.xc9.q)=0 v(xzeros.xc9.qb)={vdd} v(xones.xc9.q)=0 v(xones.xc9.qb)={vdd}
.ic v(xzeros.xc10.q)=0 v(xzeros.xc10.qb)={vdd} v(xones.xc10.q)=0 v(xones.xc10.qb)={vdd}
.ic v(xzeros.xc11.q)=0 v(xzeros.xc11.qb)={vdd} v(xones.xc11.q)=0 v(xones.xc11.qb)={vdd}
.ic v(xzeros.xc12.q)=0 v(xzeros.xc12.qb)={vdd} v(xones.xc12.q)=0 v(xones.xc12.qb)={vdd}
.ic v(xzeros.xc13.q)=0 v(xzeros.xc13.qb)={vdd} v(xones.xc13.q)=0 v(xones.xc13.qb)={vdd}
.ic v(xzeros.xc14.q)=0 v(xzeros.xc14.qb)={vdd} v(xones.xc14.q)=0 v(xones.xc14.qb)={vdd}
.ic v(xzeros.xc15.q)=0 v(xzeros.xc15.qb)={vdd} v(xones.xc15.q)=0 v(xones.xc15.qb)={vdd}

.control
tran 1p 12n 0 1p
meas tran before_zeros_v find v(rbl_zeros) at=8.45n
meas tran before_ones_v find v(rbl_ones) at=8.45n
meas tran after_ones_v find v(rbl_ones) at=11.9n

* RBL of the rewritten rows may move either way, so the largest departure is taken.
let departure = abs(v(rbl_zeros) - before_zeros_v)
meas tran departure_zeros_v max departure from=8.45n to=11.9n
let disturb_mv = departure_zeros_v*1e3
let rbl_fall_ones_mv = (before_ones_v - after_ones_v)*1e3
print disturb_mv rbl_fall_ones_mv
.endc
.end
