import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from liens import ngspice as runner

NGSPICE_TIMEOUT = runner.TIMEOUT
START_HZ = 10e6
STOP_HZ = 2e12
POINTS_PER_DECADE = 20

# The gate is fed from its bias source through this resistor. It is a short in the
# Y-parameter runs, where the port voltages are measured, and the 1 GOhm bias
# resistor of the H21 run, where an AC current source drives the gate.
FEED_SHORT_OHM = 1e-3
FEED_OPEN_OHM = 1e9

ANALYSES = ("gate", "drain", "h21")
ERRORS = runner.ERRORS


class SimulateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Port:
    """One device of a sweep: its unit width and the deck nodes of its gate and drain."""

    index: int
    unit_width: float
    gate: str
    drain: str


@dataclass
class Sweep:
    """Devices that share one ngspice run, each biased and driven on its own pair of ports.

    The lines place the devices between the ports' nodes and the node sb, which
    carries source and body. polarity is "n" or "p", and supply names the deck
    parameter that sets the bias (vdd or vdd_hv): gate and drain at the supply
    and sb at 0 for n devices, the other way round for p devices. A bias of
    (Vgs, Vds) in volts sets gate and drain apart from sb at 0 instead.
    independent says that the devices share no node but sb and ground, so that
    they may be driven together.
    """

    device: str
    polarity: str
    supply: str
    ports: list
    lines: list
    includes: list = field(default_factory=list)
    independent: bool = False
    bias: tuple = None


def deck(sweep, header):
    """The ngspice deck of a sweep; header holds the model and corner lines."""
    if sweep.polarity not in ("n", "p"):
        raise SimulateError(f"polarity must be n or p, not {sweep.polarity!r}")
    if not sweep.ports:
        raise SimulateError(f"sweep of {sweep.device} has no device")
    on, off = "{" + sweep.supply + "}", "0"
    gate, common = (on, off) if sweep.polarity == "n" else (off, on)
    drain = gate
    if sweep.bias is not None:
        gate, drain = (f"{value:g}" for value in sweep.bias)
        common = "0"
    lines = [f"* LIENS two-port sweep of {sweep.device}", *header]
    lines += [f'.include "{Path(path).resolve()}"' for path in sweep.includes]
    lines += sweep.lines
    lines.append(f"VSB sb 0 dc {common} ac 0")
    for port in sweep.ports:
        k = port.index
        lines += [
            f"VG{k} gb{k} 0 dc {gate} ac 0",
            f"RG{k} gb{k} {port.gate} {FEED_SHORT_OHM:g}",
            f"IG{k} 0 {port.gate} dc 0 ac 0",
            f"VD{k} {port.drain} 0 dc {drain} ac 0",
        ]

    # Devices that share no resistive node are driven all at once, three runs in all.
    # Devices of one test structure share the body ring, so they are driven one at a
    # time, which keeps every Y-parameter that of a two-port with the others grounded.
    sweep_line = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    control = [".control", "set filetype=binary"]
    groups = [sweep.ports] if sweep.independent else [[port] for port in sweep.ports]
    for group in groups:
        tag = "all" if sweep.independent else str(group[0].index)
        saved = " ".join(f"v({port.gate}) v({port.drain}) i(vg{port.index}) i(vd{port.index})" for port in group)
        for analysis in ANALYSES:
            on, off = _switches(group, analysis)
            control += on + [sweep_line, f"write {analysis}_{tag}.raw {saved}"] + off
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def _switches(group, analysis):
    """alter lines that turn one analysis on for a group of ports, and back off."""
    on, off = [], []
    for port in group:
        k = port.index
        if analysis == "gate":
            on.append(f"alter @vg{k}[acmag] = 1")
            off.append(f"alter @vg{k}[acmag] = 0")
        elif analysis == "drain":
            on.append(f"alter @vd{k}[acmag] = 1")
            off.append(f"alter @vd{k}[acmag] = 0")
        else:
            on += [f"alter @rg{k}[resistance] = {FEED_OPEN_OHM:g}", f"alter @ig{k}[acmag] = 1"]
            off += [f"alter @ig{k}[acmag] = 0", f"alter @rg{k}[resistance] = {FEED_SHORT_OHM:g}"]
    return on, off


def run(text, folder, ngspice="ngspice", timeout=None):
    """Run a deck with the runner of liens.ngspice, as deck.spice with its log ngspice.out; return the log."""
    timeout = NGSPICE_TIMEOUT if timeout is None else timeout
    return runner.run(text, folder, timeout, ngspice, error=SimulateError)


def read_raw(path, names):
    """Frequency and the named complex vectors of one AC raw file."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise SimulateError(f"no raw file {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        frequency = np.real(np.asarray(raw.get_trace("frequency").get_wave(), dtype=complex))
        vectors = {}
        for name in names:
            if name not in available:
                raise SimulateError(f"raw file {path} has no vector {name}")
            vectors[name] = np.asarray(raw.get_trace(available[name]).get_wave(), dtype=complex)
    except SimulateError:
        raise
    except Exception as error:
        raise SimulateError(f"unreadable raw file {path}: {type(error).__name__}: {error}") from None
    expected = int(np.floor(np.log10(STOP_HZ / START_HZ) * POINTS_PER_DECADE + 1e-6)) + 1
    if len(frequency) < expected or np.any(np.diff(frequency) <= 0):
        raise SimulateError(f"raw file {path} holds {len(frequency)} frequencies, not the {expected} of the sweep")
    for name, vector in vectors.items():
        if len(vector) != len(frequency) or not np.all(np.isfinite(vector)):
            raise SimulateError(f"raw file {path}: vector {name} is not finite at every frequency")
    return frequency, vectors


def read(sweep, folder):
    """Port voltages and the currents into the device ports, per port and analysis.

    ngspice gives a source's current from its positive node through it, so the
    current into the device is its negative. In the H21 run the AC source adds
    1 A into the gate.
    """
    folder = Path(folder)
    runs = {}
    frequency = None
    for port in sweep.ports:
        k = port.index
        names = [f"v({port.gate})".lower(), f"v({port.drain})".lower(), f"i(vg{k})", f"i(vd{k})"]
        runs[k] = {}
        for analysis in ANALYSES:
            tag = "all" if sweep.independent else str(k)
            found, vectors = read_raw(folder / f"{analysis}_{tag}.raw", names)
            if frequency is None:
                frequency = found
            elif len(found) != len(frequency) or not np.allclose(found, frequency, rtol=1e-9):
                raise SimulateError(f"{analysis}_{tag}.raw has another frequency grid")
            runs[k][analysis] = {
                "v_gate": vectors[names[0]],
                "v_drain": vectors[names[1]],
                "i_gate": -vectors[names[2]] + (1.0 if analysis == "h21" else 0.0),
                "i_drain": -vectors[names[3]],
            }
    return frequency, runs


def simulate(sweep, header, folder, ngspice="ngspice", timeout=None):
    run(deck(sweep, header), folder, ngspice, timeout)
    return read(sweep, folder)


def kit_header(corner="tt", temp=27, parameters=None):
    """Model and corner lines for a run outside signoff, from the kit under PDK_ROOT.

    The first line is a comment, so that a deck that begins with the header takes it as
    its title and keeps every card.
    """
    from liens import tech as techfile

    try:
        library = techfile.kit_file("libs.tech/combined/sky130.lib.spice", "the kit's model library")
    except techfile.TechError as error:
        raise SimulateError(str(error)) from None
    try:
        lines = [f"* models of the kit at {corner}", *runner.library_section(library, corner), f".temp {temp:g}"]
    except runner.NgspiceError as error:
        raise SimulateError(str(error)) from None
    for name, value in (parameters or {}).items():
        lines.append(f".param {name}={value:g}")
    return lines


def net_of(node):
    """The net that an extracted node belongs to: Magic names pieces NET.n3 or NET__label0xt14."""
    return re.split(r"\.|__", node, maxsplit=1)[0]


def short_gate_resistors(text, top, gate_nets, ohm=FEED_SHORT_OHM):
    """A copy of an extracted subcircuit with every resistor inside a gate net shorted.

    The copy is named TOP_gate_shorted, so that both can stand in one deck.
    """
    gate_nets = set(gate_nets)
    shorted = 0
    found = False
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", top] or (len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top):
            words[1] = f"{top}_gate_shorted"
            line = " ".join(words)
            found = True
        elif words and words[0][0] in "Rr" and len(words) >= 4 and not line.startswith("+"):
            if net_of(words[1]) in gate_nets and net_of(words[2]) in gate_nets:
                line = " ".join([words[0], words[1], words[2], f"{ohm:g}", *words[4:]])
                shorted += 1
        lines.append(line)
    if not found:
        raise SimulateError(f"the netlist has no subcircuit {top}")
    if not shorted:
        raise SimulateError(f"{top}: no resistor inside the gate nets {', '.join(sorted(gate_nets))}")
    return "\n".join(lines) + "\n", shorted
