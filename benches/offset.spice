input-referred offset of the comparator at the decision levels of T = 0, 8 and 15

.param vdd=1.2
.param cm=1.0 d=0

vsupply vdd 0 {vdd}
vinp inp 0 {cm + d/2}
vinn inn 0 {cm - d/2}
vclock clk 0 pulse(0 {vdd} 100p 20p 20p 10n 20n)
xdut inp inn clk dout vdd 0 cim_comparator

.control
set t_end = 3n

foreach level 1.18 1.0 0.8
  if $level > 1.1
    set name = offset_hi_mv
  else
    if $level < 0.9
      set name = offset_lo_mv
    else
      set name = offset_mv
    end
  end
  alterparam cm = $level

  * Each trial resets, so that DOUT comes from this decision alone. A failed measure leaves
  * dout_end at -1 and ends the run.
  set low = -0.06
  set high = 0.06
  set first = 1
  set flips = 0
  foreach edge $low $high
    alterparam d = $edge
    reset
    tran 2p $t_end 0 2p
    let dout_end = -1
    meas tran dout_end find v(dout) at=$t_end
    if dout_end < 0
      echo "offset: no DOUT at $t_end"
      quit 1
    end
    let half = v(vdd)[0]/2
    let count = $flips
    if $first eq 1
      if dout_end > half
        let count = count + 1
      end
    else
      if dout_end < half
        let count = count + 2
      end
    end
    set flips = "$&count"
    set first = 0
    destroy all
  end
  if $flips ne 3
    echo "offset: DOUT does not flip between $low and $high V at $level V"
    quit 1
  end

  * bisection to 0.05 mV, DOUT = 1 below the offset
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
      echo "offset: no DOUT at $t_end"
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
  echo "$name = $&offset"
end
.endc
.end
