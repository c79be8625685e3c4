write time of the bitcell, each way

.param vdd=1.2

vsupply vdd 0 {vdd}

* WWL stays high for the low half of the 20 ns clock period, so a slower write fails the run.
vword wwl 0 pulse(0 {vdd} 100p 20p 20p 9.9n 20n)

* 0 written over a stored 1
vbit_zero wbl_zero 0 0
vbitbar_zero wblb_zero 0 {vdd}
xzero wbl_zero wblb_zero vdd wwl 0 vdd 0 cim_bitcell
.ic v(xzero.q)={vdd} v(xzero.qb)=0

* 1 written over a stored 0
vbit_one wbl_one 0 {vdd}
vbitbar_one wblb_one 0 0
xone wbl_one wblb_one vdd wwl 0 vdd 0 cim_bitcell
.ic v(xone.q)=0 v(xone.qb)={vdd}

.control
tran 0.5p 10n 0 0.5p
let half = v(vdd)[0]/2
let split_zero = v(xzero.q) - v(xzero.qb)
let split_one = v(xone.q) - v(xone.qb)
meas tran t_write_zero_s trig v(wwl) val=$&half rise=1 targ split_zero val=0 fall=1
meas tran t_write_one_s trig v(wwl) val=$&half rise=1 targ split_one val=0 rise=1
let t_write_zero_ps = t_write_zero_s*1e12
let t_write_one_ps = t_write_one_s*1e12
let t_write_ps = max(t_write_zero_ps, t_write_one_ps)
print t_write_ps t_write_zero_ps t_write_one_ps
.endc
.end
