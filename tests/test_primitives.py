import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import numpy
import pytest

from liens import ngspice, primitives
from liens import tech as techfile
from liens.primitives import DrawError

CELL_NAME = re.compile(r"liens_[a-z]+_l[0-9]+(p[0-9]+)?_w[0-9]+(p[0-9]+)?_nf[0-9]+(_2g)?(_ringless)?")
DEVICES = ("nlvt", "plvt", "nnvt", "nsvt", "psvt")
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")


def assert_draws_nothing(request_args, message):
    layout = kdb.Layout()
    with pytest.raises(DrawError, match=message):
        primitives.draw(*request_args, layout=layout)
    assert layout.cells() == 0


@pytest.mark.parametrize(
    "request_args, message",
    [
        (("plvt", 0.34, 1.2, 4), "under the device minimum 0.35"),
        (("nlvt", 0.145, 1.2, 4), "under the device minimum 0.15"),
        (("nnvt", 0.495, 1.2, 4), "under the device minimum 0.5"),
        (("nsvt", 0.145, 1.2, 4), r"under the device minimum 0\.15 um \(poly\.1a\)"),
        (("psvt", 0.145, 1.2, 4), r"under the device minimum 0\.15 um \(poly\.1a\)"),
        (("nsvt", 0.15, 0.415, 4), "under 0.42 um"),
        (("psvt", 0.15, 0.415, 4), "under 0.42 um"),
        (("psvt", 0.15, 1.2, 0), "at least 1"),
        (("nsvt", 0.151, 1.2, 4), "off the 0.005 um grid"),
        (("nlvt", 0.15, 0.415, 4), "under 0.42 um"),
        (("nlvt", 0.15, 1.2, 0), "at least 1"),
        (("nlvt", 0.15, 1.2, 2.0), "whole number"),
        (("nlvt", 0.15, 1.2, numpy.float64(2.0)), "whole number"),
        (("nlvt", 0.15, 1.2, True), "whole number"),
        (("nfet", 0.15, 1.2, 4), "unknown device"),
        ((["nlvt"], 0.15, 1.2, 4), "unknown device"),
        (("nlvt", 0.151, 1.2, 4), "off the 0.005 um grid"),
        (("nlvt", float("nan"), 1.2, 4), "length in um"),
        (("nlvt", True, 1.2, 4), "length in um"),
        (("nlvt", 0.15, True, 4), "length in um"),
        (("nlvt", "0.15", 1.2, 4), "length in um"),
    ],
)
def test_refused_requests_draw_nothing(request_args, message):
    assert_draws_nothing(request_args, message)


@pytest.mark.parametrize(
    "request_args, message",
    [
        (("nlvt", 150, 1.2, 4), r"L = 150 um is outside 0\.15 to 20\.2 um"),
        (("nlvt", 20.2, 0.42, 1), r"L = 20\.2 um is outside 0\.15 to 20\.2 um"),
        (("plvt", 20.2, 0.42, 1), r"L = 20\.2 um is outside 0\.35 to 20\.2 um"),
        (("nnvt", 0.91, 0.42, 1), r"L = 0\.91 um is outside 0\.5 to 0\.908 um"),
        (("nlvt", 0.15, 1010, 1), r"unit width 1010 um is outside 0\.42 to 1010 um"),
        (("plvt", 0.35, 1010, 1), r"unit width 1010 um is outside 0\.42 to 1010 um"),
        (("nnvt", 0.5, 101, 1), r"unit width 101 um is outside 0\.42 to 101 um"),
        (("nsvt", 20.2, 0.42, 1), r"L = 20\.2 um is outside 0\.15 to 20\.2 um, the range that the bins of "
                                  r"sky130_fd_pr__nfet_01v8 cover, its top edge left out"),
        (("psvt", 20.2, 0.42, 1), r"L = 20\.2 um is outside 0\.15 to 20\.2 um, the range that the bins of "
                                  r"sky130_fd_pr__pfet_01v8 cover, its top edge left out"),
        (("nsvt", 0.15, 1010, 1), r"unit width 1010 um is outside 0\.42 to 1010 um"),
        (("psvt", 0.15, 1010, 1), r"unit width 1010 um is outside 0\.42 to 1010 um"),
        (("nlvt", 20.205, 0.42, 1), r"L = 20\.205 um is outside 0\.15 to 20\.2 um"),
        (("nlvt", 0.15, 1010.005, 1), r"unit width 1010\.005 um is outside 0\.42 to 1010 um"),
        (("nlvt", 0.15, 1e6, 4), r"unit width 1000000\.0 um is outside 0\.42 to 1010 um"),
    ],
)
def test_requests_past_the_model_bins_draw_nothing(request_args, message):
    assert_draws_nothing(request_args, message)


@pytest.mark.parametrize(
    "request_args, message",
    [
        (("psvt", 20.195, 0.42, 1), r"psvt: L = 20\.195 um at unit width 0\.42 um lies in L 19\.965 to 20\.2 um, "
                                    r"W 0\.42 to 0\.55 um, where the card of sky130_fd_pr__pfet_01v8 fails ngspice's "
                                    r"parameter check at ss \(refused\)"),
        (("psvt", 19.555, 0.505, 2), r"lies in L 6\.31 to 19\.555 um, W 0\.505 to 0\.55 um, .* at ff"),
        (("psvt", 5.555, 1.04, 2), r"lies in L 5\.555 to 20\.2 um, W 1 to 1\.04 um, .* at ss"),
        (("psvt", 7.98, 6.97, 2), r"lies in L 7\.98 to 20\.2 um, W 6\.97 to 7 um, .* at ff"),
        (("nsvt", 18.8, 0.43, 2), r"lies in L 18\.8 to 20\.2 um, W 0\.42 to 0\.43 um, where the card of "
                                  r"sky130_fd_pr__nfet_01v8 fails .* at ss"),
        (("plvt", 0.89, 0.54, 2), r"lies in L 0\.89 to 20\.2 um, W 0\.54 to 0\.55 um, where the card of "
                                  r"sky130_fd_pr__pfet_01v8_lvt fails .* at ff"),
    ],
)
def test_requests_where_the_card_fails_draw_nothing(request_args, message):
    assert_draws_nothing(request_args, message)
    with pytest.raises(DrawError, match=message):
        primitives.check_request(*request_args, "one_side", "sky130")


@pytest.mark.parametrize(
    "device, l, width",
    [("psvt", 19.96, 0.42), ("psvt", 20.195, 0.555),
     ("psvt", 6.305, 0.545), ("psvt", 19.56, 0.545), ("psvt", 8.0, 0.5), ("psvt", 8.0, 0.555),
     ("psvt", 5.55, 1.0), ("psvt", 8.0, 0.995), ("psvt", 8.0, 1.045),
     ("psvt", 7.975, 6.995), ("psvt", 8.0, 6.965), ("psvt", 8.0, 7.005),
     ("nsvt", 18.795, 0.42), ("nsvt", 20.195, 0.435),
     ("plvt", 0.885, 0.545), ("plvt", 1.0, 0.535), ("plvt", 1.0, 0.555)],
)
def test_sizes_just_outside_a_window_are_drawn(device, l, width):
    tech = techfile.load()
    sizes, _ = drawn_size(primitives.draw(device, l, width, 1), tech)
    assert sizes == [(tech.nm(l), tech.nm(width))]


def test_unknown_gate_style_is_refused():
    layout = kdb.Layout()
    with pytest.raises(DrawError, match="gate must be one of"):
        primitives.draw("nlvt", 0.15, 1.2, 4, gate="ring", layout=layout)
    assert layout.cells() == 0


@pytest.mark.parametrize("body", ["ringless", "", None, False, ["none"]])
def test_unknown_body_style_is_refused(body):
    layout = kdb.Layout()
    with pytest.raises(DrawError, match="body must be one of ring, none, not"):
        primitives.draw("nsvt", 0.15, 1.2, 4, layout=layout, body=body)
    assert layout.cells() == 0
    with pytest.raises(DrawError, match="body must be one of ring, none, not"):
        primitives.cell_name("nsvt", 0.15, 1.2, 4, body=body)


@pytest.mark.parametrize("kit", ["nokit", "../tech/sky130", "./sky130", str(techfile.TECH_DIR / "sky130")])
def test_unknown_kit_is_refused(kit):
    layout = kdb.Layout()
    with pytest.raises(DrawError, match=f"unknown kit {re.escape(repr(kit))}"):
        primitives.draw("nlvt", 0.15, 1.2, 4, kit=kit, layout=layout)
    assert layout.cells() == 0
    with pytest.raises(techfile.TechError, match="unknown kit"):
        techfile.load(kit)


def test_the_same_request_twice_is_refused():
    layout = kdb.Layout()
    first = primitives.draw("nlvt", 0.15, 1.2, 2, layout=layout)
    shapes = sum(first.shapes(index).size() for index in layout.layer_indexes())
    with pytest.raises(DrawError, match="already holds liens_nlvt_l0p15_w1p2_nf2; place that cell again"):
        primitives.draw("nlvt", 0.15, 1.2, 2, layout=layout)
    assert [cell.name for cell in layout.each_cell()] == ["liens_nlvt_l0p15_w1p2_nf2"]
    assert sum(first.shapes(index).size() for index in layout.layer_indexes()) == shapes


def test_a_name_already_in_the_layout_is_refused():
    layout = kdb.Layout()
    primitives.draw("nlvt", 0.15, 1.2, 2, layout=layout, name="pair")
    with pytest.raises(DrawError, match="already holds pair"):
        primitives.draw("plvt", 0.35, 1.2, 2, layout=layout, name="pair")
    assert [cell.name for cell in layout.each_cell()] == ["pair"]


@pytest.mark.parametrize("name", ["", "two words", "a+b", "1st", 5])
def test_a_name_that_is_no_cell_name_is_refused(name):
    layout = kdb.Layout()
    with pytest.raises(DrawError, match="must be a letter followed by letters, digits or underscores"):
        primitives.draw("nlvt", 0.15, 1.2, 2, layout=layout, name=name)
    assert layout.cells() == 0


def test_a_layout_in_another_database_unit_is_refused():
    layout = kdb.Layout()
    layout.dbu = 0.005
    with pytest.raises(DrawError, match=r"database unit is 0\.005 um, and sky130 is drawn in 0\.001 um"):
        primitives.draw("nlvt", 0.15, 1.2, 2, layout=layout)
    assert layout.cells() == 0


def test_a_layout_that_is_no_layout_is_refused():
    with pytest.raises(DrawError, match="layout must be a klayout.db.Layout"):
        primitives.draw("nlvt", 0.15, 1.2, 2, layout="device.gds")


@pytest.mark.parametrize("ports", ["no", None, 0])
def test_ports_other_than_true_or_false_are_refused(ports):
    layout = kdb.Layout()
    with pytest.raises(DrawError, match="ports must be True or False"):
        primitives.draw("nlvt", 0.15, 1.2, 2, layout=layout, ports=ports)
    assert layout.cells() == 0


def test_a_cell_not_drawn_here_has_no_record():
    layout = kdb.Layout()
    cell = layout.create_cell("other")
    with pytest.raises(DrawError, match="other was not drawn by primitives.draw"):
        primitives.described(cell)


@pytest.mark.parametrize(
    "fingers, l, width",
    [
        (numpy.int64(3), numpy.float64(0.15), numpy.float64(1.2)),
        (numpy.int32(3), numpy.float32(0.15), numpy.float32(1.2)),
    ],
)
def test_numpy_numbers_are_drawn_as_plain_numbers(fingers, l, width):
    cell = primitives.draw("nlvt", l, width, fingers)
    record = primitives.described(cell)
    assert cell.name == "liens_nlvt_l0p15_w1p2_nf3"
    assert (record.l, record.unit_width, record.fingers) == (150, 1200, 3)
    assert all(type(value) is int for value in (record.l, record.unit_width, record.fingers))


@pytest.mark.parametrize(
    "request_args, name",
    [
        (("nlvt", 0.15, 1.2, 16), "liens_nlvt_l0p15_w1p2_nf16"),
        (("nlvt", 0.15, 10, 16), "liens_nlvt_l0p15_w10_nf16"),
        (("nlvt", 20.195, 1009.995, 1), "liens_nlvt_l20p195_w1009p995_nf1"),
        (("nlvt", 0.15, 1000.005, 1), "liens_nlvt_l0p15_w1000p005_nf1"),
        (("plvt", 0.35, 1009.995, 2, "both_sides"), "liens_plvt_l0p35_w1009p995_nf2_2g"),
        (("nnvt", 0.905, 100.005, 1), "liens_nnvt_l0p905_w100p005_nf1"),
        (("nnvt", 0.5, 0.42, 1), "liens_nnvt_l0p5_w0p42_nf1"),
        (("nsvt", 0.15, 0.42, 4), "liens_nsvt_l0p15_w0p42_nf4"),
        (("psvt", 0.15, 1.2, 2, "both_sides"), "liens_psvt_l0p15_w1p2_nf2_2g"),
    ],
)
def test_cell_names_are_exact_and_plain(request_args, name):
    assert primitives.cell_name(*request_args) == name
    assert CELL_NAME.fullmatch(name)


@pytest.mark.parametrize(
    "request_args, name",
    [
        (("nlvt", 0.15, 0.42, 4), "liens_nlvt_l0p15_w0p42_nf4_ringless"),
        (("psvt", 0.15, 1.2, 2, "both_sides"), "liens_psvt_l0p15_w1p2_nf2_2g_ringless"),
    ],
)
def test_ringless_cell_names_differ_from_the_ringed(request_args, name):
    assert primitives.cell_name(*request_args, body="none") == name
    assert primitives.cell_name(*request_args, body="ring") == name.removesuffix("_ringless")
    assert CELL_NAME.fullmatch(name)
    layout = kdb.Layout()
    primitives.draw(*request_args, layout=layout)
    primitives.draw(*request_args, layout=layout, body="none")
    assert sorted(cell.name for cell in layout.each_cell()) == sorted([name.removesuffix("_ringless"), name])


@pytest.mark.parametrize(
    "request_args, message",
    [
        (("nlvt", 0.15, 1.2, 4, "ring"), "gate must be one of"),
        (("nlvt", 0.15, 1e6, 4), "outside 0.42 to 1010 um"),
    ],
)
def test_cell_name_refuses_what_draw_refuses(request_args, message):
    with pytest.raises(DrawError, match=message):
        primitives.cell_name(*request_args)


def merged(cell, tech, name):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layers[name]))).merged()


def drawn_size(cell, tech):
    """(L, W) in database units of every gate, poly over diffusion, and the diffusion height."""
    gates = merged(cell, tech, "poly") & merged(cell, tech, "diff")
    assert all(polygon.is_box() for polygon in gates.each())
    sizes = sorted((polygon.bbox().width(), polygon.bbox().height()) for polygon in gates.each())
    diffusion = list(merged(cell, tech, "diff").each())
    assert len(diffusion) == 1
    return sizes, diffusion[0].bbox().height()


@pytest.mark.parametrize(
    "device, l, width, fingers",
    [
        ("nlvt", 0.15, 0.42, 1),
        ("plvt", 0.35, 0.42, 1),
        ("nnvt", 0.5, 0.42, 1),
        ("nsvt", 0.15, 0.42, 1),
        ("psvt", 0.15, 0.42, 1),
        ("nlvt", 1.0, 5.0, 3),
        ("nlvt", 0.155, 1.205, 3),
        ("plvt", 2.0, 3.5, 2),
        ("nnvt", 0.8, 2.5, 2),
        ("nlvt", 20.195, 0.42, 1),
        ("plvt", 20.195, 0.42, 1),
        ("nnvt", 0.905, 0.42, 1),
        ("nlvt", 0.15, 1009.995, 1),
        ("plvt", 0.35, 1009.995, 1),
        ("nnvt", 0.5, 100.995, 1),
        ("nsvt", 0.155, 1.205, 3),
        ("psvt", 2.0, 3.5, 2),
        ("nsvt", 20.195, 0.435, 1),
        ("psvt", 20.195, 0.56, 1),
        ("nsvt", 0.15, 1009.995, 1),
        ("psvt", 0.15, 1009.995, 1),
    ],
)
@pytest.mark.parametrize("body", ["ring", "none"])
def test_drawn_gates_have_the_requested_size(device, l, width, fingers, body):
    tech = techfile.load()
    cell = primitives.draw(device, l, width, fingers, body=body)
    sizes, diffusion = drawn_size(cell, tech)
    assert sizes == [(tech.nm(l), tech.nm(width))] * fingers
    assert diffusion == tech.nm(width)


@pytest.mark.parametrize(
    "device, l, gate",
    [("nlvt", 0.15, "one_side"), ("nlvt", 0.155, "one_side"), ("plvt", 0.355, "both_sides"), ("nnvt", 0.905, "one_side")],
)
def test_every_shape_is_on_the_grid(device, l, gate):
    tech = techfile.load()
    cell = primitives.draw(device, l, 1.205, 3, gate)
    grid = tech.nm(tech.grid)
    layout = cell.layout()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            points = list(shape.polygon.each_point_hull())
            off = [point for point in points if point.x % grid or point.y % grid]
            assert off == [], f"{layout.get_info(index)}: {shape}"


def stripe_terminals(cell, tech):
    """S or D of each diffusion stripe from the left, read from the metal it joins."""
    diffusion = merged(cell, tech, "diff")
    contacts = merged(cell, tech, "licon") & diffusion
    centres = sorted({polygon.bbox().center().x for polygon in contacts.each()})
    middle = diffusion.bbox().center().y
    met1 = list(merged(cell, tech, "met1").each())
    via1 = merged(cell, tech, "via1")
    drain_strap = list(merged(cell, tech, "met2").each())
    assert len(drain_strap) == 1
    source_label = labels(cell, tech)["S"]
    terminals = []
    for x in centres:
        stripe = [polygon for polygon in met1 if polygon.inside(kdb.Point(x, middle))]
        assert len(stripe) == 1
        joins_source = stripe[0].inside(source_label)
        vias = via1.interacting(kdb.Region(stripe[0])).interacting(kdb.Region(drain_strap[0]))
        carries_drain = vias.count() > 0
        terminals.append({(True, False): "S", (False, True): "D"}.get((joins_source, carries_drain), "?"))
    return "".join(terminals)


@pytest.mark.parametrize(
    "fingers, gate, terminals",
    [
        (1, "one_side", "SD"),
        (3, "one_side", "SDSD"),
        (4, "one_side", "SDSDS"),
        (4, "both_sides", "SDSDS"),
    ],
)
def test_fingers_alternate_from_a_source(fingers, gate, terminals):
    tech = techfile.load()
    cell = primitives.draw("nlvt", 0.15, 1.2, fingers, gate)
    assert stripe_terminals(cell, tech) == terminals
    record = primitives.described(cell)
    assert [box.center().x for box in record.terminal_stripes("S")] == [
        box.center().x for box, terminal in zip(record.stripes, terminals) if terminal == "S"
    ]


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


def test_ringless_primitive_labels_no_body():
    tech = techfile.load()
    for device in DEVICES:
        cell = primitives.draw(device, tech.devices[device]["l_min"], 1.2, 4, body="none")
        assert sorted(labels(cell, tech)) == ["D", "G", "S"], device


def test_primitive_without_ports_has_no_labels():
    tech = techfile.load()
    assert labels(primitives.draw("nlvt", 0.15, 1.2, 4, ports=False), tech) == {}


def test_every_rule_value_has_a_name_and_a_positive_value():
    tech = techfile.load()
    assert tech.rules
    for name, value in tech.rules.items():
        assert "." in name and value > 0


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the model check reads the kit under $PDK_ROOT/sky130A"
    path = Path(root) / "sky130A" / relative
    assert path.is_file(), f"{path} is missing"
    return path


def model_bins(path, subcircuits):
    """(lmin, lmax, wmin, wmax) in um of every .model inside each named subcircuit."""
    statements = []
    for line in path.read_text().splitlines():
        text = line.strip().lower()
        if text.startswith("*"):
            continue
        if text.startswith("+") and statements:
            statements[-1] += " " + text[1:]
        else:
            statements.append(text)
    bins = {name: [] for name in subcircuits}
    inside = None
    for statement in statements:
        words = statement.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] if words[1] in bins else None
        elif words[0] == ".ends":
            inside = None
        elif words[0] == ".model" and inside:
            found = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.e]+)", statement))
            assert sorted(found) == ["lmax", "lmin", "wmax", "wmin"], f"{inside} {words[1]}: no full bin"
            bins[inside].append(tuple(float(found[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
    return bins


def holes(bins):
    """Cells of the grid of bin edges that no bin covers."""
    lengths = sorted({edge for bin_ in bins for edge in bin_[:2]})
    widths = sorted({edge for bin_ in bins for edge in bin_[2:]})
    missing = []
    for low_l, high_l in zip(lengths, lengths[1:]):
        for low_w, high_w in zip(widths, widths[1:]):
            l, w = (low_l + high_l) / 2, (low_w + high_w) / 2
            if not any(a <= l <= b and c <= w <= d for a, b, c, d in bins):
                missing.append((low_l, high_l, low_w, high_w))
    return missing


def test_model_ranges_are_the_kits_bins():
    tech = techfile.load()
    models = {spec["model"]: device for device, spec in tech.devices.items()}
    bins = model_bins(kit_file("libs.tech/combined/continuous/models_fet.spice"), models)
    for model, device in models.items():
        spec = tech.devices[device]
        assert bins[model], f"{model} has no bins in models_fet.spice"
        assert holes(bins[model]) == [], model
        union_l = [min(b[0] for b in bins[model]), max(b[1] for b in bins[model])]
        union_w = [min(b[2] for b in bins[model]), max(b[3] for b in bins[model])]
        assert spec["l_range"] == pytest.approx(union_l, rel=1e-9), model
        assert spec["w_range"] == pytest.approx(union_w, rel=1e-9), model
        for window in spec.get("refused", []):
            assert sorted(window) == ["corner", "fails", "l", "w"], model
            assert spec["l_range"][0] <= window["l"][0] < window["l"][1] <= spec["l_range"][1], model
            assert spec["w_range"][0] <= window["w"][0] < window["w"][1] <= spec["w_range"][1], model
            assert window["l"][0] <= window["fails"][0] <= window["l"][1], model
            assert window["w"][0] <= window["fails"][1] <= window["w"][1], model
            assert window["corner"] in PROCESS_CORNERS, model


def drawable(tech, low, high):
    """The lowest and highest grid points from low up to, not including, high in um, in database units."""
    grid = tech.nm(tech.grid)
    return -(-tech.nm(low) // grid) * grid, (tech.nm(high) - 1) // grid * grid


def probe_points(tech, device):
    """Sizes in um at the corners of the device's range and just outside each refused window, where drawn.

    Outside a window the points lie one grid step beyond its corners and
    beyond the size that fails, on all four sides.
    """
    spec = tech.devices[device]
    step = tech.nm(tech.grid)
    candidates = [(l, w) for l in drawable(tech, *spec["l_range"]) for w in drawable(tech, *spec["w_range"])]
    for window in spec.get("refused", []):
        (l_low, l_high), (w_low, w_high) = ((tech.nm(low), tech.nm(high)) for low, high in (window["l"], window["w"]))
        l_fail, w_fail = (tech.nm(value) for value in window["fails"])
        for l in (l_low, l_high, l_fail):
            candidates += [(l, w_low - step), (l, w_high + step)]
        for w in (w_low, w_high, w_fail):
            candidates += [(l_low - step, w), (l_high + step, w)]
    points = []
    for l, w in dict.fromkeys(candidates):
        l_um, w_um = round(l * tech.dbu, 6), round(w * tech.dbu, 6)
        try:
            primitives.check_request(device, l_um, w_um, 1, "one_side", "sky130")
        except DrawError:
            continue
        points.append((l_um, w_um))
    return points


def run_ngspice(folder, decks):
    """Operating points of named decks, each a process corner and its instances, run side by side.

    Return the exit status and output of each deck by name. The model check stays on, since
    the refused windows are where ngspice's parameter check stops on the kit's cards.
    """
    library = kit_file("libs.tech/combined/sky130.lib.spice")

    def run(name):
        corner, instances = decks[name]
        lines = [f"* operating point at {corner}", *ngspice.library_section(library, corner), *instances]
        lines += ["Vg g 0 0.5", "Vd d 0 0.1", ".control", "op", "print i(Vd)", ".endc", ".end"]
        try:
            return 0, ngspice.run("\n".join(lines) + "\n", folder / name, timeout=300, model_check=True)
        except ngspice.NgspiceError:
            return 1, (folder / name / "ngspice.out").read_text()

    # three ngspice processes at most, since the machine is shared
    with ThreadPoolExecutor(max_workers=min(len(decks), 3, len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(decks, pool.map(run, decks)))


def test_ngspice_simulates_the_drawable_bounds_at_every_corner(tmp_path):
    tech = techfile.load()
    instances = []
    for device, spec in tech.devices.items():
        points = probe_points(tech, device)
        assert points, device
        for index, (l, w) in enumerate(points):
            instances.append(f"X{device}_{index} d g 0 0 {spec['model']} L={l} W={w} nf=1")
    results = run_ngspice(tmp_path, {corner: (corner, instances) for corner in PROCESS_CORNERS})
    for corner, (status, output) in results.items():
        stopped = re.search(r"model (\S+) of device instance (\S+)", output)
        assert status == 0 and "Fatal" not in output, (corner, stopped.groups() if stopped else output[-2000:])
        assert "could not find a valid modelname" not in output, corner
        current = re.search(r"^i\(vd\) = (\S+)", output, re.MULTILINE)
        assert current and math.isfinite(float(current.group(1))), (corner, output[-2000:])


def test_every_refused_window_holds_a_size_that_ngspice_stops_on(tmp_path):
    tech = techfile.load()
    decks = {}
    for device, spec in tech.devices.items():
        for index, window in enumerate(spec.get("refused", [])):
            l, w = window["fails"]
            decks[f"{device}_{index}"] = (window["corner"], [f"X1 d g 0 0 {spec['model']} L={l} W={w} nf=1"])
    assert decks
    results = run_ngspice(tmp_path, decks)
    simulated = [name for name, (status, output) in results.items()
                 if status == 0 or not re.search(r"Fatal: Pclm = \S+ is not positive", output)]
    assert simulated == []


@pytest.mark.parametrize(
    "device, model, polarity, layers",
    [
        ("nlvt", "sky130_fd_pr__nfet_01v8_lvt", "n", ["lvtn"]),
        ("plvt", "sky130_fd_pr__pfet_01v8_lvt", "p", ["lvtn"]),
        ("nnvt", "sky130_fd_pr__nfet_03v3_nvt", "n", ["lvtn", "lvid", "hvi"]),
        ("nsvt", "sky130_fd_pr__nfet_01v8", "n", []),
        ("psvt", "sky130_fd_pr__pfet_01v8", "p", []),
    ],
)
def test_device_table(device, model, polarity, layers):
    tech = techfile.load()
    assert tuple(tech.devices) == DEVICES
    spec = tech.devices[device]
    assert (spec["model"], spec["polarity"], spec["layers"]) == (model, polarity, layers)
    assert spec["l_min"] == tech.rules[spec["l_rule"]]
    assert spec["tap_rule"] in tech.rules


@pytest.mark.parametrize(
    "device, model",
    [("nsvt", "sky130_fd_pr__nfet_01v8"), ("psvt", "sky130_fd_pr__pfet_01v8")],
)
def test_regular_vt_primitives_extract_as_their_models(extracted, device, model):
    record, netlist = extracted(device, 0.15, 0.42, 2)
    assert [item.model for item in netlist.devices] == [model] * 2
    assert {(round(item.params["l"], 4), round(item.params["w"], 4)) for item in netlist.devices} == {(0.15, 0.42)}
    assert record.body == "ring"


def frame(record):
    return kdb.Region(record.ring_outer) - kdb.Region(record.ring_inner)


@pytest.mark.parametrize(
    "device, l, width, fingers, gate",
    [
        ("nlvt", 0.15, 1.2, 16, "one_side"),
        ("plvt", 0.35, 0.42, 3, "both_sides"),
        ("nnvt", 0.5, 2.0, 2, "one_side"),
        ("nsvt", 0.15, 0.42, 1, "one_side"),
        ("psvt", 0.15, 5.0, 4, "both_sides"),
    ],
)
def test_ringless_device_is_the_ringed_one_without_its_ring(device, l, width, fingers, gate):
    tech = techfile.load()
    layout = kdb.Layout()
    ringed = primitives.draw(device, l, width, fingers, gate, layout=layout)
    ringless = primitives.draw(device, l, width, fingers, gate, layout=layout, body="none")
    ring = frame(primitives.described(ringed))
    for name in ("poly", "diff", "npc", "licon", "li", "mcon", "met1", "via1", "met2"):
        kept = merged(ringed, tech, name).not_interacting(ring)
        assert (kept ^ merged(ringless, tech, name)).is_empty(), name
    assert merged(ringless, tech, "tap").is_empty()
    record = primitives.described(ringless)
    assert (record.body, record.ring_outer, record.ring_inner, record.ring_pin) == ("none", None, None, None)


def enclosure(outer, inner):
    """The least distance from an edge of inner to the same edge of outer."""
    return min(inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("width", [0.42, 3.0])
def test_ringless_layers_enclose_the_device_by_their_rules(device, width):
    tech = techfile.load()
    r = tech.rule
    spec = tech.devices[device]
    cell = primitives.draw(device, spec["l_min"], width, 3, body="none")
    record = primitives.described(cell)
    diffusion = record.diffusion
    own, opposite = ("nsdm", "psdm") if spec["polarity"] == "n" else ("psdm", "nsdm")

    # implant
    assert [polygon.bbox() for polygon in merged(cell, tech, own).each()] == [record.implant]
    assert merged(cell, tech, opposite).is_empty()
    assert enclosure(record.implant, diffusion) >= r("nsd.5a")
    assert min(diffusion.left - record.implant.left, record.implant.right - diffusion.right) >= r("nsd.7")

    # nwell
    wells = [polygon.bbox() for polygon in merged(cell, tech, "nwell").each()]
    if spec["polarity"] == "p":
        assert wells == [record.well]
        assert enclosure(record.well, diffusion) >= r("difftap.8")
        assert min(record.well.width(), record.well.height()) >= r("nwell.1")
    else:
        assert wells == [] and record.well is None

    # markers and thick oxide
    for name in spec["layers"]:
        shapes = [polygon.bbox() for polygon in merged(cell, tech, name).each()]
        assert len(shapes) == 1, name
        if name == "hvi":
            assert shapes == [record.oxide]
            assert enclosure(record.oxide, diffusion) >= r("difftap.22")
            assert cell.bbox_per_layer(cell.layout().layer(*tech.layers["poly"])).inside(record.oxide)
        else:
            assert enclosure(shapes[0], diffusion) >= r("lvtn.4b"), name
        if name == "lvtn" and spec["polarity"] == "p":
            # lvtn.10: the nwell's edges coincide with the marker's or lie 0.38 um out
            assert shapes == [record.well]
    if "hvi" not in spec["layers"]:
        assert record.oxide is None and merged(cell, tech, "hvi").is_empty()


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("side", ["left", "right"])
def test_a_tap_beside_a_ringless_device_keeps_its_rules(device, side):
    tech = techfile.load()
    r = tech.rule
    spec = tech.devices[device]
    cell = primitives.draw(device, spec["l_min"], 0.42, 2, "both_sides", body="none")
    record = primitives.described(cell)
    metal = primitives.draw_tap(cell, side)
    taps = [polygon.bbox() for polygon in merged(cell, tech, "tap").each()]
    assert len(taps) == 1
    tap = taps[0]
    assert labels(cell, tech)["B"] == metal.center()
    assert kdb.Box(metal.left, tap.bottom, metal.right, tap.top).inside(tap)

    # spacing to the device
    gap = tap.left - record.diffusion.right if side == "right" else record.diffusion.left - tap.right
    assert gap >= r(spec["tap_rule"])
    for name, rule in (("poly", "poly.5"), ("li", "li.3"), ("met1", "m1.2")):
        device_shapes = merged(cell, tech, name).not_interacting(kdb.Region(tap))
        assert device_shapes.separation_check(kdb.Region(tap), r(rule)).is_empty(), name

    # the tap's implant abuts the device's and keeps nsd.7 from its diffusion
    opposite = "psdm" if spec["polarity"] == "n" else "nsdm"
    implants = [polygon.bbox() for polygon in merged(cell, tech, opposite).each()]
    assert len(implants) == 1
    assert enclosure(implants[0], tap) >= r("nsd.5a")
    abutting = implants[0].right == record.implant.left if side == "left" else implants[0].left == record.implant.right
    assert abutting
    assert kdb.Region(implants[0]).separation_check(kdb.Region(record.diffusion), r("nsd.7")).is_empty()

    # one nwell or thick-oxide region over device and tap
    for name, rule, box in (("nwell", "difftap.10", record.well), ("hvi", "difftap.22", record.oxide)):
        region = merged(cell, tech, name)
        if box is None:
            assert region.is_empty(), name
            continue
        assert region.count() == 1, name
        assert enclosure(region.bbox(), tap) >= r(rule)
        assert box.inside(region.bbox())


def test_a_tap_is_refused_beside_a_ringed_device():
    cell = primitives.draw("nsvt", 0.15, 0.42, 2)
    shapes = sum(cell.shapes(index).size() for index in cell.layout().layer_indexes())
    with pytest.raises(DrawError, match="liens_nsvt_l0p15_w0p42_nf2 has a tap ring; draw_tap serves"):
        primitives.draw_tap(cell)
    assert sum(cell.shapes(index).size() for index in cell.layout().layer_indexes()) == shapes


@pytest.mark.parametrize(
    "options, message",
    [({"side": "top"}, "side must be one of left, right, not 'top'"), ({"ports": "yes"}, "ports must be True or False")],
)
def test_a_tap_on_a_side_without_room_or_with_odd_ports_is_refused(options, message):
    cell = primitives.draw("psvt", 0.15, 0.42, 2, body="none")
    shapes = sum(cell.shapes(index).size() for index in cell.layout().layer_indexes())
    with pytest.raises(DrawError, match=message):
        primitives.draw_tap(cell, **options)
    assert sum(cell.shapes(index).size() for index in cell.layout().layer_indexes()) == shapes


def test_a_tap_is_refused_for_a_cell_not_drawn_here():
    layout = kdb.Layout()
    with pytest.raises(DrawError, match="other was not drawn by primitives.draw"):
        primitives.draw_tap(layout.create_cell("other"))
