import importlib.util
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "benches/comparator/run"
OFFSET = ROOT / "benches/offset.spice"
LATCH_SHARE = ROOT / "benches/comparator/latch_share.spice"
OFFSET_TOP = ROOT / "benches/comparator/offset_top.spice"
PAIR_BIAS = ROOT / "benches/comparator/pair_bias.spice"
CIN_BIAS = ROOT / "benches/comparator/cin_bias.py"
# the kit's inverter that DOUT drives in offset_top.spice; signoff extracts it from the kit's layout
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
INSTANCE = "xdut inp inn clk dout vdd 0 cim_comparator"
MEASURE = "meas tran dout_end find v(dout) at=$t_end"

# bias of the input pair when the latch n devices begin to conduct at 0.8 V, from benches/comparator/pair_bias.spice
DECISION_VGS = 0.69
DECISION_VDS = 0.69
SHIFT_MV = 10
# The estimate lay 18 % above the simulated MNP share at 0.8 V and 13 % above it at 1.0 V, where the
# pair is also still saturated when MNP conducts (Vgs 0.78 V, Vds 0.58 V).
ESTIMATE_TOLERANCE = 0.2


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    done = subprocess.run([ROOT / "xschem/netlist", folder], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return folder / "cim_comparator.spice"


def run(deck_text, folder, cells=()):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.spice"
    deck.write_text(deck_text)
    command = [RUN, deck, folder / "run", *[item for path in cells for item in ("--cells", path)]]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name.strip(), float(value))
    return done, figures


def one_level(text, level):
    assert text.count("foreach level 1.18 1.0 0.8") == 1
    return text.replace("foreach level 1.18 1.0 0.8", f"foreach level {level}")


def searched(deck):
    """The deck's text at one level, the figure its search prints, and whether it needs the kit's cells."""
    if deck == "offset":
        return one_level(OFFSET.read_text(), "1.0"), "offset_mv", False
    return OFFSET_TOP.read_text(), "offset_top_mv", True


@pytest.fixture
def cells(netlist):
    return lambda kit: [netlist, STANDARD_CELLS] if kit else [netlist]


@pytest.mark.parametrize("deck", ["offset", "offset_top"])
@pytest.mark.parametrize("planted_mv", [3, -3])
def test_the_search_finds_a_planted_offset(cells, tmp_path, deck, planted_mv):
    text, figure, kit = searched(deck)
    assert text.count(INSTANCE) == 1
    text = text.replace(INSTANCE, f"vplant inp inp_dut {planted_mv}m\n" + INSTANCE.replace(" inp ", " inp_dut "))
    done, figures = run(text, tmp_path, cells(kit))
    assert done.returncode == 0, done.stderr
    assert abs(figures[figure] - planted_mv) < 0.3


@pytest.mark.parametrize("deck", ["offset", "offset_top"])
def test_tied_inputs_never_flip_and_fail_the_run(cells, tmp_path, deck):
    text, figure, kit = searched(deck)
    done, figures = run(text.replace(INSTANCE, INSTANCE.replace(" inn ", " inp ")), tmp_path, cells(kit))
    assert done.returncode != 0
    assert figure not in figures
    assert "does not flip" in (tmp_path / "run/run.log").read_text()


@pytest.mark.parametrize("deck", ["offset", "offset_top"])
def test_a_garbled_measure_fails_the_run(cells, tmp_path, deck):
    text, figure, kit = searched(deck)
    assert MEASURE in text
    done, figures = run(text.replace(MEASURE, MEASURE.replace(" find ", " fnd ")), tmp_path, cells(kit))
    assert done.returncode != 0
    assert figure not in figures


def test_a_missing_cell_netlist_fails_the_run(tmp_path):
    done, figures = run(OFFSET.read_text(), tmp_path, [tmp_path / "absent.spice"])
    assert done.returncode != 0
    assert not figures


def test_the_top_level_deck_takes_clk_from_kit_devices_and_its_level_from_the_supply():
    text = OFFSET_TOP.read_text()
    statements = [line.split() for line in text.splitlines() if line.strip() and line[0] not in "*+."]
    driving_clk = [tokens[0] for tokens in statements if "clk" in tokens[1:3] and tokens[0].lower() != "xdut"]
    assert driving_clk == ["xclock"]
    driver = re.search(r"(?ms)^\.subckt clock_driver in out vdd vss$(.*?)^\.ends$", text)
    assert driver
    models = [line.split()[5] for line in driver[1].strip().splitlines()]
    assert models == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"] * 2
    assert "vinp inp 0 {vdd - 0.02 + d/2}" in text
    assert "vinn inn 0 {vdd - 0.02 - d/2}" in text


@pytest.fixture
def renamed(netlist, tmp_path):
    """The comparator's netlist with MNP under another name, as an extracted netlist has it."""
    path = tmp_path / "renamed.spice"
    path.write_text(netlist.read_text().replace("XMNP ", "X5 ", 1))
    return path


def test_a_shifted_copy_needs_the_schematic_names(renamed, tmp_path):
    command = [RUN, LATCH_SHARE, tmp_path / "run", "--shifted", "--cells", renamed]
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no device XMNP" in done.stderr
    assert not (tmp_path / "run/run.log").exists()


def thresholds(tmp_path):
    """Thresholds of the input device at its decision bias and of a latch n device, from ngspice's op."""
    deck = f"""thresholds
vgate_input gate_input 0 {DECISION_VGS}
vdrain_input drain_input 0 {DECISION_VDS}
vlatch latch 0 0.6
xinput drain_input gate_input 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=4
xlatch latch latch 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4
.control
op
let vt_input = @m.xinput.msky130_fd_pr__nfet_01v8_lvt[vth]
let vt_latch = @m.xlatch.msky130_fd_pr__nfet_01v8_lvt[vth]
print vt_input vt_latch
.endc
.end
"""
    done, figures = run(deck, tmp_path / "thresholds")
    assert done.returncode == 0, done.stderr
    return figures["vt_input"], figures["vt_latch"]


def agrees_with_the_estimate(share_mv, hand_mv):
    # a raised MNP threshold slows OP, so INP must rise further and the share is positive
    return share_mv > 0 and abs(share_mv / hand_mv - 1) < ESTIMATE_TOLERANCE


@pytest.mark.parametrize("share_mv, agrees", [
    (1.0, True), (0.81, True), (0.79, False), (1.19, True), (1.21, False), (1.61, False), (-1.0, False),
])
def test_the_estimate_band(share_mv, agrees):
    assert agrees_with_the_estimate(share_mv, 1.0) is agrees


def test_a_negative_estimate_never_agrees():
    assert not agrees_with_the_estimate(1.0, -1.0)


def test_the_latch_share_agrees_with_the_hand_estimate(tmp_path):
    text = one_level(LATCH_SHARE.read_text(), "0.8")
    devices = "set devices = ( mip mnp mnn mpp mpn mrp mrn mrxp mrxn )"
    assert devices in text
    done, figures = run(text.replace(devices, "set devices = ( mnp )"), tmp_path / "share")
    assert done.returncode == 0, done.stderr
    share_mv = figures["share_mnp_lo_mv"]

    # The pair, integrating on equal capacitances at XP and XN, has built a differential of
    # (gm/Id) * Vt_latch * vin by the time XP has fallen by the latch n threshold and that device
    # turns on. A shift dVt of its threshold then counts as dVt / ((gm/Id) * Vt_latch) at the
    # input, with gm/Id = 2 / (Vgs - Vt) for the pair in strong inversion.
    vt_input, vt_latch = thresholds(tmp_path)
    gm_per_id = 2 / (DECISION_VGS - vt_input)
    hand_mv = SHIFT_MV / (gm_per_id * vt_latch)
    assert agrees_with_the_estimate(share_mv, hand_mv), (share_mv, hand_mv)


def test_the_pair_bias_bench_gives_the_bias_that_the_sizing_and_the_benches_use(netlist, tmp_path):
    done, figures = run(PAIR_BIAS.read_text(), tmp_path, [netlist])
    assert done.returncode == 0, done.stderr
    vgs, vds = tomllib.loads((ROOT / "sizing/cim_column.toml").read_text())["cim_comparator"]["MIP"]["bias"]
    constants = dict(re.findall(r"^(VGS|VDS) = (\S+)$", CIN_BIAS.read_text(), re.M))
    for printed, used in ((figures["pair_vgs_v"], vgs), (figures["pair_vds_v"], vds),
                          (figures["pair_vgs_v"], float(constants["VGS"])), (figures["pair_vds_v"], float(constants["VDS"])),
                          (figures["pair_vgs_lo_v"], DECISION_VGS), (figures["pair_vds_lo_v"], DECISION_VDS)):
        assert abs(printed - used) < 0.01, (printed, used)


def test_the_pair_bias_bench_needs_the_schematic_names(renamed, tmp_path):
    done, figures = run(PAIR_BIAS.read_text(), tmp_path / "renamed", [renamed])
    assert done.returncode != 0
    assert "pair_vgs_v" not in figures


def parameters(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".param "):
            found.update(re.findall(r"(\w+)=([\d.]+)\b(?![\w*/(])", line))
    return {name: float(value) for name, value in found.items()}


def test_the_latch_share_deck_carries_the_schematic_sizes(netlist):
    deck = parameters(LATCH_SHARE.read_text())
    sizes = {}
    for line in netlist.read_text().splitlines():
        match = re.match(r"X(\w+) .* L=(\S+) W=(\S+) nf=(\S+)", line)
        if match:
            sizes[match[1]] = tuple(float(value) for value in match.groups()[1:])
    groups = {"tail": "MT", "input": "MIP", "latch_n": "MNP", "latch_p": "MPP", "reset": "MRP", "reset_x": "MRXP"}
    assert len(sizes) == 19
    for group, instance in groups.items():
        assert (deck[f"l_{group}"], deck[f"w_{group}"], deck[f"nf_{group}"]) == sizes[instance], group
    assert (deck["l_nand"], deck["w_nand_p"], 1) == sizes["MSA1"]
    assert (deck["l_nand"], deck["w_nand_n"], 1) == sizes["MSA3"]

    # the deck's wrappers stand for the kit models
    wrappers = {"nfet": "sky130_fd_pr__nfet_01v8", "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8"}
    models = dict(re.findall(r"^(X\w+) \S+ \S+ \S+ \S+ (\S+)", netlist.read_text(), re.M))
    copy = re.search(r"(?ms)^\.subckt shifted_comparator .*?^\.ends", LATCH_SHARE.read_text())[0]
    used = dict(re.findall(r"^(X\w+) \S+ \S+ \S+ \S+ (\w+) ", copy, re.M))
    assert len(used) == 19
    assert {name: wrappers[kind] for name, kind in used.items()} == models


def inner_ports():
    spec = importlib.util.spec_from_file_location("load", ROOT / "benches/cells/load.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.with_inner_ports


CELL_TEXT = """.subckt cell A B
+ VSS
X0 a_net tail B VSS model w=1 l=1
.ends
"""


def test_inner_nets_become_ports_of_a_renamed_copy():
    copy = inner_ports()(CELL_TEXT, "cell", ["tail", "a_net"])
    assert copy.splitlines()[0] == ".subckt cell_tail_a_net A B VSS tail a_net"
    assert copy.splitlines()[-1] == ".ends cell_tail_a_net"


@pytest.mark.parametrize("text, inners, words", [
    (CELL_TEXT, ["xp"], "has no net xp"),
    (CELL_TEXT, ["b"], "already a port"),
    (CELL_TEXT.replace(".ends\n", ""), ["tail"], "has no .ends"),
    (CELL_TEXT + CELL_TEXT, ["tail"], "2 times"),
])
def test_a_copy_with_inner_ports_refuses_what_it_cannot_do(text, inners, words):
    with pytest.raises(ValueError, match=words):
        inner_ports()(text, "cell", inners)


def test_input_capacitance_at_the_decision_bias_matches_the_sizing_prediction(tmp_path):
    sizing = tomllib.loads((ROOT / "sizing/cim_column.toml").read_text())
    predicted = sizing["cim_comparator"]["MIP"]["cgg_ff"]
    done = subprocess.run(["signoff", "sim", "signoff/cim_column.toml", "cin_bias", "--corner", "tt", "-j", "1",
                           "--out", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Extracted netlists" in done.stdout, "the comparator has no layout, so the run is not extracted"
    found = re.search(r"cin_bias_ff=([-+\d.eE]+)", done.stdout)
    assert found, done.stdout
    # the extracted input also carries the INP wiring, a few fF
    assert abs(float(found[1]) / predicted - 1) < 0.1
