bias of the comparator's input pair when the latch n devices begin to conduct, schematic level

.param vdd=1.2
.param cm=1.0

vsupply vdd 0 {vdd}
vinp inp 0 {cm}
vinn inn 0 {cm}
vclock clk 0 pulse(0 {vdd} 100p 20p 20p 10n 20n)
xdut inp inn clk dout vdd 0 cim_comparator

.control
* The instance names are the schematic's, so this deck runs on the xschem netlist only.
* ngspice drops a save list at reset, so it is given again after each.
foreach level 1.0 0.8
  if $level < 0.9
    set suffix = _lo
  else
    set suffix = ""
  end
  alterparam cm = $level
  reset
  save v(vdd) v(clk) v(xdut.tail) v(xdut.xp) @m.xdut.xmnp.msky130_fd_pr__nfet_01v8_lvt[id]
  tran 1p 1n 0 1p

  * the latch n devices are taken to conduct once MNP's channel carries 10 uA
  let latch_current = @m.xdut.xmnp.msky130_fd_pr__nfet_01v8_lvt[id]
  let half = v(vdd)[0]/2
  meas tran t_clock when v(clk)=$&half rise=1
  meas tran t_latch when latch_current=10u rise=1
  meas tran tail_at find v(xdut.tail) at=t_latch
  meas tran xp_at find v(xdut.xp) at=t_latch
  let vgs = $level - tail_at
  let vds = xp_at - tail_at
  let after = (t_latch - t_clock)*1e9
  echo "pair_vgs{$suffix}_v = $&vgs"
  echo "pair_vds{$suffix}_v = $&vds"
  echo "latch_after_clock{$suffix}_ns = $&after"
  destroy all
end
.endc
.end
