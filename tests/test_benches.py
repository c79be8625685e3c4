import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_simulate import kit_section

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
RUN = ROOT / "benches/comparator/run"
LATCH_SHARE = ROOT / "benches/comparator/latch_share.spice"
LOAD = ROOT / "benches/cells/load.py"
CIN_BIAS = ROOT / "benches/comparator/cin_bias.py"
CELLS_RUN = ROOT / "benches/cells/run"
DECK = CASES / "mismatch.spice"
PAIR = CASES / "mismatch_pair.spice"

RESISTORS = """divider without a kit device
v1 in 0 {vdd}
r1 in out 1k
r2 out 0 1k
.control
op
let v_out = v(out)
print v_out
.endc
.end
"""


def refused(done, words):
    """The script stopped with one line on stderr that holds words, and no traceback."""
    assert done.returncode != 0, done.stdout
    assert "Traceback" not in done.stderr, done.stderr
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    assert words in done.stderr, done.stderr


def comparator_run(*arguments, env=None):
    return subprocess.run([RUN, *map(str, arguments)], capture_output=True, text=True, timeout=120, env=env)


def signoff_environment(tmp_path, vdd="1.2", netlist=None):
    """What signoff hands a command bench at tt, with the models as signoff writes them."""
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", *kit_section("tt"), ".option seed=1", ".temp 27", f".param vdd={vdd}"]) + "\n")
    folder = tmp_path / "signoff_dir"
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return environment


def figures(done):
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


# the comparator's runner: refusals

def test_a_missing_deck_is_refused(tmp_path):
    refused(comparator_run(tmp_path / "absent.spice", tmp_path / "run", "--cells", PAIR), "no deck")


def test_a_run_folder_that_is_a_file_is_refused(tmp_path):
    (tmp_path / "run").write_text("not a folder\n")
    refused(comparator_run(DECK, tmp_path / "run", "--cells", PAIR), "the run folder")


@pytest.mark.parametrize("deck, options", [(LATCH_SHARE, ["--shifted"]), (DECK, ["--cells", PAIR])],
                         ids=["shifted", "plain"])
def test_a_missing_signoff_netlist_is_refused(tmp_path, deck, options):
    environment = signoff_environment(tmp_path, netlist=tmp_path / "absent.spice")
    refused(comparator_run(deck, "--signoff", *options, env=environment), "no SIGNOFF_NETLIST")


def test_a_shifted_copy_under_signoff_needs_signoff_netlist(tmp_path):
    environment = signoff_environment(tmp_path)
    done = comparator_run(LATCH_SHARE, "--signoff", "--shifted", "--cells", PAIR, env=environment)
    refused(done, "needs SIGNOFF_NETLIST")


def test_a_missing_signoff_header_is_refused(tmp_path):
    environment = signoff_environment(tmp_path, netlist=PAIR)
    environment["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    refused(comparator_run(DECK, "--signoff", "--cells", PAIR, env=environment), "no SIGNOFF_HEADER")


# the comparator's runner: the supply

@pytest.mark.parametrize("vdd", ["-1.2", "0", "1.81", "abc", "nan", "inf"])
def test_a_signoff_supply_outside_the_rating_is_refused(tmp_path, vdd):
    environment = signoff_environment(tmp_path, vdd, PAIR)
    refused(comparator_run(DECK, "--signoff", "--cells", PAIR, env=environment), "vdd=")
    assert not (tmp_path / "signoff_dir/run.log").exists()


@pytest.mark.parametrize("vdd", ["5", "1.81", "-0.1"])
def test_a_supply_parameter_outside_the_rating_is_refused(tmp_path, vdd):
    environment = signoff_environment(tmp_path, "1.2", PAIR)
    done = comparator_run(DECK, "--signoff", "--cells", PAIR, "--param", f"vdd={vdd}", env=environment)
    refused(done, f"the supply vdd={vdd} V is not above 0 V and at most the 1.8 V rating of sky130_fd_pr__nfet_01v8")


def test_a_supply_parameter_outside_the_rating_is_refused_outside_signoff(tmp_path):
    done = comparator_run(DECK, tmp_path / "run", "--cells", PAIR, "--param", "VDD=5")
    refused(done, "1.8 V rating")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("signoff_vdd, options, vdd", [
    ("1.8", [], "1.8"),
    ("0.01", [], "0.01"),
    ("1.2", ["--param", "vdd=1.8"], "1.8"),
], ids=["signoff at the rating", "signoff just above 0", "parameter at the rating"])
def test_a_supply_inside_the_rating_runs(tmp_path, signoff_vdd, options, vdd):
    environment = signoff_environment(tmp_path, signoff_vdd, PAIR)
    found = figures(comparator_run(DECK, "--signoff", "--cells", PAIR, *options, env=environment))
    assert sorted(found) == ["id_a_ua", "id_b_ua"]
    assert (tmp_path / "signoff_dir/run.sp").read_text().splitlines()[-2] == f".param vdd={vdd}"


def test_a_deck_without_a_rated_device_is_refused(tmp_path):
    deck = tmp_path / "divider.spice"
    deck.write_text(RESISTORS)
    environment = signoff_environment(tmp_path, "1.2")
    refused(comparator_run(deck, "--signoff", env=environment), "no rated kit device")


@pytest.mark.parametrize("models", [
    ["sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__nfet_01v8_lvt"],
    ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt"],
])
def test_the_least_rating_holds(models):
    from liens import ngspice

    text = "\n".join(f"x{index} d g s b {model} W=1 L=0.5" for index, model in enumerate(models))
    assert ngspice.rated_supply(text) == (1.8, "sky130_fd_pr__nfet_01v8_lvt")


@pytest.mark.parametrize("text, rated", [
    ("x1 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5", (5.0, "sky130_fd_pr__pfet_g5v0d10v5")),
    ("x1 a b sky130_fd_pr__res_xhigh_po_0p35 L=2", None),
    ("r1 a b 1k", None),
])
def test_a_rating_is_read_from_the_model_name(text, rated):
    from liens import ngspice

    assert ngspice.rated_supply(text) == rated


# the comparator's runner: paths with a space

def test_paths_with_a_space_are_included(tmp_path):
    folder = tmp_path / "with space"
    folder.mkdir()
    cells = folder / "mismatch pair.spice"
    cells.write_text(PAIR.read_text())
    environment = signoff_environment(folder, "1.2")
    found = figures(comparator_run(DECK, "--signoff", "--cells", cells, env=environment))
    assert sorted(found) == ["id_a_ua", "id_b_ua"]
    assert f'.include "{cells}"' in (folder / "signoff_dir/run.sp").read_text().splitlines()


def test_a_kit_path_with_a_space_is_read(tmp_path):
    kit = tmp_path / "kit root"
    kit.mkdir()
    (kit / "sky130A").symlink_to(Path(os.environ["PDK_ROOT"]) / "sky130A")
    done = comparator_run(DECK, tmp_path / "run", "--cells", PAIR, env=dict(os.environ, PDK_ROOT=str(kit)))
    assert done.returncode == 0, done.stderr
    assert sorted(figures(done)) == ["id_a_ua", "id_b_ua"]


# the command benches

def inner_port_bench(script, environment):
    return subprocess.run([sys.executable, script], capture_output=True, text=True, timeout=120, env=environment,
                          cwd=ROOT)


@pytest.mark.parametrize("script", [LOAD, CIN_BIAS], ids=["load", "cin_bias"])
def test_a_command_bench_outside_signoff_is_refused(script):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    refused(inner_port_bench(script, environment), "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR not set")


@pytest.mark.parametrize("variable", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
@pytest.mark.parametrize("script", [LOAD, CIN_BIAS], ids=["load", "cin_bias"])
def test_a_command_bench_with_a_missing_file_is_refused(tmp_path, script, variable):
    environment = signoff_environment(tmp_path, netlist=PAIR)
    environment[variable] = str(tmp_path / "absent.spice")
    refused(inner_port_bench(script, environment), f"{variable} {tmp_path / 'absent.spice'} is not a file")
    assert not list((tmp_path / "signoff_dir").iterdir())


@pytest.mark.parametrize("script, cell", [(LOAD, "cim_bitcell"), (CIN_BIAS, "cim_comparator")], ids=["load", "cin_bias"])
def test_a_command_bench_on_another_cell_is_refused(tmp_path, script, cell):
    environment = signoff_environment(tmp_path, netlist=PAIR)
    refused(inner_port_bench(script, environment), f"defines .subckt {cell} 0 times")
    assert not list((tmp_path / "signoff_dir").iterdir())


# the cell benches' driver

@pytest.mark.parametrize("text, words", [
    (None, "no configuration"),
    ("name = [\n", "signoff validate"),
    ('include = "signoff/cim_column.limits.toml"\n', "has no bench read, load, drive, write, disturb"),
], ids=["missing", "garbled", "without benches"])
def test_a_bad_configuration_starts_no_run(tmp_path, text, words):
    config = tmp_path / "config.toml"
    if text is not None:
        config.write_text(text)
    done = subprocess.run([CELLS_RUN, "2", "--config", config], capture_output=True, text=True, timeout=600)
    refused(done, words)
    assert done.stdout == ""
