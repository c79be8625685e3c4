import json
import os
import re

import pytest

from liens import cli, simulate, sizing

ROWS = [{"fingers": fingers, "ft_ghz": ft, "fmax_ghz": fmax, "cgg_ff": cgg, "gm_per_cin_ms_pf": ratio}
        for fingers, ft, fmax, cgg, ratio in ((1, 60.0, 40.0, 5.0, 360.0), (2, 58.0, 70.0, 5.5, 340.0),
                                              (4, 55.0, 120.0, 6.0, 320.0))]


def jobs():
    return max(1, min(4, len(os.sched_getaffinity(0))))


@pytest.mark.parametrize("objective, order, expected", [
    ("ft", [0, 1, 2], 0), ("ft", [2, 1, 0], 2),
    ("fmax", [2, 1, 0], 0), ("fmax", [0, 1, 2], 2),
    ("cin", [0, 1, 2], 0), ("cin", [2, 1, 0], 2),
    ("gm_per_cin", [2, 0, 1], 1), ("gm_per_cin", [1, 2, 0], 2),
])
def test_pick_in_both_orders(objective, order, expected):
    rows = [ROWS[index] for index in order]
    assert sizing.pick(rows, objective) == expected


def test_pick_of_nothing_or_of_a_nan_fails():
    with pytest.raises(sizing.SizeError, match="no candidate"):
        sizing.pick([], "ft")
    with pytest.raises(sizing.SizeError, match="not a finite number"):
        sizing.pick([dict(ROWS[0], ft_ghz=float("nan")), ROWS[1]], "ft")


@pytest.mark.parametrize("device, l, width, bias, objective, message", [
    ("nlvt", 0.15, 4, (1.9, 0.6), "ft", "VGS = 1.9 V is over the 1.8 V rating"),
    ("nlvt", 0.15, 4, (1.2, 1.85), "ft", "VDS = 1.85 V is over the 1.8 V rating"),
    ("nnvt", 0.5, 4, (3.4, 1.0), "ft", "over the 3.3 V rating"),
    ("nlvt", 0.15, 4, (1.2, -0.1), "ft", "VDS = -0.1 V has the wrong sign for the n-type nlvt"),
    ("plvt", 0.35, 4, (1.2, -1.2), "ft", "VGS = 1.2 V has the wrong sign for the p-type plvt"),
    ("nlvt", 0.1, 4, (1.2, 1.2), "ft", "under the device minimum 0.15"),
    ("nlvt", 25, 4, (1.2, 1.2), "ft", "outside"),
    ("nlvt", 0.15, 0.4, (1.2, 1.2), "ft", "no finger count gives 0.4 um"),
    ("nlvt", 0.15, 1.2345, (1.2, 1.2), "ft", "off the 0.005 um grid"),
    ("nlvt", 0.15, 4, (1.2, 1.2), "speed", "unknown objective 'speed'"),
    ("nfet", 0.15, 4, (1.2, 1.2), "ft", "unknown device 'nfet'"),
])
def test_refused_requests_cache_nothing(tmp_path, capsys, device, l, width, bias, objective, message):
    request = sizing.Request(device, l, width, *bias)
    with pytest.raises(sizing.SizeError, match=re.escape(message)):
        sizing.size(request, objective, tmp_path / "cache", 1)
    assert not (tmp_path / "cache").exists()

    words = ["size", device, "--l", str(l), "--width", str(width), "--bias", f"{bias[0]},{bias[1]}",
             "--objective", objective, "--cache", str(tmp_path / "cli")]
    assert cli.main(words) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "cli").exists()


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(sizing.SizeError, match="unknown kit 'nokit'"):
        sizing.size(sizing.Request("nlvt", 0.15, 4, 1.2, 1.2, kit="nokit"), "ft", tmp_path / "cache", 1)
    assert not (tmp_path / "cache").exists()


def test_no_refused_window_reaches_the_widest_finger():
    # sizing judges L at the widest finger, which must then be drawable at every L
    from liens import tech as techfile

    for device, spec in techfile.load().devices.items():
        for window in spec.get("refused", []):
            assert window["w"][1] < spec["w_range"][1], device


def test_long_devices_keep_the_fingerings_outside_the_refused_windows():
    # the kit's cards fail at nsvt 18.8 to 20.2 um by 0.42 to 0.43 um and at psvt
    # 19.96 to 20.2 um by 0.42 to 0.51 um, so only those fingerings drop out
    assert sizing.check(sizing.Request("nsvt", 19.0, 4, 1.2, 0.6)) == [1, 2, 4, 5, 8]
    assert sizing.check(sizing.Request("psvt", 20.1, 4, -1.2, -0.6)) == [1, 2, 4, 5]
    with pytest.raises(sizing.SizeError, match="no finger count gives 0.42 um of nsvt .*refused"):
        sizing.check(sizing.Request("nsvt", 19.0, 0.42, 1.2, 0.6))


def test_legal_finger_counts_keep_the_grid():
    assert sizing.check(sizing.Request("nlvt", 0.15, 4, 1.2, 1.2)) == [1, 2, 4, 5, 8]
    assert sizing.check(sizing.Request("nlvt", 0.15, 0.42, 1.2, 1.2)) == [1]


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """nlvt, 4 um at L = 0.15 um and Vgs = Vds = 1.2 V, characterised once."""
    cache = tmp_path_factory.mktemp("size")
    request = sizing.Request("nlvt", 0.15, 4, 1.2, 1.2)
    rows, _, state = sizing.size(request, "ft", cache, jobs(), progress=lambda *args, **options: None)
    return request, cache, rows, state


def test_a_second_call_comes_from_the_cache(sized, monkeypatch):
    request, cache, rows, state = sized
    assert state != "cached"

    def never(*args, **options):
        raise AssertionError("characterised again")

    monkeypatch.setattr(sizing, "characterise", never)
    again, _, state = sizing.size(request, "cin", cache, 1, progress=lambda *args, **options: None)
    assert state == "cached"
    assert again == rows


def test_the_pick_follows_the_objective(sized):
    _, _, rows, _ = sized
    by_cin = rows[sizing.pick(rows, "cin")]
    by_fmax = rows[sizing.pick(rows, "fmax")]
    assert by_cin["fingers"] == 1
    assert by_fmax["fingers"] > by_cin["fingers"]
    assert by_fmax["rg_ohm"] < by_cin["rg_ohm"]


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """nlvt, 0.84 um, two fingerings, with the progress lines of its first call."""
    cache = tmp_path_factory.mktemp("small")
    request = sizing.Request("nlvt", 0.15, 0.84, 1.2, 1.2)
    lines = []
    rows, _, _ = sizing.size(request, "ft", cache, 1, progress=lambda line, **options: lines.append(line))
    return request, cache, rows, lines


def test_progress_names_every_fingering(small):
    _, _, _, lines = small
    assert [line for line in lines if "extracted" in line] == [
        "[1/2] 1 x 0.84 um extracted", "[2/2] 2 x 0.42 um extracted"]


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"gm_ms"', '"gm"', 1),
    lambda text: re.sub(r'"ft_ghz": [0-9.]+', '"ft_ghz": "fast"', text, count=1),
    lambda text: text.replace('"version": "', '"version": "0', 1),
])
def test_a_garbled_cache_entry_is_rebuilt(small, tmp_path, garble):
    request, cache, rows, _ = small
    path = cache / f"{sizing.cache_key(request)}.json"
    copy = tmp_path / path.name
    copy.write_text(garble(path.read_text()))
    lines = []
    rebuilt, _, state = sizing.size(request, "ft", tmp_path, jobs(), progress=lambda line, **options: lines.append(line))
    assert state != "cached"
    assert any("characterising again" in line for line in lines)
    assert [row["fingers"] for row in rebuilt] == [row["fingers"] for row in rows]
    assert json.loads(copy.read_text())["rows"] == rebuilt


def test_cgg_of_a_long_device_against_its_operating_point(tmp_path):
    # R11: nsvt at L = 1 um, each fingering against the kit's operating point of the same
    # fingers plus Magic's gate wiring, so that a missing Cp or a factor of 2 fails
    request = sizing.Request("nsvt", 1.0, 2.0, 1.2, 0.6)
    rows, _, _ = sizing.size(request, "cin", tmp_path / "cache", jobs(), progress=lambda *args, **options: None)
    assert [row["fingers"] for row in rows] == [1, 2, 4]
    for row in rows:
        width = row["unit_width_um"]
        device = "@m.xm1.msky130_fd_pr__nfet_01v8"
        names = [f"{device}[{quantity}]" for quantity in ("cgg", "cgso", "cgdo", "cgbo")]
        lines = [*simulate.kit_header("tt", 27, {}),
                 f"XM1 d g 0 0 sky130_fd_pr__nfet_01v8 L=1 W={width:g} nf=1",
                 "VG g 0 1.2", "VD d 0 0.6", ".control", "op", *(f"print {name}" for name in names), ".endc", ".end"]
        log = simulate.run("\n".join(lines) + "\n", tmp_path / f"op{row['fingers']}")
        printed = dict(re.findall(r"^(@\S+) = (\S+)$", log, re.M))
        assert len(printed) == len(names)
        per_finger_ff = sum(float(value) for value in printed.values()) * 1e15
        expected = row["fingers"] * per_finger_ff + row["gate_wiring_ff"]
        assert row["cgg_ff"] == pytest.approx(expected, rel=0.1), row
        assert row["cgg_device_ff"] == pytest.approx(row["fingers"] * per_finger_ff, rel=0.1), row
        assert row["cgg_drawn_ff"] > 0.5 * row["gate_wiring_ff"]


@pytest.mark.parametrize("device, l, bias", [
    ("nlvt", 0.15, (1.2, 1.2)), ("plvt", 0.35, (-1.2, -1.2)), ("nnvt", 0.5, (3.3, 1.5)),
    ("nsvt", 0.15, (1.2, 0.6)), ("psvt", 0.15, (-1.2, -0.6)),
])
def test_every_device_is_sized_at_its_own_l_and_bias(tmp_path, capsys, device, l, bias):
    words = ["size", device, "--l", str(l), "--width", "0.84", "--bias", f"{bias[0]},{bias[1]}",
             "--objective", "fmax", "--jobs", "2", "--cache", str(tmp_path)]
    assert cli.main(words) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line for line in lines if re.match(r"^[* ] +\d+ ", line)]
    assert [int(line.split()[-11]) for line in rows] == [1, 2]
    assert lines[-1].startswith("* pick: ") and "(fmax)" in lines[-1]
