import importlib.util
import io
import math
import numbers
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liens import method, simulate, study

DOCUMENT = "finger_study.rst"
FIGURES = "finger_study"
DPI = 100
LIMITS = study.ROOT / "signoff" / "liens_devices.limits.toml"

REFERENCE = ('"Analysis of fT and fmax Dependence on Unit Gate Finger Width for RF Performance Optimization of'
             ' MOSFETs"')
REFERENCE_FT_PEAK_UM = 5.0
REFERENCE_FMAX_PEAK_UM = 2.5

TOP_KEYS = ("model", "l_um", "fingers", "corner", "temp_c", "bias_v", "poly_sheet_ohm", "cp_ff",
            "c_per_width_ff_um", "cp_rc_ff", "cp_schematic_ff", "drawn_parasitic_ff", "ft_err_worst_pct",
            "ft_err_worst_width_um")
ROW_KEYS = ("unit_width_um", "gm_ms", "cgg_ff", "cgg_model_ff", "cdg_ff", "cgd_ff", "ft_ghz", "ft_eq1_ghz",
            "ft_h21_ghz", "ft_err_pct", "ft_h21_rc_ghz", "ft_err_rc_pct", "rg_network_ohm", "rg_distributed_ohm",
            "rg_intercept_ohm", "rg_intercept_shorted_ohm", "rg_difference_ohm", "fmax_ghz", "fmax_u_ghz",
            "gate_wiring_ff", "cgg_schematic_ff", "ft_h21_schematic_ghz", "ft_err_schematic_pct")
TEXT_KEYS = ("model", "corner")
RUN_KEYS = ("command", "started", "commit", "uncommitted_changes")
TIMING_KEYS = ("workers", "points", "extracted_s", "schematic_s", "ratio")
CURVE_GROUPS = ("rc", "shorted")

# the intercept refitted from a curve must land this close to the table's, in ohm
REFIT_TOLERANCE_OHM = 0.01

# a gm per unit width change next to a bin edge counts as visible above this many
# times the largest change between neighbours away from every edge
STEP_FACTOR = 2.0

COLOURS = {"nlvt": "C0", "plvt": "C1", "nnvt": "C2"}


class ReportError(ValueError):
    """The tables cannot make the document; the message names the table and the figure."""


@dataclass(frozen=True)
class Peak:
    unit_width_um: float
    value: float
    end: str = None

    @property
    def inside(self):
        return self.end is None


def peak(rows, key):
    """The largest value of key over the rows in sweep order, the first of equals, and the end it sits at."""
    if not rows:
        raise ReportError(f"no rows to find the largest {key} in")
    values = [row[key] for row in rows]
    k = values.index(max(values))
    end = "narrowest" if k == 0 else "widest" if k == len(rows) - 1 else None
    return Peak(rows[k]["unit_width_um"], values[k], end)


def write(tables, timing, folder):
    """Write finger_study.rst and its figures into folder from the study's tables; return the paths written."""
    folder = Path(folder)
    check_target(folder)
    devices, run = checked(tables, timing)
    limits = ft_limits(devices)

    # everything is made in memory first, so that a failure writes nothing
    images = {
        "ft.png": figure_ft(devices),
        "fmax.png": figure_fmax(devices),
        "gm.png": figure_gm(devices),
        "cgg.png": figure_cgg(devices),
        "rg.png": figure_rg(devices),
    }
    text = document(devices, timing, run, limits)

    (folder / FIGURES).mkdir(parents=True, exist_ok=True)
    written = []
    for name, data in images.items():
        path = folder / FIGURES / name
        path.write_bytes(data)
        written.append(path)
    path = folder / DOCUMENT
    path.write_text(text)
    written.append(path)
    return written


def check_target(folder, devices=()):
    """Refuse a document folder that is a file, or a limits file without the devices' rows, before a study runs."""
    folder = Path(folder)
    place = study.file_in_the_way(folder)
    if place == folder:
        raise ReportError(f"the document folder {folder} is a file, not a folder")
    if place is not None:
        raise ReportError(f"the document folder {folder} lies under the file {place}")
    if importlib.util.find_spec("matplotlib") is None:
        raise ReportError("matplotlib is not installed; the figures of the document need it")
    ft_limits([{"device": device} for device in devices])


# reading and checking the tables

def number(mapping, key, where):
    if not isinstance(mapping, dict):
        raise ReportError(f"{where} is not a table")
    if key not in mapping:
        raise ReportError(f"{where} has no {key}")
    value = mapping[key]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ReportError(f"{where}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: {key} is {value}, not a finite number")
    return float(value)


def text_field(mapping, key, where):
    if key not in mapping:
        raise ReportError(f"{where} has no {key}")
    value = mapping[key]
    if not isinstance(value, str) or not value.strip():
        raise ReportError(f"{where}: {key} is {value!r}, not a text")
    return value


def run_record(mapping, where):
    record = mapping.get("run") if isinstance(mapping, dict) else None
    if not isinstance(record, dict):
        raise ReportError(f"{where} has no run record")
    for key in RUN_KEYS[:3]:
        text_field(record, key, f"{where} run record")
    if not isinstance(record.get("uncommitted_changes"), bool):
        raise ReportError(f"{where} run record: uncommitted_changes is {record.get('uncommitted_changes')!r},"
                          " not true or false")
    return {key: record[key] for key in RUN_KEYS}


def checked_device(name, table):
    """A copy of one device's table in the form the writer uses, every figure present and finite."""
    where = f"the {name} table"
    if not isinstance(table, dict):
        raise ReportError(f"no table for {name}: got {type(table).__name__}")
    if table.get("device") != name:
        raise ReportError(f"{where} names device {table.get('device')!r}")
    device = {"device": name}
    for key in TOP_KEYS:
        device[key] = text_field(table, key, where) if key in TEXT_KEYS else number(table, key, where)

    edges = table.get("bin_edges_um")
    if not isinstance(edges, list):
        raise ReportError(f"{where} has no list bin_edges_um")
    device["bin_edges_um"] = sorted(number({"edge": edge}, "edge", f"{where} bin_edges_um") for edge in edges)
    offsets = table.get("dwc_um")
    if not isinstance(offsets, list) or not offsets:
        raise ReportError(f"{where} has no list dwc_um")
    device["dwc_um"] = sorted({number({"dwc": dwc}, "dwc", f"{where} dwc_um") for dwc in offsets})

    rows = table.get("rows")
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"{where} has no rows")
    device["rows"] = []
    for k, row in enumerate(rows):
        width = number(row, "unit_width_um", f"{where} row {k + 1}")
        device["rows"].append({key: number(row, key, f"{where} at {width:g} um") for key in ROW_KEYS})
    device["rows"].sort(key=lambda row: row["unit_width_um"])
    widths = [row["unit_width_um"] for row in device["rows"]]
    if len(set(widths)) != len(widths):
        raise ReportError(f"{where} has a unit width twice: {widths}")
    if len(widths) < method.MIN_FIT_WIDTHS:
        raise ReportError(f"{where} has {len(widths)} unit widths; the study needs at least {method.MIN_FIT_WIDTHS}")
    if not all(width > 0 for width in widths):
        raise ReportError(f"{where} has a unit width of zero or below: {widths}")

    worst = next((row for row in device["rows"] if row["unit_width_um"] == device["ft_err_worst_width_um"]), None)
    if worst is None or not math.isclose(worst["ft_err_pct"], device["ft_err_worst_pct"], abs_tol=1e-3):
        raise ReportError(f"{where}: ft_err_worst_pct {device['ft_err_worst_pct']} at"
                          f" {device['ft_err_worst_width_um']:g} um is not the error of that row")

    device["curves"] = checked_curves(table.get("curves"), device, where)
    device["run"] = run_record(table, where)
    return device


def checked_curves(curves, device, where):
    """The Re(Z11 - Z12) curves of every width, refitted and held to the table's intercepts."""
    if not isinstance(curves, dict):
        raise ReportError(f"{where} has no curves")
    axes = {}
    for key in ("omega_inv2", "frequency_hz"):
        values = curves.get(key)
        if not isinstance(values, list) or len(values) < 2:
            raise ReportError(f"{where} curves have no list {key}")
        axes[key] = np.array([number({key: value}, key, f"{where} curves") for value in values])
    if len(axes["omega_inv2"]) != len(axes["frequency_hz"]):
        raise ReportError(f"{where} curves: omega_inv2 and frequency_hz differ in length")
    try:
        band = method.window(axes["frequency_hz"], method.RG_WINDOW_HZ)
    except method.MethodError as error:
        raise ReportError(f"{where} curves: {error}") from None

    found = {**axes, "band": band}
    for row in device["rows"]:
        name = f"{row['unit_width_um']:g}"
        entry = curves.get(name)
        if not isinstance(entry, dict):
            raise ReportError(f"{where} has no curve at {name} um")
        found[name] = {}
        for group, key in zip(CURVE_GROUPS, ("rg_intercept_ohm", "rg_intercept_shorted_ohm")):
            values = entry.get(group)
            if not isinstance(values, list) or len(values) != len(axes["frequency_hz"]):
                raise ReportError(f"{where} curve {group} at {name} um is missing or of the wrong length")
            curve = np.array([number({group: value}, group, f"{where} curve at {name} um") for value in values])
            slope, intercept = np.polyfit(axes["omega_inv2"][band], curve[band], 1)
            if abs(intercept - row[key]) > REFIT_TOLERANCE_OHM:
                raise ReportError(f"{where}: the {group} curve at {name} um has an intercept of {intercept:.3f} ohm"
                                  f" over the method's window, the table {row[key]:.3f} ohm; the table was fitted"
                                  " over another window or the curve is garbled")
            found[name][group] = {"values": curve, "slope": float(slope), "intercept": float(intercept)}
    return found


def checked(tables, timing):
    """The device tables in the study's order and the run that made them, or a ReportError that names the fault."""
    if not isinstance(tables, dict) or not tables:
        raise ReportError("no device tables")
    unknown = [name for name in tables if name not in study.DEVICES]
    if unknown:
        raise ReportError(f"unknown device {', '.join(map(str, unknown))}; the study has {', '.join(study.DEVICES)}")
    devices = [checked_device(name, tables[name]) for name in study.DEVICES if name in tables]

    if not isinstance(timing, dict):
        raise ReportError("no timing table")
    for key in TIMING_KEYS:
        number(timing, key, "the timing table")
    points = sum(len(device["rows"]) for device in devices)
    if timing["points"] != points:
        raise ReportError(f"the timing table counts {timing['points']:g} points, the device tables"
                          f" ({', '.join(device['device'] for device in devices)}) hold {points}; a device table"
                          " is missing")
    if not timing["schematic_s"] > 0 or not math.isclose(timing["extracted_s"] / timing["schematic_s"],
                                                          timing["ratio"], rel_tol=0.02, abs_tol=0.01):
        raise ReportError(f"the timing table's ratio {timing['ratio']} is not extracted_s / schematic_s")

    run = run_record(timing, "the timing table")
    for device in devices:
        if device["run"] != run:
            raise ReportError(f"the {device['device']} table comes from another run than timing.json:"
                              f" {device['run']} against {run}")
    return devices, run


def ft_limits(devices):
    """The largest fT error that signoff allows for each device, from signoff's limits file."""
    try:
        specs = tomllib.loads(LIMITS.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"the limits file {LIMITS} cannot be read: {error}") from None
    limits = {}
    for device in devices:
        name = f"ft_{device['device']}"
        spec = next((spec for spec in specs if spec.get("name") == name), None)
        if spec is None or not isinstance(spec.get("max"), numbers.Real):
            raise ReportError(f"{LIMITS} has no row {name} with a max")
        limits[device["device"]] = float(spec["max"])
    return limits


# numbers in the text

def fmt(value, digits=3):
    """A value to about digits significant figures, in fixed point."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def pct(value):
    return f"{value:+.2f}"


def um(value):
    return f"{value:g}"


def hz(value, digits=None):
    """A frequency in the largest unit under it, as given or to digits significant figures."""
    scale, unit = next(((scale, unit) for scale, unit in ((1e12, "THz"), (1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz"))
                        if value >= scale), (1, "Hz"))
    return f"{value / scale:g} {unit}" if digits is None else f"{fmt(value / scale, digits)} {unit}"


def span(values, unit="", digits=3):
    low, high = min(values), max(values)
    unit = f" {unit}" if unit else ""
    if fmt(low, digits) == fmt(high, digits):
        return f"{fmt(low, digits)}{unit}"
    return f"{fmt(low, digits)} to {fmt(high, digits)}{unit}"


def words(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def fingers(devices):
    return words(sorted({f"{device['fingers']:g}" for device in devices}))


def run_phrase(run):
    tree = "with uncommitted changes in the tree" if run["uncommitted_changes"] else "from a clean tree"
    return f"the run of {run['started']} at commit {run['commit']}, {tree}"


# rst building blocks

def heading(title, mark):
    return [title, mark * len(title), ""]


def paragraph(text):
    return [textwrap.fill(text, 110, break_long_words=False, break_on_hyphens=False), ""]


def table(headers, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [headers, *rows]:
        if len(row) != len(headers):
            raise ValueError(f"a table row has {len(row)} cells for {len(headers)} columns")
        if any(not str(cell).strip() for cell in row):
            raise ValueError(f"a table row has a blank cell: {row}")
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def figure(name, caption, run):
    return [f".. figure:: {FIGURES}/{name}", f"   :alt: {caption.rstrip('.')}", "",
            f"   {caption} From {run_phrase(run)}.", ""]


# the document

def document(devices, timing, run, limits):
    lines = [".. Written by make study (python -m liens study --doc doc). Do not edit by hand.", ""]
    lines += heading("Finger study", "=")
    lines += paragraph(
        "This file is written by ``make study`` (``python -m liens study --doc doc``) and must not be edited by"
        " hand. Every figure and table in it comes from the one run below. The study reproduces the method of"
        f" {REFERENCE}, section II, on SKY130 devices that LIENS draws and extracts.")
    lines += table(["item", "value"], [
        ["command", f"``{run['command']}``"],
        ["started", run["started"]],
        ["commit", run["commit"]],
        ["uncommitted changes", "yes" if run["uncommitted_changes"] else "no"],
    ], [25, 75])
    if run["uncommitted_changes"]:
        lines += paragraph("The tree had uncommitted changes when the run started, so the commit alone does not"
                           " reproduce it.")
    lines += section_sweep(devices)
    lines += section_results(devices, run)
    lines += section_peaks(devices, run)
    lines += section_differences(devices)
    lines += section_intercept(devices, run)
    lines += section_ft_check(devices, limits)
    lines += section_bins(devices)
    lines += section_timing(timing)
    return "\n".join(lines).rstrip() + "\n"


def section_sweep(devices):
    lines = heading("The devices and the sweep", "-")
    rows = []
    for device in devices:
        widths = ", ".join(um(row["unit_width_um"]) for row in device["rows"])
        rows.append([device["device"], f"``{device['model']}``", um(device["l_um"]), f"{device['bias_v']:g}",
                     f"{device['fingers']:g}", widths])
    lines += table(["device", "model", "L (um)", "Vgs = Vds (V)", "fingers", "unit widths (um)"], rows,
                   [8, 30, 8, 10, 8, 36])
    corners = sorted({f"{device['corner']}, {device['temp_c']:g} C" for device in devices})
    lines += paragraph(
        "Each point is drawn by ``liens.primitives.draw`` with the poly bar and gate strap on one side, at the"
        " device's minimum L, and extracted twice by Magic. The extraction with ``extresist`` gives the gate"
        " resistor network, and the extraction without resistance gives the lumped wiring capacitance, the same"
        " form that signoff checks. All unit widths of one device are simulated in one ngspice process, in three"
        " forms side by side: the netlist without resistance, the netlist with resistance, and that netlist with"
        " its gate resistors shorted. A second process per device runs the committed schematic-level test"
        " structure with no extraction.")
    lines += paragraph(
        f"The AC analyses run from {hz(simulate.START_HZ)} to {hz(simulate.STOP_HZ)} at"
        f" {simulate.POINTS_PER_DECADE} points a decade, source and body grounded, with Vgs = Vds at the"
        f" supply. The run covers {words(corners)} only; no other corner, temperature or bias is part of the"
        " study.")
    return lines


def section_results(devices, run):
    low = f"{hz(method.LOW_WINDOW_HZ[0])} to {hz(method.LOW_WINDOW_HZ[1])}"
    lines = heading("Results per device", "-")
    lines += paragraph(f"Capacitances and gm are means over {low}. The netlist without resistance gives every"
                       " figure except Cgd, fmax and fmax from U, which come from the netlist with resistance.")
    lines += table(["quantity", "table key", "definition"], [
        ["gm", "gm_ms", "abs(Y21 - Y12)"],
        ["Cgg", "cgg_ff", "Im(Y11) / omega"],
        ["Cgg model", "cgg_model_ff", "Cp + c_w Wu, the least-squares line of Cgg against unit width Wu"],
        ["Cdg", "cdg_ff", "-Im(Y21) / omega"],
        ["Cgd", "cgd_ff", "-Im(Y12) / omega of the intrinsic Y, after the extracted Rg is taken out of Z11"],
        ["fT", "ft_ghz", "gm / (2 pi sqrt(Cgg_model^2 - Cdg^2))"],
        ["fT eq. 1", "ft_eq1_ghz", "gm / (2 pi Cgg_model), equation 1 of the reference study"],
        ["fT_H21", "ft_h21_ghz", "unity crossing of abs(i_d / i_g) with an AC current driving the gate"],
        ["error", "ft_err_pct", "100 (fT / fT_H21 - 1)"],
        ["Rg", "rg_network_ohm", "extracted gate network from port G to all gate terminals tied"],
        ["fmax", "fmax_ghz", "sqrt(fT / (8 pi Rg Cgd)), with fT and Cgd of the netlist with resistance"],
        ["fmax U", "fmax_u_ghz", "unity crossing of Mason's unilateral gain U"],
    ], [14, 22, 64])

    headers = ["Wu (um)", "gm (mS)", "Cgg (fF)", "Cgg model (fF)", "Cdg (fF)", "Cgd (fF)", "fT (GHz)",
               "fT eq. 1 (GHz)", "fT_H21 (GHz)", "error (%)", "Rg (ohm)", "fmax (GHz)", "fmax U (GHz)"]
    for device in devices:
        lines += heading(f"{device['device']}, {device['model']}", "~")
        rows = [[um(row["unit_width_um"]), fmt(row["gm_ms"]), fmt(row["cgg_ff"]), fmt(row["cgg_model_ff"]),
                 fmt(row["cdg_ff"]), fmt(row["cgd_ff"]), fmt(row["ft_ghz"]), fmt(row["ft_eq1_ghz"]),
                 fmt(row["ft_h21_ghz"]), pct(row["ft_err_pct"]), fmt(row["rg_network_ohm"]),
                 fmt(row["fmax_ghz"]), fmt(row["fmax_u_ghz"])] for row in device["rows"]]
        lines += table(headers, rows)

    lines += heading("The gate parasitic Cp", "~")
    lines += paragraph(
        f"Cp and c_w are the intercept and slope of the least-squares line of Cgg against Wu at {fingers(devices)}"
        " fingers. The"
        " same fit on the schematic-level devices gives the intercept that the model holds by itself, and the"
        " drawn parasitic is the difference of the two intercepts.")
    lines += table(["device", "Cp (fF)", "c_w (fF/um)", "Cp, schematic level (fF)", "drawn parasitic (fF)"],
                   [[device["device"], fmt(device["cp_ff"]), fmt(device["c_per_width_ff_um"]),
                     f"{device['cp_schematic_ff']:+.2f}", fmt(device["drawn_parasitic_ff"])] for device in devices])
    lines += figure("cgg.png", "Cgg against unit width: the extracted points, their fit line and the"
                    " schematic-level points.", run)
    lines += figure("gm.png", "gm and gm per unit width against unit width, with the kit's bin edges dotted.", run)
    return lines


def peak_phrase(found, name, unit):
    value = f"{fmt(found.value)} {unit}"
    if found.inside:
        return f"{name} is largest at {um(found.unit_width_um)} um ({value}), inside the sweep"
    return (f"{name} is largest at {um(found.unit_width_um)} um ({value}), the {found.end} width of the sweep,"
            " so it has no peak inside the sweep")


def section_peaks(devices, run):
    lines = heading("Where fT and fmax peak", "-")
    rows, text = [], []
    for device in devices:
        ft = peak(device["rows"], "ft_h21_ghz")
        fmax_u = peak(device["rows"], "fmax_u_ghz")
        fmax = peak(device["rows"], "fmax_ghz")

        def cell(found):
            return f"{um(found.unit_width_um)}" + ("" if found.inside else f" ({found.end})")

        rows.append([device["device"], cell(ft), fmt(ft.value), cell(fmax_u), fmt(fmax_u.value), cell(fmax),
                     fmt(fmax.value)])
        first, last = device["rows"][0], device["rows"][-1]
        sentence = (f"For {device['device']}, {peak_phrase(ft, 'fT_H21', 'GHz')}; it reads"
                    f" {fmt(first['ft_h21_ghz'])} GHz at {um(first['unit_width_um'])} um and"
                    f" {fmt(last['ft_h21_ghz'])} GHz at {um(last['unit_width_um'])} um.")
        if ft.unit_width_um in device["bin_edges_um"]:
            sentence += (f" The largest value sits on a bin edge of the model at {um(ft.unit_width_um)} um"
                         " (see Bin edges).")
        sentence += f" {peak_phrase(fmax_u, 'fmax from U', 'GHz')}."
        if fmax.unit_width_um == fmax_u.unit_width_um:
            sentence += " fmax by the formula is largest at the same width."
        else:
            sentence += f" By the formula, {peak_phrase(fmax, 'fmax', 'GHz')}."
        text.append(sentence)
    lines += table(["device", "fT_H21 largest at (um)", "fT_H21 (GHz)", "fmax U largest at (um)",
                    "fmax U (GHz)", "fmax largest at (um)", "fmax (GHz)"], rows)
    for sentence in text:
        lines += paragraph(sentence)

    lines += paragraph(
        f"The reference study found fT largest at {um(REFERENCE_FT_PEAK_UM)} um and fmax, from the unity crossing"
        f" of the maximum available gain, largest at {um(REFERENCE_FMAX_PEAK_UM)} um, on a 0.13 um process"
        " measured with de-embedded S-parameters. This study computes no maximum available gain; its fmax comes"
        " from Mason's U and from the formula. " + reference_comparison(devices))

    ratios = [row["fmax_ghz"] / row["fmax_u_ghz"] - 1 for device in devices for row in device["rows"]]
    if all(ratio > 0 for ratio in ratios):
        lines += paragraph(f"The formula reads above the unity crossing of U at every point, by"
                           f" {span([100 * ratio for ratio in ratios], '%', 2)}.")
    else:
        lines += paragraph(f"The formula and the unity crossing of U differ by"
                           f" {span([100 * ratio for ratio in ratios], '%', 2)} over the points.")
    lines += figure("ft.png", "fT against unit width: the H21 crossing, the Cdg form and equation 1.", run)
    lines += figure("fmax.png", "fmax against unit width: the unity crossing of U and the formula.", run)
    return lines


def reference_comparison(devices):
    ft_match = [device["device"] for device in devices
                if peak(device["rows"], "ft_h21_ghz").unit_width_um == REFERENCE_FT_PEAK_UM]
    fmax_inside = [device["device"] for device in devices if peak(device["rows"], "fmax_u_ghz").inside]
    parts = []
    if ft_match:
        parts.append(f"fT_H21 of {words(ft_match)} is largest at the same unit width as the reference study's fT.")
        on_edge = [device["device"] for device in devices
                   if device["device"] in ft_match and REFERENCE_FT_PEAK_UM in device["bin_edges_um"]]
        if on_edge:
            parts.append(f"For {words(on_edge)} that width is also a bin edge of the model.")
    else:
        parts.append("No device has its largest fT_H21 at the reference study's unit width.")
    if fmax_inside:
        parts.append(f"fmax from U peaks inside the sweep for {words(fmax_inside)}.")
    else:
        parts.append("fmax from U has no peak inside the sweep for any device, where the reference study's does.")
    return " ".join(parts)


def rising(values):
    return all(b > a for a, b in zip(values, values[1:]))


def falling(values):
    return all(b < a for a, b in zip(values, values[1:]))


def ends(device, key, unit, digits=3):
    first, last = device["rows"][0], device["rows"][-1]
    return (f"{fmt(first[key], digits)} {unit} at {um(first['unit_width_um'])} um to"
            f" {fmt(last[key], digits)} {unit} at {um(last['unit_width_um'])} um")


def section_differences(devices):
    lines = heading("Why SKY130 differs from the reference study", "-")

    lines += heading("No non-quasi-static gate term", "~")
    rg_rises = [device["device"] for device in devices if rising(column(device, "rg_network_ohm"))]
    fmax_falls = [device["device"] for device in devices if falling(column(device, "fmax_u_ghz"))]
    text = ("The kit's BSIM4 cards set rgatemod = 0 and acnqsmod = 0, so the model has neither a gate resistance"
            " of its own nor a non-quasi-static term. The Rg that the method sees is the extracted poly and"
            " contacts only. The reference study explains its fmax peak and its Rg falling with unit width by the"
            " non-quasi-static effect, which these devices cannot show.")
    if rg_rises:
        text += f" Rg rises at every step of the sweep for {words(rg_rises)}"
        text += f", and fmax from U falls at every step for {words(fmax_falls)}." if fmax_falls else "."
    lines += paragraph(text)

    lines += heading("The model's width offset", "~")
    offset = []
    for device in devices:
        offsets = device["dwc_um"]
        terms = [-2 * dwc * device["c_per_width_ff_um"] for dwc in offsets]
        if len(offsets) > 1:
            offset.append(f"The {device['device']} cards narrow the capacitive width of each finger by 2 dwc."
                          f" Their bins in the sweep differ in dwc, from {offsets[0] * 1000:g} to"
                          f" {offsets[-1] * 1000:g} nm, which at the fitted c_w gives {min(terms):+.2f} to"
                          f" {max(terms):+.2f} fF against a schematic-level intercept of"
                          f" {device['cp_schematic_ff']:+.2f} fF.")
        elif offsets[0]:
            offset.append(f"The {device['device']} cards narrow the capacitive width of each finger by 2 dwc"
                          f" (dwc = {offsets[0] * 1000:g} nm), which at the fitted c_w gives {terms[0]:+.2f} fF"
                          f" against a schematic-level intercept of {device['cp_schematic_ff']:+.2f} fF.")
    zero = [device for device in devices if device["dwc_um"] == [0.0]]
    if zero:
        intercepts = words(f"{device['cp_schematic_ff']:+.2f} fF" for device in zero)
        offset.append(f"The cards of {words(device['device'] for device in zero)} set dwc = 0, and their"
                      f" schematic-level intercepts are {intercepts}.")
    negative = [device["device"] for device in devices if device["cp_schematic_ff"] < 0]
    positive = [device["device"] for device in devices if device["cp_schematic_ff"] > 0]
    sign = []
    if negative:
        sign.append(f"For {words(negative)} the schematic-level intercept is negative, so the extracted intercept"
                    " is the drawn parasitic less that term")
    if positive:
        sign.append(f"for {words(positive)} it is positive and adds to the drawn parasitic")
    lines += paragraph(
        "The schematic-level devices have no layout, yet the fit of their Cgg against Wu has an intercept of its"
        " own. " + " ".join(offset) + " " + ("; ".join(sign) + "." if sign else "")
        + " The drawn parasitic, the difference of the two intercepts, is "
        + words(f"{fmt(device['drawn_parasitic_ff'])} fF ({device['device']})" for device in devices) + ".")

    lines += heading("Mid-finger gate resistance", "~")
    rows = []
    for device in devices:
        widths = [row["unit_width_um"] for row in device["rows"]]
        slope, intercept = np.polyfit(widths, [row["rg_network_ohm"] for row in device["rows"]], 1)
        scale = device["poly_sheet_ohm"] / (device["l_um"] * device["fingers"])
        ratios = [row["rg_network_ohm"] / row["rg_distributed_ohm"] for row in device["rows"]]
        rows.append([device["device"], fmt(slope), fmt(scale / 2), fmt(scale / 3), fmt(intercept),
                     span(ratios, digits=2)])
    lines += paragraph(
        "Magic ties each finger's gate at its middle, so the extracted network carries about"
        f" Rsh (extension + Wu/2) / L per finger and one poly contact, and the {fingers(devices)} fingers are in"
        " parallel. A gate"
        " fed from one side behaves as a distributed line of Rsh Wu / (3 L) per finger, the column"
        " rg_distributed. The study uses the extracted network as it stands. The slope of a line through the"
        " network values is set beside the two conventions below, and the intercept holds the poly extension"
        " and the contacts.")
    lines += table(["device", "Rg slope (ohm/um)", "Rsh / (2 L Nf) (ohm/um)", "Rsh / (3 L Nf) (ohm/um)",
                    "Rg intercept (ohm)", "network / distributed"], rows)

    lines += heading("Unsilicided gate poly", "~")
    sheets = sorted({fmt(device["poly_sheet_ohm"]) for device in devices})
    values = [row["rg_network_ohm"] for device in devices for row in device["rows"]]
    text = (f"SKY130 gate poly is not silicided. The sheet resistance in the tables is {words(sheets)} ohm per"
            f" square, so Rg lies between {fmt(min(values))} and {fmt(max(values))} ohm over the points")
    if len(rg_rises) == len(devices):
        text += " and grows with Wu for every one of them"
    text += ". The reference study's Rg falls with Wu (its Figure 8)."
    lines += paragraph(text)
    return lines


def corner_hz(row):
    return 1 / (2 * math.pi * row["rg_network_ohm"] * row["gate_wiring_ff"] * 1e-15)


def port_side_estimate(row):
    return row["rg_network_ohm"] * (1 - row["gate_wiring_ff"] / row["cgg_ff"]) ** 2


def section_intercept(devices, run):
    low, high = method.RG_WINDOW_HZ
    window = f"{hz(low)} to {hz(high)}"
    lines = heading("The gate resistance by the intercept", "-")
    lines += paragraph(
        "The reference study reads Rg as the intercept of Re(Z11 - Z12) against omega^-2. The study fits that"
        f" line over {window} on the netlist with resistance (rg_intercept) and on the same netlist with its gate"
        " resistors shorted (rg_intercept_shorted). It also takes the mean over"
        f" {hz(method.LOW_WINDOW_HZ[0])} to {hz(method.LOW_WINDOW_HZ[1])} of the difference of Re(Z11 - Z12)"
        " between the two (rg_difference).")

    summary = []
    for device in devices:
        rows = device["rows"]
        first, last = rows[0], rows[-1]
        text = f"For {device['device']} the intercept "
        if last["rg_intercept_ohm"] < first["rg_intercept_ohm"]:
            text += f"falls from {ends(device, 'rg_intercept_ohm', 'ohm')}"
        else:
            text += f"does not fall with Wu: it reads {ends(device, 'rg_intercept_ohm', 'ohm')}"
        if all(row["rg_intercept_ohm"] < row["rg_network_ohm"] for row in rows):
            factors = [row["rg_network_ohm"] / row["rg_intercept_ohm"] for row in rows]
            if all(row["rg_intercept_ohm"] > 0 for row in rows):
                text += (f", while the extracted network rises from {ends(device, 'rg_network_ohm', 'ohm')};"
                         f" the network is {span(factors, digits=2)} times the intercept.")
            else:
                text += ", and lies below the extracted network at every width."
        else:
            text += ", and does not lie below the extracted network at every width."
        summary.append(text)
    for text in summary:
        lines += paragraph(text)

    shorted = [row["rg_intercept_shorted_ohm"] for device in devices for row in device["rows"]]
    under = sum(value < 1 for value in shorted)
    lines += paragraph(
        f"The shorted-gate intercept lies between {fmt(min(shorted))} and {fmt(max(shorted))} ohm. The method"
        f" asks for it to be under 1 ohm, which {under} of the {len(shorted)} points meet.")

    fc = [corner_hz(row) for device in devices for row in device["rows"]]
    inside = sum(low <= value <= high for value in fc)
    trend = ""
    if all(falling([corner_hz(row) for row in device["rows"]]) for device in devices):
        trend = ", and it falls as Wu grows"
    lines += paragraph(
        "The cause is the gate wiring capacitance. The capacitance of the gate strap and poly bar sits on the"
        " port side of the gate resistance, and with Rg of tens of ohm it shunts Rg above about"
        " 1 / (2 pi Rg C_wire). With the extracted Rg and the lumped gate wiring capacitance C_wire, that"
        f" frequency lies between {hz(min(fc), 2)} and {hz(max(fc), 2)} over the points, inside the {window}"
        f" window at {inside} of the {len(fc)} points{trend}. Re(Z11 - Z12) rolls off inside the window, and the"
        " straight line extrapolated to omega^-2 = 0 reads low. The falling intercept looks like the trend of the"
        " reference study's Figure 8, but here it is that artefact. The study therefore takes Rg from the"
        " extracted resistor network, for fmax and for removing Rg from Z11, and reports the intercept beside"
        " it.")

    estimate = [row["rg_difference_ohm"] / port_side_estimate(row) - 1
                for device in devices for row in device["rows"]]
    below = all(row["rg_difference_ohm"] < row["rg_network_ohm"] for device in devices for row in device["rows"])
    lines += paragraph(
        "The low-frequency difference " + ("sits below the network value at every point" if below else
                                           "does not sit below the network value at every point")
        + ", because part of the gate capacitance lies on the port side of Rg. A series Rg feeding Cgg - C_wire,"
        " with C_wire across the port, gives Rg (1 - C_wire / Cgg)^2 at low frequency; that estimate and the"
        f" difference agree within {fmt(100 * max(abs(value) for value in estimate), 2)} % at every point.")

    headers = ["Wu (um)", "network (ohm)", "distributed (ohm)", "intercept (ohm)", "intercept, shorted (ohm)",
               "difference (ohm)", "Rg (1 - C_wire/Cgg)^2 (ohm)", "1 / (2 pi Rg C_wire) (GHz)"]
    for device in devices:
        lines += heading(f"{device['device']} gate resistance", "~")
        lines += table(headers, [[
            um(row["unit_width_um"]), fmt(row["rg_network_ohm"]), fmt(row["rg_distributed_ohm"]),
            fmt(row["rg_intercept_ohm"]), fmt(row["rg_intercept_shorted_ohm"]), fmt(row["rg_difference_ohm"]),
            fmt(port_side_estimate(row)), fmt(corner_hz(row) / 1e9)] for row in device["rows"]])
    narrow, wide = devices[0]["rows"][0]["unit_width_um"], devices[0]["rows"][-1]["unit_width_um"]
    lines += figure("rg.png", f"Re(Z11 - Z12) against omega^-2 for the narrowest and widest device, with and"
                    f" without gate resistors; the fit window {window} is shaded and each fit line is drawn to"
                    " omega^-2 = 0.", run)
    return lines


def product(row):
    """omega_T Rg Cgg with fT_H21 of the netlist with resistance."""
    return 2 * math.pi * row["ft_h21_rc_ghz"] * 1e9 * row["rg_network_ohm"] * row["cgg_ff"] * 1e-15


def worst(rows, key):
    return max(rows, key=lambda row: abs(row[key]))


def section_ft_check(devices, limits):
    lines = heading("The fT check", "-")
    names = words(f"ft_{device['device']}" for device in devices)
    limit_text = words(sorted({f"{value:g} %" for value in limits.values()}))
    passing = [device["device"] for device in devices
               if abs(device["ft_err_worst_pct"]) <= limits[device["device"]]]
    failing = [device["device"] for device in devices if device["device"] not in passing]
    text = (f"Signoff holds the worst fT error over the unit widths on the netlist without resistance to"
            f" {limit_text} in the rows {names}.")
    if not passing:
        text += " In this run no device meets it."
    elif failing:
        text += f" In this run {words(passing)} meet it and {words(failing)} do not."
    else:
        text += " In this run every device meets it."
    lines += paragraph(text)

    rows = []
    for device in devices:
        dry, wet = worst(device["rows"], "ft_err_pct"), worst(device["rows"], "ft_err_rc_pct")
        eq1 = [100 * (row["ft_eq1_ghz"] / row["ft_h21_ghz"] - 1) for row in device["rows"]]
        rows.append([device["device"], f"{pct(dry['ft_err_pct'])} at {um(dry['unit_width_um'])}",
                     f"{pct(wet['ft_err_rc_pct'])} at {um(wet['unit_width_um'])}", span(eq1, digits=2),
                     fmt(device["cp_ff"]), fmt(device["cp_rc_ff"])])
    lines += table(["device", "worst error, no R (% at um)", "worst error, with R (% at um)",
                    "equation 1 error (%)", "Cp, no R (fF)", "Cp, with R (fF)"], rows)

    worse = [device["device"] for device in devices
             if abs(worst(device["rows"], "ft_err_rc_pct")["ft_err_rc_pct"]) > abs(device["ft_err_worst_pct"])]
    lines += paragraph(
        "On the netlist with resistance the same check compares the model fT of that netlist with its own"
        " fT_H21 (ft_err_rc_pct). " + (f"Its worst error is larger than without resistance for {words(worse)}."
                                       if worse else "Its worst error is no larger than without resistance.")
        + " Two causes are visible in the data.")
    lines += paragraph(
        "Magic 8.3.629's ``extresist`` writes a capacitance to substrate for every node it makes, on top of the"
        " lumped capacitance of the net (README, Known misses). The Cgg line fitted on that netlist has an"
        " intercept of " + words(f"{fmt(device['cp_rc_ff'])} fF against {fmt(device['cp_ff'])} fF"
                                 f" ({device['device']})" for device in devices)
        + " without resistance, so that fit, and the model fT that rests on it, carry the miscount.")

    above = []
    for device in devices:
        over = [row["unit_width_um"] for row in device["rows"] if product(row) > 1]
        if over:
            above.append(f"from {um(over[0])} um for {device['device']}" if over == [
                row["unit_width_um"] for row in device["rows"] if row["unit_width_um"] >= over[0]]
                else f"at {', '.join(um(width) for width in over)} um for {device['device']}")
    text = "Where the product omega_T Rg Cgg exceeds 1, a single series Rg no longer describes the gate at fT."
    text += (f" With Rg of tens of ohm it exceeds 1 {words(above)}." if above
             else " In this run it stays below 1 at every point.")
    narrow = [device for device in devices if product(device["rows"][0]) < 0.3]
    if narrow:
        text += (" At the narrowest width the product is below 0.3 for "
                 + words(device["device"] for device in narrow)
                 + ", where Rg hardly acts at fT, and the error there is "
                 + words(f"{pct(device['rows'][0]['ft_err_rc_pct'])} % with resistance against"
                         f" {pct(device['rows'][0]['ft_err_pct'])} % without ({device['device']})"
                         for device in narrow)
                 + "; where the two differ, the difference comes from the capacitance of the netlist.")
    largest = [(device, max(device["rows"], key=product)) for device in devices]
    text += " The error does not simply follow the product: where the product is largest, the error is " + words(
        f"{pct(row['ft_err_rc_pct'])} % ({device['device']}, {um(row['unit_width_um'])} um,"
        f" product {fmt(product(row), 2)})" for device, row in largest) + "."
    lines += paragraph(text)
    eq1_low = all(row["ft_eq1_ghz"] < row["ft_h21_ghz"] for device in devices for row in device["rows"])
    lines += paragraph(
        "Equation 1 leaves out Cdg" + (" and reads low against fT_H21 at every point, as the column above shows,"
                                        if eq1_low else ", and its error against fT_H21 is in the column above,")
        + " which is why the check uses the Cdg form.")

    for device in devices:
        lines += heading(f"{device['device']} fT check", "~")
        lines += table(["Wu (um)", "error, no R (%)", "equation 1 error (%)", "fT_H21 with R (GHz)",
                        "error, with R (%)", "omega_T Rg Cgg"], [[
                            um(row["unit_width_um"]), pct(row["ft_err_pct"]),
                            pct(100 * (row["ft_eq1_ghz"] / row["ft_h21_ghz"] - 1)), fmt(row["ft_h21_rc_ghz"]),
                            pct(row["ft_err_rc_pct"]), fmt(product(row), 2)] for row in device["rows"]])
    lines += paragraph("The product uses fT_H21 of the netlist with resistance and Cgg of the netlist without.")
    return lines


def interval_changes(rows, key):
    """Relative change of key per unit width between neighbouring widths, in percent."""
    changes = []
    for a, b in zip(rows, rows[1:]):
        ratio = (b[key] / b["unit_width_um"]) / (a[key] / a["unit_width_um"])
        changes.append((a["unit_width_um"], b["unit_width_um"], 100 * (ratio - 1)))
    return changes


def plain_changes(rows, key):
    return [(a["unit_width_um"], b["unit_width_um"], 100 * (b[key] / a[key] - 1)) for a, b in zip(rows, rows[1:])]


def bin_steps(device):
    """For each bin edge, the intervals next to it and whether gm per unit width changes there beyond the rest."""
    edges = device["bin_edges_um"]
    gm = interval_changes(device["rows"], "gm_ms")
    ft = plain_changes(device["rows"], "ft_h21_ghz")
    schematic = plain_changes(device["rows"], "ft_h21_schematic_ghz")
    touching = [any(low <= edge <= high for edge in edges) for low, high, _ in gm]
    away = [abs(change) for (_, _, change), near in zip(gm, touching) if not near]
    background = max(away) if away else None
    found = []
    for edge in edges:
        near = [k for k, (low, high, _) in enumerate(gm) if low <= edge <= high]
        largest = max(abs(gm[k][2]) for k in near) if near else None
        if background is None or largest is None:
            verdict = None
        else:
            verdict = largest > STEP_FACTOR * background
        found.append({"edge": edge, "intervals": [(gm[k], ft[k], schematic[k]) for k in near],
                      "verdict": verdict})
    return found, background


def bin_resolution(devices):
    """What the spacing of the sweep around the edges lets the data show."""
    gaps = []
    for device in devices:
        for edge in device["bin_edges_um"]:
            gaps += [abs(row["unit_width_um"] - edge) for row in device["rows"]
                     if not math.isclose(row["unit_width_um"], edge)]
    if not gaps:
        return ""
    on_points = all(any(math.isclose(row["unit_width_um"], edge) for row in device["rows"])
                    for device in devices for edge in device["bin_edges_um"])
    nearest = min(gaps)
    text = (f"The nearest points off an edge lie {um(round(nearest, 3))} um or more from it, so the sweep cannot"
            " tell a step at the edge from a change of slope inside the bin.")
    if on_points:
        text = ("Every edge falls on a point of the sweep, and that point takes one of the two bins; the data do"
                " not say which. " + text)
    return text


def section_bins(devices):
    lines = heading("Bin edges", "-")
    lines += paragraph(
        "The kit's model changes bin at the unit widths below, inside the sweep, at each device's L"
        " (libs.tech/combined/continuous). gm per unit width is nearly flat against Wu, so a bin change shows in"
        " it most clearly. For each edge the table gives its change over the intervals that touch the edge,"
        " with fT_H21 of the extracted and of the schematic-level device over the same intervals. A change"
        f" next to an edge is called visible when it is more than {STEP_FACTOR:g} times the largest change of gm"
        " per unit width between neighbours whose interval touches no edge. " + bin_resolution(devices))
    rows, text = [], []
    for device in devices:
        if not device["bin_edges_um"]:
            text.append(f"The sweep of {device['device']} crosses no bin edge.")
            continue
        found, background = bin_steps(device)
        for item in found:
            for (low, high, gm), (_, _, ft), (_, _, schematic) in item["intervals"]:
                rows.append([device["device"], um(item["edge"]), f"{um(low)} to {um(high)}", pct(gm), pct(ft),
                             pct(schematic)])
        visible = [um(item["edge"]) for item in found if item["verdict"]]
        quiet = [um(item["edge"]) for item in found if item["verdict"] is False]
        open_ = [um(item["edge"]) for item in found if item["verdict"] is None]
        edges = words(um(edge) for edge in device["bin_edges_um"])
        plural = "s" if len(device["bin_edges_um"]) > 1 else ""
        sentence = f"For {device['device']} the sweep crosses the edge{plural} at {edges} um."
        if background is not None:
            sentence += (f" Away from {'them' if plural else 'it'} gm per unit width changes by at most"
                         f" {background:.2f} % between neighbours.")
        if visible:
            sentence += f" gm per unit width shows a step or a change of slope at {words(visible)} um."
        if quiet:
            sentence += f" At {words(quiet)} um the change is no larger than elsewhere in the sweep."
        if open_:
            sentence += (f" At {words(open_)} um it cannot be judged, because every interval of the sweep touches"
                         " an edge.")
        text.append(sentence)
    if rows:
        lines += table(["device", "edge (um)", "interval (um)", "gm per Wu change (%)", "fT_H21 change (%)",
                        "fT_H21 schematic change (%)"], rows)
    for sentence in text:
        lines += paragraph(sentence)
    return lines


def section_timing(timing):
    lines = heading("Run time", "-")
    lines += paragraph(
        f"On {timing['workers']:g} workers, extraction and the simulation of the extracted netlists of"
        f" {timing['points']:g} points took {timing['extracted_s']:.1f} s of wall time. The same points at"
        f" schematic level took {timing['schematic_s']:.1f} s, so the extracted flow took {timing['ratio']:.2f}"
        " times as long. These are benchmark figures of that run on that machine and that many workers, not a"
        " limit.")
    return lines


# figures

def new_figure(panels, height=2.7):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(3.1 * panels, height), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    return figure


def png(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    return buffer.getvalue()


def style(axes, xlabel, ylabel, title=None):
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3, alpha=0.6)
    if title:
        axes.set_title(title, fontsize=9)


def widths(device):
    return [row["unit_width_um"] for row in device["rows"]]


def column(device, key):
    return [row[key] for row in device["rows"]]


def figure_ft(devices):
    figure = new_figure(len(devices))
    for axes, device in zip(figure.subplots(1, len(devices), squeeze=False)[0], devices):
        colour = COLOURS[device["device"]]
        axes.plot(widths(device), column(device, "ft_h21_ghz"), "o-", color=colour, markersize=3, label="H21")
        axes.plot(widths(device), column(device, "ft_ghz"), "s--", color="0.3", markersize=3, label="Cdg form")
        axes.plot(widths(device), column(device, "ft_eq1_ghz"), "^:", color="0.5", markersize=3, label="equation 1")
        style(axes, "unit width (um)", "fT (GHz)", device["device"])
        axes.legend(fontsize=7)
    return png(figure)


def figure_fmax(devices):
    figure = new_figure(len(devices))
    for axes, device in zip(figure.subplots(1, len(devices), squeeze=False)[0], devices):
        colour = COLOURS[device["device"]]
        axes.plot(widths(device), column(device, "fmax_u_ghz"), "o-", color=colour, markersize=3, label="U")
        axes.plot(widths(device), column(device, "fmax_ghz"), "s--", color="0.3", markersize=3, label="formula")
        style(axes, "unit width (um)", "fmax (GHz)", device["device"])
        axes.legend(fontsize=7)
    return png(figure)


def figure_gm(devices):
    figure = new_figure(2)
    total, unit = figure.subplots(1, 2)
    for device in devices:
        colour = COLOURS[device["device"]]
        total.plot(widths(device), column(device, "gm_ms"), "o-", color=colour, markersize=3, label=device["device"])
        unit.plot(widths(device), [row["gm_ms"] / row["unit_width_um"] for row in device["rows"]], "o-",
                  color=colour, markersize=3, label=device["device"])
        for edge in device["bin_edges_um"]:
            unit.axvline(edge, color=colour, linestyle=":", linewidth=0.8)
    style(total, "unit width (um)", "gm (mS)")
    style(unit, "unit width (um)", "gm / Wu (mS/um)")
    total.legend(fontsize=7)
    return png(figure)


def figure_cgg(devices):
    figure = new_figure(len(devices))
    for axes, device in zip(figure.subplots(1, len(devices), squeeze=False)[0], devices):
        colour = COLOURS[device["device"]]
        line = np.linspace(0, max(widths(device)), 50)
        axes.plot(widths(device), column(device, "cgg_ff"), "o", color=colour, markersize=3, label="extracted")
        axes.plot(line, device["cp_ff"] + device["c_per_width_ff_um"] * line, "-", color=colour, linewidth=0.8,
                  label=f"fit, Cp {device['cp_ff']:.2f} fF")
        axes.plot(widths(device), column(device, "cgg_schematic_ff"), "x", color="0.3", markersize=4,
                  label="schematic")
        style(axes, "unit width (um)", "Cgg (fF)", device["device"])
        axes.legend(fontsize=7)
    return png(figure)


def figure_rg(devices):
    low, high = method.RG_WINDOW_HZ
    figure = new_figure(len(devices), height=2.9)
    for axes, device in zip(figure.subplots(1, len(devices), squeeze=False)[0], devices):
        curves = device["curves"]
        shown = curves["frequency_hz"] >= low / 2
        x = curves["omega_inv2"] * 1e24
        picks = (device["rows"][0], device["rows"][-1])
        for row, marker in zip(picks, ("o", "s")):
            name = f"{row['unit_width_um']:g}"
            for group, colour in zip(CURVE_GROUPS, (COLOURS[device["device"]], "0.4")):
                curve = curves[name][group]
                label = f"{name} um, " + ("with Rg" if group == "rc" else "Rg shorted")
                axes.plot(x[shown], curve["values"][shown], marker + "-", color=colour, markersize=2.5,
                          linewidth=0.8, label=label)
                reach = np.array([0, (2 * math.pi * low) ** -2 * 1e24])
                axes.plot(reach, curve["intercept"] + curve["slope"] * reach * 1e-24, "--", color=colour,
                          linewidth=0.6)
        axes.axvspan((2 * math.pi * high) ** -2 * 1e24, (2 * math.pi * low) ** -2 * 1e24, color="0.85", zorder=0)
        axes.set_xlim(left=0)
        style(axes, "omega^-2 (1e-24 s^2)", "Re(Z11 - Z12) (ohm)", device["device"])
        axes.legend(fontsize=6)
    return png(figure)
