import copy
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from liens import report
from liens import study as finger_study
from liens.report import ReportError

RUN = {"command": "python -m liens study --out build/study", "started": "2026-01-05 09:30 UTC",
       "commit": "abc1234", "uncommitted_changes": False}
WIDTHS = (1.2, 4.0, 10.0)
FREQUENCY = np.geomspace(20e9, 2e12, 21)
OMEGA_INV2 = (2 * np.pi * FREQUENCY) ** -2

# per device: fT_H21 and fmax from U at the three widths
SHAPES = {
    "nlvt": {"ft_h21_ghz": (50.0, 60.0, 55.0), "fmax_u_ghz": (90.0, 70.0, 50.0)},
    "plvt": {"ft_h21_ghz": (8.0, 9.0, 10.0), "fmax_u_ghz": (20.0, 40.0, 30.0)},
}


def device_table(device, l_um, bias_v):
    rows, curves = [], {}
    for k, width in enumerate(WIDTHS):
        ft_h21 = SHAPES[device]["ft_h21_ghz"][k]
        fmax_u = SHAPES[device]["fmax_u_ghz"][k]
        rg = 20.0 + 10.0 * width
        cgg = 2.0 + 20.0 * width
        row = {
            "unit_width_um": width, "gm_ms": 7.7 * width, "cgg_ff": cgg, "cgg_model_ff": cgg, "cdg_ff": 8.8 * width,
            "cgd_ff": 3.9 * width, "ft_ghz": ft_h21 * 1.005, "ft_eq1_ghz": ft_h21 * 0.92, "ft_h21_ghz": ft_h21,
            "ft_err_pct": 0.5, "ft_h21_rc_ghz": ft_h21 * 0.9, "ft_err_rc_pct": -2.0 + k, "rg_network_ohm": rg,
            "rg_distributed_ohm": rg / 3, "rg_intercept_ohm": 12.0 - k, "rg_intercept_shorted_ohm": 0.8,
            "rg_difference_ohm": rg * 0.9, "fmax_ghz": fmax_u * 1.3, "fmax_u_ghz": fmax_u,
            "gate_wiring_ff": 3.0 + 0.4 * width, "cgg_schematic_ff": cgg - 3.0, "ft_h21_schematic_ghz": ft_h21 * 1.1,
            "ft_err_schematic_pct": 0.9,
        }
        rows.append(row)
        curves[f"{width:g}"] = {
            "rc": (row["rg_intercept_ohm"] + 2e24 * OMEGA_INV2).round(4).tolist(),
            "shorted": (row["rg_intercept_shorted_ohm"] + 1e23 * OMEGA_INV2).round(4).tolist(),
        }
    curves["omega_inv2"] = OMEGA_INV2.tolist()
    curves["frequency_hz"] = FREQUENCY.tolist()
    rows[1]["ft_err_pct"] = 1.25
    return {
        "device": device, "model": f"sky130_fd_pr__{device}_model", "l_um": l_um, "fingers": 16, "corner": "tt",
        "temp_c": 27, "bias_v": bias_v, "poly_sheet_ohm": 48.2, "cp_ff": 2.0, "c_per_width_ff_um": 20.0,
        "cp_rc_ff": 0.5, "cp_schematic_ff": -1.2, "drawn_parasitic_ff": 3.2, "ft_err_worst_pct": 1.25,
        "ft_err_worst_width_um": 4.0, "bin_edges_um": [4.0], "dwc_um": [0.026 if device == "nlvt" else 0.0],
        "rows": rows, "run": dict(RUN), "curves": curves,
    }


def study():
    tables = {"nlvt": device_table("nlvt", 0.15, 1.2), "plvt": device_table("plvt", 0.35, -1.2)}
    timing = {"workers": 4, "points": 6, "extracted_s": 12.0, "schematic_s": 3.0, "ratio": 4.0, "run": dict(RUN)}
    return tables, timing


def text_of(tables, timing):
    devices, run = report.checked(tables, timing)
    return " ".join(report.document(devices, timing, run, report.ft_limits(devices)).split())


def test_write_returns_every_file_it_wrote(tmp_path):
    tables, timing = study()
    written = report.write(tables, timing, tmp_path / "doc")
    names = sorted(str(path.relative_to(tmp_path / "doc")) for path in written)
    assert names == ["finger_study.rst", "finger_study/cgg.png", "finger_study/fmax.png", "finger_study/ft.png",
                     "finger_study/gm.png", "finger_study/rg.png"]
    on_disk = sorted(str(path.relative_to(tmp_path / "doc")) for path in (tmp_path / "doc").rglob("*")
                     if path.is_file())
    assert on_disk == names
    for path in written:
        if path.suffix == ".png":
            data = path.read_bytes()
            assert data.startswith(b"\x89PNG")
            assert len(data) < 150_000

    text = (tmp_path / "doc" / "finger_study.rst").read_text()
    assert "must not be edited by hand" in text.split("\n\n")[2].replace("\n", " ")
    for item in (RUN["command"], RUN["started"], RUN["commit"]):
        assert item in text
    headings = ["The devices and the sweep", "Results per device", "Where fT and fmax peak",
                "Why SKY130 differs from the reference study", "The gate resistance by the intercept", "The fT check",
                "Bin edges", "Run time"]
    places = [text.index(f"\n{title}\n") for title in headings]
    assert places == sorted(places)
    for name in ("ft", "fmax", "gm", "cgg", "rg"):
        assert f".. figure:: finger_study/{name}.png" in text
    assert text.count(f"at commit {RUN['commit']}, from a clean tree.") == 5


def test_document_has_no_blank_cell_and_no_missing_figure():
    text = text_of(*study())
    assert "nan" not in text.lower().split()
    assert "None" not in text
    with pytest.raises(ValueError, match="blank cell"):
        report.table(["a", "b"], [["1", " "]])


def rows_of(*values):
    return [{"unit_width_um": width, "v": value} for width, value in zip(WIDTHS, values)]


def test_peak_of_unequal_values_in_both_orders():
    found = report.peak(rows_of(3.0, 2.0, 1.0), "v")
    assert (found.unit_width_um, found.value, found.end, found.inside) == (1.2, 3.0, "narrowest", False)
    found = report.peak(rows_of(1.0, 2.0, 3.0), "v")
    assert (found.unit_width_um, found.value, found.end, found.inside) == (10.0, 3.0, "widest", False)
    found = report.peak(rows_of(1.0, 3.0, 2.0), "v")
    assert (found.unit_width_um, found.value, found.end, found.inside) == (4.0, 3.0, None, True)
    assert report.peak(rows_of(2.0, 1.0, 2.0), "v").unit_width_um == 1.2


def test_document_calls_out_a_peak_at_an_end_of_the_sweep():
    text = text_of(*study())
    assert "For nlvt, fT_H21 is largest at 4 um (60.0 GHz), inside the sweep" in text
    assert ("fmax from U is largest at 1.2 um (90.0 GHz), the narrowest width of the sweep, so it has no peak"
            " inside the sweep") in text
    assert ("For plvt, fT_H21 is largest at 10 um (10.0 GHz), the widest width of the sweep, so it has no peak"
            " inside the sweep") in text
    assert "fmax from U is largest at 4 um (40.0 GHz), inside the sweep" in text
    assert "fmax from U peaks inside the sweep for plvt." in text


def test_document_says_when_a_bin_edge_cannot_be_judged():
    text = text_of(*study())
    assert "At 4 um it cannot be judged, because every interval of the sweep touches an edge." in text


@pytest.mark.parametrize("spoil, message", [
    (lambda t, _: t["nlvt"]["rows"][1].pop("cgd_ff"), "the nlvt table at 4 um has no cgd_ff"),
    (lambda t, _: t["plvt"].pop("cp_ff"), "the plvt table has no cp_ff"),
    (lambda t, _: t["plvt"].pop("rows"), "the plvt table has no rows"),
    (lambda t, _: t["nlvt"]["curves"].pop("10"), "the nlvt table has no curve at 10 um"),
    (lambda t, _: t["nlvt"]["run"].pop("commit"), "the nlvt table run record has no commit"),
    (lambda t, _: t.pop("plvt"), re.escape("counts 6 points, the device tables (nlvt) hold 3")),
    (lambda t, _: t.update(plvt=None), "no table for plvt"),
    (lambda t, _: t.update(nfet=t.pop("plvt")), "unknown device nfet"),
    (lambda t, _: t.clear(), "no device tables"),
    (lambda _, timing: timing.pop("extracted_s"), "the timing table has no extracted_s"),
    (lambda _, timing: timing["run"].update(commit="def5678"), "comes from another run"),
    (lambda t, _: t["nlvt"]["rows"][0].update(fmax_ghz=None), "fmax_ghz is None, not a number"),
    (lambda t, _: t["nlvt"]["curves"]["4"]["rc"].pop(), "curve rc at 4 um is missing or of the wrong length"),
    (lambda t, _: t["plvt"]["rows"][2].update(rg_intercept_ohm=3.0), "the rc curve at 10 um has an intercept"),
    (lambda t, _: t["nlvt"].update(ft_err_worst_pct=0.5), "is not the error of that row"),
    (lambda t, _: t["plvt"].pop("dwc_um"), "the plvt table has no list dwc_um"),
    (lambda t, _: t["nlvt"].update(dwc_um=[]), "the nlvt table has no list dwc_um"),
    (lambda t, _: t["nlvt"].update(dwc_um=[0.026, "26 nm"]), "dwc is '26 nm', not a number"),
])
def test_a_garbled_table_fails_with_a_clear_error_and_writes_nothing(tmp_path, spoil, message):
    tables, timing = study()
    spoil(tables, timing)
    with pytest.raises(ReportError, match=message):
        report.write(tables, timing, tmp_path / "doc")
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("where", ["row", "top", "curve", "timing"])
def test_a_non_finite_figure_fails(tmp_path, value, where):
    tables, timing = study()
    if where == "row":
        tables["plvt"]["rows"][1]["ft_h21_ghz"] = value
    elif where == "top":
        tables["nlvt"]["drawn_parasitic_ff"] = value
    elif where == "curve":
        tables["nlvt"]["curves"]["1.2"]["shorted"][3] = value
    else:
        timing["schematic_s"] = value
    with pytest.raises(ReportError, match="not a finite number"):
        report.write(tables, timing, tmp_path / "doc")
    assert not (tmp_path / "doc").exists()


def test_a_document_folder_that_is_a_file_is_refused(tmp_path):
    target = tmp_path / "doc"
    target.write_text("not a folder\n")
    with pytest.raises(ReportError, match="is a file"):
        report.write(*study(), target)
    assert target.read_text() == "not a folder\n"


def test_the_tables_are_not_changed():
    tables, timing = study()
    before = copy.deepcopy((tables, timing))
    text_of(tables, timing)
    assert (tables, timing) == before


MODELS = "libs.tech/combined/continuous/models_fet.spice"


def kit_with(root, cards, value, key="dwc"):
    """A kit under root whose model file is the real one with one parameter of some cards changed."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A" / MODELS).read_text()
    for card in cards:
        block = re.search(rf"^\.model {re.escape(card)} .*?(?=^\.model)", text, re.M | re.S).group(0)
        text = text.replace(block, re.sub(rf"\b{key} = \S+", f"{key} = {value}", block))
    path = root / "sky130A" / MODELS
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return root


def width_offset_text(tables):
    text = text_of(tables, study()[1])
    return text[text.index("The model's width offset"):text.index("Mid-finger gate resistance")]


def test_width_offset_of_the_kit():
    assert [finger_study.width_offsets(device) for device in finger_study.DEVICES] == [[0.026], [0.0], [0.0]]


def test_width_offset_sentences():
    text = width_offset_text(study()[0])
    assert ("The nlvt cards narrow the capacitive width of each finger by 2 dwc (dwc = 26 nm), which at the fitted"
            " c_w gives -1.04 fF against a schematic-level intercept of -1.20 fF.") in text
    assert "The cards of plvt set dwc = 0, and their schematic-level intercepts are -1.20 fF." in text
    assert "differ in dwc" not in text


# nlowvt_model.40 holds 0.42 to 1 um, .32 1 to 3 um, .24 3 to 5 um and .8 7 um and up, all at L = 0.15 um
@pytest.mark.parametrize("cards, offsets, sentence", [
    (["nlowvt_model.8", "nlowvt_model.16", "nlowvt_model.24", "nlowvt_model.32"], [0.031],
     "(dwc = 31 nm), which at the fitted c_w gives -1.24 fF"),
    (["nlowvt_model.40"], [0.026], "(dwc = 26 nm), which at the fitted c_w gives -1.04 fF"),
    (["nlowvt_model.24"], [0.026, 0.031], "Their bins in the sweep differ in dwc, from 26 to 31 nm, which at the"
     " fitted c_w gives -1.24 to -1.04 fF"),
    (["nlowvt_model.8"], [0.026, 0.031], "differ in dwc, from 26 to 31 nm"),
])
def test_a_changed_card_changes_the_width_offset(tmp_path, monkeypatch, cards, offsets, sentence):
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path, cards, "3.1e-8")))
    assert finger_study.width_offsets("nlvt") == offsets
    tables, _ = study()
    tables["nlvt"]["dwc_um"] = finger_study.width_offsets("nlvt")
    assert sentence in width_offset_text(tables)


@pytest.mark.parametrize("value", ["{dwc_lvt}", "2.6e-8x"])
def test_a_card_without_a_number_for_dwc_fails(tmp_path, monkeypatch, value):
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path, ["nlowvt_model.32"], value)))
    with pytest.raises(ValueError, match=r"card nlowvt_model\.32 gives no number for dwc"):
        finger_study.width_offsets("nlvt")


def test_a_card_of_another_length_is_not_read(tmp_path, monkeypatch):
    # nlowvt_model.1 holds 8 to 20.2 um of L, nlowvt_model.2 4 to 8 um
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path, ["nlowvt_model.1", "nlowvt_model.2"], "{dwc_lvt}")))
    assert finger_study.width_offsets("nlvt") == [0.026]


@pytest.mark.parametrize("wmin, message", [
    ("1.5e-6", "no card of the kit's nlvt model holds L = 0.15 um and W = 1.2 um"),
    ("2.5e-6", "cards nlowvt_model.24, nlowvt_model.32 of the kit's nlvt model all hold L = 0.15 um and W = 2.5 um"),
])
def test_a_width_in_no_bin_or_in_two_fails(tmp_path, monkeypatch, wmin, message):
    card = "nlowvt_model.32" if wmin == "1.5e-6" else "nlowvt_model.24"
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path, [card], wmin, "wmin")))
    with pytest.raises(ValueError, match=re.escape(message)):
        finger_study.width_offsets("nlvt")
