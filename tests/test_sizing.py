import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from liens import cli, method, simulate, sizing
from liens import tech as techfile

ROWS = [{"fingers": fingers, "ft_ghz": ft, "fmax_ghz": fmax, "cgg_ff": cgg, "gm_per_cin_ms_pf": ratio}
        for fingers, ft, fmax, cgg, ratio in ((1, 60.0, 40.0, 5.0, 360.0), (2, 58.0, 70.0, 5.5, 340.0),
                                              (4, 55.0, 120.0, 6.0, 320.0))]


def jobs():
    return max(1, min(2, len(os.sched_getaffinity(0))))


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
    # the kit's cards fail at nsvt 18.8 to 20.2 um by 0.42 to 0.43 um, and at psvt
    # 19.965 to 20.2 um by 0.42 to 0.55 um and 5.555 to 20.2 um by 1 to 1.04 um, so
    # only the fingerings at those unit widths drop out
    assert sizing.check(sizing.Request("nsvt", 19.0, 4, 1.2, 0.6)) == [1, 2, 4, 5, 8]
    assert sizing.check(sizing.Request("psvt", 20.1, 4, -1.2, -0.6)) == [1, 2, 5]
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
    assert state == sizing.CHARACTERISED == "characterised and cached"

    def never(*args, **options):
        raise AssertionError("characterised again")

    monkeypatch.setattr(sizing, "characterise", never)
    again, _, state = sizing.size(request, "cin", cache, 1, progress=lambda *args, **options: None)
    assert state == sizing.CACHED == "read from the cache"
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
    assert state == sizing.CHARACTERISED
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
    assert [int(line[1:].split()[0]) for line in rows] == [1, 2]
    assert lines[-1].startswith("* pick: ") and "(fmax)" in lines[-1]

    # the L on every device line of the netlists that the deck includes, both fingerings in three forms
    request = sizing.Request(device, l, 0.84, *bias)
    deck = (tmp_path / "runs" / sizing.cache_key(request) / "sim" / "deck.spice").read_text()
    model = techfile.load().devices[device]["model"]
    includes = [path for path in re.findall(r'^\.include "(.+)"$', deck, re.M) if "/sky130A/" not in path]
    assert len(includes) == 6
    devices = [line for path in includes for line in open(path).read().splitlines() if f" {model} " in line]
    assert len(devices) == 3 * (1 + 2)
    assert all(re.search(rf"\bl={l:g}(\s|$)", line, re.I) for line in devices), devices

    # Vgs and Vds on the gate and drain source of every port, source and body at 0
    gates = re.findall(r"^VG(\d+) gb\d+ 0 dc (\S+) ac 0$", deck, re.M)
    drains = re.findall(r"^VD(\d+) d\d+ 0 dc (\S+) ac 0$", deck, re.M)
    assert sorted(int(port) for port, _ in gates) == [1, 2, 101, 102, 201, 202]
    assert {float(value) for _, value in gates} == {bias[0]}
    assert {float(value) for _, value in drains} == {bias[1]} and len(drains) == 6
    assert re.search(r"^VSB sb 0 dc 0 ac 0$", deck, re.M)
    assert all(re.match(rf"^X\d+ g\d+ d\d+ sb sb liens_{device}_", line)
               for line in deck.splitlines() if line.startswith("X"))


@pytest.mark.parametrize("width", [160.005, 1e9])
def test_a_width_past_the_bound_is_refused(tmp_path, capsys, width):
    message = f"width {width:g} um is over the 160 um that liens size characterises"
    with pytest.raises(sizing.SizeError, match=re.escape(message)):
        sizing.check(sizing.Request("nlvt", 0.15, width, 1.2, 1.2))
    words = ["size", "nlvt", "--l", "0.15", "--width", str(width), "--bias", "1.2,1.2", "--cache", str(tmp_path)]
    assert cli.main(words) == 2
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_finger_counts_stop_at_the_bound():
    # 160 um reaches 64 fingers of 2.5 um, and 27.3 um would reach 65 fingers of 0.42 um
    assert sizing.MAX_WIDTH_UM == 160 and sizing.MAX_FINGERS == 64
    widest = sizing.check(sizing.Request("nlvt", 0.15, 160, 1.2, 1.2))
    assert widest[0] == 1 and widest[-1] == 64
    assert sizing.check(sizing.Request("nlvt", 0.15, 26.88, 1.2, 1.2))[-1] == 64
    counts = sizing.check(sizing.Request("nlvt", 0.15, 27.3, 1.2, 1.2))
    assert 65 not in counts and counts[-1] == 60


@pytest.mark.parametrize("counts", [[1, 65], [0], [2.0]])
def test_characterise_refuses_a_finger_count_past_the_bound(tmp_path, counts):
    request = sizing.Request("nlvt", 0.15, 27.3, 1.2, 1.2)
    with pytest.raises(sizing.SizeError, match=r"fingers is not a whole number from 1 to 64"):
        sizing.characterise(request, counts, tmp_path / "runs", 1, progress=lambda *args, **options: None)
    assert not (tmp_path / "runs").exists()


def test_an_interrupted_cache_write_leaves_no_entry(small, tmp_path, monkeypatch):
    request, _, rows, _ = small
    monkeypatch.setattr(sizing, "characterise", lambda *args, **options: rows)
    write_text = Path.write_text

    def interrupted(path, text, *args, **options):
        write_text(path, text[: len(text) // 2], *args, **options)
        raise KeyboardInterrupt

    monkeypatch.setattr(Path, "write_text", interrupted)
    with pytest.raises(KeyboardInterrupt):
        sizing.size(request, "ft", tmp_path / "cache", 1, progress=lambda *args, **options: None)
    monkeypatch.undo()
    assert [path.name for path in (tmp_path / "cache").iterdir()] == []


FAKE_TOOL = """#!/bin/sh
echo $$ >> "{pids}"
exec sleep 300
"""


def running(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


@pytest.mark.parametrize("tool", ["magic", "ngspice"])
@pytest.mark.parametrize("number, to_group, status", [
    (signal.SIGINT, True, 130), (signal.SIGINT, False, 130), (signal.SIGTERM, False, 143),
], ids=["ctrl-c", "sigint", "sigterm"])
def test_an_interrupt_ends_the_tool_and_caches_nothing(tmp_path, tool, number, to_group, status):
    # a stand-in tool early on PATH that records its pid and sleeps, so the command waits on it
    bin_folder, pids, cache = tmp_path / "bin", tmp_path / "pids", tmp_path / "cache"
    bin_folder.mkdir()
    (bin_folder / tool).write_text(FAKE_TOOL.format(pids=pids))
    (bin_folder / tool).chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    words = [sys.executable, "-m", "liens", "size", "nlvt", "--l", "0.15", "--width", "0.84", "--bias", "1.2,1.2",
             "--jobs", "2", "--cache", str(cache)]
    command = subprocess.Popen(words, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        for _ in range(3000):
            if pids.is_file() and pids.read_text().strip():
                break
            assert command.poll() is None, command.communicate()
            time.sleep(0.1)
        else:
            pytest.fail(f"the stand-in {tool} never started")
        time.sleep(0.5)
        if to_group:
            os.killpg(command.pid, number)
        else:
            os.kill(command.pid, number)
        _, error = command.communicate(timeout=120)
        started = [int(pid) for pid in pids.read_text().split()]
        assert started and [pid for pid in started if running(pid)] == [], error
        assert command.returncode == status, error
        assert "its tools are ended and nothing was cached" in error
        assert not cache.is_dir() or [path.name for path in cache.iterdir()] in ([], ["runs"])
    finally:
        if command.poll() is None:
            os.killpg(command.pid, signal.SIGKILL)
            command.communicate()
        for pid in pids.read_text().split() if pids.is_file() else []:
            if running(int(pid)):
                os.kill(int(pid), signal.SIGKILL)


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A made-up kit under PDK_ROOT whose tt section reads files through .include and .lib."""
    files = {
        "libs.tech/combined/sky130.lib.spice": (
            "* made-up model library\n.lib tt\n.include \"models/tt.spice\"\n.lib 'shared.lib.spice' core\n"
            ".endl tt\n\n.lib ff\n.include models/ff.spice\n.endl ff\n"),
        "libs.tech/combined/models/tt.spice": ".include nested.spice\n.model a nmos\n",
        "libs.tech/combined/models/nested.spice": ".model b nmos\n",
        "libs.tech/combined/models/ff.spice": ".model c nmos\n",
        "libs.tech/combined/shared.lib.spice": ".lib core\n.inc core.spice\n.endl core\n.lib spare\n.inc spare.spice\n"
                                              ".endl spare\n",
        "libs.tech/combined/core.spice": ".model d nmos\n",
        "libs.tech/combined/spare.spice": ".model e nmos\n",
        "libs.tech/magic/sky130A.magicrc": "tech load sky130A.tech\n",
        "libs.tech/magic/sky130A.tech": "tech\n  sky130A\nend\n",
    }
    for name, text in files.items():
        path = tmp_path / "nokit" / "sky130A" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    return tmp_path / "nokit" / "sky130A"


def test_the_kit_files_are_the_tt_section_and_what_it_reads(fake_kit):
    assert [str(path.relative_to(fake_kit)) for path in sizing.kit_files()] == [
        "libs.tech/combined/sky130.lib.spice", "libs.tech/combined/models/tt.spice",
        "libs.tech/combined/shared.lib.spice", "libs.tech/combined/models/nested.spice",
        "libs.tech/combined/core.spice", "libs.tech/magic/sky130A.magicrc", "libs.tech/magic/sky130A.tech"]


@pytest.mark.parametrize("name, moves", [
    ("combined/sky130.lib.spice", True), ("combined/models/tt.spice", True), ("combined/models/nested.spice", True),
    ("combined/shared.lib.spice", True), ("combined/core.spice", True), ("magic/sky130A.magicrc", True),
    ("magic/sky130A.tech", True), ("combined/models/ff.spice", False), ("combined/spare.spice", False),
])
def test_the_cache_key_follows_the_kit_files(fake_kit, name, moves):
    request = sizing.Request("nlvt", 0.15, 4, 1.2, 1.2)
    before = sizing.cache_key(request)
    path = fake_kit / "libs.tech" / name
    path.write_text(path.read_text() + "* changed\n")
    assert (sizing.cache_key(request) != before) == moves


@pytest.mark.parametrize("garble, message", [
    (lambda kit: (kit / "libs.tech/combined/models/nested.spice").unlink(), "nested.spice cannot be read"),
    (lambda kit: (kit / "libs.tech/combined/core.spice").unlink(), "core.spice cannot be read"),
    (lambda kit: (kit / "libs.tech/combined/sky130.lib.spice").write_text(".lib ff\n.endl ff\n"), "has no section tt"),
    (lambda kit: (kit / "libs.tech/combined/shared.lib.spice").write_text(".lib spare\n.endl spare\n"),
     "has no section core"),
    (lambda kit: (kit / "libs.tech/magic/sky130A.tech").unlink(), "Magic's set-up of the kit is missing"),
    (lambda kit: (kit / "libs.tech/combined/sky130.lib.spice").unlink(), "the kit's model library is missing"),
])
def test_a_broken_kit_stops_the_sizing_before_anything_is_drawn(fake_kit, tmp_path, monkeypatch, garble, message):
    garble(fake_kit)
    monkeypatch.setattr(sizing, "characterise", lambda *args, **options: pytest.fail("characterised"))
    with pytest.raises(sizing.SizeError, match=re.escape(message)):
        sizing.size(sizing.Request("nlvt", 0.15, 4, 1.2, 1.2), "ft", tmp_path / "cache", 1)
    assert not (tmp_path / "cache").exists()


def test_a_whole_number_and_its_float_are_one_request():
    assert sizing.cache_key(sizing.Request("nlvt", 0.15, 4, 1.2, 1.2)) == sizing.cache_key(
        sizing.Request("nlvt", 0.15, 4.0, 1.2, 1.2))
    assert sizing.cache_key(sizing.Request("nlvt", 0.15, 4, 1.2, 1.2)) != sizing.cache_key(
        sizing.Request("nlvt", 0.15, 4.005, 1.2, 1.2))


def test_an_unset_pdk_root_stops_the_key(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(sizing.SizeError, match="PDK_ROOT is not set"):
        sizing.cache_key(sizing.Request("nlvt", 0.15, 4, 1.2, 1.2))


@pytest.mark.parametrize("name", sizing.SOURCES)
def test_the_cache_key_follows_every_source(tmp_path, monkeypatch, name):
    copy = tmp_path / "liens"
    shutil.copytree(sizing.SOURCE_FOLDER, copy, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(sizing, "SOURCE_FOLDER", copy)
    request = sizing.Request("nlvt", 0.15, 4, 1.2, 1.2)
    before = sizing.cache_key(request)
    (copy / name).write_text((copy / name).read_text() + "\n# changed\n")
    assert sizing.cache_key(request) != before


CHARACTERISE_ONE = """
import json, sys
from pathlib import Path
from liens import sizing
request = sizing.Request("nlvt", 0.15, 0.42, 1.2, 1.2)
sizing.characterise(request, [1], Path(sys.argv[1]), 1, progress=lambda *args, **options: None)
print(json.dumps([module.__file__ for name, module in sys.modules.items() if name.split(".")[0] == "liens"]))
"""


def test_the_sources_hold_every_module_that_characterisation_loads(tmp_path):
    root = sizing.SOURCE_FOLDER.parent
    environment = dict(os.environ, PYTHONPATH=str(root))
    done = subprocess.run([sys.executable, "-c", CHARACTERISE_ONE, str(tmp_path)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    loaded = {str(Path(path).relative_to(sizing.SOURCE_FOLDER)) for path in json.loads(done.stdout.splitlines()[-1])}
    assert {"study.py", "extract.py", "simulate.py", "method.py"} <= loaded
    assert loaded <= set(sizing.SOURCES)


def test_resistive_gm_against_the_extracted_source_resistance(sized, tmp_path):
    # the fingering with the most source degeneration, against gm / (1 + gm Rs) by hand and
    # against the schematic-level fingering with Rs drawn in as a resistor
    request, _, rows, _ = sized
    row = max(rows, key=lambda row: row["gm_lumped_ms"] * row["rs_ohm"])
    lumped, resistive, rs = row["gm_lumped_ms"] * 1e-3, row["gm_ms"] * 1e-3, row["rs_ohm"]
    assert lumped * rs > 0.05, row
    hand = lumped / (1 + lumped * rs)

    # The body effect and the output conductance add (gmb + gds) / gm, about a fifth at this
    # bias, to the degeneration, and the bias lost across Rs a little more, so the drop in gm
    # lies between 1 and 1.6 times that of the hand figure.
    drop, hand_drop = lumped / resistive - 1, lumped / hand - 1
    assert 1.0 <= drop / hand_drop <= 1.6, (row, hand)

    tech = techfile.load()
    subcircuit = sizing.schematic_netlist("fingering", tech.devices[request.device]["model"], request.l,
                                          row["unit_width_um"], row["fingers"], tech)
    currents = []
    for vgs in (request.vgs - 0.005, request.vgs + 0.005):
        lines = [*simulate.kit_header("tt", 27, {}), subcircuit, "X1 g d s 0 fingering", f"RS s 0 {rs:g}",
                 f"VG g 0 {vgs:g}", f"VD d 0 {request.vds:g}", ".control", "op", "print i(vd)", ".endc", ".end"]
        log = simulate.run("\n".join(lines) + "\n", tmp_path / f"vgs{vgs:g}")
        currents.append(-float(re.search(r"^i\(vd\) = (\S+)$", log, re.M).group(1)))
    degenerated = (currents[1] - currents[0]) / 0.01
    assert resistive == pytest.approx(degenerated, rel=0.02), (row, degenerated)
    assert abs(resistive - degenerated) < 0.25 * (lumped - resistive)


def test_ft_takes_the_resistive_gm_over_the_lumped_cgg(sized):
    _, _, rows, _ = sized
    for row in rows:
        # mS over fF is 1e12 per second
        root = 2 * math.pi * math.sqrt(row["cgg_ff"] ** 2 - row["cdg_ff"] ** 2)
        assert row["ft_ghz"] == pytest.approx(row["gm_ms"] / root * 1e3, rel=2e-3), row
        assert row["ft_lumped_ghz"] == pytest.approx(row["gm_lumped_ms"] / root * 1e3, rel=2e-3), row
        assert row["gm_per_cin_ms_pf"] == pytest.approx(row["gm_ms"] / row["cgg_ff"] * 1e3, rel=2e-3), row
        assert row["gm_ms"] < row["gm_lumped_ms"] and row["ft_ghz"] < row["ft_lumped_ghz"], row

        # the form against the unity crossing of H21 in the same run
        assert row["ft_lumped_ghz"] == pytest.approx(row["ft_h21_ghz"], rel=0.02), row


def test_transit_frequency_by_hand():
    # 1 mS over sqrt(5^2 - 3^2) = 4 fF is 2.5e11 / (2 pi) Hz, 39.8 GHz
    assert sizing.transit_frequency(1e-3, 5e-15, 3e-15, "hand") == pytest.approx(2.5e11 / (2 * math.pi), rel=1e-12)


@pytest.mark.parametrize("cgg, cdg", [(3e-15, 3e-15), (2e-15, 3e-15), (5e-15, -1e-15), (float("nan"), 1e-15)])
def test_transit_frequency_without_cgg_above_cdg_fails(cgg, cdg):
    with pytest.raises(method.MethodError, match="is not above Cdg .* at 2 x 1 um"):
        sizing.transit_frequency(1e-3, cgg, cdg, "2 x 1 um")


@pytest.mark.parametrize("objective, figure", [("ft", "ft_ghz"), ("gm_per_cin", "gm_per_cin_ms_pf")])
def test_the_objectives_rank_the_resistive_figures(objective, figure):
    lumped = {"ft_ghz": "ft_lumped_ghz", "gm_per_cin_ms_pf": "gm_per_cin_lumped"}[figure]
    rows = [{figure: 50.0, lumped: 70.0}, {figure: 60.0, lumped: 61.0}]
    assert sizing.pick(rows, objective) == 1
    assert sizing.pick(rows[::-1], objective) == 0


def test_the_table_prints_both_forms(sized, capsys):
    request, cache, rows, _ = sized
    words = ["size", "nlvt", "--l", "0.15", "--width", "4", "--bias", "1.2,1.2", "--cache", str(cache)]
    assert cli.main(words) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == f"liens size: read from the cache in {cache}"
    assert lines[2].split() == ["Nf", "Wu", "um", "gm", "mS", "gm0", "mS", "Cgg", "fF", "device", "drawn", "Rg",
                                "ohm", "Rs", "ohm", "fT", "GHz", "fT0", "GHz", "fmax", "GHz", "gm/Cgg", "area", "um2"]
    for line, row in zip(lines[3:], rows):
        words = line[1:].split()
        assert [float(word) for word in words[2:4]] == pytest.approx([row["gm_ms"], row["gm_lumped_ms"]], abs=5e-4)
        assert [float(word) for word in words[8:11]] == pytest.approx(
            [row["rs_ohm"], row["ft_ghz"], row["ft_lumped_ghz"]], abs=5e-3)
