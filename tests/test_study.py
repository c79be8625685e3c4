import pytest

from liens import cli, study


def test_study_refuses_an_unknown_device(capsys):
    assert cli.main(["study", "nfet", "--out", "unused"]) == 2
    assert "unknown device nfet" in capsys.readouterr().err


def test_extraction_row_of_one_point(tmp_path):
    row = study.extract_point("nlvt", 1.2, tmp_path)
    assert row["fingers"] == study.FINGERS
    assert row["unit_width_um"] == pytest.approx(1.2)
    assert row["l_um"] == pytest.approx(0.15)
    assert 10 < row["rg_ohm"] < 60
    assert row["gate_wiring_ff"] > 0
    assert "nlvt" in study.table([row])
