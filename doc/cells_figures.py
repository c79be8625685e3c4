import csv
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build/cells/figures.csv"
DOCUMENT = ROOT / "doc/cells.rst"
HEADING = "Figures\n-------\n"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"]

INTRODUCTION = """\
The figures below come from the benches in ``benches/cells/``, run on
the {netlist} with ``benches/cells/run``. The script calls ``signoff sim``
once for each bench, corner and supply and collects every figure in
``build/cells/figures.csv``. The command beside each row made its figures.
The run script adds ``-j 1`` and ``--out build/cells/runs/RUN``, which do not
change them. This section is written by ``doc/cells_figures.py`` from that
table. The corners are those of ``signoff/cim_column.limits.toml``, and the
read and write benches also run at 0.9 V at each corner.
"""

KINDS = [
    ("Read currents", "read", [("i_read_ua", "i_read uA"), ("i_read_half_ua", "i_read_half uA"),
                               ("i_ref_ua", "i_ref uA"), ("i_off_na", "i_off nA")], """\
The read bench holds the RBL of each cell at vdd with a source and takes the
current into it at the operating point. WWL is 0, WBL and WBLB are at vdd,
and the stored bit is set by a nodeset on Q and QB. i_read is a bitcell
storing 1 with RWL at vdd, and i_read_half the same cell with RWL at vdd/2,
where the short lower device sets the current. i_ref is the reference cell
with RWL at vdd, and i_off a bitcell storing 0 with RWL at vdd. A stack with
its gates swapped reads the same i_read but an i_read_half 1.8 times higher
at tt, which ``tests/test_cells.py`` checks. The schematic reads about 3 %
less than the extracted cell, because xschem gives each device nrd and nrs
of 0.29 um / W and the extracted netlist gives none.
"""),
    ("Loads of the read stack", "load", [("c_rwl_ff", "c_rwl fF"), ("c_rn_ff", "c_rn fF"),
                                         ("rn_level_mv", "RN mV")], """\
The load bench is the command ``benches/cells/load.py``. RN is an inner net,
which a deck may probe but not drive, so the script copies the extracted
bitcell with RN added to its ports and drives it in its own ngspice deck. A
charge measured through RBL would miss the share of RN's charge that goes to
Q through the gate of MRU, and RN settles through a subthreshold current, so
each capacitance is taken instead as the imaginary part of the source current
at 100 MHz, at an operating point. c_rwl is the capacitance of the RWL pin
with RWL, Q and RBL at vdd, as in a read, where RN is near 0. c_rn is the
capacitance of RN with RWL at 0 and Q and RBL at vdd, with RN held at the
level that it settles to in that state, given as RN.
"""),
    ("Row driver", "drive", [("e_rowdrv_fj", "e_rowdrv fJ"), ("t_rwl_ps", "t_rwl ps")], """\
The drive bench runs two tiles on VDD sources of their own, one with X0 = 1
and one with every X at 0, under one EVAL pulse of 1 ns at 50 % with 20 ps
edges. Every row stores 1, and RBL is held at vdd. e_rowdrv is the difference
of the two VDD energies from 0.5 ns to 6 ns, so that what EVAL costs in the
drivers whose X is 0 cancels. t_rwl runs from EVAL rising at 50 % to RWL0
rising at 50 %. At ss_cold RWL0 is still rising when EVAL falls, and it
peaks at 1.11 V about 0.7 ns later.
"""),
    ("Write time", "write", [("t_write_ps", "t_write ps"), ("t_write_zero_ps", "t_write_zero ps"),
                             ("t_write_one_ps", "t_write_one ps")], """\
The write bench writes two bitcells through ideal sources on WBL and WBLB.
WWL rises with a 20 ps edge and stays high for the low half of the 20 ns
clock period, and a write that takes longer fails the run. t_write_zero
writes 0 over a stored 1, t_write_one writes 1 over a stored 0, each from WWL
at 50 % to the crossing of Q and QB, and t_write is the slower of the two.
RWL is 0 and RBL is at vdd.
"""),
    ("Read bitline disturb", "disturb", [("disturb_mv", "disturb mV"), ("rbl_fall_ones_mv", "rbl_fall_ones mV")], """\
The disturb bench runs case S1 of the design review on two tiles, each with
a 200 fF capacitor on RBL and a switch that precharges RBL to vdd. All rows
of both tiles are written 1 and read once with every X at 1. The rows of one
tile are then rewritten to 0 and those of the other to 1, RBL is precharged
again and left floating, and one more operation runs with every X at 1. Each
EVAL pulse lasts 2 ns, so that RWL rises fully even at ss_cold. disturb is
the largest departure of the first tile's RBL, either way, from its level
just before EVAL rises until 1.4 ns after EVAL falls. rbl_fall_ones is the
fall of the second tile's RBL over the same window, where every row
discharges it.
"""),
]


def plain_command(words):
    """The signoff sim command of a run, less the options that only place and pace it."""
    words = shlex.split(words)
    kept, option_value = [], False
    for word in words:
        if option_value:
            option_value = False
        elif word in ("-j", "--out"):
            option_value = True
        else:
            kept.append(word)
    return shlex.join(kept)


def number(text):
    value = float(text)
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:#.3g}" if abs(value) >= 1e-3 else f"{value:.2e}"


def section(rows):
    commands = {row["command"] for row in rows}
    schematic = {"--schematic" in shlex.split(command) for command in commands}
    if len(schematic) != 1:
        raise SystemExit(f"{TABLE} mixes schematic and extracted runs")
    netlist = "schematics" if schematic.pop() else "extracted cells"
    values = {}
    for row in rows:
        values.setdefault((row["bench"], row["corner"], row["vdd"]), {})[row["figure"]] = row
    text = [HEADING, INTRODUCTION.format(netlist=netlist)]

    for title, bench, figures, description in KINDS:
        points = sorted((key for key in values if key[0] == bench), key=lambda key: (float(key[2]) < 1, CORNERS.index(key[1])))
        if not points:
            raise SystemExit(f"{TABLE} holds no run of the bench {bench}")
        text += [title, "~" * len(title), "", description]
        text += [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - vdd V"]
        text += [f"     - {header}" for _, header in figures] + ["     - command"]
        for point in points:
            found = values[point]
            if missing := [name for name, _ in figures if name not in found]:
                raise SystemExit(f"{TABLE}: {bench} at {point[1]}, vdd {point[2]} has no {', '.join(missing)}")
            text += [f"   * - {point[1]}", f"     - {point[2]}"]
            text += [f"     - {number(found[name]['value'])}" for name, _ in figures]
            text += [f"     - ``{plain_command(found[figures[0][0]]['command'])}``"]
        text.append("")
    return "\n".join(text)


def main():
    if not TABLE.exists():
        raise SystemExit(f"{TABLE} is missing: run benches/cells/run first")
    with open(TABLE, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) != {"bench", "corner", "vdd", "figure", "value", "command"}:
        raise SystemExit(f"{TABLE} is not a table of figures")

    # Everything above the figures section is kept as it stands.
    document = DOCUMENT.read_text() if DOCUMENT.exists() else "Cells of the column\n===================\n\n"
    above = document.split(HEADING, 1)[0]
    if not above.endswith("\n\n"):
        above = above.rstrip("\n") + "\n\n"
    DOCUMENT.write_text(above + section(rows))
    print(f"wrote the figures section of {DOCUMENT.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
