import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from liens import extract, primitives
from liens import tech as techfile
from liens.extract import ExtractError

REQUESTS = [("nlvt", 0.15, 1.2, 4), ("plvt", 0.35, 2.0, 4), ("nnvt", 0.5, 1.5, 2)]


def kit_extract_value(pattern):
    """One number of the extract section of the kit's Magic technology file."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech").read_text()
    match = re.search(r"^\s*" + pattern + r"\s+([0-9.]+)", text, re.M)
    assert match, pattern
    return float(match.group(1))


def kit_resistance():
    """Poly sheet resistance and one poly contact, in ohm."""
    return kit_extract_value(r"resist \(allpolynonres\)/active") / 1000, kit_extract_value(r"contact pc,xpc") / 1000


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
    tech = techfile.load()
    sheet, contact = kit_resistance()

    # Magic ties each finger at its middle, so the poly path is the bar-to-diffusion gap plus half the width
    extension = tech.rules["licon.14"] - tech.rules["licon.8"]
    finger = sheet * (extension + width / 2) / 0.15 + contact
    expected = finger / record.fingers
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
    with pytest.raises(ExtractError):
        extract.extract(gds, "garbled", tmp_path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ExtractError, match="no GDS"):
        extract.extract(tmp_path / "absent.gds", "absent", tmp_path)


def test_wrong_top_cell_fails(tmp_path):
    cell = primitives.draw("nlvt", 0.15, 1.2, 2)
    with pytest.raises(ExtractError):
        extract.extract(write_cell(tmp_path, cell), "no_such_cell", tmp_path)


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


def lumped_gate_wiring(tmp_path, device, l, width, fingers):
    cell = primitives.draw(device, l, width, fingers)
    netlist = extract.extract(write_cell(tmp_path, cell), cell.name, tmp_path, resistance=False)
    assert not netlist.resistors
    return primitives.described(cell), cell, netlist


def test_gate_wiring_against_hand_calculation(tmp_path):
    record, cell, netlist = lumped_gate_wiring(tmp_path, "nlvt", 0.15, 1.2, 16)
    tech = techfile.load()
    layout = cell.layout()

    def region(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layers[name]))).merged()

    # poly outside the channel and the gate strap where no poly lies under it, each with
    # its area and fringe capacitance to substrate from the kit's Magic extract section
    poly = region("poly")
    field_poly = poly - region("diff")
    strap = region("met1").interacting(kdb.Region(record.gate_strap))
    open_strap = strap - poly
    dbu = tech.dbu
    poly_area, poly_fringe = (kit_extract_value(rf"default{kind}\s+\*poly active") for kind in ("areacap", "perimeter"))
    metal_area, metal_fringe = (kit_extract_value(rf"default{kind}\s+allm1 metal1") for kind in ("areacap", "perimeter"))
    hand_af = (
        poly_area * field_poly.area() * dbu**2 + poly_fringe * field_poly.perimeter() * dbu
        + metal_area * open_strap.area() * dbu**2 + metal_fringe * strap.perimeter() * dbu
    )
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
