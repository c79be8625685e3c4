decision time of the comparator, CLK rising to DOUT, 5 mV input at three decision levels

.param vdd=1.2
.param level=0.2 sign=1 d=5m

* The first decision sets DOUT against the sign of the second, which is the one timed.
vsupply vdd 0 {vdd}
vinp inp 0 pwl(0 {vdd - level - sign*d/2} 15n {vdd - level - sign*d/2} 15.1n {vdd - level + sign*d/2})
vinn inn 0 pwl(0 {vdd - level + sign*d/2} 15n {vdd - level + sign*d/2} 15.1n {vdd - level - sign*d/2})
vclock clk 0 pulse(0 {vdd} 1n 20p 20p 9.98n 20n)
xdut inp inn clk dout vdd 0 cim_comparator

.control
* levels below vdd: 1.18, 1.0 and 0.8 V at 1.2 V
foreach level 0.02 0.2 0.4
  if $level < 0.1
    set name = t_decide_hi_ns
  else
    if $level > 0.3
      set name = t_decide_lo_ns
    else
      set name = t_decide_ns
    end
  end
  alterparam level = $level
  set slowest = 0
  foreach sign 1 -1
    alterparam sign = $sign
    reset
    tran 2p 31n 0 2p
    let half = v(vdd)[0]/2
    if $sign > 0
      meas tran t_decide_s trig v(clk) val=$&half rise=2 targ v(dout) val=$&half fall=1 td=21n
    else
      meas tran t_decide_s trig v(clk) val=$&half rise=2 targ v(dout) val=$&half rise=1 td=21n
    end
    let t_ns = t_decide_s*1e9
    let slower = max(t_ns, $slowest)
    set slowest = "$&slower"
    destroy all
  end
  echo "$name = $slowest"
end
.endc
.end
