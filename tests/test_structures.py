import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from liens import extract, primitives, structures, study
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
    netlist = extract.extract(gds, top.name, tmp_path, ports=structures.RINGLESS_PORTS)
    assert sorted(netlist.ports) == sorted(structures.RINGLESS_PORTS)
    assert len(netlist.devices) == structures.RINGLESS_FINGERS
    for item in netlist.devices:
        assert item.model == tech.devices[device]["model"]
        assert item.params["w"] == pytest.approx(structures.RINGLESS_WIDTH, abs=1e-6)
        assert item.params["l"] == pytest.approx(tech.devices[device]["l_min"], abs=1e-6)
        assert item.nets[3].split(".")[0] == "B"
        assert {item.nets[0].split(".")[0], item.nets[2].split(".")[0]} == {"S", "D"}


@pytest.mark.parametrize("device", structures.ringless_devices())
def test_ringless_structure_has_one_tap_and_labels_every_port(device):
    tech = techfile.load()
    layout, top = structures.ringless_layout(device)
    assert top.name == f"liens_ringless_{device}"
    assert list(top.each_child_cell()) == []
    pins = layout.layer(*tech.layers["met1_pin"])
    names = sorted(shape.text_string for shape in top.shapes(pins).each() if shape.is_text())
    assert names == sorted(structures.RINGLESS_PORTS)
    taps = kdb.Region(top.shapes(layout.layer(*tech.layers["tap"]))).merged()
    assert taps.count() == 1
    record = primitives.described(top)
    assert (record.body, record.fingers, record.unit_width) == ("none", structures.RINGLESS_FINGERS, 420)
    assert taps.bbox().right == record.tap_edges["left"]


def test_every_ringless_structure_is_signed_off():
    with open(ROOT / "signoff" / "liens_devices.toml", "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    assert [name for name in cells if name.startswith("liens_ringless_")] == [
        structures.ringless_name(device) for device in structures.ringless_devices()
    ]


def test_layout_generator_writes_the_ringless_structures(tmp_path):
    run = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "liens_sweep.py"), "--out", str(tmp_path), "nnvt"],
        capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stderr
    names = ["liens_sweep_nnvt"] + [structures.ringless_name(device) for device in structures.ringless_devices()]
    assert sorted(path.stem for path in tmp_path.glob("*.gds")) == sorted(names)
    for name in names:
        layout = kdb.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]


@pytest.mark.parametrize("out", ["", " "])
def test_layout_generator_refuses_an_empty_out(tmp_path, out):
    run = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "liens_sweep.py"), "--out", out, "nnvt"],
        cwd=tmp_path, capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 2
    assert run.stderr.splitlines() == ["liens_sweep.py: error: --out names no folder"]
    assert list(tmp_path.iterdir()) == []
