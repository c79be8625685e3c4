import hashlib
import json
import math
import os
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from liens import primitives, process
from liens import tech as techfile

# objective: (figure it ranks, whether the greatest or the least wins)
OBJECTIVES = {
    "ft": ("ft_ghz", "greatest"),
    "fmax": ("fmax_ghz", "greatest"),
    "cin": ("cgg_ff", "least"),
    "gm_per_cin": ("gm_per_cin_ms_pf", "greatest"),
}
FIGURES = ("unit_width_um", "fingers", "gm_ms", "gm_lumped_ms", "cgg_ff", "cgg_device_ff", "cgg_drawn_ff",
           "gate_wiring_ff", "cgd_ff", "cdg_ff", "rg_ohm", "rs_ohm", "ft_ghz", "ft_lumped_ghz", "ft_h21_ghz",
           "fmax_ghz", "gm_per_cin_ms_pf", "area_um2")
SOURCES = ("__init__.py", "primitives.py", "extract.py", "simulate.py", "ngspice.py", "method.py", "sizing.py",
           "structures.py", "study.py", "process.py", "tech/__init__.py", "tech/sky130.toml")
SOURCE_FOLDER = Path(__file__).parent
KIT_LIBRARY = "libs.tech/combined/sky130.lib.spice"
KIT_MAGIC = ("libs.tech/magic/sky130A.magicrc", "libs.tech/magic/sky130A.tech")
CORNER = "tt"
HEADER_TEMP = 27
CACHED = "read from the cache"
CHARACTERISED = "characterised and cached"

# The column's devices are at most 16 um wide and the finger study's largest is 16 fingers
# of 10 um. Past these bounds a request is a typing error more likely than a device, and
# it would draw and extract hundreds of fingers.
MAX_WIDTH_UM = 160
MAX_FINGERS = 64

LIBRARY_LINE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\"[^\"\n]*\"|'[^'\n]*'|\S+)(?:[ \t]+(\S+))?", re.I | re.M)


class SizeError(ValueError):
    """A request that cannot be characterised; nothing is drawn or cached for it."""


@dataclass(frozen=True)
class Request:
    device: str
    l: float
    width: float
    vgs: float
    vds: float
    kit: str = "sky130"


def rated_voltage(model):
    """The rated supply in a kit model's name: 1.8 V for ..._01v8, 3.3 V for ..._03v3."""
    match = re.search(r"_(\d\d)v(\d)(?:_|$)", model)
    if not match:
        raise SizeError(f"no rated voltage in the model name {model}")
    return int(match.group(1)) + int(match.group(2)) / 10


def check(request, objective="ft"):
    """Refuse what cannot be characterised; return the legal finger counts of the request."""
    if objective not in OBJECTIVES:
        raise SizeError(f"unknown objective {objective!r}; the objectives are {', '.join(OBJECTIVES)}")
    try:
        tech = techfile.load(request.kit)
    except techfile.TechError as error:
        raise SizeError(str(error)) from None
    if request.device not in tech.devices:
        raise SizeError(f"unknown device {request.device!r}; {request.kit} has {', '.join(sorted(tech.devices))}")
    spec = tech.devices[request.device]
    for name, value in (("width", request.width), ("VGS", request.vgs), ("VDS", request.vds), ("L", request.l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"{name} must be a number, not {value!r}")
    if request.width > MAX_WIDTH_UM:
        raise SizeError(f"width {request.width:g} um is over the {MAX_WIDTH_UM:g} um that liens size characterises")

    # bias inside the device's rating, with the polarity's sign
    rated = rated_voltage(spec["model"])
    sign = 1 if spec["polarity"] == "n" else -1
    for name, value in (("VGS", request.vgs), ("VDS", request.vds)):
        if sign * value < 0:
            raise SizeError(f"{name} = {value:g} V has the wrong sign for the {spec['polarity']}-type {request.device}")
        if abs(value) > rated + 1e-9:
            raise SizeError(f"{name} = {value:g} V is over the {rated:g} V rating of {spec['model']}")

    # L by the drawer's own refusal, at the widest finger, which no refused window of
    # the kit's cards reaches
    try:
        primitives.check_request(request.device, request.l, spec["w_range"][1] - tech.grid, 1, "one_side", request.kit)
    except primitives.DrawError as error:
        raise SizeError(str(error)) from None

    # finger counts up to the bound whose unit width is drawable
    grid = tech.nm(tech.grid)
    total = tech.nm(request.width)
    if abs(request.width / tech.dbu - total) > 1e-6 or total % grid:
        raise SizeError(f"width {request.width:g} um is off the {tech.grid:g} um grid")
    counts, refusals = [], []
    for fingers in range(1, min(total // tech.nm(spec["w_range"][0]), MAX_FINGERS) + 1):
        if total % (fingers * grid) == 0:
            unit = total // fingers * tech.dbu
            try:
                primitives.check_request(request.device, request.l, round(unit, 6), fingers, "one_side", request.kit)
            except primitives.DrawError as error:
                refusals.append(str(error))
                continue
            counts.append(fingers)
    if not counts:
        reason = f"; {refusals[0]}" if refusals else ""
        raise SizeError(f"no finger count gives {request.width:g} um of {request.device} in unit widths of "
                        f"{spec['w_range'][0]:g} to {spec['w_range'][1]:g} um on the {tech.grid:g} um grid{reason}")
    return counts


def model_files(library, section=CORNER):
    """The kit's model library and every file that one of its sections reads, found through .lib and .include."""
    found, seen = [], set()
    pending = [(Path(library), section)]
    while pending:
        path, part = pending.pop(0)
        if (path, part) in seen:
            continue
        seen.add((path, part))
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise SizeError(f"the kit's model file {path} cannot be read: {error.strerror}") from None
        if path not in found:
            found.append(path)
        if part is not None:
            match = re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(part)}[ \t]*$(.*?)^[ \t]*\.endl\b", text,
                              re.I | re.M | re.S)
            if not match:
                raise SizeError(f"the kit's model library {path} has no section {part}")
            text = match.group(1)

        # ngspice reads a relative name from the folder of the file that names it
        for keyword, name, inner in LIBRARY_LINE.findall(text):
            if keyword.lower() == "lib" and not inner:
                continue
            pending.append((Path(os.path.normpath(path.parent / name.strip("\"'"))), inner or None))
    return found


def kit_files():
    """The files of the kit that the figures read: the model library at the corner, and Magic's set-up."""
    try:
        library = techfile.kit_file(KIT_LIBRARY, "the kit's model library")
        magic = [techfile.kit_file(name, "Magic's set-up of the kit") for name in KIT_MAGIC]
    except techfile.TechError as error:
        raise SizeError(str(error)) from None
    return [*model_files(library), *magic]


def version():
    """A digest of the sources and kit files that the figures depend on, which a cache entry must match."""
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode() + b"\0" + (SOURCE_FOLDER / name).read_bytes())
    files = kit_files()
    root = Path(os.environ["PDK_ROOT"])
    for path in files:
        try:
            name = str(path.relative_to(root))
        except ValueError:
            name = str(path)
        digest.update(name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:16]


def identity(request):
    """A request as the cache holds it, every number a float, so that 4 and 4.0 um are one request."""
    return {name: float(value) if isinstance(value, (int, float)) else value
            for name, value in asdict(request).items()}


def cache_key(request, stamp=None):
    """The name of a request's cache entry; stamp is the version, worked out here when not given."""
    text = json.dumps({"request": identity(request), "version": stamp or version()}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def load_cached(path, request, stamp=None):
    """The rows of a cache entry, or None with the reason when it is missing, stale or garbled."""
    if not path.is_file():
        return None, "no cache entry"
    try:
        entry = json.loads(path.read_text())
        if entry["request"] != identity(request) or entry["version"] != (stamp or version()):
            return None, "cache entry of another request or tool version"
        rows = entry["rows"]
        if not rows or not isinstance(rows, list):
            return None, "cache entry without rows"
        for row in rows:
            for name in FIGURES:
                value = row[name]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    return None, f"cache entry with {name} = {value!r}"
        return rows, CACHED
    except (OSError, ValueError, KeyError, TypeError) as error:
        return None, f"garbled cache entry ({type(error).__name__})"


def pick(rows, objective):
    """The index of the row that the objective prefers; the first of equals, so the fewest fingers."""
    figure, sense = OBJECTIVES[objective]
    values = [row[figure] for row in rows]
    if not values:
        raise SizeError("no candidate to pick from")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise SizeError(f"{figure} is not a finite number for every candidate")
    best = max(values) if sense == "greatest" else min(values)
    return values.index(best)


def schematic_netlist(name, model, l, unit_width, fingers, tech):
    """A schematic-level device of the same fingering, with the diffusion that Magic gives it."""
    from liens import structures

    lines = [f".subckt {name} G D S B"]
    for finger, (ad, as_, pd, ps) in enumerate(structures.finger_diffusion(tech, unit_width, fingers), start=1):
        lines.append(f"XM{finger} D G S B {model} L={l:g} W={unit_width:g} nf=1 "
                     f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def transit_frequency(gm, cgg, cdg, where):
    """fT in Hz by the method's form gm / (2 pi sqrt(Cgg^2 - Cdg^2)), from gm in S and capacitances in F."""
    from liens.method import MethodError

    if not cgg > cdg >= 0:
        raise MethodError(f"Cgg {cgg:.3g} F is not above Cdg {cdg:.3g} F at {where}")
    return gm / (2 * math.pi * math.sqrt(cgg**2 - cdg**2))


def extract_fingering(job):
    """One fingering drawn and extracted in a worker process, as (fingers, the study's extraction row)."""
    from liens import study

    device, unit_width, folder, l, fingers = job
    return fingers, study.extract_point(device, unit_width, folder, l, fingers)


def characterise(request, counts, folder, jobs, progress=print):
    """Draw, extract and simulate every fingering of a request; return a row per fingering."""
    import multiprocessing

    from liens import extract, method, simulate, study

    for fingers in counts:
        if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= MAX_FINGERS:
            raise SizeError(f"{fingers!r} fingers is not a whole number from 1 to {MAX_FINGERS}")
    tech = techfile.load(request.kit)
    spec = tech.devices[request.device]
    folder = Path(folder)
    units = {fingers: round(tech.nm(request.width) // fingers * tech.dbu, 6) for fingers in counts}

    # extraction, one run folder a worker
    # Leaving the pool ends its workers with SIGTERM, after an error or an interrupt too,
    # and each worker first ends the Magic that it waits on.
    extracted = {}
    fingerings = [(request.device, units[fingers], folder / f"nf{fingers}", request.l, fingers) for fingers in counts]
    with multiprocessing.Pool(max(1, min(jobs, len(counts))), initializer=process.pool_worker) as pool:
        for done, (fingers, row) in enumerate(pool.imap_unordered(extract_fingering, fingerings), start=1):
            extracted[fingers] = row
            progress(f"[{done}/{len(counts)}] {fingers} x {units[fingers]:g} um extracted", flush=True)

    # one ngspice run for every fingering in three forms
    ports, lines, includes = [], [], []
    for index, fingers in enumerate(counts, start=1):
        row = extracted[fingers]
        cell, run = row["cell"], folder / f"nf{fingers}"
        study.grounded_copy(run / f"{cell}.spice", run / f"{cell}_rc.spice", cell)
        study.grounded_copy(run / "lumped" / f"{cell}.spice", run / f"{cell}_lumped.spice", cell, f"{cell}_lumped")
        schematic = run / f"{cell}_schematic.spice"
        schematic.write_text(schematic_netlist(f"{cell}_schematic", spec["model"], request.l, units[fingers],
                                               fingers, tech))
        for offset, name, path in ((0, f"{cell}_lumped", run / f"{cell}_lumped.spice"),
                                   (100, cell, run / f"{cell}_rc.spice"),
                                   (200, f"{cell}_schematic", schematic)):
            k = offset + index
            ports.append(simulate.Port(k, units[fingers], f"g{k}", f"d{k}"))
            lines.append(f"X{k} g{k} d{k} sb sb {name}")
            includes.append(path)
    sweep = simulate.Sweep(device=request.device, polarity=spec["polarity"], supply="vdd", ports=ports, lines=lines,
                           includes=includes, independent=True, bias=(request.vgs, request.vds))
    header = simulate.kit_header(CORNER, HEADER_TEMP, {"vdd": rated_voltage(spec["model"])})
    frequency, runs = simulate.simulate(sweep, header, folder / "sim")
    progress(f"simulated {len(counts)} fingerings at Vgs = {request.vgs:g} V, Vds = {request.vds:g} V", flush=True)

    # gm from the extraction with resistance, Cgg and Cdg from the one without
    rows = []
    for index, fingers in enumerate(counts, start=1):
        row = extracted[fingers]
        lumped = method.measure(units[fingers], frequency, runs[index], 0.0)
        resistive = method.measure(units[fingers], frequency, runs[100 + index], row["rg_ohm"])
        device = method.measure(units[fingers], frequency, runs[200 + index], 0.0)
        where = f"{fingers} x {units[fingers]:g} um"
        netlist = extract.parse((folder / f"nf{fingers}" / f"{row['cell']}.spice").read_text(), row["cell"])
        box = primitives.draw(request.device, request.l, units[fingers], fingers, kit=request.kit,
                              body="none").bbox()
        rows.append({
            "fingers": fingers,
            "unit_width_um": units[fingers],
            "gm_ms": round(resistive.gm * 1e3, 4),
            "gm_lumped_ms": round(lumped.gm * 1e3, 4),
            "cgg_ff": round(lumped.cgg * 1e15, 3),
            "cgg_device_ff": round(device.cgg * 1e15, 3),
            "cgg_drawn_ff": round((lumped.cgg - device.cgg) * 1e15, 3),
            "gate_wiring_ff": row["gate_wiring_ff"],
            "cgd_ff": round(resistive.cgd * 1e15, 3),
            "cdg_ff": round(lumped.cdg * 1e15, 3),
            "rg_ohm": row["rg_ohm"],
            "rs_ohm": round(extract.source_resistance(netlist, "S"), 3),
            "ft_ghz": round(transit_frequency(resistive.gm, lumped.cgg, lumped.cdg, where) / 1e9, 4),
            "ft_lumped_ghz": round(transit_frequency(lumped.gm, lumped.cgg, lumped.cdg, where) / 1e9, 4),
            "ft_h21_ghz": round(lumped.ft_h21 / 1e9, 4),
            "fmax_ghz": round(resistive.fmax_u / 1e9, 4),
            "gm_per_cin_ms_pf": round(resistive.gm * 1e3 / (lumped.cgg * 1e12), 3),
            "area_um2": round(box.width() * box.height() * tech.dbu**2, 2),
        })
    return rows


def write_whole(path, text):
    """Write a file whole or not at all, through a temporary file beside it that is renamed over it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def size(request, objective, cache_folder, jobs, progress=print):
    """The rows of every legal fingering, the index of the pick, and whether the cache held them.

    The last is CACHED or CHARACTERISED.
    """
    counts = check(request, objective)
    stamp = version()
    cache_folder = Path(cache_folder)
    path = cache_folder / f"{cache_key(request, stamp)}.json"
    rows, state = load_cached(path, request, stamp)
    if rows is None:
        if path.exists():
            progress(f"liens size: {state} at {path}; characterising again", flush=True)
        rows = characterise(request, counts, cache_folder / "runs" / path.stem, jobs, progress)
        write_whole(path, json.dumps({"request": identity(request), "version": stamp, "rows": rows}, indent=1) + "\n")
        return rows, pick(rows, objective), CHARACTERISED
    return rows, pick(rows, objective), CACHED


def table(rows, chosen, objective):
    figure, sense = OBJECTIVES[objective]
    head = (f"  {'Nf':>3} {'Wu um':>7} {'gm mS':>7} {'gm0 mS':>7} {'Cgg fF':>8} {'device':>7} {'drawn':>7}"
            f" {'Rg ohm':>8} {'Rs ohm':>7} {'fT GHz':>7} {'fT0 GHz':>7} {'fmax GHz':>8} {'gm/Cgg':>7} {'area um2':>8}")
    lines = [head]
    for index, row in enumerate(rows):
        mark = "*" if index == chosen else " "
        lines.append(
            f"{mark} {row['fingers']:3d} {row['unit_width_um']:7.3f} {row['gm_ms']:7.3f} {row['gm_lumped_ms']:7.3f}"
            f" {row['cgg_ff']:8.2f} {row['cgg_device_ff']:7.2f} {row['cgg_drawn_ff']:7.2f} {row['rg_ohm']:8.1f}"
            f" {row['rs_ohm']:7.2f} {row['ft_ghz']:7.2f} {row['ft_lumped_ghz']:7.2f} {row['fmax_ghz']:8.2f}"
            f" {row['gm_per_cin_ms_pf']:7.2f} {row['area_um2']:8.1f}")
    lines.append(f"* pick: {rows[chosen]['fingers']} x {rows[chosen]['unit_width_um']:g} um, "
                 f"the {sense} {figure} ({objective})")
    return "\n".join(lines) + "\n"
