import math
import os
import re

import numpy as np
import pytest

from liens import extract, primitives, report, simulate, structures, study

import handcalc


def jobs():
    return max(1, min(4, len(os.sched_getaffinity(0))))


@pytest.fixture(scope="module")
def nlvt(tmp_path_factory):
    """The whole study of nlvt at tt, extracted and at schematic level."""
    tables, _ = study.run_study(["nlvt"], tmp_path_factory.mktemp("study"), jobs())
    return tables["nlvt"]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    return {device: study.simulate_schematic(device, folder / device) for device in study.DEVICES}


def at(table, width):
    return next(row for row in table["rows"] if row["unit_width_um"] == width)


# R1: the Cdg form against the H21 crossing at schematic level
@pytest.mark.parametrize("device", [
    "nlvt",
    pytest.param("plvt", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: at schematic level plvt reads -1.69 % at 1.2 um and +2.15 % at 3 um against fT_H21, "
        "outside the 1.5 % of R1 though inside the 3 % of the spec row"))),
    "nnvt",
])
def test_schematic_device_lands_within_1p5_percent_of_h21(schematic, device):
    errors = [row["ft_err_pct"] for row in schematic[device].rows()]
    assert len(errors) == len(study.UNIT_WIDTHS)
    assert max(abs(error) for error in errors) < 1.5, errors


def test_equation_1_reads_low_against_h21(schematic):
    for row in schematic["nlvt"].rows():
        assert -12 < 100 * (row["ft_eq1_ghz"] / row["ft_h21_ghz"] - 1) < -5


# R2: the drop-Cp fault against the honest model at 1.2 um
def test_drop_cp_margin_at_the_narrowest_width(nlvt):
    row = at(nlvt, 1.2)
    without_cp = row["cgg_model_ff"] - nlvt["cp_ff"]
    fault_ft = row["gm_ms"] * 1e-3 / (2 * math.pi * math.sqrt(without_cp**2 - row["cdg_ff"] ** 2) * 1e-15) / 1e9
    fault_pct = 100 * (fault_ft / row["ft_h21_ghz"] - 1)
    assert abs(row["ft_err_pct"]) < 1.5
    assert fault_pct > 2 * 3


def test_drawn_parasitic_is_the_difference_of_the_intercepts(nlvt):
    assert nlvt["cp_schematic_ff"] < 0
    assert nlvt["drawn_parasitic_ff"] == pytest.approx(nlvt["cp_ff"] - nlvt["cp_schematic_ff"], abs=1e-3)


# Cp against the drawn poly and metal1, and against Magic's gate wiring
def test_drawn_parasitic_against_drawn_areas(nlvt):
    cell = primitives.draw("nlvt", 0.15, 1.2, study.FINGERS)
    to_body_ff = handcalc.gate_wiring_af(cell, primitives.described(cell)) / 1000
    assert 0.8 < nlvt["drawn_parasitic_ff"] / to_body_ff < 1.6

    # the width-independent part of Magic's gate wiring, fitted as Cp is
    widths = [row["unit_width_um"] for row in nlvt["rows"]]
    wiring = [row["gate_wiring_ff"] for row in nlvt["rows"]]
    _, intercept = np.polyfit(widths, wiring, 1)
    assert nlvt["drawn_parasitic_ff"] == pytest.approx(intercept, rel=0.15)


# R3 and R4: gate resistance
def test_device_without_gate_resistance_has_an_intercept_under_1_ohm(nlvt):
    for row in nlvt["rows"]:
        assert abs(row["rg_intercept_schematic_ohm"]) < 1, row["unit_width_um"]


def test_network_gate_resistance_against_hand_calculation(nlvt):
    for width in (1.2, 10.0):
        expected = handcalc.gate_resistance_ohm(0.15, width, study.FINGERS)
        assert at(nlvt, width)["rg_network_ohm"] == pytest.approx(expected, rel=0.15)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the gate strap and poly bar wiring sits on the port side of Rg and shunts it inside the "
    "0.2 to 2 THz window, so the intercept reads 13.3 ohm at 1.2 um and 1.6 ohm at 10 um against 25.6 and "
    "114 ohm of extracted network; the study takes Rg from the network"))
def test_intercept_gives_the_extracted_gate_resistance(nlvt):
    for row in nlvt["rows"]:
        assert row["rg_intercept_ohm"] == pytest.approx(row["rg_network_ohm"], rel=0.15)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the intercept with the gate resistors shorted is 2.78 ohm at 1.2 um, over the 1 ohm of R3, "
    "because the source and drain resistance stays in the netlist"))
def test_shorted_gate_intercept_is_under_1_ohm(nlvt):
    for row in nlvt["rows"]:
        assert abs(row["rg_intercept_shorted_ohm"]) < 1, row["unit_width_um"]


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: Re(Z11 - Z12) with and without gate resistors differs by 21.1 ohm at 1.2 um against "
    "25.6 ohm of network, 18 % low, since part of the gate capacitance lies on the port side of Rg"))
def test_gate_resistance_agrees_with_the_shorted_difference(nlvt):
    for row in nlvt["rows"]:
        assert row["rg_difference_ohm"] == pytest.approx(row["rg_network_ohm"], rel=0.05)


# fmax against Mason's U
def test_fmax_against_the_unity_crossing_of_u(nlvt):
    row = at(nlvt, 1.2)
    assert 0.7 < row["fmax_ghz"] / row["fmax_u_ghz"] < 1.5


# gm and Cgg against ngspice's operating point
def test_gm_and_cgg_against_the_operating_point(tmp_path, schematic):
    header = simulate.kit_header("tt", 27, study.BIAS)
    netlist = study.ROOT / "structures" / "liens_sweep_nlvt.spice"
    ports = " ".join(f"g{index} d{index}" for index, _ in study.points("nlvt"))
    device = "@m.x1.xm1_{finger}.msky130_fd_pr__nfet_01v8_lvt"
    lines = [*header, f'.include "{netlist}"', f"X1 {ports} 0 0 liens_sweep_nlvt"]
    lines += [f"V{node} {node} 0 {{vdd}}" for node in ports.split()]
    names = [f"{device.format(finger=finger)}[{quantity}]" for finger in range(1, study.FINGERS + 1)
             for quantity in ("gm", "cgg", "cgso", "cgdo", "cgbo")]
    lines += [".control", "op", *(f"print {name}" for name in names), ".endc", ".end"]
    log = simulate.run("\n".join(lines) + "\n", tmp_path)
    printed = dict(re.findall(r"^(@\S+) = (\S+)$", log, re.M))
    assert len(printed) == len(names)
    gm = sum(float(value) for name, value in printed.items() if name.endswith("[gm]"))
    cgg = sum(float(value) for name, value in printed.items() if not name.endswith("[gm]"))

    row = schematic["nlvt"].rows()[0]
    assert row["gm_ms"] == pytest.approx(gm * 1e3, rel=0.08)
    assert row["cgg_ff"] == pytest.approx(cgg * 1e15, rel=0.05)


# the signoff bench on the structure extracted without resistance, as signoff hands it over
@pytest.fixture(scope="module")
def extracted_structure(tmp_path_factory):
    folder = tmp_path_factory.mktemp("structure")
    layout, top = structures.sweep_layout("nlvt")
    gds = folder / f"{top.name}.gds"
    layout.write(str(gds))
    return extract.extract(gds, top.name, folder, ports=structures.sweep_ports("nlvt"), gate_ports=(),
                           resistance=False).path


def test_check_structure_on_the_extracted_netlist(tmp_path, extracted_structure):
    figures = study.check_structure("nlvt", extracted_structure, simulate.kit_header("tt", 27, study.BIAS), tmp_path)
    assert figures["ft_err_pct"] < report.ft_limits([{"device": "nlvt"}])["nlvt"]
    assert figures["worst_width_um"] in study.UNIT_WIDTHS
    assert figures["cp_ff"] > 0
    assert (tmp_path / "result.json").is_file()


@pytest.mark.parametrize("device", study.DEVICES)
def test_check_structure_refuses_the_schematic_netlist(tmp_path, device):
    netlist = study.ROOT / "structures" / f"{study.sweep_name(device)}.spice"
    with pytest.raises(extract.ExtractError, match="has no extracted wiring capacitance on any gate port;"):
        study.check_structure(device, netlist, simulate.kit_header("tt", 27, study.BIAS), tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("bare", [["G3"], ["G3", "G11"]])
def test_check_structure_refuses_a_gate_without_wiring(tmp_path, extracted_structure, bare):
    lines = extracted_structure.read_text().splitlines()
    kept = [line for line in lines if not (line.startswith("C") and set(line.split()[1:3]) & set(bare))]
    assert len(kept) < len(lines)
    netlist = tmp_path / "liens_sweep_nlvt.spice"
    netlist.write_text("\n".join(kept) + "\n")
    with pytest.raises(extract.ExtractError, match=f"capacitance on {', '.join(bare)};"):
        study.check_structure("nlvt", netlist, simulate.kit_header("tt", 27, study.BIAS), tmp_path / "run")
    assert not (tmp_path / "run").exists()
