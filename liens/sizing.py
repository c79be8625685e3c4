import hashlib
import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from liens import primitives
from liens import tech as techfile

# objective: (figure it ranks, whether the greatest or the least wins)
OBJECTIVES = {
    "ft": ("ft_ghz", "greatest"),
    "fmax": ("fmax_ghz", "greatest"),
    "cin": ("cgg_ff", "least"),
    "gm_per_cin": ("gm_per_cin_ms_pf", "greatest"),
}
FIGURES = ("unit_width_um", "fingers", "gm_ms", "cgg_ff", "cgg_device_ff", "cgg_drawn_ff", "gate_wiring_ff",
           "cgd_ff", "cdg_ff", "rg_ohm", "ft_ghz", "fmax_ghz", "gm_per_cin_ms_pf", "area_um2")
SOURCES = ("primitives.py", "extract.py", "simulate.py", "method.py", "sizing.py", "structures.py",
           "tech/sky130.toml")
HEADER_TEMP = 27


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
        primitives.check_request(request.device, request.l, spec["w_range"][1], 1, "one_side", request.kit)
    except primitives.DrawError as error:
        raise SizeError(str(error)) from None

    # finger counts whose unit width is drawable
    grid = tech.nm(tech.grid)
    total = tech.nm(request.width)
    if abs(request.width / tech.dbu - total) > 1e-6 or total % grid:
        raise SizeError(f"width {request.width:g} um is off the {tech.grid:g} um grid")
    counts, refusals = [], []
    for fingers in range(1, total // tech.nm(spec["w_range"][0]) + 1):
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


def version():
    """A digest of the drawer, the extraction, the method and the rules, which a cache entry must match."""
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode() + b"\0" + (Path(__file__).parent / name).read_bytes())
    return digest.hexdigest()[:16]


def cache_key(request):
    text = json.dumps({"request": asdict(request), "version": version()}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def load_cached(path, request):
    """The rows of a cache entry, or None with the reason when it is missing, stale or garbled."""
    if not path.is_file():
        return None, "no cache entry"
    try:
        entry = json.loads(path.read_text())
        if entry["request"] != asdict(request) or entry["version"] != version():
            return None, "cache entry of another request or tool version"
        rows = entry["rows"]
        if not rows or not isinstance(rows, list):
            return None, "cache entry without rows"
        for row in rows:
            for name in FIGURES:
                value = row[name]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    return None, f"cache entry with {name} = {value!r}"
        return rows, "cached"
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


def characterise(request, counts, folder, jobs, progress=print):
    """Draw, extract and simulate every fingering of a request; return a row per fingering."""
    from concurrent.futures import ProcessPoolExecutor, as_completed

    from liens import method, simulate, study

    tech = techfile.load(request.kit)
    spec = tech.devices[request.device]
    folder = Path(folder)
    units = {fingers: round(tech.nm(request.width) // fingers * tech.dbu, 6) for fingers in counts}

    # extraction, one run folder a worker
    extracted = {}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(counts)))) as pool:
        futures = {pool.submit(study.extract_point, request.device, units[fingers], folder / f"nf{fingers}",
                               request.l, fingers): fingers for fingers in counts}
        for done, future in enumerate(as_completed(futures), start=1):
            fingers = futures[future]
            extracted[fingers] = future.result()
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
    header = simulate.kit_header("tt", HEADER_TEMP, {"vdd": rated_voltage(spec["model"])})
    frequency, runs = simulate.simulate(sweep, header, folder / "sim")
    progress(f"simulated {len(counts)} fingerings at Vgs = {request.vgs:g} V, Vds = {request.vds:g} V", flush=True)

    rows = []
    for index, fingers in enumerate(counts, start=1):
        row = extracted[fingers]
        lumped = method.measure(units[fingers], frequency, runs[index], 0.0)
        resistive = method.measure(units[fingers], frequency, runs[100 + index], row["rg_ohm"])
        device = method.measure(units[fingers], frequency, runs[200 + index], 0.0)
        box = primitives.draw(request.device, request.l, units[fingers], fingers, kit=request.kit,
                              body="none").bbox()
        rows.append({
            "fingers": fingers,
            "unit_width_um": units[fingers],
            "gm_ms": round(lumped.gm * 1e3, 4),
            "cgg_ff": round(lumped.cgg * 1e15, 3),
            "cgg_device_ff": round(device.cgg * 1e15, 3),
            "cgg_drawn_ff": round((lumped.cgg - device.cgg) * 1e15, 3),
            "gate_wiring_ff": row["gate_wiring_ff"],
            "cgd_ff": round(resistive.cgd * 1e15, 3),
            "cdg_ff": round(lumped.cdg * 1e15, 3),
            "rg_ohm": row["rg_ohm"],
            "ft_ghz": round(lumped.ft_h21 / 1e9, 4),
            "fmax_ghz": round(resistive.fmax_u / 1e9, 4),
            "gm_per_cin_ms_pf": round(lumped.gm * 1e3 / (lumped.cgg * 1e12), 3),
            "area_um2": round(box.width() * box.height() * tech.dbu**2, 2),
        })
    return rows


def size(request, objective, cache_folder, jobs, progress=print):
    """The rows of every legal fingering and the index of the pick, from the cache where it holds them."""
    counts = check(request, objective)
    cache_folder = Path(cache_folder)
    path = cache_folder / f"{cache_key(request)}.json"
    rows, state = load_cached(path, request)
    if rows is None:
        if path.exists():
            progress(f"liens size: {state} at {path}; characterising again", flush=True)
        rows = characterise(request, counts, cache_folder / "runs" / path.stem, jobs, progress)
        cache_folder.mkdir(parents=True, exist_ok=True)
        entry = {"request": asdict(request), "version": version(), "rows": rows}
        path.write_text(json.dumps(entry, indent=1) + "\n")
    return rows, pick(rows, objective), state


def table(rows, chosen, objective):
    figure, sense = OBJECTIVES[objective]
    head = (f"  {'Nf':>3} {'Wu um':>7} {'gm mS':>7} {'Cgg fF':>8} {'device':>7} {'drawn':>7} {'Rg ohm':>8}"
            f" {'fT GHz':>7} {'fmax GHz':>8} {'gm/Cgg':>7} {'area um2':>8}")
    lines = [head]
    for index, row in enumerate(rows):
        mark = "*" if index == chosen else " "
        lines.append(
            f"{mark} {row['fingers']:3d} {row['unit_width_um']:7.3f} {row['gm_ms']:7.3f} {row['cgg_ff']:8.2f}"
            f" {row['cgg_device_ff']:7.2f} {row['cgg_drawn_ff']:7.2f} {row['rg_ohm']:8.1f} {row['ft_ghz']:7.2f}"
            f" {row['fmax_ghz']:8.2f} {row['gm_per_cin_ms_pf']:7.2f} {row['area_um2']:8.1f}")
    lines.append(f"* pick: {rows[chosen]['fingers']} x {rows[chosen]['unit_width_um']:g} um, "
                 f"the {sense} {figure} ({objective})")
    return "\n".join(lines) + "\n"
