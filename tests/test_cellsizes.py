import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from liens import cellsizes

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "cim_column.toml"
WRITER = ROOT / "sizing" / "cim_column.py"
NETLISTER = ROOT / "xschem" / "netlist"
LAYOUT = ROOT / "layout" / "cim_cells.py"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

FIGURES = "\n".join(f"{figure} = 1.0" for figure in cellsizes.PICK_FIGURES)
TOML = f"""
[read_stack]
corner = "tt"
temp_c = 27
vdd = 1.2
rn_v = 0.0596
current_ua = 13.71

[cim_bitcell.MRU]
device = "nsvt"
model = "{NFET}"
l_um = 1.0
w_um = 0.42
fingers = 1
objective = "cin"
bias = [1.14, 1.14]
candidates = 1
{FIGURES}

[cim_bitcell.MNL]
device = "nsvt"
model = "{NFET}"
l_um = 0.15
w_um = 0.42
fingers = 1
rule = "latch at the logic minimum"

[cim_refcell.MRL]
device = "nsvt"
model = "{NFET}"
l_um = 0.15
w_um = 0.42
fingers = 1
rule = "as the bitcell"

[cim_rowdrv.MPO]
device = "psvt"
model = "{PFET}"
l_um = 0.15
w_um = 0.42
fingers = 1
rule = "inverter"

[cim_comparator.MT]
device = "nsvt"
model = "{NFET}"
l_um = 0.15
w_um = 4.0
fingers = 2
rule = "tail"
"""

NETLIST = f"""** sch_path: /somewhere/cim_bitcell.sch
.subckt cim_bitcell WBL WBLB RBL WWL RWL VDD VSS
*.iopin RBL
XMRU RBL Q RN VSS {NFET} L=1 W=0.42
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMNL Q QB VSS VSS {NFET} L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
"""

EXTRA = f"XMNX QB Q VSS VSS {NFET} L=0.15 W=0.42 nf=1\n"


def bitcell(text=NETLIST):
    return cellsizes.netlist_devices(text, "cim_bitcell")


def expected():
    return cellsizes.sizing_devices(cellsizes.parse_sizing(TOML), "cim_bitcell")


def fields(mismatches):
    return [(mismatch.instance, mismatch.field) for mismatch in mismatches]


def test_a_matching_cell_passes():
    assert bitcell() == {"MRU": (NFET, 1.0, 0.42, 1), "MNL": (NFET, 0.15, 0.42, 1)}
    assert cellsizes.compare(expected(), bitcell()) == []


def test_sizes_within_float_noise_of_the_grid_pass():
    found = dict(bitcell(), MRU=(NFET, 0.9999999999, 0.42000000001, 1))
    assert cellsizes.compare(expected(), found) == []


@pytest.mark.parametrize("changes", [
    [("L=1 W", "L=1.005 W")], [("L=1 W", "L=0.995 W")],
    [("W=0.42\n", "W=0.425\n")], [("W=0.42\n", "W=0.415\n")], [("W=0.42\n", "W=0.4225\n")],
    [("W=0.42\n", "W=0.84\n"), ("+ nf=1", "+ nf=2")],
    [(f"{NFET} L=1", f"{NFET}_lvt L=1")], [(f"{NFET} L=1", f"{PFET} L=1")],
], ids=["L up", "L down", "W up", "W down", "W off grid", "nf up", "lvt", "p for n"])
def test_one_changed_size_fails_in_both_orders(changes):
    text = NETLIST
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    changed = bitcell(text)
    for mine, theirs in ((expected(), changed), (changed, expected())):
        found = cellsizes.compare(mine, theirs)
        assert len(found) == 1 and found[0].instance == "MRU", found
    assert str(cellsizes.compare(expected(), changed)[0]).startswith("MRU: ")


def test_two_fingers_of_the_same_total_width_fail_on_nf():
    changed = bitcell(NETLIST.replace("+ nf=1", "+ nf=2"))
    assert changed["MRU"] == (NFET, 1.0, 0.21, 2)
    assert fields(cellsizes.compare(expected(), changed)) == [("MRU", "W"), ("MRU", "nf")]
    two = dict(expected(), MRU=(NFET, 1.0, 0.42, 2))
    assert fields(cellsizes.compare(two, bitcell())) == [("MRU", "nf")]
    assert fields(cellsizes.compare(bitcell(), two)) == [("MRU", "nf")]


def test_a_missing_and_an_extra_instance_fail():
    missing = bitcell(NETLIST.replace(f"XMNL Q QB VSS VSS {NFET} L=0.15 W=0.42 nf=1 mult=1 m=1\n", ""))
    assert fields(cellsizes.compare(expected(), missing)) == [("MNL", "missing")]
    extra = bitcell(NETLIST.replace(".ends", EXTRA + ".ends"))
    assert fields(cellsizes.compare(expected(), extra)) == [("MNX", "extra")]
    assert "not in the sizing" in str(cellsizes.compare(expected(), extra)[0])


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[: len(text) // 3], "not TOML"),
    (lambda text: text.replace("l_um = 0.15\n", "", 1), "cim_bitcell.MNL has no l_um"),
    (lambda text: text.replace("gm_ms = 1.0\n", ""), "cim_bitcell.MRU has no gm_ms"),
    (lambda text: text.replace("candidates = 1\n", ""), "has no candidates"),
    (lambda text: text.replace('rule = "inverter"', 'rule = "inverter"\nobjective = "cin"'), "not both"),
    (lambda text: text.replace('rule = "inverter"\n', ""), "either rule or objective"),
    (lambda text: text.replace('rule = "inverter"', 'rule = " "'), "rule is empty"),
    (lambda text: text.replace("fingers = 1\n", "fingers = 1.5\n", 1), "not a whole number"),
    (lambda text: text.replace("fingers = 1\n", "fingers = 0\n", 1), "not above zero"),
    (lambda text: text.replace("l_um = 1.0", 'l_um = "long"'), "not a finite number"),
    (lambda text: text.replace("l_um = 1.0", "l_um = nan"), "not a finite number"),
    (lambda text: text.replace("[1.14, 1.14]", "[1.14]"), "not [vgs, vds]"),
    (lambda text: text.replace("cim_rowdrv", "cim_rowdriver"), "unknown tables cim_rowdriver"),
    (lambda text: text.replace("[cim_refcell.MRL]", "[cim_bitcell.MRL]"), "no cell cim_refcell"),
    (lambda text: text.replace("rn_v = 0.0596\n", ""), "read_stack has no rn_v"),
    (lambda text: text.replace("[read_stack]", "[stack]"), "unknown tables stack"),
])
def test_a_garbled_sizing_is_refused(garble, message):
    with pytest.raises(cellsizes.SizesError, match=re.escape(message)):
        cellsizes.parse_sizing(garble(TOML))


@pytest.mark.parametrize("line, message", [
    (f"XMNX QB Q VSS VSS {NFET} L=0.15 nf=1", "has no W"),
    (f"XMNX QB Q VSS VSS {NFET} L=0.15 W=wide nf=1", "W=wide is not a plain number"),
    (f"XMNX QB Q VSS VSS {NFET} L=0.15 W=0.42u nf=1", "W=0.42u is not a plain number"),
    (f"XMNX QB Q VSS VSS {NFET} L='lmin' W=0.42 nf=1", "L=lmin is not a plain number"),
    (f"XMNX QB Q VSS VSS {NFET} L=0.15 W=0.42 nf=1.5", "not a whole number of fingers"),
    (f"XMNX QB Q VSS {NFET} L=0.15 W=0.42 nf=1", "3 nodes"),
    (f"XMNX QB Q VSS VSS {NFET} L=0.15 W=0.42 nf=1 VSS", "after the parameters"),
    (f"MNX QB Q VSS VSS {NFET} L=0.15 W=0.42 nf=1", "not a subcircuit instance"),
    (f"XMNX QB Q VSS VSS {NFET} L=0.15 W=0.42 nf=1 ad='0.1", "No closing quotation"),
    (f"XMNX QB Q VSS VSS {NFET} L=0.15 W=0.42 W=0.84 nf=1", "w given twice"),
    (f"XMNX QB Q VSS VSS {NFET} L=0.15 W=0.42 nf=1 m=2", "has m=2"),
    (f"XMNX QB Q VSS VSS {NFET} L=0.15 W=0.42 nf=1 mult=2 m=1", "has mult=2"),
    (f"XMNL Q QB VSS VSS {NFET} L=0.15 W=0.42 nf=1", "a second instance XMNL"),
    ("XC0 WBL WBLB RBL WWL0 RWL0 VDD VSS cim_bitcell", "not a kit device"),
])
def test_a_garbled_netlist_line_is_refused(line, message):
    with pytest.raises(cellsizes.SizesError, match=re.escape(message)):
        bitcell(NETLIST.replace(".ends", line + "\n.ends"))


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".subckt cim_bitcell", ".subckt cim_refcell"), "no .subckt cim_bitcell"),
    (lambda text: text.replace(".ends", ""), "has no .ends"),
    (lambda text: text + text, "a second .subckt cim_bitcell"),
    (lambda text: text.replace(".ends", ".subckt inner A\n.ends"), ".subckt inside"),
    (lambda text: "+ nf=1\n" + text, "nothing to continue"),
    (lambda text: re.sub(r"^X.*\n(\+.*\n)*", "", text, flags=re.M), "holds no kit device"),
])
def test_a_garbled_netlist_is_refused(garble, message):
    with pytest.raises(cellsizes.SizesError, match=re.escape(message)):
        bitcell(garble(NETLIST))


@pytest.fixture(scope="module")
def committed():
    return cellsizes.read_sizing(SIZING)


@pytest.fixture(scope="module")
def rewritten(tmp_path_factory):
    """The sizing that sizing/cim_column.py writes now, run twice on one fresh cache, with what each run printed."""
    folder = tmp_path_factory.mktemp("cim_column")
    runs = []
    for name in ("first.toml", "second.toml"):
        done = subprocess.run([sys.executable, str(WRITER), "--cache", str(folder / "cache"), "--jobs", "2",
                               "--out", str(folder / name)], cwd=ROOT, capture_output=True, text=True, timeout=3600)
        if done.returncode != 0:
            pytest.fail(f"{WRITER} exited {done.returncode}: {done.stderr.strip()}")
        runs.append((folder / name, done.stdout))
    return runs


def test_the_committed_sizing_is_what_its_script_writes(committed, rewritten):
    spec = importlib.util.spec_from_file_location("cim_column", WRITER)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert SIZING.read_text().startswith(f"# Written by {script.COMMAND}; do not edit by hand.")
    for cell, instances in script.CELLS.items():
        assert set(committed[cell]) == set(instances), cell
        for name, item in instances.items():
            entry = committed[cell][name]
            assert (entry["device"], entry["l_um"]) == (item.device, item.l), name
            assert entry.get("rule") == getattr(item, "rule", None), name
            if entry.get("rule"):
                assert (entry["w_um"], entry["fingers"]) == (item.width, item.fingers), name
            else:
                # a request names the total width, which its pick splits into fingers
                assert entry["w_um"] * entry["fingers"] == pytest.approx(item.width), name

    # the picks as written, and the figures to their last written digit
    path, _ = rewritten[0]
    fresh = cellsizes.read_sizing(path)
    assert fresh.keys() == committed.keys()
    for cell, instances in fresh.items():
        assert instances.keys() == committed[cell].keys(), cell
        for name, entry in instances.items():
            old = committed[cell][name]
            assert entry.keys() == old.keys(), (cell, name)
            for key, figure in entry.items():
                if isinstance(figure, float) and key not in ("l_um", "w_um"):
                    assert figure == pytest.approx(old[key], rel=1e-3, abs=2e-4), (cell, name, key)
                else:
                    assert figure == old[key], (cell, name, key)
    stack = re.search(r"^\[read_stack\]\n(?:.+\n)+", path.read_text(), re.M)
    assert stack and stack.group(0) in SIZING.read_text()


def test_the_writer_says_whether_it_characterised_or_read_the_cache(rewritten):
    (first, first_log), (second, second_log) = rewritten
    assert second.read_text() == first.read_text()
    for log, state in ((first_log, "characterised and cached"), (second_log, "read from the cache")):
        ends = re.findall(r"^cim_column\.py: .*: \d+ candidates, (.+)$", log, re.M)
        assert ends == [state] * 5, log
    assert "no cache entry" not in first_log + second_log


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The xschem netlists of the column's cells, written for this run by xschem/netlist."""
    if not NETLISTER.is_file():
        pytest.fail(f"{NETLISTER} is not there to write the netlists")
    folder = tmp_path_factory.mktemp("xschem")
    result = subprocess.run([str(NETLISTER), str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"{NETLISTER} {folder} exited {result.returncode}: {result.stderr.strip()}")
    return folder


def test_the_netlists_are_written_for_this_run(netlists):
    assert ROOT / "build" not in netlists.parents
    for cell in cellsizes.CELLS:
        assert (netlists / f"{cell}.spice").stat().st_size > 0, cell


@pytest.mark.parametrize("cell", cellsizes.CELLS)
def test_the_schematics_carry_the_sizing(committed, netlists, cell):
    found = cellsizes.read_netlist(netlists / f"{cell}.spice", cell)
    mismatches = cellsizes.compare(cellsizes.sizing_devices(committed, cell), found)
    assert not mismatches, "\n".join(map(str, mismatches))


def test_a_changed_size_in_a_copy_of_the_sizing_fails(netlists, tmp_path):
    text = SIZING.read_text()
    block = re.search(r"^\[cim_bitcell\.MRU\]\n(?:[^\[].*\n|\n)*", text, re.M)
    assert block and "l_um = 1.0\n" in block.group(0)
    copy = tmp_path / "cim_column.toml"
    copy.write_text(text[: block.start()] + block.group(0).replace("l_um = 1.0\n", "l_um = 1.005\n")
                    + text[block.end():])
    changed = cellsizes.sizing_devices(cellsizes.read_sizing(copy), "cim_bitcell")
    found = cellsizes.read_netlist(netlists / "cim_bitcell.spice", "cim_bitcell")
    assert fields(cellsizes.compare(changed, found)) == [("MRU", "L")]


@pytest.mark.parametrize("cell", cellsizes.CELLS)
def test_the_layouts_carry_the_sizing(committed, cell):
    spec = importlib.util.spec_from_file_location("cim_cells", LAYOUT)
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    mismatches = cellsizes.compare(cellsizes.sizing_devices(committed, cell), layout.devices(cell))
    assert not mismatches, "\n".join(map(str, mismatches))
