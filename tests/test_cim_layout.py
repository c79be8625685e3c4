import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from liens import tech as techfile

ROOT = Path(__file__).resolve().parents[1]
PORTS = {
    "cim_bitcell": {"WBL": "met2", "WBLB": "met2", "RBL": "met2", "WWL": "met1", "RWL": "met1", "VDD": "met1",
                    "VSS": "met1"},
    "cim_refcell": {"RBL": "met2", "RWL": "met1", "VDD": "met1", "VSS": "met1"},
    "cim_rowdrv": {"X": "met1", "EVAL": "met2", "RWL": "met1", "VDD": "met1", "VSS": "met1"},
    "cim_comparator": {"INP": "met2", "INN": "met1", "CLK": "met2", "DOUT": "met2", "VDD": "met2", "VSS": "met2"},
    "cim_tile16": {
        **{f"X{row}": "met1" for row in range(16)}, **{f"WWL{row}": "met1" for row in range(16)},
        "EVAL": "met2", "WBL": "met2", "WBLB": "met2", "RBL": "met2", "VDD": "met2", "VSS": "met2",
    },
}


def generator():
    spec = importlib.util.spec_from_file_location("cim_cells", ROOT / "layout" / "cim_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cells():
    module = generator()
    return {name: module.build(name) for name in module.CELLS}


def labels(top, tech):
    found = {}
    for metal in ("met1", "met2"):
        layer = top.layout().layer(*tech.layers[f"{metal}_pin"])
        for shape in top.shapes(layer).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((metal, shape.text_pos))
    return found


@pytest.mark.parametrize("name", list(PORTS))
def test_every_port_is_one_label_on_its_metal(cells, name):
    tech = techfile.load()
    layout, top = cells[name]
    found = labels(top, tech)
    assert sorted(found) == sorted(PORTS[name])
    for port, metal in PORTS[name].items():
        assert len(found[port]) == 1, port
        layer, position = found[port][0]
        assert layer == metal, port
        shapes = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layers[metal])))
        assert shapes.interacting(kdb.Region(kdb.Box(position, position).enlarged(1, 1))).count() == 1, port


def test_only_the_top_cell_carries_labels(cells):
    tech = techfile.load()
    layout, top = cells["cim_tile16"]
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            assert labels(cell, tech) == {}, cell.name


def test_tile_rows_share_rails_and_keep_the_cell_pitch(cells):
    module = generator()
    cell = module.bitcell()
    layout, top = cells["cim_tile16"]
    height = cell.frame.top - cell.frame.vss.bottom
    assert top.bbox().height() == module.ROWS * height
    placements = sorted(
        (inst.trans.disp.y, inst.trans.is_mirror()) for inst in top.each_inst() if inst.cell.name == "cim_bitcell"
    )
    assert len(placements) == module.ROWS
    assert [mirrored for _, mirrored in placements] == [row % 2 == 1 for row in range(module.ROWS)]


def test_reference_stack_is_drawn_as_the_bitcell_stack():
    module = generator()
    bitcell, refcell = module.bitcell(), module.refcell()
    for name in ("MRU", "MRL"):
        mine, theirs = bitcell.build.placed[name], refcell.build.placed[name]
        assert mine.record.model == theirs.record.model
        shift = theirs.diffusion.left - mine.diffusion.left
        assert theirs.diffusion == mine.diffusion.moved(shift, 0)
        assert theirs.gate == mine.gate.moved(shift, 0)
        assert theirs.tap_metal == (None if mine.tap_metal is None else mine.tap_metal.moved(shift, 0))


def test_devices_lists_every_instance_with_its_size():
    module = generator()
    found = module.devices("cim_refcell")
    assert found == {
        "MRU": ("sky130_fd_pr__nfet_01v8", 1.0, 0.42, 1),
        "MRL": ("sky130_fd_pr__nfet_01v8", 0.15, 0.42, 1),
    }
    assert sorted(module.devices("cim_rowdrv")) == ["MNE", "MNO", "MNX", "MPE", "MPO", "MPX"]


def test_comparator_pair_is_common_centroid_with_dummies():
    module = generator()
    layout, _, row = module.comparator()
    fingers = sorted(row.pair.fingers.values(), key=lambda finger: finger.diffusion.left)
    sides = "".join(finger.side for finger in fingers)
    assert sides == sides[::-1] and sides.count("A") == sides.count("B")
    centre = {side: sum(f.diffusion.center().x for f in fingers if f.side == side) / sides.count(side)
              for side in "AB"}
    assert centre["A"] == centre["B"]
    for side in ("left", "right"):
        dummy = layout.cell(f"cim_comparator_pair_dummy_{side}")
        assert dummy is not None and dummy.parent_cells() == 1


def test_comparator_pair_refuses_a_pattern_that_splits_a_drain():
    module = generator()
    layout = kdb.Layout()
    layout.dbu = 0.001
    build = module.Builder(layout, layout.create_cell("bad"), techfile.load())
    with pytest.raises(module.LayoutError, match="share a drain"):
        module.pair_block(build, "nlvt", 1.0, 4.0, "ABBA")


@pytest.mark.parametrize("name", ["cim_tile16", "cim_column", "nokit"])
def test_devices_refuses_a_cell_without_its_own_devices(name):
    module = generator()
    with pytest.raises(module.LayoutError):
        module.devices(name)


def test_build_refuses_an_unknown_cell():
    module = generator()
    with pytest.raises(module.LayoutError, match="unknown cell"):
        module.build("cim_timing")


def run_script(*arguments, cwd):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "cim_cells.py"), *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


def test_command_writes_the_named_cell(tmp_path):
    run = run_script("--out", "gds", "cim_refcell", cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert [path.name for path in (tmp_path / "gds").iterdir()] == ["cim_refcell.gds"]
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "cim_refcell.gds"))
    assert layout.top_cell().name == "cim_refcell"


@pytest.mark.parametrize("arguments, words", [
    (["cim_bitcel"], "unknown cell cim_bitcel"),
    (["--out", "file"], "is a file"),
])
def test_command_refuses_a_bad_request(tmp_path, arguments, words):
    (tmp_path / "file").write_text("")
    run = run_script(*arguments, cwd=tmp_path)
    assert run.returncode == 2
    assert words in run.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("out", ["", " "])
def test_command_refuses_an_empty_out(tmp_path, out):
    run = run_script("--out", out, "cim_refcell", cwd=tmp_path)
    assert run.returncode == 2
    assert run.stderr.splitlines() == ["cim_cells.py: error: --out names no folder"]
    assert list(tmp_path.iterdir()) == []
