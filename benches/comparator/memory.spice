offset of the comparator after a decision each way, at three decision levels

.param vdd=1.2
.param level=0.2 d=0 before=30m

* The first decision, on a 30 mV input, leaves DOUT at 1 (before > 0) or 0; the second is searched.
vsupply vdd 0 {vdd}
vinp inp 0 pwl(0 {vdd - level - before/2} 5n {vdd - level - before/2} 5.1n {vdd - level + d/2})
vinn inn 0 pwl(0 {vdd - level + before/2} 5n {vdd - level + before/2} 5.1n {vdd - level - d/2})
vclock clk 0 pulse(0 {vdd} 1n 20p 20p 3n 8n)
xdut inp inn clk dout vdd 0 cim_comparator

.control
set t_end = 12n

* levels below vdd: 1.18, 1.0 and 0.8 V at 1.2 V
foreach level 0.02 0.2 0.4
  if $level < 0.1
    set suffix = _hi
  else
    if $level > 0.3
      set suffix = _lo
    else
      set suffix = ""
    end
  end
  alterparam level = $level
  foreach before 0.03 -0.03
    alterparam before = $before
    set low = -0.06
    set high = 0.06
    let gap = $high - $low
    while gap > 5e-5
      let mid = ($low + $high)/2
      set mid = "$&mid"
      alterparam d = $mid
      reset
      tran 2p $t_end 0 2p
      let dout_end = -1
      meas tran dout_end find v(dout) at=$t_end
      if dout_end < 0
        echo "memory: no DOUT at $t_end"
        quit 1
      end
      let half = v(vdd)[0]/2
      if dout_end > half
        set low = $mid
      else
        set high = $mid
      end
      destroy all
      let gap = $high - $low
    end
    let offset = 500*($low + $high)
    if $before > 0
      set after_one = "$&offset"
      echo "offset_after_one{$suffix}_mv = $after_one"
    else
      let shift = $after_one - offset
      echo "offset_after_zero{$suffix}_mv = $&offset"
      echo "memory{$suffix}_mv = $&shift"
    end
  end
end
.endc
.end
