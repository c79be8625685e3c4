import re
from pathlib import Path

import pytest

from liens import cellsizes, sizing
from liens import tech as techfile

ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
FIGURES = "\n".join(f"{figure} = 1.0" for figure in cellsizes.PICK_FIGURES)


def request(device="nsvt", model=NFET, l_um=1.0, bias="[1.14, 1.14]", objective="cin", extra=""):
    return (f'device = "{device}"\nmodel = "{model}"\nl_um = {l_um}\nw_um = 0.42\nfingers = 1\n'
            f'objective = "{objective}"\nbias = {bias}\ncandidates = 1\n{FIGURES}\n{extra}')


def rule(device="nsvt", model=NFET):
    return f'device = "{device}"\nmodel = "{model}"\nl_um = 0.15\nw_um = 0.42\nfingers = 1\nrule = "minimum"\n'


def sizing_text(stack=None, latch=None):
    return f"""
[read_stack]
corner = "tt"
temp_c = 27
vdd = 1.2
rn_v = 0.0596
current_ua = 13.71

[cim_bitcell.MRU]
{stack or request()}
[cim_bitcell.MNL]
{latch or rule()}
[cim_refcell.MRL]
{rule()}
[cim_rowdrv.MPO]
{rule("psvt", PFET)}
[cim_comparator.MT]
{rule()}
"""


def refused(text, message):
    with pytest.raises(cellsizes.SizesError, match=re.escape(message)):
        cellsizes.parse_sizing(text)


def test_a_sound_sizing_is_read():
    cells = cellsizes.parse_sizing(sizing_text())
    assert cells["cim_bitcell"]["MRU"]["objective"] == "cin"


@pytest.mark.parametrize("objective", list(sizing.OBJECTIVES))
def test_every_objective_of_liens_size_is_accepted(objective):
    cellsizes.parse_sizing(sizing_text(request(objective=objective)))


@pytest.mark.parametrize("objective", ["area", "FT", ""])
def test_an_unknown_objective_is_refused(objective):
    refused(sizing_text(request(objective=objective)), f"cim_bitcell.MRU: unknown objective {objective!r}")


# nsvt is rated 1.8 V, psvt -1.8 V and nnvt 3.3 V by their model names
@pytest.mark.parametrize("device, model, l_um, bias", [
    ("nsvt", NFET, 1.0, "[1.8, 1.8]"),
    ("psvt", PFET, 0.15, "[-1.8, -1.8]"),
    ("nnvt", "sky130_fd_pr__nfet_03v3_nvt", 0.5, "[3.3, 3.3]"),
])
def test_a_bias_at_the_rating_is_accepted(device, model, l_um, bias):
    cellsizes.parse_sizing(sizing_text(request(device, model, l_um, bias)))


@pytest.mark.parametrize("device, model, l_um, bias, message", [
    ("nsvt", NFET, 1.0, "[1.81, 1.14]", "VGS = 1.81 V is over the 1.8 V rating of sky130_fd_pr__nfet_01v8"),
    ("nsvt", NFET, 1.0, "[1.14, 1.81]", "VDS = 1.81 V is over the 1.8 V rating"),
    ("psvt", PFET, 0.15, "[-1.81, -1.14]", "VGS = -1.81 V is over the 1.8 V rating of sky130_fd_pr__pfet_01v8"),
    ("nnvt", "sky130_fd_pr__nfet_03v3_nvt", 0.5, "[3.31, 3.3]", "VGS = 3.31 V is over the 3.3 V rating"),
    ("nsvt", NFET, 1.0, "[-0.5, 1.14]", "VGS = -0.5 V has the wrong sign for the n-type nsvt"),
    ("psvt", PFET, 0.15, "[-1.14, 0.5]", "VDS = 0.5 V has the wrong sign for the p-type psvt"),
])
def test_a_bias_outside_the_rating_is_refused(device, model, l_um, bias, message):
    refused(sizing_text(request(device, model, l_um, bias)), f"cim_bitcell.MRU: {message}")


@pytest.mark.parametrize("place", ["stack", "latch"])
def test_an_unknown_device_is_refused(place):
    entry = {"stack": request(device="nfet"), "latch": rule(device="nfet")}[place]
    instance = {"stack": "MRU", "latch": "MNL"}[place]
    refused(sizing_text(**{place: entry}), f"cim_bitcell.{instance}.device = 'nfet' is not a device of sky130")


@pytest.mark.parametrize("place", ["stack", "latch"])
def test_an_unknown_model_is_refused(place):
    model = "sky130_fd_pr__nfet_09v9"
    entry = {"stack": request(model=model), "latch": rule(model=model)}[place]
    refused(sizing_text(**{place: entry}), f"model = '{model}' is no model of sky130; nsvt takes {NFET}")


@pytest.mark.parametrize("device, model, owner, own", [
    ("psvt", NFET, "nsvt", PFET),
    ("nsvt", PFET, "psvt", NFET),
    ("nlvt", NFET, "nsvt", "sky130_fd_pr__nfet_01v8_lvt"),
])
def test_a_model_of_another_device_is_refused(device, model, owner, own):
    refused(sizing_text(latch=rule(device, model)),
            f"cim_bitcell.MNL.model = '{model}' is the model of {owner}; {device} takes {own}")


def test_a_figure_the_reader_does_not_know_is_kept():
    extra = "ft_rc_ghz = 2.1\ngm_per_cin_rc_ms_pf = 13.5\n"
    cells = cellsizes.parse_sizing(sizing_text(request(extra=extra)))
    assert cells["cim_bitcell"]["MRU"]["ft_rc_ghz"] == 2.1


def test_an_unknown_kit_is_refused():
    with pytest.raises(cellsizes.SizesError, match="unknown kit 'nokit'"):
        cellsizes.parse_sizing(sizing_text(), kit="nokit")


def test_the_committed_sizing_names_each_device_with_its_own_model():
    tech = techfile.load()
    cells = cellsizes.read_sizing(ROOT / "sizing" / "cim_column.toml")
    entries = [entry for cell in cells.values() for entry in cell.values()]
    assert entries
    for entry in entries:
        assert entry["model"] == tech.devices[entry["device"]]["model"]
