import math
import re
import time

import klayout.db as kdb
import pytest

from liens import extract, primitives
from liens import tech as techfile
from liens.extract import ExtractError

import handcalc

REQUESTS = [("nlvt", 0.15, 1.2, 4), ("plvt", 0.35, 2.0, 4), ("nnvt", 0.5, 1.5, 2)]


def base(net):
    return net.split(".")[0]


@pytest.mark.parametrize("request_args", REQUESTS)
def test_devices_match_the_request(extracted, request_args):
    device, l, width, fingers = request_args
    record, netlist = extracted(*request_args)
    assert len(netlist.devices) == fingers
    for item in netlist.devices:
        assert item.model == record.model
        assert item.params["w"] == pytest.approx(width, abs=1e-6)
        assert item.params["l"] == pytest.approx(l, abs=1e-6)
        assert {base(item.nets[1]), base(item.nets[3])} == {"G", "B"}
        assert {base(item.nets[0]), base(item.nets[2])} == {"S", "D"}


@pytest.mark.parametrize("request_args", REQUESTS)
def test_diffusion_areas_against_hand_calculation(extracted, request_args):
    device, l, width, fingers = request_args
    _, netlist = extracted(*request_args)
    tech = techfile.load()

    # every stripe is one contact wide plus the contact-to-gate space on each side
    stripe = tech.rules["licon.1"] + 2 * tech.rules["licon.11"]
    source_stripes = fingers // 2 + 1
    drain_stripes = (fingers + 1) // 2
    area = {"S": 0.0, "D": 0.0}
    for item in netlist.devices:
        area[base(item.nets[0])] += item.params["ad"]
        area[base(item.nets[2])] += item.params["as"]
    assert area["S"] == pytest.approx(source_stripes * stripe * width, rel=0.01)
    assert area["D"] == pytest.approx(drain_stripes * stripe * width, rel=0.01)


@pytest.mark.parametrize("width", [1.2, 4.0])
def test_gate_resistance_against_hand_calculation(extracted, width):
    record, netlist = extracted("nlvt", 0.15, width, 4)
    expected = handcalc.gate_resistance_ohm(0.15, width, record.fingers)
    assert extract.gate_resistance(netlist) == pytest.approx(expected, rel=0.15)


def test_two_sided_gate_has_less_resistance(extracted):
    _, one = extracted("nlvt", 0.15, 4.0, 4)
    _, two = extracted("nlvt", 0.15, 4.0, 4, "both_sides")
    assert len(two.devices) == 4
    assert extract.gate_resistance(two) < extract.gate_resistance(one)


def write_cell(tmp_path, cell):
    gds = tmp_path / f"{cell.name}.gds"
    cell.layout().write(str(gds))
    return gds


def test_primitive_without_gate_port_fails(tmp_path):
    tech = techfile.load()
    cell = primitives.draw("nlvt", 0.15, 1.2, 4, ports=False)
    record = primitives.described(cell)
    primitives.label(cell, tech, "D", record.drain_pin)
    primitives.label(cell, tech, "S", record.source_strap)
    primitives.label(cell, tech, "B", record.ring_pin)
    with pytest.raises(ExtractError, match="port G missing"):
        extract.extract(write_cell(tmp_path, cell), cell.name, tmp_path)


def test_missing_magic_fails(tmp_path):
    cell = primitives.draw("nlvt", 0.15, 1.2, 2)
    with pytest.raises(ExtractError, match="magic is not on PATH"):
        extract.extract(write_cell(tmp_path, cell), cell.name, tmp_path, magic="magic-not-installed")


def test_layout_without_device_fails(tmp_path):
    tech = techfile.load()
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell("metal_only")
    pin = kdb.Box(0, 0, 2000, 400)
    cell.shapes(layout.layer(*tech.layers["met1"])).insert(pin)
    for name in ("G", "D", "S", "B"):
        primitives.label(cell, tech, name, pin.moved(0, 1000 * "GDSB".index(name)))
        cell.shapes(layout.layer(*tech.layers["met1"])).insert(pin.moved(0, 1000 * "GDSB".index(name)))
    with pytest.raises(ExtractError, match="holds no device"):
        extract.extract(write_cell(tmp_path, cell), cell.name, tmp_path)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(ExtractError, match=r"magic could not read \S*/garbled\.gds at byte 4: Unexpected record type"):
        extract.extract(gds, "garbled", tmp_path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ExtractError, match="no GDS"):
        extract.extract(tmp_path / "absent.gds", "absent", tmp_path)


def test_wrong_top_cell_fails(tmp_path):
    cell = primitives.draw("nlvt", 0.15, 1.2, 2)
    gds = write_cell(tmp_path, cell)
    message = rf"cell no_such_cell is not in {re.escape(str(gds))}, which holds {cell.name};"
    with pytest.raises(ExtractError, match=message):
        extract.extract(gds, "no_such_cell", tmp_path)


def test_empty_cell_name_fails(tmp_path):
    cell = primitives.draw("nlvt", 0.15, 1.2, 2)
    with pytest.raises(ExtractError, match="'' is not a cell name"):
        extract.extract(write_cell(tmp_path, cell), "", tmp_path)


def test_gds_in_a_folder_with_a_space_extracts(tmp_path):
    folder = tmp_path / 'gds folder $[x] "q" {y'
    folder.mkdir()
    cell = primitives.draw("nlvt", 0.15, 1.2, 2)
    netlist = extract.extract(write_cell(folder, cell), cell.name, folder / "extracted here")
    assert len(netlist.devices) == 2
    assert netlist.path == folder / "extracted here" / f"{cell.name}.spice"


@pytest.mark.parametrize("inside", [False, True])
def test_extraction_folder_that_is_a_file_fails(tmp_path, inside):
    cell = primitives.draw("nlvt", 0.15, 1.2, 2)
    gds = write_cell(tmp_path, cell)
    taken = tmp_path / "taken"
    taken.write_text("")
    folder = taken / "run" if inside else taken
    message = "cannot make the extraction folder" if inside else "the extraction folder .*taken is a file"
    with pytest.raises(ExtractError, match=message):
        extract.extract(gds, cell.name, folder)


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    cell = primitives.draw("nlvt", 0.15, 1.2, 2)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ExtractError, match="PDK_ROOT is not set"):
        extract.extract(write_cell(tmp_path, cell), cell.name, tmp_path)


def test_pdk_root_without_magicrc_fails(tmp_path, monkeypatch):
    cell = primitives.draw("nlvt", 0.15, 1.2, 2)
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ExtractError, match="the kit's magicrc is missing: .*nokit/sky130A/"):
        extract.extract(write_cell(tmp_path, cell), cell.name, tmp_path)


def fake_magic(tmp_path, body):
    """An executable that stands in for magic and runs a shell script body."""
    path = tmp_path / "fake_magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def run_fake_magic(tmp_path, body, **options):
    cell = primitives.draw("nlvt", 0.15, 1.2, 2)
    gds = write_cell(tmp_path, cell)
    return extract.extract(gds, cell.name, tmp_path / "run", magic=fake_magic(tmp_path, body), **options)


def test_magic_exiting_non_zero_fails(tmp_path):
    with pytest.raises(ExtractError, match=r"magic exited 3 on liens_nlvt_\w+; see \S*/run/magic\.out"):
        run_fake_magic(tmp_path, "echo licence lost\nexit 3")
    assert "licence lost" in (tmp_path / "run" / "magic.out").read_text()


def test_magic_killed_by_a_signal_fails(tmp_path):
    with pytest.raises(ExtractError, match="magic was killed by signal 9"):
        run_fake_magic(tmp_path, "kill -9 $$")


def test_magic_that_cannot_start_fails(tmp_path):
    path = tmp_path / "fake_magic"
    path.write_bytes(b"\x7fELF not a program")
    path.chmod(0o755)
    cell = primitives.draw("nlvt", 0.15, 1.2, 2)
    with pytest.raises(ExtractError, match="magic could not be started"):
        extract.extract(write_cell(tmp_path, cell), cell.name, tmp_path / "run", magic=str(path))


# Magic 8.3.629 prints these lines and exits 0 when Tcl or Magic refuses a line of extract.tcl.
@pytest.mark.parametrize("line", [
    'Error parsing "extract.tcl": invalid command name "bogus_command"',
    'Wrong number of arguments in "gds" command.  Try ":gds help" for help.',
])
def test_magic_stopping_on_the_script_fails(tmp_path, line):
    with pytest.raises(ExtractError, match=f"magic stopped on extract.tcl for liens_nlvt_\\w+: {re.escape(line)}"):
        run_fake_magic(tmp_path, f"echo '{line}'")


def test_extraction_timeout_fails(tmp_path):
    # The sleep is a child of the shell, so the time-out must end the whole session of the fake.
    start = time.monotonic()
    with pytest.raises(ExtractError, match=r"magic did not finish liens_nlvt_\w+ within 0.5 s"):
        run_fake_magic(tmp_path, "sleep 30", timeout=0.5)
    assert time.monotonic() - start < 5



NETLIST = """\
* test netlist
.subckt top G D S B
X0 D G.t0 S B sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 D G.t1 S B sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
{resistors}
C0 G B 1f
.ends
"""


def test_gate_resistance_of_a_known_network():
    netlist = extract.parse(NETLIST.format(resistors="R0 G G.t0 100\nR1 G.t1 G 300"), "top")
    assert extract.gate_resistance(netlist) == pytest.approx(75.0)
    assert extract.net_capacitance(netlist, "G") * 1e15 == pytest.approx(1.0)


def test_gate_net_without_resistor_fails():
    netlist = extract.parse(NETLIST.format(resistors="R0 D D.n0 10"), "top")
    with pytest.raises(ExtractError, match="no extracted resistor"):
        extract.judge(netlist, ("G", "D", "S", "B"), ("G",))


def test_netlist_without_devices_fails():
    netlist = extract.parse(".subckt top G D S B\nR0 G G.n0 5\n.ends\n", "top")
    with pytest.raises(ExtractError, match="holds no device"):
        extract.judge(netlist, ("G", "D", "S", "B"), ("G",))


def test_unparsed_netlist_line_fails():
    with pytest.raises(ExtractError, match="unparsed line"):
        extract.parse(".subckt top G D S B\nQ0 a b c npn\n.ends\n", "top")


def test_garbled_value_fails():
    with pytest.raises(ExtractError, match="unparsed value"):
        extract.parse(".subckt top G D S B\nR0 G G.n0 5x5\n.ends\n", "top")


def test_missing_subcircuit_fails():
    with pytest.raises(ExtractError, match="no subcircuit top"):
        extract.parse(".subckt other G D S B\n.ends\n", "top")


@pytest.mark.parametrize("text, message", [
    (".subckt liens_sweep_plvt G1 D1 S B\nX0 D1 G1 S B sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35\nC0 G1 B 1f\n.ends\n",
     "the extracted netlist has no subcircuit liens_sweep_nlvt; it holds liens_sweep_plvt$"),
    ("X0 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15\n",
     "the extracted netlist has no subcircuit liens_sweep_nlvt; it holds no subcircuit$"),
])
def test_netlist_of_another_cell_names_the_missing_subcircuit(text, message):
    with pytest.raises(ExtractError, match=message):
        extract.parse(text, "liens_sweep_nlvt")


def network(resistors):
    return extract.parse(NETLIST.format(resistors=resistors), "top")


def test_gate_resistance_without_a_gate_terminal_fails():
    with pytest.raises(ExtractError, match="no gate terminal on net D"):
        extract.gate_resistance(network("R0 G G.t0 100\nR1 G.t1 G 300\nR2 D D.n0 10"), "D")


def test_gate_resistance_of_an_unknown_port_fails():
    with pytest.raises(ExtractError, match="no port G7 in the extracted netlist"):
        extract.gate_resistance(network("R0 G G.t0 100\nR1 G.t1 G 300"), "G7")


def test_gate_resistance_through_an_open_resistor_fails():
    netlist = network("R0 G G.n0 10\nR1 G.n0 G.t0 100\nR2 G.n0 G.t1 100")
    netlist.resistors[0] = ("R0", "G", "G.n0", math.inf)
    with pytest.raises(ExtractError, match="resistor of inf ohm between G and G.n0"):
        extract.gate_resistance(netlist)


@pytest.mark.parametrize("resistors, message", [
    ("R0 G G.n0 1\nR1 G.n0 G.t0 1e300\nR2 G.n0 G.t1 1e300", "the resistor network of G is singular"),
    ("R0 G G.n0 1e300\nR1 G.n0 G.t0 100\nR2 G.n0 G.t1 100", "numerically singular, condition number 2e"),
    ("R0 G G.t0 1e-308\nR1 G G.t1 1e-308", "numerically singular, condition number"),
    ("R0 G G.t0 1e300\nR1 G G.t1 1e300", "gives 5e[+]299 ohm, which is no gate wiring"),
])
def test_gate_resistance_of_a_singular_network_fails(resistors, message):
    with pytest.raises(ExtractError, match=message):
        extract.gate_resistance(network(resistors))


def test_gate_resistance_beside_a_huge_resistor_is_kept():
    netlist = network("R0 G G.t0 100\nR1 G.t1 G 300\nR2 G G.t0 1e300")
    assert extract.gate_resistance(netlist) == pytest.approx(75.0)


def test_gate_port_that_is_not_a_port_fails():
    text = NETLIST.format(resistors="R0 G G.t0 100\nR1 G.t1 G 300").replace(".subckt top G D S B", ".subckt top D S B")
    netlist = extract.parse(text, "top")
    with pytest.raises(ExtractError, match="port G missing"):
        extract.judge(netlist, ("D", "S", "B"), ("G",))


def test_gate_apart_from_the_gate_port_fails():
    netlist = network("R0 G G.t0 100\nR1 G.t1 G.n1 300")
    with pytest.raises(ExtractError, match="the gate of X1 has no extracted resistor to gate port G"):
        extract.judge(netlist, ("G", "D", "S", "B"), ("G",))


def test_port_joined_to_no_device_fails():
    text = NETLIST.format(resistors="R0 G G.t0 100\nR1 G.t1 G 300").replace(" D G.", " N1 G.")
    netlist = extract.parse(text, "top")
    with pytest.raises(ExtractError, match="port D is joined to no device terminal"):
        extract.judge(netlist, ("G", "D", "S", "B"), ("G",))


def test_net_capacitance_of_an_unknown_port_fails():
    with pytest.raises(ExtractError, match="no port G7 in the extracted netlist"):
        extract.net_capacitance(network("R0 G G.t0 100\nR1 G.t1 G 300"), "G7")


def test_net_without_capacitance_fails():
    with pytest.raises(ExtractError, match="no extracted capacitance on net D"):
        extract.net_capacitance(network("R0 G G.t0 100\nR1 G.t1 G 300"), "D")


@pytest.mark.parametrize("body, message", [
    ("X0 D G sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15", "device X0 has 2 nets, where a MOS device has drain, gate"),
    ("X0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15", "device X0 has 0 nets"),
    ("R0 G G.n0", "element line without two nets and one value"),
    ("C0 G B 1f 2f", "element line without two nets and one value"),
    ("R0 G G.n0 .", "unparsed value '.'"),
    ("R0 G G.n0 1.2.3", "unparsed value '1.2.3'"),
    ("R0 G G.n0 1e999", "value '1e999' is out of floating-point range"),
])
def test_malformed_netlist_line_fails(body, message):
    with pytest.raises(ExtractError, match=message):
        extract.parse(f".subckt top G D S B\n{body}\n.ends\n", "top")


@pytest.mark.parametrize("text, message", [
    (".subckt top G D S B\n.ends\nR0 G G.n0 5\n", "device line outside subcircuit top: 'R0 G G.n0 5'"),
    (".subckt top G D S B\n.ends\n.subckt top G D S B\n.ends\n", "holds subcircuit top twice"),
    (".subckt\n.subckt top G D S B\n.ends\n", "subcircuit line without a name"),
])
def test_misplaced_subcircuit_lines_fail(text, message):
    with pytest.raises(ExtractError, match=message):
        extract.parse(text, "top")


def lumped_gate_wiring(tmp_path, device, l, width, fingers):
    cell = primitives.draw(device, l, width, fingers)
    netlist = extract.extract(write_cell(tmp_path, cell), cell.name, tmp_path, resistance=False)
    assert not netlist.resistors
    return primitives.described(cell), cell, netlist


def test_gate_wiring_against_hand_calculation(tmp_path):
    record, cell, netlist = lumped_gate_wiring(tmp_path, "nlvt", 0.15, 1.2, 16)
    hand_af = handcalc.gate_wiring_af(cell, record)
    to_body_af = sum(value for _, a, b, value in netlist.capacitors if {a, b} == {"G", "B"}) * 1e18
    assert to_body_af == pytest.approx(hand_af, rel=0.2)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: Magic 8.3.629 extresist adds its node capacitance on top of the lumped capacitance "
    "of the net, and on the gate it counts poly over the channel, so the RC netlist carries more"))
def test_resistive_netlist_keeps_the_gate_wiring(extracted, tmp_path):
    _, netlist = extracted("nlvt", 0.15, 4.0, 4)
    _, _, lumped = lumped_gate_wiring(tmp_path, "nlvt", 0.15, 4.0, 4)
    resistive_ff = extract.net_capacitance(netlist, "G") * 1e15
    lumped_ff = extract.net_capacitance(lumped, "G") * 1e15
    assert resistive_ff == pytest.approx(lumped_ff, rel=0.05)


CAPACITANCE = ".subckt top G B S\nX0 S G.t0 S B nfet w=1 l=1\nR0 G G.t0 5\nC0 G B 1f\nC1 G.t0 B 2f\nC2 G S 4f\n.ends\n"


def test_capacitance_between_counts_every_piece():
    netlist = extract.parse(CAPACITANCE, "top")
    assert extract.capacitance_between(netlist, "G", "B") * 1e15 == pytest.approx(3.0)
    assert extract.capacitance_between(netlist, "B", "G") * 1e15 == pytest.approx(3.0)
    assert extract.capacitance_between(netlist, "S", "G") * 1e15 == pytest.approx(4.0)


def test_capacitance_between_unjoined_nets_fails():
    netlist = extract.parse(CAPACITANCE, "top")
    with pytest.raises(ExtractError, match="no extracted capacitance between S and B"):
        extract.capacitance_between(netlist, "S", "B")
    with pytest.raises(ExtractError, match="no port X"):
        extract.capacitance_between(netlist, "G", "X")


SOURCES = """\
.subckt top G D S B
X0 S.t0 G D.t0 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 D.t1 G S.t1 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
{resistors}
.ends
"""
SOURCE_NETWORK = "R0 S S.n0 10\nR1 S.n0 S.t0 40\nR2 S.n0 S.t1 60\nR3 D D.t0 5\nR4 D.t1 D 15"


def test_source_resistance_of_a_known_network():
    # 10 ohm to a node that reaches the two tied sources through 40 and 60 ohm, and
    # drains on 5 and 15 ohm, with one source in the drain position as Magic may write it
    netlist = extract.parse(SOURCES.format(resistors=SOURCE_NETWORK), "top")
    assert extract.source_resistance(netlist) == pytest.approx(10 + 40 * 60 / 100)
    assert extract.source_resistance(netlist, "D") == pytest.approx(5 * 15 / 20)


@pytest.mark.parametrize("text, port, message", [
    (SOURCES.format(resistors=SOURCE_NETWORK), "S7", "no port S7 in the extracted netlist"),
    (SOURCES.format(resistors=SOURCE_NETWORK), "G", "no source or drain terminal on net G"),
    (SOURCES.format(resistors="R0 S S.n0 10").replace("S.t0", "S"), "S", "a source or drain terminal sits on port S itself"),
    (SOURCES.format(resistors="R0 S S.n0 1\nR1 S.n0 S.t0 1e300\nR2 S.n0 S.t1 1e300"), "S",
     "the resistor network of S is singular"),
    (SOURCES.format(resistors="R0 S S.t0 1e300\nR1 S S.t1 1e300"), "S", "gives 5e[+]299 ohm, which is no wiring"),
])
def test_source_resistance_of_a_broken_network_fails(text, port, message):
    with pytest.raises(ExtractError, match=message):
        extract.source_resistance(extract.parse(text, "top"), port)


def test_source_resistance_through_an_open_resistor_fails():
    netlist = extract.parse(SOURCES.format(resistors=SOURCE_NETWORK), "top")
    netlist.resistors[1] = ("R1", "S.n0", "S.t0", math.inf)
    with pytest.raises(ExtractError, match="resistor of inf ohm between S.n0 and S.t0"):
        extract.source_resistance(netlist)
