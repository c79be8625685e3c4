import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from liens import cli, extract, primitives, simulate, study

import handcalc

ROOT = Path(__file__).resolve().parent.parent
MODELS = "libs.tech/combined/continuous/models_fet.spice"


def test_study_refuses_an_unknown_device(capsys, tmp_path):
    assert cli.main(["study", "nfet", "--out", str(tmp_path / "out")]) == 2
    assert "unknown device nfet" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("jobs", ["-1", "0", "two"])
def test_study_refuses_a_bad_worker_count(capsys, tmp_path, jobs):
    with pytest.raises(SystemExit) as stop:
        cli.main(["study", "nlvt", "--jobs", jobs, "--out", str(tmp_path / "out")])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_study_refuses_an_output_that_is_a_file(capsys, tmp_path):
    target = tmp_path / "taken"
    target.write_text("not a folder\n")
    assert cli.main(["study", "nlvt", "--out", str(target)]) == 2
    assert "is a file, not a folder" in capsys.readouterr().err
    assert target.read_text() == "not a folder\n"


def test_study_refuses_a_device_named_twice(capsys, tmp_path):
    assert cli.main(["study", "nlvt", "plvt", "nlvt", "--out", str(tmp_path / "out")]) == 2
    assert "nlvt named more than once" in capsys.readouterr().err
    with pytest.raises(ValueError, match="more than once"):
        study.run_extraction(["plvt", "plvt"], tmp_path / "extract", 1)


def earlier_results(out):
    """Fill an output folder with the tables and run folders of a made-up earlier run."""
    out.mkdir(parents=True, exist_ok=True)
    for name in cli.RESULTS:
        (out / name).write_text("from an earlier run\n")
    (out / "extract" / "nlvt" / "w99").mkdir(parents=True)


def kept(out):
    return (all((out / name).read_text() == "from an earlier run\n" for name in cli.RESULTS)
            and (out / "extract" / "nlvt" / "w99").is_dir())


def test_failed_study_leaves_no_table(capsys, tmp_path, monkeypatch):
    out = tmp_path / "out"
    earlier_results(out)

    # a magic that exits 1 passes the checks at the start and fails every point
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "magic").write_text("#!/bin/sh\nexit 1\n")
    (tools / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert cli.main(["study", "nlvt", "--jobs", "2", "--out", str(out)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1
    assert error[0].startswith("liens study: nlvt at unit width ")
    assert "magic exited 1" in error[0]
    assert not any((out / name).exists() for name in cli.RESULTS)
    assert not (out / "extract" / "nlvt" / "w99").exists()


def kit_tree(root, models=None, leave_out=()):
    """A kit under root whose files link to the real kit's, with models_fet.spice replaced by models."""
    real = Path(os.environ["PDK_ROOT"]) / "sky130A"
    for relative in ("libs.tech/magic/sky130A.magicrc", "libs.tech/magic/sky130A.tech",
                     "libs.tech/combined/sky130.lib.spice", MODELS):
        if relative in leave_out:
            continue
        path = root / "sky130A" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        if models is not None and relative == MODELS:
            path.write_text(models)
        else:
            path.symlink_to(real / relative)
    return root


@pytest.mark.parametrize("kit, message", [
    (None, "PDK_ROOT is not set"),
    ("nokit", "the kit's magicrc is missing: "),
    ("no_tech", "the kit's Magic technology file is missing: "),
    ("no_library", "the kit's model library is missing: "),
    ("no_models", "the kit's model file is missing: "),
    ("garbled_card", "card nlowvt_model.32 gives no number for dwc"),
])
def test_study_without_its_kit_keeps_the_earlier_results(capsys, tmp_path, monkeypatch, kit, message):
    out = tmp_path / "out"
    earlier_results(out)
    if kit is None:
        monkeypatch.delenv("PDK_ROOT")
    elif kit == "nokit":
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    else:
        missing = {"no_tech": "libs.tech/magic/sky130A.tech", "no_library": "libs.tech/combined/sky130.lib.spice",
                   "no_models": MODELS}.get(kit, "")
        models = None
        if kit == "garbled_card":
            models = (Path(os.environ["PDK_ROOT"]) / "sky130A" / MODELS).read_text()
            card = re.search(r"^\.model nlowvt_model\.32 .*?(?=^\.model)", models, re.M | re.S).group(0)
            models = models.replace(card, re.sub(r"\bdwc = \S+", "dwc = {dwc_lvt}", card))
        monkeypatch.setenv("PDK_ROOT", str(kit_tree(tmp_path / kit, models, {missing})))
    assert cli.main(["study", "nlvt", "--jobs", "1", "--out", str(out)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("liens study: ") and message in error[0], error
    assert kept(out)


def test_study_without_magic_keeps_the_earlier_results(capsys, tmp_path, monkeypatch):
    out = tmp_path / "out"
    earlier_results(out)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert cli.main(["study", "nlvt", "--jobs", "1", "--out", str(out)]) == 2
    assert capsys.readouterr().err == "liens study: magic is not on PATH; the study runs it\n"
    assert kept(out)


@pytest.mark.parametrize("option", ["--doc", "--out"])
@pytest.mark.parametrize("under", [False, True])
def test_study_with_a_folder_that_is_a_file_keeps_the_earlier_results(capsys, tmp_path, option, under):
    out = tmp_path / "out"
    earlier_results(out)
    taken = tmp_path / "taken"
    taken.write_text("not a folder\n")
    target = taken / "doc" if under else taken
    folders = {"--out": str(out), "--doc": str(tmp_path / "doc"), option: str(target)}
    assert cli.main(["study", "nlvt", "--jobs", "1", "--out", folders["--out"], "--doc", folders["--doc"]]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert (f"lies under the file {taken}" if under else "is a file, not a folder") in error
    assert str(target) in error
    assert taken.read_text() == "not a folder\n"
    assert kept(out)
    assert not (tmp_path / "doc").exists()


UNEQUAL = """\
.subckt {top} G D S B
X0 D G.t0 S B sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X1 S G.t1 D B sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15
R0 G G.t0 10
R1 G G.t1 10
C0 G B 1f
.ends
"""


@pytest.mark.parametrize("width", [1.2, 1.0])
def test_fingers_of_unequal_size_are_refused(tmp_path, monkeypatch, width):
    def fake_extract(gds, top, folder, **options):
        return extract.parse(UNEQUAL.format(top=top, width=width), top)

    monkeypatch.setattr(extract, "extract", fake_extract)
    if width == 1.2:
        assert study.extract_point("nlvt", 1.2, tmp_path)["fingers"] == 2
    else:
        with pytest.raises(extract.ExtractError, match=r"fingers of unequal size, W \[1.0, 1.2\]"):
            study.extract_point("nlvt", 1.2, tmp_path)


@pytest.fixture(scope="module")
def row_at_1p2(tmp_path_factory):
    return study.extract_point("nlvt", 1.2, tmp_path_factory.mktemp("point"))


def test_extraction_row_of_one_point(row_at_1p2):
    assert row_at_1p2["fingers"] == study.FINGERS
    assert row_at_1p2["unit_width_um"] == pytest.approx(1.2)
    assert row_at_1p2["l_um"] == pytest.approx(0.15)


def test_row_gate_resistance_against_hand_calculation(row_at_1p2):
    expected = handcalc.gate_resistance_ohm(0.15, 1.2, study.FINGERS)
    assert row_at_1p2["rg_ohm"] == pytest.approx(expected, rel=0.1)


def test_row_gate_wiring_against_hand_calculation(row_at_1p2):
    # The lumped figures are the ones to hold to hand; the resistive netlist counts more (a listed miss).
    cell = primitives.draw("nlvt", 0.15, 1.2, study.FINGERS)
    hand_ff = handcalc.gate_wiring_af(cell, primitives.described(cell)) / 1000
    assert row_at_1p2["gate_to_body_ff"] == pytest.approx(hand_ff, rel=0.2)
    assert row_at_1p2["gate_to_body_ff"] < row_at_1p2["gate_wiring_ff"]


# the columns of extraction.txt as README.md names them, with the row key and decimals of each
COLUMNS = [("device", "device", None), ("W um", "unit_width_um", 2), ("L um", "l_um", 2), ("Nf", "fingers", 0),
           ("Rg ohm", "rg_ohm", 2), ("Cwire fF", "gate_wiring_ff", 3), ("Cwire B fF", "gate_to_body_ff", 3),
           ("Cwire rc fF", "gate_wiring_rc_ff", 3)]


def test_table_names_every_column(row_at_1p2):
    head, line = study.table([row_at_1p2]).splitlines()
    assert re.split(r"\s{2,}", head.strip()) == [name for name, _, _ in COLUMNS]
    cells = line.split()
    assert len(cells) == len(COLUMNS)
    for cell, (name, key, decimals) in zip(cells, COLUMNS):
        if decimals is None:
            assert cell == row_at_1p2[key], name
        else:
            assert float(cell) == pytest.approx(row_at_1p2[key], abs=0.51 * 10**-decimals), name

    # the row goes into extraction.json as it is
    assert set(row_at_1p2) == {key for _, key, _ in COLUMNS} | {"cell"}
    assert json.loads(json.dumps(row_at_1p2)) == row_at_1p2


def run_script(*args):
    return subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_layout_script_refuses_an_unknown_device():
    run = run_script("layout/liens_sweep.py", "--out", "build/unused", "nfet")
    assert run.returncode == 2
    assert "unknown device nfet" in run.stderr
    assert "Traceback" not in run.stderr


def test_setup_needs_no_signoff(tmp_path):
    # Only the system folders stay on PATH, so neither signoff nor the EDA tools are found.
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    run = subprocess.run(["bash", "tools/setup", str(tmp_path / "venv")], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "venv" / ".installed").is_file()


def test_bench_outside_signoff_is_refused(capsys, monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["bench", "nlvt"]) == 2
    assert "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR not set" in capsys.readouterr().err


def test_bench_on_a_garbled_netlist_fails(capsys, monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt liens_sweep_nlvt G1 D1 S B\nQ1 a b c npn\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["bench", "nlvt"]) == 1
    assert "unparsed line" in capsys.readouterr().err


def run_bench(monkeypatch, tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(simulate.kit_header("tt", 27, study.BIAS)) + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return cli.main(["bench", "nlvt"])


def test_bench_refuses_the_schematic_structure(capsys, monkeypatch, tmp_path):
    netlist = ROOT / "structures" / "liens_sweep_nlvt.spice"
    assert run_bench(monkeypatch, tmp_path, netlist) == 1
    assert capsys.readouterr().err == (f"liens bench nlvt: liens_sweep_nlvt in {netlist} has no extracted wiring"
                                       " capacitance on any gate port; the fT row judges the extracted structure\n")
    assert not (tmp_path / "liens_nlvt").exists()


def test_bench_on_another_structure_names_the_missing_subcircuit(capsys, monkeypatch, tmp_path):
    assert run_bench(monkeypatch, tmp_path, ROOT / "structures" / "liens_sweep_plvt.spice") == 1
    assert capsys.readouterr().err == ("liens bench nlvt: the extracted netlist has no subcircuit liens_sweep_nlvt;"
                                       " it holds liens_sweep_plvt\n")
