import klayout.db as kdb
import pytest

from liens import primitives
from liens import tech as techfile
from liens.primitives import DrawError


@pytest.mark.parametrize(
    "request_args, message",
    [
        (("plvt", 0.34, 1.2, 4), "under the device minimum 0.35"),
        (("nlvt", 0.145, 1.2, 4), "under the device minimum 0.15"),
        (("nnvt", 0.495, 1.2, 4), "under the device minimum 0.5"),
        (("nlvt", 0.15, 0.415, 4), "under 0.42 um"),
        (("nlvt", 0.15, 1.2, 0), "at least 1"),
        (("nlvt", 0.15, 1.2, 2.0), "whole number"),
        (("nfet", 0.15, 1.2, 4), "unknown device"),
        (("nlvt", 0.151, 1.2, 4), "off the 0.005 um grid"),
        (("nlvt", float("nan"), 1.2, 4), "length in um"),
    ],
)
def test_refused_requests_draw_nothing(request_args, message):
    layout = kdb.Layout()
    with pytest.raises(DrawError, match=message):
        primitives.draw(*request_args, layout=layout)
    assert layout.cells() == 0


def test_unknown_gate_style_is_refused():
    with pytest.raises(DrawError, match="gate must be one of"):
        primitives.draw("nlvt", 0.15, 1.2, 4, gate="ring")


def test_unknown_kit_is_refused():
    with pytest.raises(DrawError, match="unknown kit 'nokit'"):
        primitives.draw("nlvt", 0.15, 1.2, 4, kit="nokit")


@pytest.mark.parametrize("device, l", [("plvt", 0.35), ("nlvt", 0.15), ("nnvt", 0.5)])
def test_requests_at_the_limits_are_drawn(device, l):
    cell = primitives.draw(device, l, 0.42, 1)
    assert cell.bbox().width() > 0


def labels(cell, tech):
    layer = cell.layout().layer(*tech.layers["met1_pin"])
    found = {}
    for shape in cell.shapes(layer).each():
        if shape.is_text():
            found[shape.text_string] = shape.text_pos
    return found


@pytest.mark.parametrize("gate", ["one_side", "both_sides"])
def test_ports_are_pin_labels_on_metal1(gate):
    tech = techfile.load()
    cell = primitives.draw("nlvt", 0.15, 1.2, 4, gate)
    found = labels(cell, tech)
    assert sorted(found) == ["B", "D", "G", "S"]
    met1 = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layers["met1"])))
    for name, position in found.items():
        assert met1.interacting(kdb.Region(kdb.Box(position, position).enlarged(1, 1))).count() > 0, name


def test_primitive_without_ports_has_no_labels():
    tech = techfile.load()
    assert labels(primitives.draw("nlvt", 0.15, 1.2, 4, ports=False), tech) == {}


@pytest.mark.parametrize("fingers, ends", [(4, ("S", "S")), (3, ("S", "D"))])
def test_fingers_alternate_from_a_source(fingers, ends):
    record = primitives.described(primitives.draw("nlvt", 0.15, 1.2, fingers))
    terminals = [primitives.stripe_terminal(index) for index in range(len(record.stripes))]
    assert len(record.stripes) == fingers + 1
    assert (terminals[0], terminals[-1]) == ends
    assert all(a != b for a, b in zip(terminals, terminals[1:]))


def test_every_rule_value_has_a_name_and_a_positive_value():
    tech = techfile.load()
    assert tech.rules
    for name, value in tech.rules.items():
        assert "." in name and value > 0
