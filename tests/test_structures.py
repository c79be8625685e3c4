from pathlib import Path

import pytest

from liens import extract, structures, study
from liens import tech as techfile

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("device", study.DEVICES)
def test_committed_netlist_is_the_generated_one(device):
    committed = (ROOT / "structures" / f"{study.sweep_name(device)}.spice").read_text()
    assert committed == structures.sweep_netlist(device)


@pytest.mark.parametrize("device", study.DEVICES)
def test_netlist_holds_every_finger_of_every_width(device):
    lines = [line for line in structures.sweep_netlist(device).splitlines() if line.startswith("X")]
    assert len(lines) == len(study.UNIT_WIDTHS) * study.FINGERS
    for index, width in study.points(device):
        fingers = [line for line in lines if line.startswith(f"XM{index}_")]
        assert len(fingers) == study.FINGERS
        assert all(f" W={width:g} " in line and f" L={study.LENGTHS[device]:g} " in line for line in fingers)


@pytest.mark.parametrize("fingers", [1, 4, 16])
def test_finger_diffusion_adds_up_to_the_stripes(fingers):
    tech = techfile.load()
    stripe = 0.28
    values = structures.finger_diffusion(tech, 2.0, fingers)
    drain = sum(value[0] for value in values)
    source = sum(value[1] for value in values)
    assert source == pytest.approx((fingers // 2 + 1) * stripe * 2.0)
    assert drain == pytest.approx(((fingers + 1) // 2) * stripe * 2.0)


def test_sweep_layout_labels_every_port():
    tech = techfile.load()
    layout, top = structures.sweep_layout("nlvt")
    layer = layout.layer(*tech.layers["met1_pin"])
    names = sorted(shape.text_string for shape in top.shapes(layer).each() if shape.is_text())
    assert names == sorted(structures.sweep_ports("nlvt"))
    assert list(top.each_child_cell()) == []


@pytest.mark.parametrize("device", structures.ringless_devices())
def test_committed_ringless_netlist_is_the_generated_one(device):
    committed = (ROOT / "structures" / f"{structures.ringless_name(device)}.spice").read_text()
    assert committed == structures.ringless_netlist(device)


@pytest.mark.parametrize("device", structures.ringless_devices())
def test_ringless_structure_extracts_to_its_schematic(tmp_path, device):
    tech = techfile.load()
    layout, top = structures.ringless_layout(device)
    gds = tmp_path / f"{top.name}.gds"
    layout.write(str(gds))
    netlist = extract.extract(gds, top.name, tmp_path, resistance=False)
    assert set(netlist.ports) >= set(structures.RINGLESS_PORTS)
    assert len(netlist.devices) == structures.RINGLESS_FINGERS
    for item in netlist.devices:
        assert item.model == tech.devices[device]["model"]
        assert item.params["w"] == pytest.approx(structures.RINGLESS_WIDTH, abs=1e-6)
        assert item.params["l"] == pytest.approx(tech.devices[device]["l_min"], abs=1e-6)
        assert item.nets[3].split(".")[0] == "B"
        assert {item.nets[0].split(".")[0], item.nets[2].split(".")[0]} == {"S", "D"}
