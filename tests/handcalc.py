import os
import re
from pathlib import Path

import klayout.db as kdb

from liens import tech as techfile


def kit_extract_value(pattern):
    """One number of the extract section of the kit's Magic technology file."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech").read_text()
    match = re.search(r"^\s*" + pattern + r"\s+([0-9.]+)", text, re.M)
    assert match, pattern
    return float(match.group(1))


def kit_resistance():
    """Poly sheet resistance and one poly contact, in ohm."""
    return kit_extract_value(r"resist \(allpolynonres\)/active") / 1000, kit_extract_value(r"contact pc,xpc") / 1000


def gate_resistance_ohm(l, width, fingers):
    """Magic's mid-finger gate resistance of a one-sided primitive, fingers in parallel."""
    tech = techfile.load()
    sheet, contact = kit_resistance()

    # Magic ties each finger at its middle, so the poly path is the bar-to-diffusion gap plus half the width
    extension = tech.rules["licon.14"] - tech.rules["licon.8"]
    finger = sheet * (extension + width / 2) / l + contact
    return finger / fingers


def gate_wiring_af(cell, record):
    """Gate wiring to substrate from the drawn poly and metal1 areas, in aF.

    Poly outside the channel and the gate strap where no poly lies under it are
    counted, each with its area and fringe capacitance from the kit's Magic
    extract section.
    """
    tech = techfile.load()
    layout = cell.layout()

    def region(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layers[name]))).merged()

    poly = region("poly")
    field_poly = poly - region("diff")
    strap = region("met1").interacting(kdb.Region(record.gate_strap))
    open_strap = strap - poly
    dbu = tech.dbu
    poly_area, poly_fringe = (kit_extract_value(rf"default{kind}\s+\*poly active") for kind in ("areacap", "perimeter"))
    metal_area, metal_fringe = (kit_extract_value(rf"default{kind}\s+allm1 metal1") for kind in ("areacap", "perimeter"))
    return (
        poly_area * field_poly.area() * dbu**2 + poly_fringe * field_poly.perimeter() * dbu
        + metal_area * open_strap.area() * dbu**2 + metal_fringe * strap.perimeter() * dbu
    )
