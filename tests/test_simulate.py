import math
import os
import re
import struct
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from liens import method, ngspice, simulate
from liens.simulate import Port, SimulateError, Sweep

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SWEEP_LINE = "ac dec 20 1e+07 2e+12"
GRID_POINTS = 107

# the start-up lines of signoff's ngspice runs, as environment() in signoff's spice.py writes them
SIGNOFF_SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

DIVIDER = """* two-resistor divider
V1 in 0 dc 0 ac 1
R1 in out 1k
R2 out 0 3k
.control
set filetype=binary
{sweep}
write divider.raw v(in) v(out) i(v1)
quit
.endc
.end
"""


def approx(expected, rel):
    """pytest.approx without its absolute floor of 1e-12, which would pass any capacitance."""
    return pytest.approx(expected, rel=rel, abs=0)


def two_port_sweep(polarity="n", independent=False, includes=(), supply="vdd"):
    ports = [Port(1, 1.2, "g1", "d1"), Port(2, 2.0, "g2", "d2")]
    return Sweep(device="nlvt", polarity=polarity, supply=supply, ports=ports,
                 lines=["Xdut g1 d1 g2 d2 sb sb dut"], includes=list(includes), independent=independent)


def control_steps(text):
    """Each ac line of a deck's control block with the sources then switched on and the write that follows.

    A source counts as on when its AC magnitude is not zero, and a gate feed
    resistor when it is set above the short value.
    """
    switched = set()
    steps = []
    for line in text.split(".control\n", 1)[1].splitlines():
        words = line.split()
        if words[:1] == ["alter"]:
            match = re.fullmatch(r"alter @(\w+)\[(acmag|resistance)\] = (\S+)", line)
            assert match, line
            name, value = match.group(1), float(match.group(3))
            limit = simulate.FEED_SHORT_OHM if match.group(2) == "resistance" else 0.0
            (switched.add if value > limit else switched.discard)(name)
        elif words[:1] == ["ac"]:
            steps.append({"sweep": line, "on": frozenset(switched)})
        elif words[:1] == ["write"]:
            steps[-1].update(raw=words[1], vectors=words[2:])
    return steps, switched


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake-ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


# deck

def test_one_at_a_time_deck_drives_each_port_alone():
    text = simulate.deck(two_port_sweep(), [".param vdd=1.8"])
    steps, left_on = control_steps(text)
    expected = []
    for k in (1, 2):
        vectors = [f"v(g{k})", f"v(d{k})", f"i(vg{k})", f"i(vd{k})"]
        expected += [
            (f"gate_{k}.raw", {f"vg{k}"}, vectors),
            (f"drain_{k}.raw", {f"vd{k}"}, vectors),
            (f"h21_{k}.raw", {f"ig{k}", f"rg{k}"}, vectors),
        ]
    assert [(step["raw"], step["on"], step["vectors"]) for step in steps] == expected
    assert all(step["sweep"] == SWEEP_LINE for step in steps)
    assert not left_on
    assert "alter @rg1[resistance] = 1e+09" in text.splitlines()


def test_independent_deck_drives_every_port_together():
    steps, left_on = control_steps(simulate.deck(two_port_sweep(independent=True), []))
    assert [(step["raw"], step["on"]) for step in steps] == [
        ("gate_all.raw", {"vg1", "vg2"}),
        ("drain_all.raw", {"vd1", "vd2"}),
        ("h21_all.raw", {"ig1", "rg1", "ig2", "rg2"}),
    ]
    assert all(step["sweep"] == SWEEP_LINE for step in steps)
    assert not left_on
    assert steps[0]["vectors"] == ["v(g1)", "v(d1)", "i(vg1)", "i(vd1)", "v(g2)", "v(d2)", "i(vg2)", "i(vd2)"]


def test_every_switched_source_is_in_the_deck():
    text = simulate.deck(two_port_sweep(), [])
    elements = {line.split()[0].lower() for line in text.split(".control")[0].splitlines()[1:]}
    switched = set(re.findall(r"^alter @(\w+)\[", text, re.M))
    assert switched and switched <= elements


@pytest.mark.parametrize("polarity, supply, terminal, common", [
    ("n", "vdd", "{vdd}", "0"),
    ("p", "vdd", "0", "{vdd}"),
    ("n", "vdd_hv", "{vdd_hv}", "0"),
])
def test_deck_bias_polarity(polarity, supply, terminal, common):
    lines = simulate.deck(two_port_sweep(polarity, supply=supply), []).splitlines()
    assert f"VSB sb 0 dc {common} ac 0" in lines
    for k in (1, 2):
        assert f"VG{k} gb{k} 0 dc {terminal} ac 0" in lines
        assert f"VD{k} d{k} 0 dc {terminal} ac 0" in lines
        assert f"RG{k} gb{k} g{k} 0.001" in lines
        assert f"IG{k} 0 g{k} dc 0 ac 0" in lines


def test_deck_holds_header_includes_and_lines(tmp_path):
    netlist = tmp_path / "dut.spice"
    lines = simulate.deck(two_port_sweep(includes=[netlist]), [".lib models tt", ".temp 27"]).splitlines()
    assert lines[:4] == ["* LIENS two-port sweep of nlvt", ".lib models tt", ".temp 27", f'.include "{netlist}"']
    assert "Xdut g1 d1 g2 d2 sb sb dut" in lines
    assert lines[-3:] == ["quit", ".endc", ".end"]


def test_deck_refuses_an_unknown_polarity():
    with pytest.raises(SimulateError, match="polarity must be n or p, not 'x'"):
        simulate.deck(two_port_sweep("x"), [])


def test_deck_refuses_an_empty_sweep():
    sweep = two_port_sweep()
    sweep.ports = []
    with pytest.raises(SimulateError, match="sweep of nlvt has no device"):
        simulate.deck(sweep, [])


# run

def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SimulateError, match="ngspice is not on PATH \\('ngspice-not-installed'\\)"):
        simulate.run("* empty\n.end\n", tmp_path, ngspice="ngspice-not-installed")


def test_ngspice_that_exits_with_an_error_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'simulation aborted'\nexit 1")
    with pytest.raises(SimulateError, match="ngspice exited 1; see .*ngspice.out"):
        simulate.run("* deck\n.end\n", tmp_path / "run", ngspice=ngspice)
    assert "simulation aborted" in (tmp_path / "run" / "ngspice.out").read_text()


def test_ngspice_that_reports_an_error_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'Circuit: * deck'\necho 'Error: something'\nexit 0")
    with pytest.raises(SimulateError, match="ngspice reported 'Error: something'"):
        simulate.run("* deck\n.end\n", tmp_path / "run", ngspice=ngspice)


def test_ngspice_past_its_timeout_is_stopped(tmp_path):
    # the sleep is a child of the shell, so only stopping the whole group frees the pipe
    ngspice = fake_ngspice(tmp_path, "sleep 20\necho done")
    start = time.monotonic()
    with pytest.raises(SimulateError, match="ngspice did not finish within 0.5 s"):
        simulate.run("* deck\n.end\n", tmp_path / "run", ngspice=ngspice, timeout=0.5)
    assert time.monotonic() - start < 5


def test_folder_that_is_a_file_fails(tmp_path):
    folder = tmp_path / "run"
    folder.write_text("not a folder\n")
    with pytest.raises(SimulateError, match="the simulation folder .*run is a file"):
        simulate.run("* deck\n.end\n", folder, ngspice=fake_ngspice(tmp_path, "exit 0"))


def test_run_calls_ngspice_in_batch_mode_in_a_clean_folder(tmp_path):
    ngspice = fake_ngspice(tmp_path, 'echo "$@" > arguments\necho "$OMP_NUM_THREADS" > threads\necho "$_STDBUF_O" > buffer')
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "gate_1.raw").write_text("left from an earlier run\n")
    (folder / "ngspice.out").write_text("left from an earlier run\n")
    simulate.run("* deck\n.end\n", folder, ngspice=ngspice)
    assert not (folder / "gate_1.raw").exists()
    assert (folder / "ngspice.out").read_text() == ""
    assert (folder / "arguments").read_text() == "-b deck.spice\n"
    assert (folder / "threads").read_text() == "1\n"
    assert (folder / "buffer").read_text() == "L\n"
    assert (folder / "deck.spice").read_text() == "* deck\n.end\n"
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert lines == SIGNOFF_SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]


def test_a_folder_under_a_file_fails(tmp_path):
    (tmp_path / "file").write_text("not a folder\n")
    with pytest.raises(SimulateError, match="the simulation folder .*file/run cannot be made"):
        simulate.run("* deck\n.end\n", tmp_path / "file" / "run", ngspice=fake_ngspice(tmp_path, "exit 0"))


@pytest.mark.parametrize("line", ["Fatal: Pclm = -0.1 is not positive", "simulation(s) aborted"])
def test_ngspice_that_reports_a_fatal_line_fails(tmp_path, line):
    ngspice = fake_ngspice(tmp_path, f"echo '{line}'\nexit 0")
    with pytest.raises(SimulateError, match="ngspice reported"):
        simulate.run("* deck\n.end\n", tmp_path / "run", ngspice=ngspice)


# signoff's settings

def kit_section(name):
    """The cards of a section of the kit's model library with whole paths, as signoff writes them.

    ngspice takes about 5 s over a .lib of the whole library, and a fraction of a second over these.
    """
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    found = re.search(rf"(?ms)^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text())
    assert found, f"no section {name} in {library}"
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        assert words[:1] != [".lib"], line
        if words[:1] == [".include"]:
            lines.append(f'.include "{library.parent / words[1].strip(chr(34) + chr(39))}"')
        elif line.startswith("."):
            lines.append(line)
    return lines


def printed(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def typical_corner():
    corners = tomllib.loads((ROOT / "signoff/cim_column.limits.toml").read_text())["corner"]
    return next(corner for corner in corners if corner["name"] == "tt")


def mismatch_deck(seed, corner):
    """The bench deck of tests/cases/mismatch.toml with the header that signoff gives it for one sample."""
    lines = (CASES / "mismatch.spice").read_text().splitlines()
    header = [*kit_section(corner["process"] + "_mm"), f".option seed={seed}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}", f'.include "{CASES / "mismatch_pair.spice"}"']
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def spread(values):
    """Values as signoff sim sums them up: one value, or the least and the greatest."""
    return f"{min(values):.5g}..{max(values):.5g}" if len(set(values)) > 1 else f"{values[0]:.5g}"


def test_a_seed_draws_the_mismatch_of_signoff_sim(tmp_path):
    # signoff sim draws two samples at least, with the seeds 1 and 2
    done = subprocess.run(["signoff", "sim", "tests/cases/mismatch.toml", "draw", "--corner", "tt", "--samples", "2",
                           "-j", "1", "--out", str(tmp_path / "signoff")], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("draw tt mismatch: ")]
    assert len(lines) == 1, done.stdout
    signoff = dict(re.fullmatch(r"(\w+)=([-+\d.e]+(?:\.\.[-+\d.e]+)?)(?:\(sigma \S+\))?", word).groups()
                   for word in lines[0].split(": ", 1)[1].split(", "))

    corner = typical_corner()
    drawn = [printed(simulate.run(mismatch_deck(seed, corner), tmp_path / f"seed{seed}")) for seed in (1, 2)]
    assert sorted(signoff) == sorted(drawn[0]) == ["id_a_ua", "id_b_ua"]
    assert {name: spread([sample[name] for sample in drawn]) for name in signoff} == signoff

    # liens.simulate's former start-up file draws the second device of the pair otherwise
    old = tmp_path / "former"
    old.mkdir()
    (old / ".spiceinit").write_text("set num_threads=1\n")
    (old / "deck.spice").write_text(mismatch_deck(1, corner))
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=old, capture_output=True, text=True, timeout=120)
    former = printed(done.stdout)
    assert former["id_a_ua"] == approx(drawn[0]["id_a_ua"], rel=1e-6)
    assert abs(former["id_b_ua"] / drawn[0]["id_b_ua"] - 1) > 0.01


def test_a_multi_finger_device_is_binned_by_its_finger_width(tmp_path):
    corner = typical_corner()
    deck = "\n".join([
        "two fingers of 0.5 um against two devices of 0.5 um",
        *kit_section(corner["process"]),
        f".temp {corner['temp']}",
        f"vgate g 0 {corner['vdd']}",
        f"vdrain_fingers df 0 {corner['vdd']}",
        f"vdrain_devices dd 0 {corner['vdd']}",
        "xfingers df g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=2",
        "xdevice_a dd g 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1",
        "xdevice_b dd g 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1",
        ".control", "op",
        "let id_fingers_ua = -i(vdrain_fingers)*1e6",
        "let id_devices_ua = -i(vdrain_devices)*1e6",
        "print id_fingers_ua id_devices_ua",
        ".endc", ".end", ""])
    figures = printed(simulate.run(deck, tmp_path))
    assert figures["id_fingers_ua"] == approx(figures["id_devices_ua"], rel=1e-6)


# read_raw

@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    """The raw file of the divider deck, simulated once with the real ngspice."""
    folder = tmp_path_factory.mktemp("divider")
    simulate.run(DIVIDER.format(sweep=SWEEP_LINE), folder)
    return folder / "divider.raw"


def test_real_raw_file_reads_back(divider):
    frequency, vectors = simulate.read_raw(divider, ["v(in)", "v(out)", "i(v1)"])
    assert len(frequency) == GRID_POINTS
    assert np.allclose(frequency, np.geomspace(simulate.START_HZ, simulate.STOP_HZ, GRID_POINTS), rtol=1e-9)
    assert np.allclose(vectors["v(in)"], 1.0, rtol=1e-9, atol=0)
    assert np.allclose(vectors["v(out)"], 0.75, rtol=1e-9, atol=0)

    # ngspice gives the current into the source's positive node, so 1 V over 4 kOhm reads negative
    assert np.allclose(vectors["i(v1)"], -0.25e-3, rtol=1e-9, atol=0)


def test_real_grid_has_a_point_at_every_window_edge(divider):
    frequency, _ = simulate.read_raw(divider, ["v(out)"])
    for band in (method.LOW_WINDOW_HZ, method.RG_WINDOW_HZ):
        inside = method.window(frequency, band)
        for edge in band:
            nearest = np.argmin(np.abs(np.log(frequency / edge)))
            assert inside[nearest], f"{frequency[nearest]:.6g} Hz, nearest to the edge at {edge:.3g} Hz"


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SimulateError, match="no raw file .*gate_1.raw"):
        simulate.read_raw(tmp_path / "gate_1.raw", ["v(g1)"])


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(np.random.default_rng(7).bytes(4000))
    with pytest.raises(SimulateError, match="unreadable raw file .*garbled.raw"):
        simulate.read_raw(path, ["v(out)"])


def test_raw_file_without_the_vector_fails(divider):
    with pytest.raises(SimulateError, match="has no vector v\\(g1\\)"):
        simulate.read_raw(divider, ["v(out)", "v(g1)"])


@pytest.mark.parametrize("kept", [0.5, 0.99])
def test_truncated_raw_file_fails(tmp_path, divider, kept):
    data = divider.read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(data[:int(kept * len(data))])
    with pytest.raises(SimulateError, match="unreadable raw file .*truncated.raw"):
        simulate.read_raw(path, ["v(out)"])


def test_raw_file_of_a_shorter_sweep_fails(tmp_path):
    simulate.run(DIVIDER.format(sweep="ac dec 20 10meg 1g"), tmp_path)
    with pytest.raises(SimulateError, match="holds 41 frequencies, not the 107 of the sweep"):
        simulate.read_raw(tmp_path / "divider.raw", ["v(out)"])


def test_raw_file_with_a_nan_fails(tmp_path, divider):
    data = bytearray(divider.read_bytes())

    # binary AC data holds, per point, a real and an imaginary double for each of the four vectors
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    offset = start + 5 * 4 * 16 + 2 * 16
    data[offset:offset + 8] = struct.pack("<d", math.nan)
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    assert simulate.read_raw(path, ["v(in)"])[1]["v(in)"][5] == 1.0
    with pytest.raises(SimulateError, match="vector v\\(out\\) is not finite at every frequency"):
        simulate.read_raw(path, ["v(out)"])


# deck, run, read and method together

# A linear stand-in for the device on each port, in SI units. EC, VC, CC and FC
# add the non-reciprocal part Cdg - Cgd to the drain current.
STAND_INS = {
    1: {"gm": 9e-3, "cgs": 21e-15, "cgd": 4.9e-15, "cdg": 10.6e-15, "cds": 3.6e-15, "gds": 1e-3, "rg": 16.0},
    2: {"gm": 15e-3, "cgs": 36e-15, "cgd": 8.1e-15, "cdg": 17.8e-15, "cds": 6e-15, "gds": 1.6e-3, "rg": 24.0},
}


def stand_in_lines(k, gm, cgs, cgd, cdg, cds, gds, rg):
    return [
        f"RGATE{k} g{k} gi{k} {rg:g}",
        f"CGS{k} gi{k} sb {cgs:g}",
        f"CGD{k} gi{k} d{k} {cgd:g}",
        f"GM{k} d{k} sb gi{k} sb {gm:g}",
        f"RDS{k} d{k} sb {1 / gds:g}",
        f"CDS{k} d{k} sb {cds:g}",
        f"EC{k} x{k} sb gi{k} sb 1",
        f"VC{k} x{k} y{k} dc 0",
        f"CC{k} y{k} sb {cdg - cgd:g}",
        f"FC{k} sb d{k} VC{k} 1",
    ]


@pytest.mark.parametrize("independent", [False, True], ids=["one at a time", "independent"])
def test_simulated_stand_in_gives_back_its_parts(tmp_path, independent):
    lines = [line for k, parts in STAND_INS.items() for line in stand_in_lines(k, **parts)]
    sweep = Sweep(device="nlvt", polarity="n", supply="vdd", independent=independent, lines=lines,
                  ports=[Port(1, 1.2, "g1", "d1"), Port(2, 2.0, "g2", "d2")])
    frequency, runs = simulate.simulate(sweep, [".param vdd=1.8"], tmp_path)
    assert len(frequency) == GRID_POINTS
    for k, parts in STAND_INS.items():
        point = method.measure(sweep.ports[k - 1].unit_width, frequency, runs[k], rg=parts["rg"])
        cgg = parts["cgs"] + parts["cgd"]
        assert point.gm == approx(parts["gm"], rel=1e-3)
        assert point.cgg == approx(cgg, rel=1e-3)
        assert point.cgd == approx(parts["cgd"], rel=1e-3)
        assert point.cdg == approx(parts["cdg"], rel=1e-3)
        assert point.rg_intercept == approx(parts["rg"], rel=0.02)
        hand_ft = parts["gm"] / (2 * math.pi * math.sqrt(cgg**2 - parts["cdg"] ** 2))
        assert point.ft_h21 == approx(hand_ft, rel=0.005)


# kit header

def test_kit_header_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulateError, match="PDK_ROOT is not set"):
        simulate.kit_header()


def test_kit_header_needs_the_model_library(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulateError, match="the kit's model library is missing: .*nokit/sky130A"):
        simulate.kit_header()


def test_kit_header_lines():
    lines = simulate.kit_header("ss", -40, {"vdd": 1.62})
    assert lines[0] == "* models of the kit at ss"
    assert not [line for line in lines if line.lower().startswith(".lib")]
    assert any(re.fullmatch(r'\.include ".*/sky130A/libs\.tech/combined/corners/ss\.spice"', line) for line in lines)
    assert ".param MC_MM_SWITCH=0" in lines
    assert lines[-2:] == [".temp -40", ".param vdd=1.62"]


def test_library_section_writes_out_the_kit_section():
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = ngspice.library_section(library, "ff_mm")
    assert ".param MC_MM_SWITCH=1" in lines
    included = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert included and all(Path(path).is_file() for path in included)
    assert any(path.endswith("corners/ff.spice") for path in included)


def test_library_section_refuses_a_missing_section(tmp_path):
    library = tmp_path / "models.lib.spice"
    library.write_text(".lib tt\n.param a=1\n.endl tt\n")
    assert ngspice.library_section(library, "tt") == [".param a=1"]
    with pytest.raises(ngspice.NgspiceError, match="has no section ss"):
        ngspice.library_section(library, "ss")
    with pytest.raises(ngspice.NgspiceError, match="cannot be read"):
        ngspice.library_section(tmp_path / "absent.spice", "tt")


def test_kit_header_gives_the_same_operating_point_as_the_library_call(tmp_path):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    body = ["XM d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", "VD d 0 1.2", "VG g 0 1.2",
            ".control", "op", "print i(vd)", ".endc", ".end"]
    currents = []
    for name, header in (("section", simulate.kit_header("ss", -40)), ("library", [f'.lib "{library}" ss', ".temp -40"])):
        log = simulate.run("\n".join(["* operating point", *header, *body]) + "\n", tmp_path / name)
        currents.append(float(re.search(r"(?m)^i\(vd\) = (\S+)$", log).group(1)))
    assert currents[0] == currents[1] < 0


# gate resistors

EXTRACTED = """* top, extracted by Magic
.subckt top G D S B
X0 D G__label0xt3 S B sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X1 S G.n1 D B sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
Rw0 G G.n1 12.5
Rw1 G.n1 G__label0xt3 30.1
Rw2 D D.n2 4.2
Rw3 S S__label2xt1 3.3
Rw4 G.n1 D.n2 1e9
Cw0 G B 1.1e-16
.ends top
"""


@pytest.mark.parametrize("node, net", [
    ("G", "G"), ("G.n1", "G"), ("G__label0xt3", "G"), ("G10__label18xt8", "G10"), ("D.n2", "D"), ("S", "S"),
])
def test_net_of(node, net):
    assert simulate.net_of(node) == net


def test_short_gate_resistors():
    text, shorted = simulate.short_gate_resistors(EXTRACTED, "top", ["G"])
    assert shorted == 2
    before, after = EXTRACTED.splitlines(), text.splitlines()
    assert len(after) == len(before)
    changed = {old: new for old, new in zip(before, after) if old != new}
    assert changed == {
        ".subckt top G D S B": ".subckt top_gate_shorted G D S B",
        "Rw0 G G.n1 12.5": "Rw0 G G.n1 0.001",
        "Rw1 G.n1 G__label0xt3 30.1": "Rw1 G.n1 G__label0xt3 0.001",
    }


def test_short_gate_resistors_of_an_upper_case_subcircuit():
    text, shorted = simulate.short_gate_resistors(EXTRACTED.replace(".subckt", ".SUBCKT"), "top", ["G"], ohm=0.01)
    assert shorted == 2
    assert ".SUBCKT top_gate_shorted G D S B" in text.splitlines()
    assert "Rw0 G G.n1 0.01" in text.splitlines()


def test_netlist_without_gate_resistor_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("Rw0", "Rw1")))
    with pytest.raises(SimulateError, match="top: no resistor inside the gate nets G"):
        simulate.short_gate_resistors(text, "top", ["G"])


def test_netlist_without_the_subcircuit_fails():
    with pytest.raises(SimulateError, match="the netlist has no subcircuit liens_nlvt"):
        simulate.short_gate_resistors(EXTRACTED, "liens_nlvt", ["G"])


def test_runner_command_runs_a_deck_and_prints_a_section(tmp_path):
    deck = tmp_path / "op.spice"
    section = subprocess.run([sys.executable, "-m", "liens.ngspice", "library", "tt"], capture_output=True, text=True,
                             timeout=60)
    assert section.returncode == 0 and ".param MC_MM_SWITCH=0" in section.stdout.splitlines()
    deck.write_text("\n".join(["* operating point", section.stdout, "XM d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                               "VD d 0 1.2", "VG g 0 1.2", ".control", "op", "print i(vd)", ".endc", ".end"]) + "\n")
    done = subprocess.run([sys.executable, "-m", "liens.ngspice", "run", str(deck)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^i\(vd\) = -\S+$", done.stdout)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")


@pytest.mark.parametrize("arguments, message", [
    (["run", "absent.spice"], "no deck absent.spice"),
    (["library", "nosection"], "has no section nosection"),
])
def test_runner_command_refuses_what_it_cannot_run(tmp_path, arguments, message):
    done = subprocess.run([sys.executable, "-m", "liens.ngspice", *arguments], capture_output=True, text=True,
                          timeout=60, cwd=tmp_path)
    assert done.returncode == 1 and message in done.stderr and not done.stdout
