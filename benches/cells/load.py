import math
import os
import re
import sys
from pathlib import Path

# signoff starts this script with the project's Python, which need not have liens installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from liens import ngspice  # noqa: E402

CELL = "cim_bitcell"
INNER = "rn"
FREQUENCY_HZ = 100e6

# The copy makes RN a port so that the deck can drive it. The cell itself stays as signoff gives it.
DECK = """load of the bitcell's read word line and of its read stack node
.include "{header}"
.include "{netlist}"
.include "{copy}"

vsupply vdd 0 {{vdd}}

* rwl at vdd, q = 1 and rbl = vdd, as in a read
vword rwl 0 {{vdd}} ac 1
xword vdd vdd vdd 0 rwl vdd 0 {cell}
.nodeset v(xword.q)={{vdd}} v(xword.qb)=0

* rwl = 0, q = 1 and rbl = vdd, rn left to settle
xfree vdd vdd vdd 0 0 vdd 0 {cell}
.nodeset v(xfree.q)={{vdd}} v(xfree.qb)=0

* the same, rn held at the level that xfree settles to
vnode rn 0 0 ac 1
xnode vdd vdd vdd 0 0 vdd 0 rn {cell}_{inner}
.nodeset v(xnode.q)={{vdd}} v(xnode.qb)=0

.control
op
let level = v(xfree.{inner})
let rn_level_mv = level*1e3
print rn_level_mv
alter vnode dc = $&level
ac lin 1 {frequency} {frequency}
let c_rwl_ff = -imag(i(vword))/(2*pi*{frequency})*1e15
let c_rn_ff = -imag(i(vnode))/(2*pi*{frequency})*1e15
print c_rwl_ff c_rn_ff
.endc
.end
"""

FIGURES = ("c_rwl_ff", "c_rn_ff", "rn_level_mv")


def with_inner_ports(text, cell, inners):
    """The cell's .subckt renamed CELL_INNER..., with each inner net added to its ports."""
    lines = text.replace("\r", "").split("\n")
    header = re.compile(rf"(?i)^\.subckt\s+{re.escape(cell)}(\s|$)")
    starts = [index for index, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise ValueError(f"the netlist defines .subckt {cell} {len(starts)} times")
    start = starts[0]
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    words = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:end]]).split()
    ports = [word for word in words[2:] if "=" not in word]
    settings = [word for word in words[2:] if "=" in word]
    for inner in inners:
        if inner in (port.lower() for port in ports):
            raise ValueError(f"{inner} is already a port of {cell}")

    body = []
    for line in lines[end:]:
        if re.match(r"(?i)^\.ends\b", line):
            break
        body.append(line)
    else:
        raise ValueError(f".subckt {cell} has no .ends")
    nodes = {word.lower() for line in body if line[:1].isalpha() for word in line.split()[1:] if "=" not in word}
    for inner in inners:
        if inner not in nodes:
            raise ValueError(f"{cell} has no net {inner}")

    name = "_".join([cell, *inners])
    head = " ".join([".subckt", name, *ports, *inners, *settings])
    return "\n".join([head, *body, f".ends {name}"]) + "\n"


def number(log, name):
    """The value that ngspice printed for NAME, or None where it printed none or no finite number."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        return None
    return value if math.isfinite(value) else None


def signoff_inputs(bench, cell, inners):
    """The run folder, the header, the cell's netlist and its copy with the inner nets as ports.

    Whatever signoff has not handed over, or a netlist without the cell, ends the bench with one line.
    """
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: {', '.join(missing)} not set; the bench runs under signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path, name in ((header, "SIGNOFF_HEADER"), (netlist, "SIGNOFF_NETLIST")):
        if not path.is_file():
            sys.exit(f"{bench}: {name} {path} is not a file")
    if not folder.is_dir():
        sys.exit(f"{bench}: SIGNOFF_DIR {folder} is not a folder")
    try:
        copy = with_inner_ports(netlist.read_text(), cell, inners)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        sys.exit(f"{bench}: SIGNOFF_NETLIST {netlist}: {getattr(error, 'strerror', None) or error}")
    return folder, header, netlist, copy


def main():
    folder, header, netlist, copy_text = signoff_inputs("benches/cells/load.py", CELL, [INNER])
    copy = folder / f"{CELL}_{INNER}.spice"
    copy.write_text(copy_text)
    text = DECK.format(header=header, netlist=netlist, copy=copy, cell=CELL, inner=INNER, frequency=f"{FREQUENCY_HZ:g}")
    report("benches/cells/load.py", folder / "load.sp", text, FIGURES)


def report(bench, deck, text, names):
    """Run a deck with the liens runner and print the named figures; exit with one line when it fails."""
    try:
        log = ngspice.run(text, deck.parent, deck=deck.name, log=deck.with_suffix(".log").name)
    except ngspice.NgspiceError as error:
        sys.exit(f"{bench}: {error}")
    values = {name: number(log, name) for name in names}
    if missing := [name for name, value in values.items() if value is None]:
        sys.exit(f"{bench}: ngspice printed no number for {', '.join(missing)}; see {deck.with_suffix('.log')}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
