import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

MAGIC_TIMEOUT = 900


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
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT is not set; the kit's magicrc is found under $PDK_ROOT/sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise ExtractError(f"the kit's magicrc is missing: {path}")
    return path


def script(gds, top, output, resistance=True):
    steps = [
        "crashbackups stop",
        f"gds read {gds}",
        f"load {top}",
        "select top cell",
        "extract path .",
        "extract all",
    ]
    if resistance:
        steps += ["ext2sim labels on", "ext2sim", "extresist tolerance 1", "extresist all"]
    steps += ["ext2spice lvs", "ext2spice cthresh 0", "ext2spice rthresh 0"]
    if resistance:
        steps.append("ext2spice extresist on")
    steps += [f"ext2spice -o {output}", "quit -noprompt"]
    return "\n".join(steps) + "\n"


def extract(gds, top, folder, ports=("G", "D", "S", "B"), gate_ports=("G",), magic="magic", resistance=True):
    """Extract a GDS with Magic into folder/TOP.spice and return the parsed netlist.

    Without resistance every net is one node, and the gate-resistor check is left out.
    """
    gds = Path(gds).resolve()
    folder = Path(folder)
    if shutil.which(magic) is None:
        raise ExtractError(f"magic is not on PATH ({magic!r}); LIENS extracts with Magic")
    if not gds.is_file():
        raise ExtractError(f"no GDS at {gds}")
    rc = magicrc()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{top}.spice"
    if output.exists():
        output.unlink()
    (folder / "extract.tcl").write_text(script(gds, top, output.name, resistance))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"]
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
                             stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic did not finish {top} within {MAGIC_TIMEOUT} s") from None
    (folder / "magic.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ExtractError(f"magic exited {run.returncode} on {top}; see {folder / 'magic.out'}")
    for problem in ("not a valid GDS", "Error while reading cell", "couldn't be read", "Unknown record type"):
        if problem.lower() in (run.stdout + run.stderr).lower():
            raise ExtractError(f"magic could not read {gds.name}: {problem}; see {folder / 'magic.out'}")
    if not output.is_file() or output.stat().st_size == 0:
        raise ExtractError(f"magic wrote no netlist for {top}; see {folder / 'magic.out'}")
    netlist = parse(output.read_text(), top)
    netlist.path = output
    judge(netlist, ports, gate_ports if resistance else ())
    return netlist


def _value(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ExtractError(f"unparsed value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def parse(text, top):
    """Read a flat SPICE netlist as Magic's ext2spice writes it."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    netlist = None
    for line in lines:
        if not line or line.startswith("*") or line.startswith("."):
            lower = line.lower()
            if lower.startswith(".subckt"):
                words = line.split()
                if words[1] == top:
                    netlist = Netlist(top=top, ports=words[2:])
            elif lower.startswith((".ends", ".end", ".option", "*", ".param", ".include", ".lib")) or not line:
                pass
            else:
                raise ExtractError(f"unparsed line in the extracted netlist: {line!r}")
            continue
        if netlist is None:
            raise ExtractError(f"device line outside subcircuit {top}: {line!r}")
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = _value(value)
            netlist.devices.append(Device(words[0], positional[-1], tuple(positional[:-1]), params))
        elif kind == "R":
            netlist.resistors.append((words[0], words[1], words[2], _value(words[3])))
        elif kind == "C":
            netlist.capacitors.append((words[0], words[1], words[2], _value(words[3])))
        else:
            raise ExtractError(f"unparsed line in the extracted netlist: {line!r}")
    if netlist is None:
        raise ExtractError(f"the extracted netlist has no subcircuit {top}")
    return netlist


def judge(netlist, ports, gate_ports):
    if not netlist.devices:
        raise ExtractError(f"{netlist.top}: the extracted netlist holds no device")
    missing = [port for port in ports if port not in netlist.ports]
    if missing:
        raise ExtractError(f"{netlist.top}: port {', '.join(missing)} missing from the extracted netlist")
    for port in gate_ports:
        reached = netlist.resistance_nets(port)
        gates = {device.nets[1] for device in netlist.devices}
        if len(reached) == 1 or not gates & reached:
            raise ExtractError(f"{netlist.top}: gate net {port} has no extracted resistor to any gate")


def gate_resistance(netlist, port="G"):
    """Resistance from a port to every gate terminal on its net, the terminals tied together."""
    import numpy as np

    nets = netlist.resistance_nets(port)
    gates = {device.nets[1] for device in netlist.devices} & nets
    if not gates:
        raise ExtractError(f"{netlist.top}: no gate terminal on net {port}")
    if port in gates:
        raise ExtractError(f"{netlist.top}: a gate terminal sits on port {port} itself, with no resistor")
    names = sorted(nets - gates)
    index = {name: k for k, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)))
    for _, a, b, value in netlist.resistors:
        if a not in nets:
            continue
        if value <= 0:
            raise ExtractError(f"{netlist.top}: resistor of {value} ohm between {a} and {b}")
        conductance = 1.0 / value
        for node, other in ((a, b), (b, a)):
            if node in index:
                matrix[index[node], index[node]] += conductance
                if other in index:
                    matrix[index[node], index[other]] -= conductance
    current = np.zeros(len(names))
    current[index[port]] = 1.0
    voltage = np.linalg.solve(matrix, current)
    return float(voltage[index[port]])


def net_capacitance(netlist, port):
    """Extracted wiring capacitance of every piece of a net to all other nets, in farads."""
    nets = netlist.resistance_nets(port)
    total = 0.0
    for _, a, b, value in netlist.capacitors:
        if (a in nets) != (b in nets):
            total += value
    return total
