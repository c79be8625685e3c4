import math
import numbers
import re
from dataclasses import dataclass, field
from decimal import Decimal

import klayout.db as kdb

from liens import tech as techfile

GATE_STYLES = ("one_side", "both_sides")
BODY_STYLES = ("ring", "none")
TAP_SIDES = ("left", "right")
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class DrawError(ValueError):
    pass


@dataclass
class Primitive:
    """What draw() placed, in database units, for the structures and the tests."""

    device: str
    model: str
    l: int
    unit_width: int
    fingers: int
    gate: str
    stripe_width: int
    pitch: int
    diffusion: kdb.Box
    ring_outer: kdb.Box
    ring_inner: kdb.Box
    gate_strap: kdb.Box
    source_strap: kdb.Box
    drain_pin: kdb.Box
    ring_pin: kdb.Box
    poly_contacts: int
    stripes: list = field(default_factory=list)
    layout: kdb.Layout = None
    kit: str = "sky130"
    body: str = "ring"
    # The device's own source and drain implant, and its nwell and thick-oxide
    # boxes where it has them. A ringless device has no ring boxes, and its body
    # tap goes left or right of it with the tap diffusion at or beyond
    # tap_edges[side].
    implant: kdb.Box = None
    well: kdb.Box = None
    oxide: kdb.Box = None
    tap_edges: dict = field(default_factory=dict)

    def terminal_stripes(self, terminal):
        return [box for index, box in enumerate(self.stripes) if stripe_terminal(index) == terminal]


def stripe_terminal(index):
    return "S" if index % 2 == 0 else "D"


def _snap_down(value, grid):
    return (value // grid) * grid


def check_request(device, l, unit_width, fingers, gate, kit, body="ring"):
    """Raise DrawError for any request the drawer refuses, before anything is drawn.

    Return the kit, the device table, L and unit width in database units and
    the finger count, all as plain Python numbers.
    """
    try:
        tech = techfile.load(kit)
    except techfile.TechError as error:
        raise DrawError(str(error)) from None
    if not isinstance(device, str) or device not in tech.devices:
        raise DrawError(f"unknown device {device!r}; {kit} has {', '.join(sorted(tech.devices))}")
    spec = tech.devices[device]
    if gate not in GATE_STYLES:
        raise DrawError(f"gate must be one of {', '.join(GATE_STYLES)}, not {gate!r}")
    if not isinstance(body, str) or body not in BODY_STYLES:
        raise DrawError(f"body must be one of {', '.join(BODY_STYLES)}, not {body!r}")
    if not isinstance(fingers, numbers.Integral) or isinstance(fingers, bool) or fingers < 1:
        raise DrawError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    fingers = int(fingers)
    l_units = _grid_point(tech, "l", l)
    width_units = _grid_point(tech, "unit_width", unit_width)

    # rule minimums
    if l_units < tech.nm(spec["l_min"]):
        raise DrawError(
            f"{device}: L = {l} um is under the device minimum {spec['l_min']} um ({spec['l_rule']})"
        )
    if width_units < tech.rule("difftap.2"):
        raise DrawError(
            f"{device}: unit width {unit_width} um is under {tech.rules['difftap.2']} um (difftap.2)"
        )

    # model bins
    for what, value, units, key in (
        ("L =", l, l_units, "l_range"), ("unit width", unit_width, width_units, "w_range"),
    ):
        low, high = spec[key]
        if not tech.nm(low) <= units < tech.nm(high):
            raise DrawError(
                f"{device}: {what} {value} um is outside {low:g} to {high:g} um, "
                f"the range that the bins of {spec['model']} cover, its top edge left out ({key})"
            )

    # windows where the card fails ngspice's parameter check
    for window in spec.get("refused", []):
        (l_low, l_high), (w_low, w_high) = window["l"], window["w"]
        if tech.nm(l_low) <= l_units <= tech.nm(l_high) and tech.nm(w_low) <= width_units <= tech.nm(w_high):
            raise DrawError(
                f"{device}: L = {l} um at unit width {unit_width} um lies in L {l_low:g} to {l_high:g} um, "
                f"W {w_low:g} to {w_high:g} um, where the card of {spec['model']} fails ngspice's parameter "
                f"check at {window['corner']} (refused)"
            )
    return tech, spec, l_units, width_units, fingers


def _grid_point(tech, name, value):
    """A length in um as a whole number of database units on the drawing grid."""
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise DrawError(f"{name} must be a length in um, not {value!r}")
    grid = tech.nm(tech.grid)
    units = float(value) / tech.dbu
    point = round(units / grid) * grid
    # A single-precision request (numpy.float32) lies up to one part in 2**23
    # off its grid point, so the tolerance scales with the value. One database
    # unit off the grid is still refused at every size the bins allow.
    if abs(units - point) > max(1e-6, abs(units) * 2**-23):
        raise DrawError(f"{name} = {value} um is off the {tech.grid} um grid")
    return int(point)


def draw(device, l, unit_width, fingers, gate="one_side", kit="sky130", layout=None, name=None, ports=True,
         body="ring"):
    """Draw a multi-finger MOS primitive and return its klayout.db cell.

    Fingers alternate source and drain, source first; with an even finger count
    the source is at both ends. The gate poly bar is at the bottom, and with
    gate="both_sides" a second bar at the top is fed from metal1 rails at both
    ends. Source leaves at the top on a metal1 strap, drain on a metal2 strap
    just below it. With body="ring" the body is a tap ring and port B lies on
    it. With body="none" no tap is drawn and B is not labelled. The caller then
    places a tap beside the device, with draw_tap or from the record's implant,
    well, oxide and tap_edges.
    """
    tech, spec, l, width, fingers = check_request(device, l, unit_width, fingers, gate, kit, body)
    if not isinstance(ports, bool):
        raise DrawError(f"ports must be True or False, not {ports!r}")
    if layout is None:
        layout = kdb.Layout()
        layout.dbu = tech.dbu
    elif not isinstance(layout, kdb.Layout):
        raise DrawError(f"layout must be a klayout.db.Layout, not {layout!r}")
    elif not math.isclose(layout.dbu, tech.dbu):
        raise DrawError(f"the layout's database unit is {layout.dbu} um, and {kit} is drawn in {tech.dbu} um")
    if name is None:
        name = _name(tech, device, l, width, fingers, gate, body)
    elif not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        raise DrawError(f"cell name {name!r} must be a letter followed by letters, digits or underscores")

    # klayout would rename a second cell of the same name with a "$1" suffix
    if layout.has_cell(name):
        raise DrawError(f"the layout already holds {name}; place that cell again or pass another name=")

    cell = layout.create_cell(name)
    primitive = _draw(tech, spec, device, cell, l, width, fingers, gate, ports, body)
    # the record holds the layout, so that a cell returned alone stays valid
    primitive.layout = layout
    primitive.kit = kit
    _primitives[(id(layout), cell.cell_index())] = primitive
    return cell


_primitives = {}


def described(cell):
    """The Primitive record of a cell that draw() made."""
    try:
        return _primitives[(id(cell.layout()), cell.cell_index())]
    except KeyError:
        raise DrawError(f"{cell.name} was not drawn by primitives.draw") from None


def cell_name(device, l, unit_width, fingers, gate="one_side", kit="sky130", body="ring"):
    """The name that draw() gives a request, refused as draw() would refuse it."""
    tech, _, l, width, fingers = check_request(device, l, unit_width, fingers, gate, kit, body)
    return _name(tech, device, l, width, fingers, gate, body)


def _name(tech, device, l, width, fingers, gate, body):
    # Lengths are written from whole database units in fixed point, so that no
    # name carries an exponent, a sign or a rounded figure.
    def text(units):
        value = (Decimal(units) * Decimal(str(tech.dbu))).normalize()
        return f"{value:f}".replace(".", "p")

    side = "" if gate == "one_side" else "_2g"
    ring = "" if body == "ring" else "_ringless"
    return f"liens_{device}_l{text(l)}_w{text(width)}_nf{fingers}{side}{ring}"


def _draw(tech, spec, device, cell, l, width, fingers, gate, ports, body):
    layout = cell.layout()
    grid = tech.nm(tech.grid)
    r = tech.rule
    layer = {key: layout.layer(*pair) for key, pair in tech.layers.items()}

    def box(name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(kdb.Box(x1, y1, x2, y2))
        return kdb.Box(x1, y1, x2, y2)

    contact = r("licon.1")
    mcon = r("ct.1")
    stripe = contact + 2 * r("licon.11")
    pitch = l + stripe
    diff_right = fingers * pitch + stripe
    source_half = contact // 2 + r("m1.4")
    drain_half = r("via.1a") // 2 + r("via.4a")

    # diffusion
    diffusion = box("diff", 0, 0, diff_right, width)

    # contact columns
    enclosure = r("licon.5c")
    count = max(1, (width - 2 * enclosure + r("licon.2")) // (contact + r("licon.2")))
    column = count * contact + (count - 1) * r("licon.2")
    column_bottom = enclosure + _snap_down((width - 2 * enclosure - column) // 2, grid)
    li_bottom = column_bottom - r("li.5")
    li_top = column_bottom + column + r("li.5")
    mcon_count = max(1, (li_top - li_bottom + r("ct.2")) // (mcon + r("ct.2")))
    mcon_column = mcon_count * mcon + (mcon_count - 1) * r("ct.2")
    mcon_bottom = li_bottom + _snap_down((li_top - li_bottom - mcon_column) // 2, grid)
    met1_bottom = min(mcon_bottom - r("m1.5"), li_bottom)

    # drain via row and straps above the diffusion
    via = r("via.1a")
    via_bottom = max(width, li_top) + r("via.5a")
    drain_top = via_bottom + via + r("via.5a")
    drain_strap = (via_bottom - r("m2.5"), via_bottom + via + r("m2.5"))
    source_bottom = drain_top + r("m1.2")
    source_top = source_bottom + tech.margin("strap_width")

    stripes = []
    for index in range(fingers + 1):
        x0 = index * pitch
        centre = x0 + stripe // 2
        terminal = stripe_terminal(index)
        for k in range(count):
            y = column_bottom + k * (contact + r("licon.2"))
            box("licon", centre - contact // 2, y, centre + contact // 2, y + contact)
        box("li", centre - contact // 2, li_bottom, centre + contact // 2, li_top)
        for k in range(mcon_count):
            y = mcon_bottom + k * (mcon + r("ct.2"))
            box("mcon", centre - mcon // 2, y, centre + mcon // 2, y + mcon)
        if terminal == "S":
            stripes.append(box("met1", centre - source_half, met1_bottom, centre + source_half, source_top))
        else:
            stripes.append(box("met1", centre - drain_half, met1_bottom, centre + drain_half, drain_top))
            box("via1", centre - via // 2, via_bottom, centre + via // 2, via_bottom + via)

    drain_centres = [index * pitch + stripe // 2 for index in range(fingers + 1) if index % 2 == 1]
    box(
        "met2",
        drain_centres[0] - via // 2 - r("m2.5"),
        drain_strap[0],
        drain_centres[-1] + via // 2 + r("m2.5"),
        drain_strap[1],
    )
    source_strap = box("met1", stripes[0].left, source_bottom, stripes[-1 if fingers % 2 == 0 else -2].right, source_top)

    # bottom gate bar, contacted once per finger
    to_diffusion = r("licon.14")
    if spec["polarity"] == "p":
        to_diffusion = max(to_diffusion, r("licon.9") + r("psdm.5a"))
    poly_contact_top = min(-to_diffusion, li_bottom - r("li.3"), met1_bottom - r("m1.2") - r("m1.4"))
    poly_contact_bottom = poly_contact_top - contact
    bar_top = poly_contact_top + r("licon.8")
    bar_bottom = poly_contact_bottom - r("licon.8")
    gate_lefts = [index * pitch + stripe for index in range(fingers)]

    # Each poly contact is centred on its finger and snapped down to the grid,
    # because an L of an odd number of grid steps puts the centre between two.
    contact_lefts = [_snap_down(left + (l - contact) // 2, grid) for left in gate_lefts]
    contact_left = contact_lefts[0]
    contact_right = contact_lefts[-1] + contact
    for left in contact_lefts:
        box("licon", left, poly_contact_bottom, left + contact, poly_contact_top)
        mcon_left = left + (contact - mcon) // 2
        box("mcon", mcon_left, poly_contact_bottom, mcon_left + mcon, poly_contact_top)
    poly_contacts = len(contact_lefts)
    bar_left = min(contact_left - r("licon.8a"), stripe)
    bar_right = max(contact_right + r("licon.8a"), diff_right - stripe)
    strap_top = poly_contact_top + r("m1.4")
    strap_bottom = min(poly_contact_bottom - r("m1.4"), strap_top - tech.margin("strap_width"))
    strap_left = contact_left - r("m1.5")
    strap_right = contact_right + r("m1.5")
    npc = tech.margin("npc_enclosure")
    box("npc", contact_left - npc, poly_contact_bottom - npc, contact_right + npc, poly_contact_top + npc)
    box("li", contact_left - r("li.5"), poly_contact_bottom, contact_right + r("li.5"), poly_contact_top)

    if gate == "one_side":
        poly_top = width + r("poly.8")
    else:
        # top bar, contacted beyond both ends of the diffusion
        gap = -bar_top
        top_bar_bottom = width + gap
        top_contact_bottom = top_bar_bottom + r("licon.8")
        top_contact_top = top_contact_bottom + contact
        top_bar_top = top_contact_top + r("licon.8")
        end_gap = to_diffusion + r("li.3") - r("li.5") + (stripe - contact) // 2
        end_gap = _snap_down(end_gap + grid - 1, grid)
        pads = (-end_gap - contact, diff_right + end_gap)
        rail_half = contact // 2 + r("m1.4")
        for pad in pads:
            box("licon", pad, top_contact_bottom, pad + contact, top_contact_top)
            box("mcon", pad, top_contact_bottom, pad + contact, top_contact_top)
            box("li", pad - r("li.5"), top_contact_bottom, pad + contact + r("li.5"), top_contact_top)
            box("npc", pad - npc, top_contact_bottom - npc, pad + contact + npc, top_contact_top + npc)
            centre = pad + contact // 2
            box("met1", centre - rail_half, strap_bottom, centre + rail_half, top_contact_top + r("m1.5"))
            poly_contacts += 1
        box("poly", pads[0] - r("licon.8a"), top_bar_bottom, pads[1] + contact + r("licon.8a"), top_bar_top)
        strap_left = min(strap_left, pads[0] + contact // 2 - rail_half)
        strap_right = max(strap_right, pads[1] + contact // 2 + rail_half)
        poly_top = top_bar_bottom

    box("poly", bar_left, bar_bottom, bar_right, bar_top)
    for left in gate_lefts:
        box("poly", left, bar_top, left + l, poly_top)
    gate_strap = box("met1", strap_left, strap_bottom, strap_right, strap_top)

    # every shape drawn so far
    extent = kdb.Region(cell.begin_shapes_rec(layer["met1"])).bbox()
    for name in ("poly", "li", "met2", "npc", "diff"):
        extent += kdb.Region(cell.begin_shapes_rec(layer[name])).bbox()
    marker = diffusion.enlarged(r("lvtn.4b"), r("lvtn.4b"))

    if body == "ring":
        # tap ring around the device
        inner = extent.enlarged(tech.margin("ring_clearance"), tech.margin("ring_clearance"))
        inner = kdb.Box(
            _snap_down(inner.left, grid), _snap_down(inner.bottom, grid),
            -_snap_down(-inner.right, grid), -_snap_down(-inner.top, grid),
        )
        ring_width = contact + 2 * r("licon.5c")
        outer = inner.enlarged(ring_width, ring_width)
        _ring(tech, box, inner, outer)
        ring_pin = kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom)
        enclosure = r("nsd.5a")
        implant = inner.enlarged(-enclosure, -enclosure)
        ring_implant = kdb.Region(outer.enlarged(enclosure, enclosure)) - kdb.Region(implant)
        beyond = outer.enlarged(tech.margin("well_enclosure"), tech.margin("well_enclosure"))
        well = beyond if spec["polarity"] == "p" else None
        oxide = beyond if spec["thick_oxide"] else None
        tap_edges = {}
    else:
        inner = outer = ring_pin = ring_implant = None

        # The implant reaches nsd.7 past the diffusion at the ends, so that a
        # tap's opposite implant may abut it there. Above and below it keeps
        # nsd.5a, since licon.9 needs the rest of the gap to the p device's
        # poly contacts.
        end = max(r("nsd.5a"), r("nsd.7"))
        implant = kdb.Box(
            diffusion.left - end, diffusion.bottom - r("nsd.5a"), diffusion.right + end, diffusion.top + r("nsd.5a"),
        )
        well = None
        if spec["polarity"] == "p":
            reach = max(r("difftap.8"), r("lvtn.4b"))
            well = _at_least(diffusion.enlarged(reach, reach), r("nwell.1"), grid)
            # lvtn.10 asks 0.38 um of nwell around lvtn unless their edges coincide
            marker = well
        oxide = None
        if spec["thick_oxide"]:
            oxide = extent + diffusion.enlarged(r("difftap.22"), r("difftap.22"))

        # nearest tap diffusion edge on each side
        clearances = [(diffusion, r(spec["tap_rule"])), (implant, r("nsd.7"))]
        for name, rule in (("poly", "poly.5"), ("li", "li.3"), ("met1", "m1.2")):
            clearances.append((kdb.Region(cell.begin_shapes_rec(layer[name])).bbox(), r(rule)))
        tap_edges = {
            "left": _snap_down(min(shape.left - gap for shape, gap in clearances), grid),
            "right": -_snap_down(-max(shape.right + gap for shape, gap in clearances), grid),
        }

    # implants, wells and device markers
    own, opposite = ("nsdm", "psdm") if spec["polarity"] == "n" else ("psdm", "nsdm")
    box(own, implant.left, implant.bottom, implant.right, implant.top)
    if ring_implant is not None:
        cell.shapes(layer[opposite]).insert(ring_implant)
    if well is not None:
        box("nwell", well.left, well.bottom, well.right, well.top)
    for name in spec["layers"]:
        shape = oxide if name == "hvi" else marker
        box(name, shape.left, shape.bottom, shape.right, shape.top)

    middle_drain = stripes[2 * ((fingers + 1) // 4) + 1] if fingers > 1 else stripes[1]
    drain_pin = kdb.Box(middle_drain.left, max(middle_drain.bottom, 0), middle_drain.right, middle_drain.top)
    if ports:
        label(cell, tech, "G", gate_strap)
        label(cell, tech, "D", drain_pin)
        label(cell, tech, "S", source_strap)
        if ring_pin is not None:
            label(cell, tech, "B", ring_pin)

    return Primitive(
        device=device, model=spec["model"], l=l, unit_width=width, fingers=fingers, gate=gate,
        stripe_width=stripe, pitch=pitch, diffusion=diffusion, ring_outer=outer, ring_inner=inner,
        gate_strap=gate_strap, source_strap=source_strap, drain_pin=drain_pin, ring_pin=ring_pin,
        poly_contacts=poly_contacts, stripes=stripes, body=body, implant=implant, well=well, oxide=oxide,
        tap_edges=tap_edges,
    )


def _at_least(box, size, grid):
    """A box grown about its centre to at least size in both directions, on the grid."""
    grow_x = -(-max(0, size - box.width()) // (2 * grid)) * grid
    grow_y = -(-max(0, size - box.height()) // (2 * grid)) * grid
    return box.enlarged(grow_x, grow_y)


def draw_tap(cell, side="left", ports=True):
    """Draw the body tap of a ringless primitive into its cell and return the tap's metal1 box.

    The tap is a ptap for an n device and an ntap for a p device, as tall as the
    diffusion, with its diffusion edge at the record's tap edge on that side.
    Its implant abuts the device's implant, and the nwell of a p device and the
    thick oxide of a thick-oxide device grow over it. Its local interconnect and
    metal1 lie inside its diffusion across, which tap_edges assumes. With ports,
    the metal1 carries the pin B.
    """
    record = described(cell)
    if record.body != "none":
        raise DrawError(f"{cell.name} has a tap ring; draw_tap serves a primitive drawn with body=\"none\"")
    if not isinstance(side, str) or side not in TAP_SIDES:
        raise DrawError(f"side must be one of {', '.join(TAP_SIDES)}, not {side!r}")
    if not isinstance(ports, bool):
        raise DrawError(f"ports must be True or False, not {ports!r}")
    tech = techfile.load(record.kit)
    spec = tech.devices[record.device]
    layout = cell.layout()
    grid = tech.nm(tech.grid)
    r = tech.rule
    layer = {key: layout.layer(*pair) for key, pair in tech.layers.items()}

    def box(name, shape):
        cell.shapes(layer[name]).insert(shape)
        return shape

    # tap diffusion
    contact = r("licon.1")
    mcon = r("ct.1")
    tap_width = contact + 2 * r("licon.5c")
    edge = record.tap_edges[side]
    left, right = (edge - tap_width, edge) if side == "left" else (edge, edge + tap_width)
    tap = box("tap", kdb.Box(left, record.diffusion.bottom, right, record.diffusion.top))
    centre = tap.center().x

    # contact column, local interconnect and metal1
    height = tap.height()
    count = max(1, (height - 2 * r("licon.7") + r("licon.2")) // (contact + r("licon.2")))
    column = count * contact + (count - 1) * r("licon.2")
    column_bottom = tap.bottom + r("licon.7") + _snap_down((height - 2 * r("licon.7") - column) // 2, grid)
    for k in range(count):
        y = column_bottom + k * (contact + r("licon.2"))
        box("licon", kdb.Box(centre - contact // 2, y, centre + contact // 2, y + contact))
    li_bottom = min(tap.bottom, column_bottom - r("li.5"))
    li_top = max(tap.top, column_bottom + column + r("li.5"))
    box("li", kdb.Box(centre - contact // 2, li_bottom, centre + contact // 2, li_top))
    mcon_count = max(1, (li_top - li_bottom + r("ct.2")) // (mcon + r("ct.2")))
    mcon_column = mcon_count * mcon + (mcon_count - 1) * r("ct.2")
    mcon_bottom = li_bottom + _snap_down((li_top - li_bottom - mcon_column) // 2, grid)
    for k in range(mcon_count):
        y = mcon_bottom + k * (mcon + r("ct.2"))
        box("mcon", kdb.Box(centre - mcon // 2, y, centre + mcon // 2, y + mcon))
    half = contact // 2 + r("m1.4")
    metal = box("met1", kdb.Box(
        centre - half, min(li_bottom, mcon_bottom - r("m1.5")),
        centre + half, max(li_top, mcon_bottom + mcon_column + r("m1.5")),
    ))

    # implant up to the device's, then the well and thick oxide over both
    enclosure = r("nsd.5a")
    implant = tap.enlarged(enclosure, enclosure)
    if side == "left":
        implant.right = record.implant.left
    else:
        implant.left = record.implant.right
    box("psdm" if spec["polarity"] == "n" else "nsdm", implant)
    if record.well is not None:
        box("nwell", record.well + tap.enlarged(r("difftap.10"), r("difftap.10")))
    if record.oxide is not None:
        box("hvi", record.oxide + tap.enlarged(r("difftap.22"), r("difftap.22")))

    if ports:
        label(cell, tech, "B", metal)
    return metal


def _ring(tech, box, inner, outer):
    r = tech.rule
    contact = r("licon.1")
    mcon = r("ct.1")
    sides = (
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.Box(outer.left, inner.top, outer.right, outer.top),
        kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    )
    for side in sides:
        box("tap", side.left, side.bottom, side.right, side.top)
    half = (outer.left - inner.left) // 2
    li_half = contact // 2
    m1_half = contact // 2 + r("m1.4")
    centre = kdb.Box(inner.left + half, inner.bottom + half, inner.right - half, inner.top - half)
    for x1, y1, x2, y2 in (
        (centre.left, centre.bottom, centre.right, centre.bottom),
        (centre.left, centre.top, centre.right, centre.top),
        (centre.left, centre.bottom, centre.left, centre.top),
        (centre.right, centre.bottom, centre.right, centre.top),
    ):
        box("li", x1 - li_half, y1 - li_half, x2 + li_half, y2 + li_half)
        box("met1", x1 - m1_half, y1 - m1_half, x2 + m1_half, y2 + m1_half)

    # Contacts stay out of the corner squares and count from the inner lower
    # left corner, so that two rings drawn on one shared side place theirs alike.
    for size, space, name in ((contact, r("licon.2"), "licon"), (mcon, r("ct.2"), "mcon")):
        runs = (
            (True, centre.bottom, inner.left, inner.right),
            (True, centre.top, inner.left, inner.right),
            (False, centre.left, inner.bottom, inner.top),
            (False, centre.right, inner.bottom, inner.top),
        )
        for along_x, across, start, stop in runs:
            position = start + r("licon.7")
            while position + size <= stop - r("licon.7"):
                if along_x:
                    box(name, position, across - size // 2, position + size, across + size // 2)
                else:
                    box(name, across - size // 2, position, across + size // 2, position + size)
                position += size + space


def label(cell, tech, text, pin):
    layout = cell.layout()
    pin_layer = layout.layer(*tech.layers["met1_pin"])
    cell.shapes(pin_layer).insert(pin)
    cell.shapes(pin_layer).insert(kdb.Text(text, kdb.Trans(pin.center().x, pin.center().y)))
