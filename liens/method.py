import math
from dataclasses import dataclass, field

import numpy as np

LOW_WINDOW_HZ = (10e6, 100e6)
RG_WINDOW_HZ = (0.2e12, 2e12)
MIN_FIT_WIDTHS = 3

# ngspice spreads the points evenly over the whole sweep, so a decade edge falls up
# to 0.05 % from the nearest point; an edge holds any point within 1 %, a tenth of
# the 12 % grid step
EDGE_TOLERANCE = 0.01


class MethodError(ValueError):
    pass


def window(frequency, band):
    """Mask of the frequencies inside a band, both edges included."""
    low, high = band
    frequency = np.asarray(frequency, dtype=float)
    mask = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    if mask.sum() < 2:
        raise MethodError(f"fewer than two points between {low:.3g} and {high:.3g} Hz")
    return mask


def admittance(gate_run, drain_run):
    """Y-parameters from two excitations, from the measured port voltages and currents."""
    voltage = np.stack([
        np.stack([gate_run["v_gate"], drain_run["v_gate"]], axis=-1),
        np.stack([gate_run["v_drain"], drain_run["v_drain"]], axis=-1),
    ], axis=-2)
    current = np.stack([
        np.stack([gate_run["i_gate"], drain_run["i_gate"]], axis=-1),
        np.stack([gate_run["i_drain"], drain_run["i_drain"]], axis=-1),
    ], axis=-2)
    determinant = np.linalg.det(voltage)
    if not np.all(np.abs(determinant) > 1e-12 * np.max(np.abs(voltage)) ** 2):
        raise MethodError("the two excitations do not give independent port voltages")
    return current @ np.linalg.inv(voltage)


def rg_intercept(frequency, y):
    """Intercept of Re(Z11 - Z12) against omega^-2 over the Rg window, in ohm."""
    mask = window(frequency, RG_WINDOW_HZ)
    z = np.linalg.inv(y[mask])
    omega = 2 * np.pi * np.asarray(frequency)[mask]
    slope, intercept = np.polyfit(omega**-2, np.real(z[:, 0, 0] - z[:, 0, 1]), 1)
    return float(intercept)


def gate_resistance(frequency, y):
    """Rg by the reference study's intercept, refused when it is zero or below."""
    rg = rg_intercept(frequency, y)
    if not rg > 0:
        raise MethodError(f"Rg intercept is {rg:.3g} ohm; a gate resistance of zero or below leaves fmax undefined")
    return rg


def intrinsic(y, rg):
    """Y with Rg taken out of Z11."""
    z = np.linalg.inv(y)
    z[..., 0, 0] -= rg
    return np.linalg.inv(z)


def low_frequency_mean(frequency, values):
    return float(np.mean(np.asarray(values)[window(frequency, LOW_WINDOW_HZ)]))


def crossing(frequency, gain, name="gain"):
    """Frequency where a gain falls through 1, by log-log interpolation between the bracketing points."""
    gain = np.abs(np.asarray(gain))
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(gain)) or gain[0] < 1:
        raise MethodError(f"{name} starts below 1 or is not finite, so it has no crossing in band")
    below = np.nonzero(gain < 1)[0]
    if not below.size:
        raise MethodError(f"{name} never crosses 1 between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(gain[k - 1]), np.log(gain[k])
    return float(np.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0)))


def mason_u(y):
    """Mason's unilateral gain at every frequency."""
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    return np.abs(y21 - y12) ** 2 / (4 * (y11.real * y22.real - y12.real * y21.real))


def fit_line(widths, values):
    """Slope and intercept of the least-squares line of values against unit width."""
    widths = np.asarray(widths, dtype=float)
    if len(set(widths.tolist())) < MIN_FIT_WIDTHS:
        raise MethodError(f"a fit needs at least {MIN_FIT_WIDTHS} unit widths, not {len(set(widths.tolist()))}")
    slope, intercept = np.polyfit(widths, np.asarray(values, dtype=float), 1)
    return float(slope), float(intercept)


def worst(rows, key):
    """The row whose figure is largest in magnitude; the first of equals."""
    if not rows:
        raise MethodError("no rows to pick a worst from")
    values = [abs(row[key]) for row in rows]
    if not all(math.isfinite(value) for value in values):
        raise MethodError(f"{key} is not finite in every row")
    return rows[values.index(max(values))]


@dataclass
class Point:
    """The figures of one unit width: the width in um, the rest in SI units."""

    unit_width: float
    gm: float
    cgg: float
    cgd: float
    cdg: float
    rg: float
    rg_intercept: float
    ft_h21: float
    fmax_u: float = None
    cgg_model: float = None
    ft: float = None
    ft_eq1: float = None
    fmax: float = None

    @property
    def ft_error(self):
        return self.ft / self.ft_h21 - 1


@dataclass
class Result:
    """One sweep: Cp in F and the slope of Cgg in F/um."""

    device: str
    cp: float
    c_per_width: float
    points: list = field(default_factory=list)

    def rows(self):
        return [row(point) for point in self.points]

    def worst_ft(self):
        return worst(self.rows(), "ft_err_pct")


def measure(unit_width, frequency, runs, rg=0.0):
    """The figures of one width that do not need the fit across widths.

    rg is the series gate resistance taken out of Z11: the extracted network's,
    or zero for a netlist that holds no gate resistance, which then reports no
    fmax. The reference study's intercept is reported beside it in every case.
    """
    if not (math.isfinite(rg) and rg >= 0):
        raise MethodError(f"gate resistance {rg!r} ohm at {unit_width:g} um; it must be zero or positive")
    omega = 2 * np.pi * np.asarray(frequency)
    y = admittance(runs["gate"], runs["drain"])
    yi = intrinsic(y, rg)
    h21 = runs["h21"]["i_drain"] / runs["h21"]["i_gate"]
    point = Point(
        unit_width=unit_width,
        gm=low_frequency_mean(frequency, np.abs(y[:, 1, 0] - y[:, 0, 1])),
        cgg=low_frequency_mean(frequency, y[:, 0, 0].imag / omega),
        cgd=low_frequency_mean(frequency, -yi[:, 0, 1].imag / omega),
        cdg=low_frequency_mean(frequency, -yi[:, 1, 0].imag / omega),
        rg=rg,
        rg_intercept=rg_intercept(frequency, y),
        ft_h21=crossing(frequency, h21, f"H21 at {unit_width:g} um"),
    )
    if rg > 0:
        point.fmax_u = crossing(frequency, np.sqrt(np.abs(mason_u(y))), f"Mason's U at {unit_width:g} um")
    for name in ("gm", "cgg", "cgd", "cdg"):
        if not getattr(point, name) > 0:
            raise MethodError(f"{name} at {unit_width:g} um is {getattr(point, name):.3g}, not positive")
    return point


def analyse(device, points):
    """Fit Cgg against unit width and give every width its model fT and fmax."""
    slope, cp = fit_line([point.unit_width for point in points], [point.cgg for point in points])
    for point in points:
        point.cgg_model = cp + slope * point.unit_width
        if not point.cgg_model > point.cdg:
            raise MethodError(f"model Cgg {point.cgg_model:.3g} F is not above Cdg {point.cdg:.3g} F "
                              f"at {point.unit_width:g} um")
        point.ft = point.gm / (2 * np.pi * math.sqrt(point.cgg_model**2 - point.cdg**2))
        point.ft_eq1 = point.gm / (2 * np.pi * point.cgg_model)
        if point.rg > 0:
            point.fmax = math.sqrt(point.ft / (8 * np.pi * point.rg * point.cgd))
    return Result(device=device, cp=cp, c_per_width=slope, points=points)


def row(point):
    """A point in the units of the tables."""
    def giga(value):
        return None if value is None else round(value / 1e9, 3)

    return {
        "unit_width_um": point.unit_width,
        "gm_ms": round(point.gm * 1e3, 4),
        "cgg_ff": round(point.cgg * 1e15, 4),
        "cgg_model_ff": round(point.cgg_model * 1e15, 4),
        "cgd_ff": round(point.cgd * 1e15, 4),
        "cdg_ff": round(point.cdg * 1e15, 4),
        "rg_ohm": round(point.rg, 3),
        "rg_intercept_ohm": round(point.rg_intercept, 3),
        "ft_ghz": giga(point.ft),
        "ft_eq1_ghz": giga(point.ft_eq1),
        "ft_h21_ghz": giga(point.ft_h21),
        "ft_err_pct": round(100 * point.ft_error, 3),
        "fmax_ghz": giga(point.fmax),
        "fmax_u_ghz": giga(point.fmax_u),
    }
