energy and delay of one row driver on its tile load

.param vdd=1.2

vinput high 0 {vdd}

* one pulse of 1 ns at 50 %
veval eval 0 pulse(0 {vdd} 1n 20p 20p 980p 10n)

* row 0 switches
vsupply_on vdd_on 0 {vdd}
xon high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eval high high high vdd_on 0 cim_tile16

* no row switches, for what eval costs alone
vsupply_off vdd_off 0 {vdd}
xoff 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eval high high high vdd_off 0 cim_tile16

* every row stores 1, rbl held at vdd
.ic v(xon.xc0.q)={vdd} v(xon.xc0.qb)=0 v(xoff.xc0.q)={vdd} v(xoff.xc0.qb)=0
.ic v(xon.xc1.q)={vdd} v(xon.xc1.qb)=0 v(xoff.xc1.q)={vdd} v(xoff.xc1.qb)=0
.ic v(xon.xc2.q)={vdd} v(xon.xc2.qb)=0 v(xoff.xc2.q)={vdd} v(xoff.xc2.qb)=0
.ic v(xon.xc3.q)={vdd} v(xon.xc3.qb)=0 v(xoff.xc3.q)={vdd} v(xoff.xc3.qb)=0
.ic v(xon.xc4.q)={vdd} v(xon.xc4.qb)=0 v(xoff.xc4.q)={vdd} v(xoff.xc4.qb)=0
.ic v(xon.xc5.q)={vdd} v(xon.xc5.qb)=0 v(xoff.xc5.q)={vdd} v(xoff.xc5.qb)=0
.ic v(xon.xc6.q)={vdd} v(xon.xc6.qb)=0 v(xoff.xc6.q)={vdd} v(xoff.xc6.qb)=0
.ic v(xon.xc7.q)={vdd} v(xon.xc7.qb)=0 v(xoff.xc7.q)={vdd} v(xoff.xc7.qb)=0
.ic v(xon.xc8.q)={vdd} v(xon.xc8.qb)=0 v(xoff.xc8.q)={vdd} v(xoff.xc8.qb)=0
.ic v(xon.xc9.q)={vdd} v(xon.xc9.qb)=0 v(xoff.xc9.q)={vdd} v(xoff.xc9.qb)=0
.ic v(xon.xc10.q)={vdd} v(xon.xc10.qb)=0 v(xoff.xc10.q)={vdd} v(xoff.xc10.qb)=0
.ic v(xon.xc11.q)={vdd} v(xon.xc11.qb)=0 v(xoff.xc11.q)={vdd} v(xoff.xc11.qb)=0
.ic v(xon.xc12.q)={vdd} v(xon.xc12.qb)=0 v(xoff.xc12.q)={vdd} v(xoff.xc12.qb)=0
.ic v(xon.xc13.q)={vdd} v(xon.xc13.qb)=0 v(xoff.xc13.q)={vdd} v(xoff.xc13.qb)=0
.ic v(xon.xc14.q)={vdd} v(xon.xc14.qb)=0 v(xoff.xc14.q)={vdd} v(xoff.xc14.qb)=0
.ic v(xon.xc15.q)={vdd} v(xon.xc15.qb)=0 v(xoff.xc15.q)={vdd} v(xoff.xc15.qb)=0

.control
tran 1p 6n 0 1p
let supply = v(high)[0]
let half = supply/2
meas tran charge_on_c integ i(vsupply_on) from=0.5n to=6n
meas tran charge_off_c integ i(vsupply_off) from=0.5n to=6n
meas tran t_rwl_s trig v(eval) val=$&half rise=1 targ v(xon.rwl0) val=$&half rise=1
let e_rowdrv_fj = (charge_off_c - charge_on_c)*supply*1e15
let t_rwl_ps = t_rwl_s*1e12
print e_rowdrv_fj t_rwl_ps
.endc
.end
