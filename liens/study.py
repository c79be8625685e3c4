"""The finger study: its parameter table and its runs."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FINGERS = 16
UNIT_WIDTHS = (1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0)
LENGTHS = {"nlvt": 0.15, "plvt": 0.35, "nnvt": 0.5}
DEVICES = tuple(LENGTHS)


def points(device):
    """(index, unit width) of every device of one sweep, index from 1."""
    return list(enumerate(UNIT_WIDTHS, start=1))


class PointError(RuntimeError):
    """One point of the study failed; the message names the point."""


def sweep_name(device):
    return f"liens_sweep_{device}"


def extract_point(device, width, folder, l=None, fingers=FINGERS):
    """Draw and extract one device in a run folder of its own; return its table row.

    L defaults to the study's for the device.
    """
    from liens import extract, primitives

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    l = LENGTHS[device] if l is None else l
    cell = primitives.draw(device, l, width, fingers)
    gds = folder / f"{cell.name}.gds"
    cell.layout().write(str(gds))
    netlist = extract.extract(gds, cell.name, folder)
    lumped = extract.extract(gds, cell.name, folder / "lumped", resistance=False)
    widths = sorted({round(item.params["w"], 4) for item in netlist.devices})
    lengths = sorted({round(item.params["l"], 4) for item in netlist.devices})
    if len(widths) != 1 or len(lengths) != 1:
        raise extract.ExtractError(f"{cell.name}: fingers of unequal size, W {widths}, L {lengths}")
    return {
        "device": device,
        "cell": cell.name,
        "unit_width_um": widths[0],
        "l_um": lengths[0],
        "fingers": len(netlist.devices),
        "rg_ohm": round(extract.gate_resistance(netlist), 3),
        "gate_wiring_ff": round(extract.net_capacitance(lumped, "G") * 1e15, 4),
        "gate_to_body_ff": round(extract.capacitance_between(lumped, "G", "B") * 1e15, 4),
        "gate_wiring_rc_ff": round(extract.net_capacitance(netlist, "G") * 1e15, 4),
    }


def run_extraction(devices, folder, jobs):
    """Extract every point of the study, one worker a core, printing a line as each ends.

    The first point that fails stops the run with a PointError naming it.
    """
    from concurrent.futures import ProcessPoolExecutor, as_completed

    from liens.extract import ExtractError
    from liens.primitives import DrawError

    if len(set(devices)) != len(devices):
        raise ValueError(f"devices named more than once: {list(devices)}")
    folder = Path(folder)
    tasks = [(device, width) for device in devices for _, width in points(device)]
    rows = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {
            pool.submit(extract_point, device, width, folder / device / f"w{width:g}"): (device, width)
            for device, width in tasks
        }
        for done, future in enumerate(as_completed(futures), start=1):
            device, width = futures[future]
            try:
                row = future.result()
            except (ExtractError, DrawError, OSError) as error:
                pool.shutdown(cancel_futures=True)
                raise PointError(f"{device} at unit width {width:g} um failed: {error}") from None
            rows.append(row)
            print(
                f"[{done}/{len(tasks)}] {row['cell']}: {row['fingers']} x {row['unit_width_um']:g} um,"
                f" Rg {row['rg_ohm']:.1f} ohm, gate wiring {row['gate_wiring_ff']:.2f} fF",
                flush=True,
            )
    order = {device: k for k, device in enumerate(DEVICES)}
    rows.sort(key=lambda row: (order[row["device"]], row["unit_width_um"]))
    return rows


def table(rows):
    head = (f"{'device':8} {'W um':>6} {'L um':>6} {'Nf':>3} {'Rg ohm':>8} {'Cwire fF':>9} {'Cwire B fF':>11}"
            f" {'Cwire rc fF':>12}")
    lines = [head]
    for row in rows:
        lines.append(
            f"{row['device']:8} {row['unit_width_um']:6.2f} {row['l_um']:6.2f} {row['fingers']:3d}"
            f" {row['rg_ohm']:8.2f} {row['gate_wiring_ff']:9.3f} {row['gate_to_body_ff']:11.3f}"
            f" {row['gate_wiring_rc_ff']:12.3f}"
        )
    return "\n".join(lines) + "\n"


def supply(device, kit="sky130"):
    """The deck parameter that biases a device: vdd_hv for thick oxide, vdd otherwise."""
    from liens import tech as techfile

    return "vdd_hv" if techfile.load(kit).devices[device]["thick_oxide"] else "vdd"


def structure_sweep(device, netlist, kit="sky130"):
    """The sweep of one test structure, every device on its own gate and drain ports."""
    from liens import simulate
    from liens import tech as techfile

    polarity = techfile.load(kit).devices[device]["polarity"]
    ports = [simulate.Port(index, width, f"g{index}", f"d{index}") for index, width in points(device)]
    nodes = " ".join(f"{port.gate} {port.drain}" for port in ports)
    return simulate.Sweep(
        device=device, polarity=polarity, supply=supply(device, kit), ports=ports,
        lines=[f"X{sweep_name(device)} {nodes} sb sb {sweep_name(device)}"], includes=[netlist],
    )


def characterise(sweep, header, folder, gate_resistance=None, ngspice="ngspice"):
    """Simulate a sweep in one ngspice run and apply the method to it.

    gate_resistance maps a port index to the series gate resistance to take out
    of Z11; a port it leaves out is taken to have none.
    """
    from liens import method, simulate

    gate_resistance = gate_resistance or {}
    frequency, runs = simulate.simulate(sweep, header, folder, ngspice)
    measured = [method.measure(port.unit_width, frequency, runs[port.index], gate_resistance.get(port.index, 0.0))
                for port in sweep.ports]
    return method.analyse(sweep.device, measured)


def check_wiring(parsed, device, netlist):
    """Refuse a test structure that carries no extracted wiring on its gates, such as its schematic.

    Magic writes a capacitor from every gate net to its neighbours, and the fT row
    judges Cp, which holds that wiring.
    """
    from liens import extract, structures

    extract.judge(parsed, structures.sweep_ports(device), ())
    bare = []
    for index, _ in points(device):
        try:
            extract.net_capacitance(parsed, f"G{index}")
        except extract.ExtractError:
            bare.append(f"G{index}")
    if bare:
        which = "any gate port" if len(bare) == len(points(device)) else ", ".join(bare)
        raise extract.ExtractError(f"{parsed.top} in {netlist} has no extracted wiring capacitance on {which};"
                                   " the fT row judges the extracted structure")


def check_structure(device, netlist, header, folder):
    """Characterise an extracted test structure and give the figures that signoff judges.

    A netlist with resistors on its ports' nets has the devices driven one at a
    time, and each gate's series resistance is that of its extracted network.
    """
    import json

    from liens import extract, simulate

    parsed = extract.parse(Path(netlist).read_text(), sweep_name(device))
    check_wiring(parsed, device, netlist)
    sweep = structure_sweep(device, netlist)
    ports = set(parsed.ports)
    resistive = any({simulate.net_of(a), simulate.net_of(b)} & ports for _, a, b, _ in parsed.resistors)
    sweep.independent = not resistive
    gate_resistance = {}
    if resistive:
        gate_resistance = {port.index: extract.gate_resistance(parsed, f"G{port.index}") for port in sweep.ports}
    result = characterise(sweep, header, folder, gate_resistance)
    rows = result.rows()
    Path(folder, "result.json").write_text(json.dumps({"cp_ff": result.cp * 1e15, "rows": rows}, indent=1) + "\n")
    worst = result.worst_ft()
    return {"ft_err_pct": abs(worst["ft_err_pct"]), "worst_width_um": worst["unit_width_um"], "cp_ff": result.cp * 1e15}


BIAS = {"vdd": 1.2, "vdd_hv": 3.3}
GROUPS = {"lumped": 0, "rc": 100, "shorted": 200}
CURVE_FROM_HZ = 20e9


def grounded_copy(source, target, top, rename=None):
    """A copy of an extracted netlist whose substrate node VSUBS is ground.

    Magic leaves the substrate under a PMOS well as a local node of the
    subcircuit, which would float in the deck.
    """
    import re

    text = re.sub(r"\bVSUBS\b", "0", Path(source).read_text())
    if rename:
        text = re.sub(rf"^(\.subckt\s+){re.escape(top)}\b", rf"\g<1>{rename}", text, flags=re.M)
    Path(target).write_text(text)
    return target


def point_sweep(device, rows, extract_folder, folder, kit="sky130"):
    """One sweep of every extracted point of a device, in three forms side by side.

    Ports 1 to 11 carry the netlists without resistance, 101 to 111 those with
    resistance, and 201 to 211 the same with their gate resistors shorted. No two
    devices share a node but sb and ground, so all are driven together.
    """
    from liens import simulate
    from liens import tech as techfile

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ports, lines, includes = [], [], []
    for index, width in points(device):
        row = next(row for row in rows if row["device"] == device and row["unit_width_um"] == round(width, 4))
        cell = row["cell"]
        source = Path(extract_folder) / device / f"w{width:g}"
        rc = grounded_copy(source / f"{cell}.spice", folder / f"{cell}.spice", cell)
        shorted_text, _ = simulate.short_gate_resistors(rc.read_text(), cell, {"G"})
        (folder / f"{cell}_gate_shorted.spice").write_text(shorted_text)
        grounded_copy(source / "lumped" / f"{cell}.spice", folder / f"{cell}_lumped.spice", cell, f"{cell}_lumped")
        for group, offset in GROUPS.items():
            k = offset + index
            name = {"lumped": f"{cell}_lumped", "rc": cell, "shorted": f"{cell}_gate_shorted"}[group]
            ports.append(simulate.Port(k, width, f"g{k}", f"d{k}"))
            lines.append(f"X{k} g{k} d{k} sb sb {name}")
        includes += [folder / f"{cell}_lumped.spice", rc, folder / f"{cell}_gate_shorted.spice"]
    polarity = techfile.load(kit).devices[device]["polarity"]
    return simulate.Sweep(device=device, polarity=polarity, supply=supply(device, kit), ports=ports, lines=lines,
                          includes=includes, independent=True)


def simulate_points(device, rows, extract_folder, folder):
    """Simulate the extracted points of one device at tt and apply the method to each form."""
    import numpy as np

    from liens import method, simulate

    sweep = point_sweep(device, rows, extract_folder, Path(folder) / "netlists")
    header = simulate.kit_header("tt", 27, BIAS)
    frequency, runs = simulate.simulate(sweep, header, folder)
    network = {row["unit_width_um"]: row["rg_ohm"] for row in rows if row["device"] == device}

    results, curves = {}, {}
    for group, offset in GROUPS.items():
        measured = []
        for index, width in points(device):
            rg = network[round(width, 4)] if group == "rc" else 0.0
            measured.append(method.measure(width, frequency, runs[offset + index], rg))
        results[group] = method.analyse(device, measured)

    # Re(Z11 - Z12) against omega^-2 for the plots, and the low-frequency difference
    # of the runs with and without gate resistors
    band = frequency >= CURVE_FROM_HZ
    difference = {}
    for index, width in points(device):
        real = {}
        for group in ("rc", "shorted"):
            run = runs[GROUPS[group] + index]
            z = np.linalg.inv(method.admittance(run["gate"], run["drain"]))
            real[group] = np.real(z[:, 0, 0] - z[:, 0, 1])
        difference[width] = method.low_frequency_mean(frequency, real["rc"] - real["shorted"])
        curves[f"{width:g}"] = {group: real[group][band].round(4).tolist() for group in real}
    curves["omega_inv2"] = ((2 * np.pi * frequency[band]) ** -2).tolist()
    curves["frequency_hz"] = frequency[band].tolist()
    return results, difference, curves


def simulate_schematic(device, folder):
    """The same sweep on the committed schematic of the test structure, no extraction."""
    from liens import simulate

    netlist = ROOT / "structures" / f"{sweep_name(device)}.spice"
    sweep = structure_sweep(device, netlist)
    sweep.independent = True
    return characterise(sweep, simulate.kit_header("tt", 27, BIAS), folder)


CARD_KEYS = ("lmin", "lmax", "wmin", "wmax", "dwc")


def model_bins(device, kit="sky130"):
    """The bins of the device's model that hold the study's L, from the kit's cards.

    Each bin gives lmin, lmax, wmin, wmax and dwc in um, and the name of its card.
    """
    import re

    from liens import tech as techfile

    model = techfile.load(kit).devices[device]["model"]
    path = techfile.kit_file("libs.tech/combined/continuous/models_fet.spice", "the kit's model file")
    text = path.read_text().lower()
    body = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", text, re.M | re.S)
    if not body:
        raise ValueError(f"{path} has no subcircuit {model}")
    instance = re.search(r"^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body.group(0), re.M)
    if not instance:
        raise ValueError(f"{path}: subcircuit {model} has no device line")
    base = instance.group(1)
    l = LENGTHS[device]

    def number(card, key):
        found = re.search(rf"\b{key}\s*=\s*(\S+)", card.group(0))
        try:
            return round(float(found.group(1)) * 1e6, 6)
        except (AttributeError, ValueError):
            raise ValueError(f"{path}: card {card.group(1)} gives no number for {key}") from None

    # only the cards that hold L need the rest
    bins = []
    for card in re.finditer(rf"^\.model\s+({re.escape(base)}\.\d+)\s.*?(?=^\.model|\Z)", text, re.M | re.S):
        if number(card, "lmin") <= l < number(card, "lmax"):
            bins.append({"card": card.group(1), **{key: number(card, key) for key in CARD_KEYS}})
    if not bins:
        raise ValueError(f"{path}: no card of {base} holds L = {l:g} um")
    return bins


def bin_edges(device, kit="sky130"):
    """Unit widths between the study's first and last at which the kit's model changes bin, at the study's L."""
    edges = {round(item[key], 4) for item in model_bins(device, kit) for key in ("wmin", "wmax")}
    return sorted(edge for edge in edges if UNIT_WIDTHS[0] < edge <= UNIT_WIDTHS[-1])


def width_offsets(device, kit="sky130"):
    """The distinct dwc, in um, of the bins that hold the study's L and unit widths."""
    bins = model_bins(device, kit)
    offsets = set()
    for width in UNIT_WIDTHS:
        holding = [item for item in bins if item["wmin"] <= width < item["wmax"]]
        size = f"L = {LENGTHS[device]:g} um and W = {width:g} um"
        if not holding:
            raise ValueError(f"no card of the kit's {device} model holds {size}")
        if len(holding) > 1:
            cards = ", ".join(item["card"] for item in holding)
            raise ValueError(f"cards {cards} of the kit's {device} model all hold {size}; a size takes one bin")
        offsets.add(holding[0]["dwc"])
    return sorted(offsets)


def _run_record(command):
    import datetime
    import subprocess

    root = Path(__file__).resolve().parent.parent
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                timeout=30).stdout.strip()
        dirty = bool(subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                    capture_output=True, text=True, timeout=30).stdout.strip())
    except (OSError, subprocess.SubprocessError):
        commit, dirty = "", False
    return {
        "command": command,
        "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": commit or "unknown",
        "uncommitted_changes": dirty,
    }


def device_table(device, rows, results, difference, schematic):
    """The study's table of one device, in the units of the document."""
    from liens import extract
    from liens import tech as techfile

    tech = techfile.load()
    sheet = extract.kit_poly_sheet()
    l = LENGTHS[device]
    lumped, rc, shorted = results["lumped"], results["rc"], results["shorted"]
    table_rows = []
    for k, (index, width) in enumerate(points(device)):
        row = next(row for row in rows if row["device"] == device and row["unit_width_um"] == round(width, 4))
        c, r, s, q = (result.rows()[k] for result in (lumped, rc, shorted, schematic))
        table_rows.append({
            "unit_width_um": width,
            "gm_ms": c["gm_ms"],
            "cgg_ff": c["cgg_ff"],
            "cgg_model_ff": c["cgg_model_ff"],
            "cdg_ff": c["cdg_ff"],
            "cgd_ff": r["cgd_ff"],
            "ft_ghz": c["ft_ghz"],
            "ft_eq1_ghz": c["ft_eq1_ghz"],
            "ft_h21_ghz": c["ft_h21_ghz"],
            "ft_err_pct": c["ft_err_pct"],
            "ft_h21_rc_ghz": r["ft_h21_ghz"],
            "ft_err_rc_pct": r["ft_err_pct"],
            "rg_network_ohm": row["rg_ohm"],
            "rg_distributed_ohm": round(sheet * width / (3 * l) / FINGERS, 3),
            "rg_intercept_ohm": r["rg_intercept_ohm"],
            "rg_intercept_shorted_ohm": s["rg_intercept_ohm"],
            "rg_difference_ohm": round(difference[width], 3),
            "fmax_ghz": r["fmax_ghz"],
            "fmax_u_ghz": r["fmax_u_ghz"],
            "gate_wiring_ff": row["gate_wiring_ff"],
            "gm_schematic_ms": q["gm_ms"],
            "cgg_schematic_ff": q["cgg_ff"],
            "rg_intercept_schematic_ohm": q["rg_intercept_ohm"],
            "ft_h21_schematic_ghz": q["ft_h21_ghz"],
            "ft_err_schematic_pct": q["ft_err_pct"],
        })
    return {
        "device": device,
        "model": tech.devices[device]["model"],
        "l_um": l,
        "fingers": FINGERS,
        "corner": "tt",
        "temp_c": 27,
        "bias_v": BIAS[supply(device)] * (1 if tech.devices[device]["polarity"] == "n" else -1),
        "poly_sheet_ohm": sheet,
        "cp_ff": round(lumped.cp * 1e15, 4),
        "c_per_width_ff_um": round(lumped.c_per_width * 1e15, 4),
        "cp_rc_ff": round(rc.cp * 1e15, 4),
        "cp_schematic_ff": round(schematic.cp * 1e15, 4),
        "drawn_parasitic_ff": round((lumped.cp - schematic.cp) * 1e15, 4),
        "ft_err_worst_pct": lumped.worst_ft()["ft_err_pct"],
        "ft_err_worst_width_um": lumped.worst_ft()["unit_width_um"],
        "bin_edges_um": bin_edges(device),
        "dwc_um": width_offsets(device),
        "rows": table_rows,
    }


class SetupError(RuntimeError):
    """The study cannot start; the message names the missing tool, kit file or card."""


def file_in_the_way(path):
    """The path, or the nearest existing folder above it, when that is a file; otherwise None."""
    for place in (Path(path), *Path(path).parents):
        if place.exists():
            return None if place.is_dir() else place
    return None


def check_setup(devices, magic="magic", ngspice="ngspice"):
    """Refuse a study that would stop for want of a tool, a kit file or a card, before anything runs.

    The kit is read by the same functions that the run calls.
    """
    import shutil

    from liens import extract, simulate

    for tool in (magic, ngspice):
        if shutil.which(tool) is None:
            raise SetupError(f"{tool} is not on PATH; the study runs it")
    try:
        extract.magicrc()
        extract.kit_poly_sheet()
        simulate.kit_header("tt", 27, BIAS)
        for device in devices:
            bin_edges(device)
            width_offsets(device)
    except (extract.ExtractError, simulate.SimulateError, ValueError) as error:
        raise SetupError(str(error)) from None


def run_study(devices, folder, jobs, command="python -m liens study"):
    """Extract and simulate every point of the study, then its schematic sweeps, and write the tables."""
    import json
    import time
    from concurrent.futures import ProcessPoolExecutor

    from liens import method, simulate

    folder = Path(folder)
    record = _run_record(command)
    start = time.monotonic()
    rows = run_extraction(devices, folder / "extract", jobs)
    (folder / "extraction.json").write_text(json.dumps(rows, indent=1) + "\n")
    (folder / "extraction.txt").write_text(table(rows))

    def gather(function, tag):
        with ProcessPoolExecutor(max_workers=min(jobs, len(devices))) as pool:
            futures = {device: pool.submit(function, device, folder / "sim" / f"{device}{tag}") for device in devices}
            found = {}
            for device, future in futures.items():
                try:
                    found[device] = future.result()
                except (method.MethodError, simulate.SimulateError, OSError, ValueError) as error:
                    pool.shutdown(cancel_futures=True)
                    raise PointError(f"{device}{tag.replace('_', ' ')} simulation failed: {error}") from None
        return found

    extracted = gather(_simulate_extracted(rows, folder / "extract"), "")
    extracted_s = time.monotonic() - start
    start = time.monotonic()
    schematic = gather(simulate_schematic, "_schematic")
    schematic_s = time.monotonic() - start

    tables = {}
    for device in devices:
        results, difference, curves = extracted[device]
        tables[device] = device_table(device, rows, results, difference, schematic[device])
        tables[device]["run"] = record
        tables[device]["curves"] = curves
        (folder / f"{device}.json").write_text(json.dumps(tables[device], indent=1) + "\n")
    timing = {"workers": jobs, "points": len(rows), "extracted_s": round(extracted_s, 1),
              "schematic_s": round(schematic_s, 1), "ratio": round(extracted_s / schematic_s, 2), "run": record}
    (folder / "timing.json").write_text(json.dumps(timing, indent=1) + "\n")
    return tables, timing


class _simulate_extracted:
    """simulate_points bound to the extraction, in a form the worker pool can pickle."""

    def __init__(self, rows, extract_folder):
        self.rows = rows
        self.extract_folder = extract_folder

    def __call__(self, device, folder):
        return simulate_points(device, self.rows, self.extract_folder, folder)
