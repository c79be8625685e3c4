import importlib.util
import os
import shlex
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "xschem"
ROWS = 16

# instance: model, W, L, drain, gate, source, and nf where it is not 1
DEVICES = {
    "cim_bitcell": {
        "MPL": ("pfet_01v8", 0.42, 0.15, "Q", "QB", "VDD"),
        "MPR": ("pfet_01v8", 0.42, 0.15, "QB", "Q", "VDD"),
        "MNL": ("nfet_01v8", 0.42, 0.15, "Q", "QB", "VSS"),
        "MNR": ("nfet_01v8", 0.42, 0.15, "QB", "Q", "VSS"),
        "MAL": ("nfet_01v8", 0.42, 0.15, "WBL", "WWL", "Q"),
        "MAR": ("nfet_01v8", 0.42, 0.15, "WBLB", "WWL", "QB"),
        "MRU": ("nfet_01v8", 0.42, 1, "RBL", "Q", "RN"),
        "MRL": ("nfet_01v8", 0.42, 0.15, "RN", "RWL", "VSS"),
    },
    "cim_refcell": {
        "MRU": ("nfet_01v8", 0.42, 1, "RBL", "VDD", "RN"),
        "MRL": ("nfet_01v8", 0.42, 0.15, "RN", "RWL", "VSS"),
    },
    "cim_rowdrv": {
        "MPX": ("pfet_01v8", 0.42, 0.15, "XEB", "X", "VDD"),
        "MPE": ("pfet_01v8", 0.42, 0.15, "XEB", "EVAL", "VDD"),
        "MNE": ("nfet_01v8", 0.42, 0.15, "XEB", "EVAL", "MID"),
        "MNX": ("nfet_01v8", 0.42, 0.15, "MID", "X", "VSS"),
        "MPO": ("pfet_01v8", 0.42, 0.15, "RWL", "XEB", "VDD"),
        "MNO": ("nfet_01v8", 0.42, 0.15, "RWL", "XEB", "VSS"),
    },
    "cim_comparator": {
        "MT": ("nfet_01v8", 3, 0.15, "TAIL", "CLK", "VSS", 2),
        "MIP": ("nfet_01v8_lvt", 16, 1, "XP", "INP", "TAIL", 4),
        "MIN": ("nfet_01v8_lvt", 16, 1, "XN", "INN", "TAIL", 4),
        "MNP": ("nfet_01v8_lvt", 16, 0.15, "OP", "ON", "XP", 4),
        "MNN": ("nfet_01v8_lvt", 16, 0.15, "ON", "OP", "XN", 4),
        "MPP": ("pfet_01v8", 2, 0.15, "OP", "ON", "VDD"),
        "MPN": ("pfet_01v8", 2, 0.15, "ON", "OP", "VDD"),
        "MRP": ("pfet_01v8", 24, 0.15, "OP", "CLK", "VDD", 6),
        "MRN": ("pfet_01v8", 24, 0.15, "ON", "CLK", "VDD", 6),
        "MRXP": ("pfet_01v8", 8, 0.15, "XP", "CLK", "VDD", 2),
        "MRXN": ("pfet_01v8", 8, 0.15, "XN", "CLK", "VDD", 2),
        "MSA1": ("pfet_01v8", 0.84, 0.15, "DOUT", "ON", "VDD"),
        "MSA2": ("pfet_01v8", 0.84, 0.15, "DOUT", "DOUTB", "VDD"),
        "MSA3": ("nfet_01v8", 0.84, 0.15, "DOUT", "DOUTB", "SA"),
        "MSA4": ("nfet_01v8", 0.84, 0.15, "SA", "ON", "VSS"),
        "MSB1": ("pfet_01v8", 0.84, 0.15, "DOUTB", "OP", "VDD"),
        "MSB2": ("pfet_01v8", 0.84, 0.15, "DOUTB", "DOUT", "VDD"),
        "MSB3": ("nfet_01v8", 0.84, 0.15, "DOUTB", "DOUT", "SB"),
        "MSB4": ("nfet_01v8", 0.84, 0.15, "SB", "OP", "VSS"),
    },
}
PORTS = {
    "cim_bitcell": ["WBL", "WBLB", "RBL", "WWL", "RWL", "VDD", "VSS"],
    "cim_refcell": ["RBL", "RWL", "VDD", "VSS"],
    "cim_rowdrv": ["X", "EVAL", "RWL", "VDD", "VSS"],
    "cim_tile16": [f"X{row}" for row in range(ROWS)] + [f"WWL{row}" for row in range(ROWS)]
    + ["EVAL", "WBL", "WBLB", "RBL", "VDD", "VSS"],
    "cim_comparator": ["INP", "INN", "CLK", "DOUT", "VDD", "VSS"],
}
TILE = {
    **{f"XD{row}": ("cim_rowdrv", [f"X{row}", "EVAL", f"RWL{row}", "VDD", "VSS"]) for row in range(ROWS)},
    **{f"XC{row}": ("cim_bitcell", ["WBL", "WBLB", "RBL", f"WWL{row}", f"RWL{row}", "VDD", "VSS"]) for row in range(ROWS)},
}
HOLDS = {"cim_tile16": ["cim_tile16", "cim_rowdrv", "cim_bitcell"]}
KIT_PARAMETERS = {"W", "L", "nf", "ad", "as", "pd", "ps"}


@dataclass
class Element:
    name: str
    nets: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    ports: list
    elements: dict = field(default_factory=dict)


def statements(text):
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {line!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [shlex.split(line) for line in lines]


def parse(text):
    """Subcircuits of a netlist by name; raises ValueError on anything it cannot read."""
    subcircuits = {}
    name = None
    for tokens in statements(text):
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if name is not None or len(tokens) < 2 or tokens[1] in subcircuits:
                raise ValueError(f"misplaced .subckt: {tokens}")
            if any("=" in token for token in tokens[2:]):
                raise ValueError(f"parameters on .subckt {tokens[1]}")
            name = tokens[1]
            subcircuits[name] = Subcircuit(tokens[2:])
        elif keyword == ".ends":
            if name is None:
                raise ValueError(".ends without .subckt")
            name = None
        elif keyword.startswith("x") and name is not None:
            positional = [token for token in tokens if "=" not in token]
            if tokens[: len(positional)] != positional or len(positional) < 3:
                raise ValueError(f"unreadable element line: {tokens}")
            parameters = dict(token.split("=", 1) for token in tokens[len(positional):])
            element = Element(positional[0], positional[1:-1], positional[-1], parameters)
            if element.name in subcircuits[name].elements:
                raise ValueError(f"{element.name} twice in {name}")
            subcircuits[name].elements[element.name] = element
        else:
            raise ValueError(f"unexpected line: {tokens}")
    if name is not None:
        raise ValueError(f".subckt {name} has no .ends")
    return subcircuits


def mismatches(subcircuits, cell):
    if cell not in subcircuits:
        return [f"no .subckt {cell}"]
    subcircuit = subcircuits[cell]
    found = []
    if subcircuit.ports != PORTS[cell]:
        found.append(f"{cell} ports {subcircuit.ports}")
    if cell in DEVICES:
        # the kit symbols put their spiceprefix X before the instance name
        expected = {f"X{instance}": row for instance, row in DEVICES[cell].items()}
    else:
        expected = TILE
    if sorted(subcircuit.elements) != sorted(expected):
        found.append(f"{cell} instances {sorted(subcircuit.elements)}")
    for name, element in subcircuit.elements.items():
        if name not in expected:
            continue
        if cell in DEVICES:
            model, width, length, drain, gate, source, *fingers = expected[name]
            body = "VSS" if model.startswith("n") else "VDD"
            actual = (
                element.model,
                float(element.parameters.get("W", "nan")),
                float(element.parameters.get("L", "nan")),
                int(element.parameters.get("nf", "0")),
                element.nets,
            )
            if actual != (f"sky130_fd_pr__{model}", width, length, *(fingers or [1]), [drain, gate, source, body]):
                found.append(f"{cell} {name} {actual}")
        elif (element.model, element.nets, element.parameters) != (*expected[name], {}):
            found.append(f"{cell} {name} {element.model} {element.nets} {element.parameters}")
    return found


def test_committed_tile_is_the_generated_one():
    spec = importlib.util.spec_from_file_location("cim_tile16", FOLDER / "cim_tile16.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert (FOLDER / "cim_tile16.sch").read_text() == script.schematic()
    assert (FOLDER / "cim_tile16.sym").read_text() == script.symbol()


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    run = subprocess.run([FOLDER / "netlist", folder], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert sorted(path.name for path in folder.iterdir()) == sorted(f"{cell}.spice" for cell in PORTS)
    return {cell: (folder / f"{cell}.spice").read_text() for cell in PORTS}


@pytest.mark.parametrize("cell", PORTS)
def test_netlist_matches_the_cell_table(netlists, cell):
    subcircuits = parse(netlists[cell])
    for name in HOLDS.get(cell, [cell]):
        assert mismatches(subcircuits, name) == []


@pytest.mark.parametrize("cell", DEVICES)
def test_device_lines_carry_the_kit_parameters(netlists, cell):
    for element in parse(netlists[cell])[cell].elements.values():
        assert KIT_PARAMETERS <= set(element.parameters), element.name


@pytest.mark.parametrize(
    "old, new",
    [
        ("XMRU RBL Q RN VSS", "XMRU RBL RWL RN VSS"),
        (".subckt cim_bitcell WBL WBLB RBL", ".subckt cim_bitcell WBLB WBL RBL"),
        ("L=1 W=0.42", "L=0.15 W=0.42"),
        ("XMRL RN RWL VSS VSS", "XMRL RN RWL VSS VDD"),
    ],
)
def test_a_wrong_bitcell_is_reported(netlists, old, new):
    assert old in netlists["cim_bitcell"]
    assert mismatches(parse(netlists["cim_bitcell"].replace(old, new, 1)), "cim_bitcell")


@pytest.mark.parametrize(
    "old, new",
    [
        ("XMNP OP ON XP VSS", "XMNP OP OP XP VSS"),
        ("XMNN ON OP XN VSS sky130_fd_pr__nfet_01v8_lvt", "XMNN ON OP XN VSS sky130_fd_pr__nfet_01v8"),
        ("XMRP OP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6", "XMRP OP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=1"),
        ("XMSA4 SA ON VSS VSS", "XMSA4 SA DOUTB VSS VSS"),
    ],
)
def test_a_wrong_comparator_is_reported(netlists, old, new):
    assert old in netlists["cim_comparator"]
    assert mismatches(parse(netlists["cim_comparator"].replace(old, new, 1)), "cim_comparator")


def test_a_multiplier_on_a_project_subcircuit_is_reported(netlists):
    text = netlists["cim_tile16"].replace("VSS cim_bitcell\n", "VSS cim_bitcell m=1\n", 1)
    assert [line for line in mismatches(parse(text), "cim_tile16") if "XC0" in line]


@pytest.mark.parametrize(
    "text",
    [
        ".subckt cim_refcell RBL RWL VDD VSS\nXMRU RBL VDD RN VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42\n",
        ".subckt cim_refcell RBL RWL VDD VSS\nXMRU RBL VDD RN VSS sky130_fd_pr__nfet_01v8 ad='0.42\n.ends\n",
        ".subckt cim_refcell RBL RWL VDD VSS\nXMRU L=1 RBL VDD RN VSS sky130_fd_pr__nfet_01v8\n.ends\n",
        "+ W=0.42\n.subckt cim_refcell RBL RWL VDD VSS\n.ends\n",
        ".subckt cim_refcell RBL RWL VDD VSS\nMRU RBL VDD RN VSS nfet L=1\n.ends\n",
        ".ends\n",
    ],
)
def test_a_garbled_netlist_raises(text):
    with pytest.raises(ValueError):
        parse(text)


def test_a_missing_schematic_fails(tmp_path):
    copy = tmp_path / "xschem"
    shutil.copytree(FOLDER, copy)
    (copy / "cim_rowdrv.sch").unlink()
    run = subprocess.run([copy / "netlist", tmp_path / "out"], capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert run.stderr.splitlines() == [f"netlist: no schematic {copy / 'cim_rowdrv.sch'}"]
    assert not list((tmp_path / "out").glob("*.spice"))


@pytest.mark.parametrize("broken", ["cim_bitcell", "cim_rowdrv", "cim_comparator"])
def test_a_failed_run_leaves_no_netlist(netlists, tmp_path, broken):
    out = tmp_path / "out"
    out.mkdir()
    for cell, text in netlists.items():
        (out / f"{cell}.spice").write_text(text)
    copy = tmp_path / "xschem"
    shutil.copytree(FOLDER, copy)
    (copy / f"{broken}.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n")

    run = subprocess.run([copy / "netlist", out], capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert run.stderr.startswith("netlist: ") and len(run.stderr.splitlines()) == 1, run.stderr
    assert broken in run.stderr
    assert list(out.iterdir()) == []


def test_a_failed_check_removes_the_earlier_netlists(netlists, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    for cell, text in netlists.items():
        (out / f"{cell}.spice").write_text(text)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = subprocess.run([FOLDER / "netlist", out], env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert run.stderr.splitlines() == ["netlist: PDK_ROOT is not set"]
    assert list(out.iterdir()) == []


def test_a_missing_xschem_fails(tmp_path):
    bash = shutil.which("bash")
    environment = {**os.environ, "PATH": str(tmp_path)}
    run = subprocess.run([bash, FOLDER / "netlist", tmp_path / "out"], env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stderr.splitlines() == ["netlist: xschem is not on PATH"]
