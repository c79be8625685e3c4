import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
from load import report, signoff_inputs  # noqa: E402

CELL = "cim_comparator"
INNER = ["tail", "xp", "xn"]
FREQUENCY_HZ = 100e6

# The pair's bias when the latch n devices begin to conduct at 1.0 V, from
# benches/comparator/pair_bias.spice, which is the bias of its liens size
# prediction in sizing/cim_column.toml.
VGS = 0.78
VDS = 0.58
LEVELS = {"_hi": 1.18, "": 1.0, "_lo": 0.8}

# TAIL, XP and XN are held by sources through a copy of the cell that makes
# them ports, so the pair sits at that bias at each common mode with its source
# and drains AC-grounded, as liens size measures Cgg. CLK is high, which turns
# the reset devices off.
DECK = """input capacitance of the comparator with its input pair held at its decision bias
.include "{header}"
.include "{netlist}"
.include "{copy}"

vsupply vdd 0 {{vdd}}
vclock clk 0 {{vdd}}
vinp inp 0 dc 1 ac 1
vinn inn 0 1
vtail tail 0 0
vxp xp 0 0
vxn xn 0 0
xdut inp inn clk dout vdd 0 tail xp xn {name}

.control
{runs}
.endc
.end
"""

RUN = """alter vinp dc = {level}
alter vinn dc = {level}
alter vtail dc = {tail}
alter vxp dc = {drain}
alter vxn dc = {drain}
ac lin 1 {frequency} {frequency}
let cin_bias{suffix}_ff = -imag(i(vinp))/(2*pi*{frequency})*1e15
print cin_bias{suffix}_ff
destroy all"""


def main():
    folder, header, netlist, copy_text = signoff_inputs("benches/comparator/cin_bias.py", CELL, INNER)
    copy = folder / f"{CELL}_inner.spice"
    copy.write_text(copy_text)
    runs = "\n".join(RUN.format(level=level, tail=round(level - VGS, 4), drain=round(level - VGS + VDS, 4),
                                frequency=f"{FREQUENCY_HZ:g}", suffix=suffix) for suffix, level in LEVELS.items())
    text = DECK.format(header=header, netlist=netlist, copy=copy, name="_".join([CELL, *INNER]), runs=runs)
    report("benches/comparator/cin_bias.py", folder / "cin_bias.sp", text, [f"cin_bias{suffix}_ff" for suffix in LEVELS])


if __name__ == "__main__":
    main()
