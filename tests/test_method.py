import math
from dataclasses import dataclass, replace

import numpy as np
import pytest

from liens import method, simulate
from liens.method import MethodError


def approx(expected, rel):
    """pytest.approx without its absolute floor of 1e-12, which would pass any capacitance."""
    return pytest.approx(expected, rel=rel, abs=0)


def study_grid():
    """The sweep's frequencies: ngspice spreads the points evenly in log between the two ends."""
    count = int(np.floor(np.log10(simulate.STOP_HZ / simulate.START_HZ) * simulate.POINTS_PER_DECADE + 1e-6)) + 1
    return np.geomspace(simulate.START_HZ, simulate.STOP_HZ, count)


FREQUENCY = study_grid()


@dataclass(frozen=True)
class Device:
    """A quasi-static small-signal MOS two-port behind a series gate resistance, in SI units.

    Cdg differs from Cgd as in the kit's non-reciprocal charge model, and Cdd is
    Cgd + Cds.
    """

    gm: float = 12e-3
    cgs: float = 14e-15
    cgd: float = 4.3e-15
    cdg: float = 9.9e-15
    cds: float = 3.7e-15
    gds: float = 1e-3
    rg: float = 30.0

    @property
    def cgg(self):
        return self.cgs + self.cgd

    @property
    def ft(self):
        return self.gm / (2 * math.pi * math.sqrt(self.cgg**2 - self.cdg**2))

    def core(self, frequency=FREQUENCY):
        omega = 2 * np.pi * np.asarray(frequency)
        y = np.empty((len(omega), 2, 2), dtype=complex)
        y[:, 0, 0] = 1j * omega * self.cgg
        y[:, 0, 1] = -1j * omega * self.cgd
        y[:, 1, 0] = self.gm - 1j * omega * self.cdg
        y[:, 1, 1] = self.gds + 1j * omega * (self.cgd + self.cds)
        return y

    def y(self, frequency=FREQUENCY):
        z = np.linalg.inv(self.core(frequency))
        z[:, 0, 0] += self.rg
        return np.linalg.inv(z)


def excite(y, v_gate, v_drain):
    """The run dictionary of one excitation of a network: port voltages and the currents into the ports."""
    v_gate = np.broadcast_to(np.asarray(v_gate, dtype=complex), y.shape[:1])
    v_drain = np.broadcast_to(np.asarray(v_drain, dtype=complex), y.shape[:1])
    return {
        "v_gate": v_gate,
        "v_drain": v_drain,
        "i_gate": y[:, 0, 0] * v_gate + y[:, 0, 1] * v_drain,
        "i_drain": y[:, 1, 0] * v_gate + y[:, 1, 1] * v_drain,
    }


def runs(device, frequency=FREQUENCY, ft_h21=None):
    """The three analyses of one width.

    The H21 run drives the gate with a current, the drain AC-grounded. The gate
    current is not 1 A, as part of the source's current flows into the bias
    feed. Given ft_h21, the current gain is replaced by the power law
    ft_h21 / f, which crosses 1 exactly there.
    """
    y = device.y(frequency)
    h21 = y[:, 1, 0] / y[:, 0, 0] if ft_h21 is None else ft_h21 / np.asarray(frequency) * np.exp(-0.5j)
    i_gate = np.full(len(y), 0.8 - 0.1j)
    return {
        "gate": excite(y, 1.0, 0.0),
        "drain": excite(y, 0.0, 1.0),
        "h21": {"v_gate": i_gate / y[:, 0, 0], "v_drain": np.zeros(len(y), complex),
                "i_gate": i_gate, "i_drain": h21 * i_gate},
    }


def with_z11(frequency, resistance):
    """A network whose Re(Z11 - Z12) is the given array, around a fixed reactive Z."""
    omega = 2 * np.pi * np.asarray(frequency)
    z = np.empty((len(omega), 2, 2), dtype=complex)
    z[:, 0, 1] = 5.0 - 1 / (1j * omega * 4e-15)
    z[:, 1, 0] = 900.0 - 1 / (1j * omega * 9e-15)
    z[:, 1, 1] = 300.0 - 1 / (1j * omega * 8e-15)
    z[:, 0, 0] = z[:, 0, 1] + np.asarray(resistance) - 1 / (1j * omega * 20e-15)
    return np.linalg.inv(z)


# admittance

def test_admittance_returns_the_built_network():
    y = Device().y()
    ramp = np.linspace(0, 1, len(FREQUENCY))
    gate_run = excite(y, 1.0 + 0.1j * ramp, 0.3 - 0.2j)
    drain_run = excite(y, 0.05j, 0.8 + 0.4j * ramp)
    assert np.allclose(method.admittance(gate_run, drain_run), y, rtol=1e-9, atol=0)


@pytest.mark.parametrize("dependent", [slice(None), slice(40, 41)], ids=["everywhere", "at one frequency"])
def test_dependent_excitations_fail(dependent):
    y = Device().y()
    gate_run = excite(y, 1.0, 0.2)
    twice = np.zeros(len(FREQUENCY), bool)
    twice[dependent] = True
    drain_run = excite(y, np.where(twice, 2.0, 0.0), np.where(twice, 0.4, 1.0))
    with pytest.raises(MethodError, match="do not give independent port voltages"):
        method.admittance(gate_run, drain_run)


# window

def test_window_holds_both_edges_and_nothing_past_them():
    frequency = [9.85e6, 10e6, 50e6, 100e6, 101.5e6]
    assert method.window(frequency, method.LOW_WINDOW_HZ).tolist() == [False, True, True, True, False]
    frequency = [0.197e12, 0.2e12, 1e12, 2e12, 2.03e12]
    assert method.window(frequency, method.RG_WINDOW_HZ).tolist() == [False, True, True, True, False]


def test_mean_ignores_wild_values_just_past_the_low_window():
    frequency = [9.85e6, 10e6, 20e6, 50e6, 100e6, 101.5e6]
    values = [1e6, 4.0, 1.0, 1.0, 4.0, 1e6]

    # the mean of 4, 1, 1, 4 tells both edges in and both outer points out
    assert method.low_frequency_mean(frequency, values) == approx(2.5, rel=1e-12)


def test_rg_fit_ignores_wild_values_just_past_its_window():
    frequency = np.array([0.197e12, 0.2e12, 2e12, 2.03e12])
    omega = 2 * np.pi * frequency
    resistance = 25.0 + 3e25 / omega**2
    resistance[[0, -1]] = [-4e3, 7e3]

    # only the two edge points are left, so losing either edge would refuse the fit
    assert method.rg_intercept(frequency, with_z11(frequency, resistance)) == approx(25.0, rel=1e-6)


@pytest.mark.parametrize("frequency", [[5e6, 50e6, 200e6], [5e6, 200e6]])
def test_band_with_fewer_than_two_points_fails(frequency):
    with pytest.raises(MethodError, match="fewer than two points between 1e\\+07 and 1e\\+08 Hz"):
        method.window(frequency, method.LOW_WINDOW_HZ)


# low-frequency figures

def test_intrinsic_takes_rg_out_of_z11():
    device = Device()
    assert np.allclose(method.intrinsic(device.y(), device.rg), device.core(), rtol=1e-9, atol=0)


def test_low_frequency_figures_against_the_built_device():
    device = Device()
    point = method.measure(1.2, FREQUENCY, runs(device), rg=device.rg)
    assert point.gm == approx(device.gm, rel=1e-3)
    assert point.cgg == approx(device.cgg, rel=1e-3)

    # Cdg is more than twice Cgd here, so a swap of the two fails both lines
    assert point.cgd == approx(device.cgd, rel=1e-3)
    assert point.cdg == approx(device.cdg, rel=1e-3)


def test_gm_is_taken_from_y21_less_y12():
    device = Device()
    y = device.y()

    # A real feedback conductance in Y12 alone, rising across the window, sets
    # Y21 - Y12 apart from Y21 and its mean apart from its first point. Above the
    # window it stays at 2 mS.
    ramp = np.minimum(FREQUENCY / 100e6, 1.0)
    y[:, 0, 1] -= 2e-3 * ramp
    measured = dict(runs(device), gate=excite(y, 1.0, 0.0), drain=excite(y, 0.0, 1.0))

    # ngspice's grid puts its point 0.05 % above 100 MHz, which the window holds
    expected = device.gm + 2e-3 * np.mean(ramp[FREQUENCY <= 100.1e6])
    assert method.measure(1.2, FREQUENCY, measured, rg=device.rg).gm == approx(expected, rel=1e-3)


def test_cgd_and_cdg_come_from_the_intrinsic_network():
    # With 20 kOhm in the gate the outer network's Cgg and Cgd read 1 % low and
    # its Cdg many times high. Cgg of the outer network is Cgg / (1 + (omega Rg Cgg)^2).
    device = Device(rg=20e3)
    point = method.measure(1.2, FREQUENCY, runs(device), rg=device.rg)
    assert point.cgd == approx(device.cgd, rel=1e-6)
    assert point.cdg == approx(device.cdg, rel=1e-6)
    low = FREQUENCY[FREQUENCY <= 100.1e6]
    outer = device.cgg / (1 + (2 * np.pi * low * device.rg * device.cgg) ** 2)
    assert point.cgg == approx(np.mean(outer), rel=1e-6)


# gate resistance

@pytest.mark.parametrize("rg", [10.0, 30.0, 100.0])
def test_gate_resistance_of_a_quasi_static_core(rg):
    device = Device(rg=rg)
    assert method.gate_resistance(FREQUENCY, device.y()) == approx(rg, rel=0.02)


def test_zero_gate_resistance_gives_under_one_ohm():
    assert abs(method.rg_intercept(FREQUENCY, Device(rg=0.0).y())) < 1.0


def test_nan_in_the_rg_window_is_refused():
    y = Device().y()
    y[100, 0, 0] = np.nan
    with pytest.raises(MethodError, match="Rg intercept is nan ohm"):
        method.gate_resistance(FREQUENCY, y)


def test_negative_intercept_is_refused():
    device = Device(rg=-5.0)
    assert method.rg_intercept(FREQUENCY, device.y()) == approx(-5.0, rel=0.05)
    with pytest.raises(MethodError, match="Rg intercept is -[0-9.]+ ohm; a gate resistance of zero or below"):
        method.gate_resistance(FREQUENCY, device.y())


# crossing

def test_power_law_crosses_at_its_corner():
    f0 = 123.4e9
    assert method.crossing(FREQUENCY, f0 / FREQUENCY * np.exp(1j * 0.3)) == approx(f0, rel=1e-9)


def test_gain_that_never_falls_below_one_fails():
    with pytest.raises(MethodError, match="H21 never crosses 1 between 1e\\+07 and 2e\\+12 Hz"):
        method.crossing(FREQUENCY, 20e12 / FREQUENCY, "H21")


def test_gain_that_starts_below_one_fails():
    gain = 123.4e9 / FREQUENCY
    gain[0] = 0.5
    with pytest.raises(MethodError, match="H21 starts below 1"):
        method.crossing(FREQUENCY, gain, "H21")


def test_gain_with_nan_fails():
    gain = 123.4e9 / FREQUENCY
    gain[70] = np.nan
    with pytest.raises(MethodError, match="H21 starts below 1 or is not finite"):
        method.crossing(FREQUENCY, gain, "H21")


# Mason's U

def test_mason_u_crosses_at_the_hand_value():
    # Assumed: gds = 0 and reciprocal capacitances (Cdg = Cgd). U then falls as
    # 1/f^2 exactly and crosses 1 at sqrt(fT / (8 pi Rg Cgd)) with fT = gm / (2 pi Cgg).
    device = Device(gds=0.0, cdg=4.3e-15, rg=20.0)
    ft = device.gm / (2 * math.pi * device.cgg)
    hand = math.sqrt(ft / (8 * math.pi * device.rg * device.cgd))
    u = method.mason_u(device.y())
    assert method.crossing(FREQUENCY, np.sqrt(u)) == approx(hand, rel=1e-3)


# fit line

@pytest.mark.parametrize("slope, intercept", [(21e-15, 1.9e-15), (-0.4, 12.0)])
def test_fit_line_of_known_lines(slope, intercept):
    widths = [1.2, 2.0, 5.0, 10.0]
    fitted = method.fit_line(widths, [intercept + slope * width for width in widths])
    assert fitted == approx((slope, intercept), rel=1e-9)


@pytest.mark.parametrize("widths", [[1.2, 2.0], [1.2, 2.0, 2.0]])
def test_fit_line_needs_three_distinct_widths(widths):
    with pytest.raises(MethodError, match="at least 3 unit widths, not 2"):
        method.fit_line(widths, [1.0] * len(widths))


# worst

@pytest.mark.parametrize("values, index", [
    ([5.0, 2.0, -1.0], 0),
    ([1.0, -2.0, 7.0], 2),
    ([3.0, -9.0, 4.0], 1),
])
def test_worst_picks_the_largest_magnitude(values, index):
    rows = [{"name": k, "error": value} for k, value in enumerate(values)]
    assert method.worst(rows, "error")["name"] == index


def test_worst_of_no_rows_fails():
    with pytest.raises(MethodError, match="no rows"):
        method.worst([], "error")


def test_worst_with_nan_fails():
    with pytest.raises(MethodError, match="error is not finite in every row"):
        method.worst([{"error": 1.0}, {"error": math.nan}], "error")


# measure and analyse

CP = 1.9e-15
C_PER_WIDTH = 21e-15
WIDTHS = (1.2, 2.0, 5.0, 10.0)


def width_device(width, rg=None, scatter=0.0):
    """A device of one unit width whose Cgg is CP + C_PER_WIDTH Wu, scaled by 1 + scatter.

    Rg grows with the finger, as a gate fed from one side does.
    """
    cgd = 4.1e-15 * width
    return Device(
        gm=7.5e-3 * width, cgs=(CP + C_PER_WIDTH * width) * (1 + scatter) - cgd, cgd=cgd, cdg=8.8e-15 * width,
        cds=3e-15 * width, gds=0.8e-3 * width, rg=3.2 + 10.7 * width if rg is None else rg,
    )


def sweep(errors=None, rg=None):
    """Measure and analyse every width; errors maps a width to the ft_error that its H21 run is built to give."""
    points = []
    for width in WIDTHS:
        device = width_device(width, rg)
        ft_h21 = None if errors is None else device.ft / (1 + errors[width])
        points.append(method.measure(width, FREQUENCY, runs(device, ft_h21=ft_h21), rg=device.rg))
    return method.analyse("nlvt", points)


def test_analyse_fits_cp_and_slope():
    result = sweep()
    assert result.cp == approx(CP, rel=0.01)
    assert result.c_per_width == approx(C_PER_WIDTH, rel=1e-3)


def test_model_ft_and_equation_one():
    result = sweep()
    for point in result.points:
        device = width_device(point.unit_width)
        cgg_model = CP + C_PER_WIDTH * point.unit_width
        assert point.cgg_model == approx(cgg_model, rel=1e-3)
        assert point.ft == approx(device.gm / (2 * math.pi * math.sqrt(cgg_model**2 - device.cdg**2)), rel=1e-3)
        assert point.ft_eq1 == approx(device.gm / (2 * math.pi * cgg_model), rel=1e-3)
        assert point.ft_h21 == approx(point.ft, rel=0.005)


def test_model_cgg_is_the_fit_line_not_the_measured_cgg():
    scatter = {1.2: 0.0, 2.0: 0.04, 5.0: -0.03, 10.0: 0.01}
    devices = [width_device(width, scatter=scatter[width]) for width in WIDTHS]
    points = [method.measure(width, FREQUENCY, runs(device), rg=device.rg) for width, device in zip(WIDTHS, devices)]
    slope, cp = np.polyfit(WIDTHS, [device.cgg for device in devices], 1)
    result = method.analyse("nlvt", points)
    assert result.c_per_width == approx(slope, rel=1e-3)
    assert result.cp == approx(cp, rel=0.01)
    for point, device in zip(result.points, devices):
        cgg_model = cp + slope * point.unit_width
        assert point.cgg == approx(device.cgg, rel=1e-3)
        assert point.cgg_model == approx(cgg_model, rel=1e-3)
        assert point.ft == approx(device.gm / (2 * math.pi * math.sqrt(cgg_model**2 - device.cdg**2)), rel=1e-3)
        assert point.ft_eq1 == approx(device.gm / (2 * math.pi * cgg_model), rel=1e-3)


def test_fmax_from_rg_and_cgd():
    result = sweep()
    for point in result.points:
        device = width_device(point.unit_width)
        assert point.rg_intercept == approx(device.rg, rel=0.02)
        assert point.fmax == approx(math.sqrt(device.ft / (8 * math.pi * device.rg * device.cgd)), rel=1e-3)
        assert point.fmax_u is not None and point.fmax_u > 0


def test_zero_rg_reports_no_fmax():
    result = sweep(rg=0.0)
    for point in result.points:
        assert point.fmax is None
        assert point.fmax_u is None
        assert abs(point.rg_intercept) < 1.0
    assert all(row["fmax_ghz"] is None for row in result.rows())


@pytest.mark.parametrize("rg", [-1.0, math.nan, math.inf])
def test_measure_refuses_a_gate_resistance_that_is_not_zero_or_positive(rg):
    with pytest.raises(MethodError, match="at 1.2 um; it must be zero or positive"):
        method.measure(1.2, FREQUENCY, runs(Device()), rg=rg)


def test_analyse_refuses_cdg_above_the_model_cgg():
    points = [method.measure(width, FREQUENCY, runs(width_device(width, rg=0.0)), rg=0.0) for width in WIDTHS]
    points[-1] = replace(points[-1], cdg=1.01 * (CP + C_PER_WIDTH * WIDTHS[-1]))
    with pytest.raises(MethodError, match="is not above Cdg .* at 10 um"):
        method.analyse("nlvt", points)


def test_ft_error_is_positive_when_the_model_is_above_h21():
    point = method.Point(unit_width=1.2, gm=9e-3, cgg=27e-15, cgd=5e-15, cdg=10e-15, rg=0.0, rg_intercept=0.5,
                         ft_h21=100e9, ft=110e9)
    assert point.ft_error == approx(0.1, rel=1e-12)
    result = sweep({1.2: 0.0, 2.0: 0.04, 5.0: -0.02, 10.0: 0.0})
    assert result.points[1].ft_error == pytest.approx(0.04, abs=1e-3)
    assert result.points[2].ft_error == pytest.approx(-0.02, abs=1e-3)


@pytest.mark.parametrize("errors, width", [
    ({1.2: 0.02, 2.0: 0.08, 5.0: -0.03, 10.0: 0.01}, 2.0),
    ({1.2: 0.02, 2.0: -0.02, 5.0: -0.09, 10.0: 0.05}, 5.0),
    ({1.2: 0.11, 2.0: -0.02, 5.0: 0.03, 10.0: 0.05}, 1.2),
    ({1.2: 0.01, 2.0: -0.02, 5.0: 0.03, 10.0: -0.12}, 10.0),
])
def test_worst_ft_picks_the_right_width(errors, width):
    worst = sweep(errors).worst_ft()
    assert worst["unit_width_um"] == width
    assert worst["ft_err_pct"] == pytest.approx(100 * errors[width], abs=0.1)
