supply energy of one comparator decision, 5 mV input at 1.0 V common mode

.param vdd=1.2
.param cm=1.0 d=5m

* The first period decides the other way, so that DOUT and the set-reset latch switch in the second.
vsupply vdd 0 {vdd}
vinp inp 0 pwl(0 {cm - d/2} 15n {cm - d/2} 15.1n {cm + d/2})
vinn inn 0 pwl(0 {cm + d/2} 15n {cm + d/2} 15.1n {cm - d/2})
vclock clk 0 pulse(0 {vdd} 1n 20p 20p 9.98n 20n)
xdut inp inn clk dout vdd 0 cim_comparator

.control
tran 2p 41n 0 2p
let supply = v(vdd)[0]
let half = supply/2
meas tran charge_c integ i(vsupply) from=20n to=40n
meas tran t_decide_s trig v(clk) val=$&half rise=2 targ v(dout) val=$&half fall=1 td=21n
let e_decision_fj = -charge_c*supply*1e15
print e_decision_fj
.endc
.end
