"""The finger study: its parameter table and its runs."""

from pathlib import Path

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


def extract_point(device, width, folder):
    """Draw and extract one study device in a run folder of its own; return its table row."""
    from liens import extract, primitives

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    l = LENGTHS[device]
    cell = primitives.draw(device, l, width, FINGERS)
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
