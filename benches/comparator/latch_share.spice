input-referred offset of a 10 mV threshold shift in each device of the comparator

.param vdd=1.2
.param w_tail=3 l_tail=0.15 nf_tail=2
.param w_input=16 l_input=1 nf_input=4
.param w_latch_n=16 l_latch_n=0.15 nf_latch_n=4
.param w_latch_p=2 l_latch_p=0.15 nf_latch_p=1
.param w_reset=24 l_reset=0.15 nf_reset=6
.param w_reset_x=8 l_reset_x=0.15 nf_reset_x=2
.param w_nand_p=0.84 w_nand_n=0.84 l_nand=0.15
.param t_edge=20p

* the kit's threshold mismatch sigma in mV, W and L in um
.param sigma_lvt = {5.456/sqrt(w_input*l_input)}
.param sigma_latch_n = {5.456/sqrt(w_latch_n*l_latch_n)}
.param sigma_latch_p = {5.856/sqrt(w_latch_p*l_latch_p)}
.param sigma_reset = {5.856/sqrt(w_reset*l_reset)}
.param sigma_reset_x = {5.856/sqrt(w_reset_x*l_reset_x)}
.csparam sigma_mip = {sigma_lvt}
.csparam sigma_mnp = {sigma_latch_n}
.csparam sigma_mnn = {sigma_latch_n}
.csparam sigma_mpp = {sigma_latch_p}
.csparam sigma_mpn = {sigma_latch_p}
.csparam sigma_mrp = {sigma_reset}
.csparam sigma_mrn = {sigma_reset}
.csparam sigma_mrxp = {sigma_reset_x}
.csparam sigma_mrxn = {sigma_reset_x}

* kit devices with the diffusion that xschem's kit symbols give
.subckt nfet d g s b w=1 l=0.15 nf=1
x1 d g s b sky130_fd_pr__nfet_01v8 W={w} L={l} nf={nf} ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)} nrd={0.29/w} nrs={0.29/w}
.ends
.subckt nfet_lvt d g s b w=1 l=0.15 nf=1
x1 d g s b sky130_fd_pr__nfet_01v8_lvt W={w} L={l} nf={nf} ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)} nrd={0.29/w} nrs={0.29/w}
.ends
.subckt pfet d g s b w=1 l=0.15 nf=1
x1 d g s b sky130_fd_pr__pfet_01v8 W={w} L={l} nf={nf} ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)} nrd={0.29/w} nrs={0.29/w}
.ends

* cim_comparator with a source in series with every gate but the tail's and the set-reset latch's
.subckt shifted_comparator INP INN CLK DOUT VDD VSS
* A positive source raises the threshold magnitude: it lowers an n gate and raises a p gate.
vshift_mip INP gip 0
vshift_min INN gin 0
vshift_mnp ON gnp 0
vshift_mnn OP gnn 0
vshift_mpp gpp ON 0
vshift_mpn gpn OP 0
vshift_mrp grp CLK 0
vshift_mrn grn CLK 0
vshift_mrxp grxp CLK 0
vshift_mrxn grxn CLK 0
XMT TAIL CLK VSS VSS nfet w={w_tail} l={l_tail} nf={nf_tail}
XMIP XP gip TAIL VSS nfet_lvt w={w_input} l={l_input} nf={nf_input}
XMIN XN gin TAIL VSS nfet_lvt w={w_input} l={l_input} nf={nf_input}
XMNP OP gnp XP VSS nfet_lvt w={w_latch_n} l={l_latch_n} nf={nf_latch_n}
XMNN ON gnn XN VSS nfet_lvt w={w_latch_n} l={l_latch_n} nf={nf_latch_n}
XMPP OP gpp VDD VDD pfet w={w_latch_p} l={l_latch_p} nf={nf_latch_p}
XMPN ON gpn VDD VDD pfet w={w_latch_p} l={l_latch_p} nf={nf_latch_p}
XMRP OP grp VDD VDD pfet w={w_reset} l={l_reset} nf={nf_reset}
XMRN ON grn VDD VDD pfet w={w_reset} l={l_reset} nf={nf_reset}
XMRXP XP grxp VDD VDD pfet w={w_reset_x} l={l_reset_x} nf={nf_reset_x}
XMRXN XN grxn VDD VDD pfet w={w_reset_x} l={l_reset_x} nf={nf_reset_x}
XMSA1 DOUT ON VDD VDD pfet w={w_nand_p} l={l_nand}
XMSA2 DOUT DOUTB VDD VDD pfet w={w_nand_p} l={l_nand}
XMSA3 DOUT DOUTB SA VSS nfet w={w_nand_n} l={l_nand}
XMSA4 SA ON VSS VSS nfet w={w_nand_n} l={l_nand}
XMSB1 DOUTB OP VDD VDD pfet w={w_nand_p} l={l_nand}
XMSB2 DOUTB DOUT VDD VDD pfet w={w_nand_p} l={l_nand}
XMSB3 DOUTB DOUT SB VSS nfet w={w_nand_n} l={l_nand}
XMSB4 SB OP VSS VSS nfet w={w_nand_n} l={l_nand}
.ends

vsupply vdd 0 {vdd}
vinp inp 0 1
vinn inn 0 1
vclock clk 0 pulse(0 {vdd} 100p {t_edge} {t_edge} 10n 20n)
xdut inp inn clk dout vdd 0 shifted_comparator

.control
set devices = ( mip mnp mnn mpp mpn mrp mrn mrxp mrxn )
set t_end = 3n

foreach level 1.18 1.0 0.8
  if $level > 1.1
    set suffix = _hi
  else
    if $level < 0.9
      set suffix = _lo
    else
      set suffix = ""
    end
  end
  set index = 0
  let latch = 0
  foreach device none $devices
    if $index > 0
      alter v.xdut.vshift_{$device} dc = 0.01
    end

    * the low end must give DOUT = 1 and the high end DOUT = 0
    set low = -0.06
    set high = 0.06
    set flips = 0
    set weight = 1
    foreach edge $low $high
      let inp = $level + $edge/2
      let inn = $level - $edge/2
      alter vinp dc = $&inp
      alter vinn dc = $&inn
      tran 2p $t_end 0 2p
      let half = v(vdd)[0]/2
      let dout_end = v(dout)[length(v(dout)) - 1]
      let count = $flips
      if $weight eq 1
        if dout_end > half
          let count = count + 1
        end
      else
        if dout_end < half
          let count = count + 2
        end
      end
      set flips = "$&count"
      set weight = 2
      destroy all
    end
    if $flips ne 3
      echo "latch_share: no flip between $low and $high V at $level V, device $device"
      quit 1
    end

    * bisection on d, DOUT = 1 below the offset
    let gap = $high - $low
    while gap > 5e-5
      let mid = ($low + $high)/2
      set mid = "$&mid"
      let inp = $level + $mid/2
      let inn = $level - $mid/2
      alter vinp dc = $&inp
      alter vinn dc = $&inn
      tran 2p $t_end 0 2p
      let half = v(vdd)[0]/2
      let dout_end = v(dout)[length(v(dout)) - 1]
      if dout_end > half
        set low = $mid
      else
        set high = $mid
      end
      destroy all
      let gap = $high - $low
    end
    let offset = 500*($low + $high)

    if $index > 0
      let share = offset - $base
      echo "share_{$device}{$suffix}_mv = $&share"
      alter v.xdut.vshift_{$device} dc = 0
      let part = (share*sigma_{$device}/10)^2
      if $index > 1
        let latch = latch + part
      else
        let pair = 2*part
      end
    else
      set base = "$&offset"
      echo "offset{$suffix}_mv = $base"
    end
    let index = $index + 1
    set index = "$&index"
  end
  let latch_sigma = sqrt(latch)
  let estimate = sqrt(latch + pair)
  echo "latch_sigma{$suffix}_mv = $&latch_sigma"
  echo "offset_sigma_estimate{$suffix}_mv = $&estimate"
end
.endc
.end
