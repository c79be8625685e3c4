import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from liens import cli, extract, primitives, study

import handcalc

ROOT = Path(__file__).resolve().parent.parent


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


def test_failed_study_leaves_no_table(capsys, tmp_path, monkeypatch):
    out = tmp_path / "out"
    out.mkdir()
    for name in cli.RESULTS:
        (out / name).write_text("from an earlier run\n")
    (out / "extract" / "nlvt" / "w99").mkdir(parents=True)

    # every worker inherits a kit root without a magicrc, so every point fails in extraction
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["study", "nlvt", "--jobs", "2", "--out", str(out)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1
    assert error[0].startswith("liens study: nlvt at unit width ")
    assert "magicrc is missing" in error[0]
    assert not any((out / name).exists() for name in cli.RESULTS)
    assert not (out / "extract" / "nlvt" / "w99").exists()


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


def test_table_names_every_column(row_at_1p2):
    head, line = study.table([row_at_1p2]).splitlines()
    assert head.split()[:5] == ["device", "W", "um", "L", "um"]
    assert len(line.split()) == 8
    json.dumps(row_at_1p2)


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
