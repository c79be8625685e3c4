import math
import shlex
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liens import sizing
from liens import tech as techfile

CELLS = ("cim_bitcell", "cim_refcell", "cim_rowdrv", "cim_comparator")
SIZE_KEYS = ("device", "model", "l_um", "w_um", "fingers")
REQUEST_KEYS = ("objective", "bias", "candidates")
PICK_FIGURES = ("gm_ms", "gm_lumped_ms", "cgg_ff", "cgg_device_ff", "cgg_drawn_ff", "cgd_ff", "cdg_ff", "rg_ohm",
                "rs_ohm", "ft_ghz", "ft_lumped_ghz", "fmax_ghz", "gm_per_cin_ms_pf", "area_um2")
READ_STACK = "read_stack"
READ_STACK_KEYS = ("corner", "temp_c", "vdd", "rn_v", "current_ua")
KIT_PREFIX = "sky130_fd_pr__"


class SizesError(ValueError):
    """A sizing file or netlist that cannot be read; the comparison is then undecided."""


@dataclass(frozen=True)
class Mismatch:
    instance: str
    field: str
    expected: object
    found: object

    def __str__(self):
        if self.field == "missing":
            return f"{self.instance}: in the sizing, missing from the cell"
        if self.field == "extra":
            return f"{self.instance}: in the cell, not in the sizing"
        return f"{self.instance}: {self.field} {self.found} where the sizing has {self.expected}"


def _number(value, where, whole=False, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where} = {value!r} is not a finite number")
    if whole and not isinstance(value, int):
        raise SizesError(f"{where} = {value!r} is not a whole number")
    if positive and value <= 0:
        raise SizesError(f"{where} = {value!r} is not above zero")
    return value


def _entry(entry, where, tech):
    if not isinstance(entry, dict):
        raise SizesError(f"{where} is not a table")
    for key in SIZE_KEYS:
        if key not in entry:
            raise SizesError(f"{where} has no {key}")
    for key in ("device", "model"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise SizesError(f"{where}.{key} = {entry[key]!r} is not a name")
    for key in ("l_um", "w_um"):
        _number(entry[key], f"{where}.{key}")
    _number(entry["fingers"], f"{where}.fingers", whole=True)

    # the device, and the model that the kit gives it
    spec = tech.devices.get(entry["device"])
    if spec is None:
        raise SizesError(f"{where}.device = {entry['device']!r} is not a device of {tech.kit}, which has"
                         f" {', '.join(sorted(tech.devices))}")
    if entry["model"] != spec["model"]:
        owners = sorted(name for name, item in tech.devices.items() if item["model"] == entry["model"])
        found = f"the model of {', '.join(owners)}" if owners else f"no model of {tech.kit}"
        raise SizesError(f"{where}.model = {entry['model']!r} is {found}; {entry['device']} takes {spec['model']}")

    # either a rule or a liens size request with its pick
    if ("rule" in entry) == ("objective" in entry):
        raise SizesError(f"{where} needs either rule or objective, and not both")
    if "rule" in entry:
        if not isinstance(entry["rule"], str) or not entry["rule"].strip():
            raise SizesError(f"{where}.rule is empty")
        return entry
    for key in (*REQUEST_KEYS, *PICK_FIGURES):
        if key not in entry:
            raise SizesError(f"{where} has no {key}")
    if not isinstance(entry["objective"], str):
        raise SizesError(f"{where}.objective = {entry['objective']!r} is not a name")
    bias = entry["bias"]
    if not isinstance(bias, list) or len(bias) != 2:
        raise SizesError(f"{where}.bias = {bias!r} is not [vgs, vds]")
    for index, value in enumerate(bias):
        _number(value, f"{where}.bias[{index}]", positive=False)
    _number(entry["candidates"], f"{where}.candidates", whole=True)
    for key in PICK_FIGURES:
        _number(entry[key], f"{where}.{key}", positive=False)

    # a request that liens size would refuse has no pick
    request = sizing.Request(entry["device"], entry["l_um"], entry["w_um"] * entry["fingers"], *bias, kit=tech.kit)
    try:
        sizing.check(request, entry["objective"])
    except sizing.SizeError as error:
        raise SizesError(f"{where}: {error}") from None
    return entry


def parse_sizing(text, source="sizing", kit="sky130"):
    """Every cell of the column's sizing as {cell: {instance: entry}}, refused when garbled or incomplete."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{source} is not TOML: {error}") from None
    try:
        tech = techfile.load(kit)
    except techfile.TechError as error:
        raise SizesError(str(error)) from None
    unknown = sorted(set(data) - {*CELLS, READ_STACK})
    if unknown:
        raise SizesError(f"{source} has unknown tables {', '.join(unknown)}")
    stack = data.get(READ_STACK)
    if not isinstance(stack, dict):
        raise SizesError(f"{source} has no table {READ_STACK}")
    for key in READ_STACK_KEYS:
        if key not in stack:
            raise SizesError(f"{source}: {READ_STACK} has no {key}")
        if key != "corner":
            _number(stack[key], f"{READ_STACK}.{key}", positive=key != "temp_c")
    cells = {}
    for cell in CELLS:
        if cell not in data:
            raise SizesError(f"{source} has no cell {cell}")
        if not isinstance(data[cell], dict) or not data[cell]:
            raise SizesError(f"{source}: {cell} holds no instances")
        cells[cell] = {name: _entry(entry, f"{cell}.{name}", tech) for name, entry in data[cell].items()}
    return cells


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"no sizing file {path}")
    return parse_sizing(path.read_text(), str(path))


def sizing_devices(cells, cell):
    """One cell of a parsed sizing as {instance: (model, l_um, w_um, fingers)}."""
    if cell not in cells:
        raise SizesError(f"the sizing has no cell {cell}")
    return {name: (entry["model"], entry["l_um"], entry["w_um"], entry["fingers"])
            for name, entry in cells[cell].items()}


def _value(text, name, where):
    # xschem may quote a plain value; an expression or a unit suffix is refused
    # rather than guessed at
    stripped = text.strip("'\"{}")
    try:
        value = float(stripped)
    except ValueError:
        raise SizesError(f"{where}: {name}={text} is not a plain number") from None
    if not math.isfinite(value):
        raise SizesError(f"{where}: {name}={text} is not a finite number")
    return value


def _logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise SizesError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))
    return lines


def _device(number, line):
    where = f"line {number}"
    try:
        words = shlex.split(line, comments=False, posix=True)
    except ValueError as error:
        raise SizesError(f"{where}: {error}: {line}") from None
    name = words[0]
    if not name.upper().startswith("X") or len(name) < 2:
        raise SizesError(f"{where}: {name} is not a subcircuit instance; xschem names kit devices X...")
    positional = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if words[1:len(positional) + 1] != positional:
        raise SizesError(f"{where}: a node or model after the parameters: {line}")
    model = positional[-1] if positional else ""
    if not model.startswith(KIT_PREFIX):
        raise SizesError(f"{where}: {name} is an instance of {model or 'nothing'}, not a kit device")
    if len(positional) != 5:
        raise SizesError(f"{where}: {name} has {len(positional) - 1} nodes and a model, where a kit device has 4")
    values = {}
    for word in parameters:
        key, _, text = word.partition("=")
        key = key.lower()
        if not key or not text:
            raise SizesError(f"{where}: {word!r} is not NAME=VALUE")
        if key in values:
            raise SizesError(f"{where}: {key} given twice")
        values[key] = text
    for key in ("l", "w", "nf"):
        if key not in values:
            raise SizesError(f"{where}: {name} has no {key.upper()}")
    l = _value(values["l"], "L", where)
    w = _value(values["w"], "W", where)
    fingers = _value(values["nf"], "nf", where)
    if fingers != int(fingers) or fingers < 1:
        raise SizesError(f"{where}: nf={values['nf']} is not a whole number of fingers")

    # m and mult would put devices in parallel that the comparison cannot see
    for key in ("m", "mult"):
        if key in values and _value(values[key], key, where) != 1:
            raise SizesError(f"{where}: {name} has {key}={values[key]}; every device of the cells has one")
    # the kit's W is the total width of all fingers
    return name[1:], (model, l, w / fingers, int(fingers))


def netlist_devices(text, cell):
    """The kit devices of one subcircuit as {instance without X: (model, l_um, unit_width_um, fingers)}."""
    inside, found, devices = False, False, {}
    for number, line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise SizesError(f"line {number}: .subckt inside .subckt {cell}")
            if len(words) > 1 and words[1] == cell:
                if found:
                    raise SizesError(f"line {number}: a second .subckt {cell}")
                inside = found = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        name, size = _device(number, line)
        if name in devices:
            raise SizesError(f"line {number}: a second instance X{name}")
        devices[name] = size
    if not found:
        raise SizesError(f"no .subckt {cell} in the netlist")
    if inside:
        raise SizesError(f".subckt {cell} has no .ends")
    if not devices:
        raise SizesError(f".subckt {cell} holds no kit device")
    return devices


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"no netlist {path}")
    try:
        return netlist_devices(path.read_text(), cell)
    except SizesError as error:
        raise SizesError(f"{path}: {error}") from None


def grid_steps(value, grid):
    """A length as a whole number of grid steps, or None when it is off the grid."""
    steps = value / grid
    return round(steps) if abs(steps - round(steps)) < 1e-6 else None


def _size_text(value, grid):
    steps = grid_steps(value, grid)
    return f"{value:g} (off the {grid * 1000:g} nm grid)" if steps is None else f"{steps * grid:g}"


def compare(expected, found, kit="sky130"):
    """Every difference between the sizing's {instance: (model, l, w, fingers)} and another source's."""
    grid = techfile.load(kit).grid
    mismatches = []
    for name in sorted(set(expected) - set(found)):
        mismatches.append(Mismatch(name, "missing", expected[name], None))
    for name in sorted(set(found) - set(expected)):
        mismatches.append(Mismatch(name, "extra", None, found[name]))
    for name in sorted(set(expected) & set(found)):
        try:
            model, l, w, fingers = expected[name]
            other_model, other_l, other_w, other_fingers = found[name]
        except (TypeError, ValueError):
            raise SizesError(f"{name}: a size is not (model, l, w, fingers)") from None
        if model != other_model:
            mismatches.append(Mismatch(name, "model", model, other_model))
        for field, mine, theirs in (("L", l, other_l), ("W", w, other_w)):
            mine_steps, their_steps = grid_steps(mine, grid), grid_steps(theirs, grid)
            if mine_steps is None or their_steps is None or mine_steps != their_steps:
                mismatches.append(Mismatch(name, field, _size_text(mine, grid), _size_text(theirs, grid)))
        if fingers != other_fingers:
            mismatches.append(Mismatch(name, "nf", fingers, other_fingers))
    return mismatches
