input capacitance of INP at three decision levels, in reset and after the decision, and of CLK

.param vdd=1.2
.param level=0.2 clock=0

vsupply vdd 0 {vdd}
vinp inp 0 dc {vdd - level} ac 1
vinn inn 0 {vdd - level}
vclock clk 0 dc {clock*vdd} ac 0
xdut inp inn clk dout vdd 0 cim_comparator

* Reset is the state while RBL evaluates. After the decision XP, XN and TAIL sit near VSS and
* the pair is in triode, which is what RBL sees from CLK rising until CLK falls.
.control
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

  alterparam clock = 0
  reset
  ac lin 1 100meg 100meg
  let c_reset = -imag(i(vinp))/(2*pi*1e8)*1e15
  echo "cin_reset{$suffix}_ff = $&c_reset"
  destroy all

  alterparam clock = 1
  reset
  ac lin 1 100meg 100meg
  let c_decided = -imag(i(vinp))/(2*pi*1e8)*1e15
  echo "cin_decided{$suffix}_ff = $&c_decided"
  destroy all
end

* CLK load in reset at 1.0 V, which cim_timing drives
alterparam level = 0.2
alterparam clock = 0
reset
alter vinp acmag = 0
alter vclock acmag = 1
ac lin 1 100meg 100meg
let c_clock = -imag(i(vclock))/(2*pi*1e8)*1e15
echo "cclk_ff = $&c_clock"
.endc
.end
