input-referred offset of the comparator 20 mV under the supply, CLK from a driver of the column's devices

.param vdd=1.2
.param d=0

* The level of the lowest threshold is a line precharged to the supply less 20 mV.
vsupply vdd 0 {vdd}
vinp inp 0 {vdd - 0.02 + d/2}
vinn inn 0 {vdd - 0.02 - d/2}

* CLK low for 3 ns and high for 10 ns, a 100 ps edge through two inverters of the column's devices
* in fingers of at most 4 um, which stand in for cim_timing's driver into the comparator's CLK load
vedge edge 0 pulse(0 {vdd} 3n 100p 100p 10n 20n)
xclock edge clk vdd 0 clock_driver
xdut inp inn clk dout vdd 0 cim_comparator

* DOUT drives a kit inverter and the wire to it
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2
cdout dout 0 5f

.subckt clock_driver in out vdd vss
xn1 middle in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1 middle in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xn2 out middle vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp2 out middle vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
.ends

.control
set t_end = 13n

* Each trial resets, so that DOUT comes from this decision alone. A failed measure leaves
* dout_end at -1 and ends the run; a settled DOUT may undershoot VSS by some microvolts.
* The 20 ps maximum step moved the found offset by at most 0.03 mV against 2 ps, on two
* seeds at ss_hot, and makes a search about six times shorter.
set low = -0.06
set high = 0.06
set first = 1
set flips = 0
foreach bound $low $high
  alterparam d = $bound
  reset
  tran 2p $t_end 0 20p
  let dout_end = -1
  meas tran dout_end find v(dout) at=$t_end
  if dout_end < -0.5
    echo "offset_top: no DOUT at $t_end"
    quit 1
  end
  let half = v(vdd)[0]/2
  let count = $flips
  if $first eq 1
    if dout_end > half
      let count = count + 1
    end

    * the CLK edge that the driver gives, 10 to 90 %
    let clock_low = 0.1*v(vdd)[0]
    let clock_high = 0.9*v(vdd)[0]
    meas tran clock_rise trig v(clk) val=$&clock_low rise=1 targ v(clk) val=$&clock_high rise=1
    let rise_ps = clock_rise*1e12
    echo "clk_rise_ps = $&rise_ps"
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
  echo "offset_top: DOUT does not flip between $low and $high V"
  quit 1
end

* successive approximation to 0.05 mV, DOUT = 1 below the offset
let gap = $high - $low
while gap > 5e-5
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam d = $mid
  reset
  tran 2p $t_end 0 20p
  let dout_end = -1
  meas tran dout_end find v(dout) at=$t_end
  if dout_end < -0.5
    echo "offset_top: no DOUT at $t_end"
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
echo "offset_top_mv = $&offset"
.endc
.end
