import math
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from liens import process
from liens import tech as techfile

MAGIC_TIMEOUT = 900

# The gate networks of the primitives have condition numbers near 1e5 and resistances
# of tens to hundreds of ohm. A solve past the condition limit has lost its digits to a
# resistor that is open in floating point, and a result past the open limit is no wiring.
CONDITION_LIMIT = 1e12
OPEN_LIMIT = 1e12

TCL_SPECIAL = re.compile(r'[\\$\[\]{}";#\s]')
TCL_ESCAPES = {"\n": "\\n", "\r": "\\r", "\t": "\\t"}


class ExtractError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict


@dataclass
class Netlist:
    top: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    path: Path = None

    def resistance_nets(self, port):
        """Nets joined to a port through extracted resistors."""
        nets = {port}
        changed = True
        while changed:
            changed = False
            for _, a, b, _ in self.resistors:
                if (a in nets) != (b in nets):
                    nets |= {a, b}
                    changed = True
        return nets


def magicrc():
    try:
        return techfile.kit_file("libs.tech/magic/sky130A.magicrc", "the kit's magicrc")
    except techfile.TechError as error:
        raise ExtractError(str(error)) from None


def tcl_word(text):
    """Quote text as one Tcl word that Tcl passes on unchanged."""
    return TCL_SPECIAL.sub(lambda match: TCL_ESCAPES.get(match.group(), "\\" + match.group()), str(text))


def script(gds, top, output, resistance=True):
    steps = [
        "crashbackups stop",
        f"gds read {tcl_word(gds)}",
        f"load {tcl_word(top)}",
        "select top cell",
        "extract path .",
        "extract all",
    ]
    if resistance:
        steps += ["ext2sim labels on", "ext2sim", "extresist tolerance 1", "extresist all"]
    steps += ["ext2spice lvs", "ext2spice cthresh 0", "ext2spice rthresh 0"]
    if resistance:
        steps.append("ext2spice extresist on")
    steps += [f"ext2spice -o {tcl_word(output)}", "quit -noprompt"]
    return "\n".join(steps) + "\n"


def extract(gds, top, folder, ports=("G", "D", "S", "B"), gate_ports=("G",), magic="magic", resistance=True,
            timeout=None):
    """Extract a GDS with Magic into folder/TOP.spice and return the parsed netlist.

    Without resistance every net is one node, and the gate-resistor check is left out.
    The timeout is in seconds and defaults to MAGIC_TIMEOUT.
    """
    gds = Path(gds).resolve()
    folder = Path(folder).resolve()
    timeout = MAGIC_TIMEOUT if timeout is None else timeout
    if not top or "/" in top:
        raise ExtractError(f"{top!r} is not a cell name")
    if shutil.which(magic) is None:
        raise ExtractError(f"magic is not on PATH ({magic!r}); LIENS extracts with Magic")
    if not gds.is_file():
        raise ExtractError(f"no GDS at {gds}")
    rc = magicrc()

    # extraction folder
    if folder.exists() and not folder.is_dir():
        raise ExtractError(f"the extraction folder {folder} is a file")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise ExtractError(f"cannot make the extraction folder {folder}: {error.strerror}") from None
    output = folder / f"{top}.spice"
    if output.exists():
        output.unlink()
    (folder / "extract.tcl").write_text(script(gds, top, output.name, resistance))

    log = folder / "magic.out"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"]
    status, text = process.run_logged(command, folder, log, timeout, ExtractError, "magic", top)
    if status < 0:
        raise ExtractError(f"magic was killed by signal {-status} on {top}; see {log}")
    if status != 0:
        raise ExtractError(f"magic exited {status} on {top}; see {log}")
    judge_log(text, gds, top, log)

    if not output.is_file() or output.stat().st_size == 0:
        raise ExtractError(f"magic wrote no netlist for {top}; see {log}")
    netlist = parse(output.read_text(), top)
    netlist.path = output
    judge(netlist, ports, gate_ports if resistance else ())
    return netlist


def judge_log(text, gds, top, log):
    """Refuse a Magic run whose log shows the script, the GDS or the cell failing.

    Magic 8.3.629 exits 0 in each of these cases, and an unreadable GDS is also
    reported with the line that a missing cell gets, so the GDS errors are looked
    at first.
    """
    refused = r'Error parsing "extract\.tcl": .*|Wrong number of arguments in ".*" command\..*'
    stopped = re.search(rf"^({refused})$", text, re.M)
    if stopped:
        raise ExtractError(f"magic stopped on extract.tcl for {top}: {stopped.group(1).strip()}; see {log}")
    unreadable = re.search(r'^Error while reading cell ".*" \(byte position (\d+)\): (.*)$', text, re.M)
    if unreadable:
        reason = unreadable.group(2).rstrip(": ")
        raise ExtractError(f"magic could not read {gds} at byte {unreadable.group(1)}: {reason}; see {log}")
    if re.search(rf"^Cell {re.escape(top)} couldn't be read$", text, re.M):
        cells = re.findall(r'^Reading "(.*)"\.$', text, re.M)
        held = f"which holds {', '.join(cells)}" if cells else "which holds no cell"
        raise ExtractError(f"cell {top} is not in {gds}, {held}; see {log}")


def _value(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ExtractError(f"unparsed value {text!r}")
    value = float(match.group(1)) * scale.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ExtractError(f"value {text!r} is out of floating-point range")
    return value


def parse(text, top):
    """Read a flat SPICE netlist as Magic's ext2spice writes it.

    Only the lines between .subckt TOP and its .ends are read as devices.
    """
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    netlist = None
    inside = False
    held, stray = [], None
    for line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()

        # control lines
        if line.startswith("."):
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise ExtractError(f"subcircuit line without a name in the extracted netlist: {line!r}")
                held.append(words[1])
                inside = words[1] == top
                if inside and netlist is not None:
                    raise ExtractError(f"the extracted netlist holds subcircuit {top} twice")
                if inside:
                    netlist = Netlist(top=top, ports=words[2:])
            elif keyword == ".ends":
                inside = False
            elif keyword not in (".end", ".option", ".options", ".param", ".include", ".lib"):
                raise ExtractError(f"unparsed line in the extracted netlist: {line!r}")
            continue
        if not inside:
            stray = stray or line
            continue

        # elements
        kind = words[0][0].upper()
        if kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 5:
                raise ExtractError(f"device {words[0]} has {max(len(positional) - 1, 0)} nets, where a MOS device "
                                   f"has drain, gate, source and body: {line!r}")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = _value(value)
            netlist.devices.append(Device(words[0], positional[-1], tuple(positional[:-1]), params))
        elif kind in "RC":
            if len(words) != 4:
                raise ExtractError(f"element line without two nets and one value in the extracted netlist: {line!r}")
            element = (words[0], words[1], words[2], _value(words[3]))
            (netlist.resistors if kind == "R" else netlist.capacitors).append(element)
        else:
            raise ExtractError(f"unparsed line in the extracted netlist: {line!r}")

    # a missing subcircuit explains the stray lines, so it is named first
    if netlist is None:
        found = f"it holds {', '.join(held)}" if held else "it holds no subcircuit"
        raise ExtractError(f"the extracted netlist has no subcircuit {top}; {found}")
    if stray:
        raise ExtractError(f"device line outside subcircuit {top}: {stray!r}")
    return netlist


def judge(netlist, ports, gate_ports):
    if not netlist.devices:
        raise ExtractError(f"{netlist.top}: the extracted netlist holds no device")
    required = list(ports) + [port for port in gate_ports if port not in ports]
    missing = [port for port in required if port not in netlist.ports]
    if missing:
        raise ExtractError(f"{netlist.top}: port {', '.join(missing)} missing from the extracted netlist")

    # gate wiring
    gates = {device.nets[1] for device in netlist.devices}
    for port in gate_ports:
        reached = netlist.resistance_nets(port)
        if len(reached) == 1 or not gates & reached:
            raise ExtractError(f"{netlist.top}: gate net {port} has no extracted resistor to any gate")
    if gate_ports:
        reached = set().union(*(netlist.resistance_nets(port) for port in gate_ports))
        apart = [device.name for device in netlist.devices if device.nets[1] not in reached]
        if apart:
            raise ExtractError(f"{netlist.top}: the gate of {', '.join(apart)} has no extracted resistor to "
                               f"gate port {', '.join(gate_ports)}")

    # other ports
    terminals = {net for device in netlist.devices for net in device.nets}
    for port in ports:
        if port not in gate_ports and not netlist.resistance_nets(port) & terminals:
            raise ExtractError(f"{netlist.top}: port {port} is joined to no device terminal")


def gate_resistance(netlist, port="G"):
    """Resistance from a port to every gate terminal on its net, the terminals tied together."""
    return port_resistance(netlist, port, (1,), "gate", "gate wiring")


def source_resistance(netlist, port="S"):
    """Resistance from a port to every source or drain terminal on its net, the terminals tied together."""
    return port_resistance(netlist, port, (0, 2), "source or drain", "wiring")


def port_resistance(netlist, port, pins, terminal, wiring):
    """Resistance from a port to the device terminals of the given pin positions on its net, tied together."""
    import numpy as np

    if port not in netlist.ports:
        raise ExtractError(f"{netlist.top}: no port {port} in the extracted netlist")
    nets = netlist.resistance_nets(port)
    ends = {device.nets[pin] for device in netlist.devices for pin in pins} & nets
    if not ends:
        raise ExtractError(f"{netlist.top}: no {terminal} terminal on net {port}")
    if port in ends:
        raise ExtractError(f"{netlist.top}: a {terminal} terminal sits on port {port} itself, with no resistor")
    names = sorted(nets - ends)
    index = {name: k for k, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)))
    current = np.zeros(len(names))
    current[index[port]] = 1.0

    # A conductance that overflows shows as a condition number of inf or nan, so the
    # floating-point warnings of numpy are silenced and the condition is judged instead.
    with np.errstate(all="ignore"):
        for _, a, b, value in netlist.resistors:
            if a not in nets:
                continue
            if not 0 < value < math.inf:
                raise ExtractError(f"{netlist.top}: resistor of {value} ohm between {a} and {b}")
            conductance = 1.0 / value
            for node, other in ((a, b), (b, a)):
                if node in index:
                    matrix[index[node], index[node]] += conductance
                    if other in index:
                        matrix[index[node], index[other]] -= conductance

        # solve with the terminals at ground
        try:
            voltage = np.linalg.solve(matrix, current)
        except np.linalg.LinAlgError:
            raise ExtractError(f"{netlist.top}: the resistor network of {port} is singular") from None
        condition = np.linalg.cond(matrix)
    if not condition <= CONDITION_LIMIT:
        raise ExtractError(f"{netlist.top}: the resistor network of {port} is numerically singular, "
                           f"condition number {condition:.3g}")
    resistance = float(voltage[index[port]])
    if not 0 < resistance <= OPEN_LIMIT:
        raise ExtractError(f"{netlist.top}: the resistor network of {port} gives {resistance:.3g} ohm, "
                           f"which is no {wiring}")
    return resistance


def net_capacitance(netlist, port):
    """Extracted wiring capacitance of every piece of a net to all other nets, in farads."""
    if port not in netlist.ports:
        raise ExtractError(f"{netlist.top}: no port {port} in the extracted netlist")
    nets = netlist.resistance_nets(port)
    total = 0.0
    for _, a, b, value in netlist.capacitors:
        if (a in nets) != (b in nets):
            total += value
    if not total > 0:
        raise ExtractError(f"{netlist.top}: no extracted capacitance on net {port}")
    return total


def capacitance_between(netlist, first, second):
    """Extracted capacitance between two nets, every piece of each counted, in farads."""
    for port in (first, second):
        if port not in netlist.ports:
            raise ExtractError(f"{netlist.top}: no port {port} in the extracted netlist")
    one = netlist.resistance_nets(first)
    other = netlist.resistance_nets(second)
    total = sum(value for _, a, b, value in netlist.capacitors
                if (a in one and b in other) or (a in other and b in one))
    if not total > 0:
        raise ExtractError(f"{netlist.top}: no extracted capacitance between {first} and {second}")
    return total


def kit_poly_sheet():
    """Sheet resistance of gate poly in ohm, from the extract section of the kit's Magic technology file."""
    try:
        path = techfile.kit_file("libs.tech/magic/sky130A.tech", "the kit's Magic technology file")
    except techfile.TechError as error:
        raise ExtractError(str(error)) from None
    match = re.search(r"^\s*resist\s+\(allpolynonres\)/active\s+([0-9.]+)", path.read_text(), re.M)
    if not match:
        raise ExtractError(f"{path} gives no sheet resistance for poly")
    return float(match.group(1)) / 1000
