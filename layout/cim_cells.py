import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from liens import primitives
from liens import tech as techfile

CELLS = ("cim_bitcell", "cim_refcell", "cim_rowdrv", "cim_tile16")
ROWS = 16
WIDTH = 0.42

class LayoutError(ValueError):
    pass


@dataclass
class Placed:
    """A primitive instance with its shapes in the coordinates of the cell that holds it."""

    name: str
    record: primitives.Primitive
    trans: kdb.Trans

    def box(self, shape):
        return self.trans * shape

    @property
    def diffusion(self):
        return self.box(self.record.diffusion)

    @property
    def gate(self):
        return self.box(self.record.gate_strap)

    def stripe(self, side):
        """The metal1 stripe of the left or right diffusion stripe."""
        first, last = self.box(self.record.stripes[0]), self.box(self.record.stripes[-1])
        return min(first, last, key=lambda b: b.left) if side == "left" else max(first, last, key=lambda b: b.left)

    def centre(self, side):
        return self.stripe(side).center().x

    def gate_x(self):
        return self.gate.center().x

    def implant(self):
        return self.box(self.record.implant)


class Builder:
    """Places ringless primitives in an n row and a p row and draws the wiring between them."""

    def __init__(self, layout, top, tech):
        self.layout = layout
        self.top = top
        self.tech = tech
        self.r = tech.rule
        self.layer = {key: layout.layer(*pair) for key, pair in tech.layers.items()}
        self.placed = {}

    def shape(self, name, box):
        self.top.shapes(self.layer[name]).insert(box)
        return box

    def primitive(self, device, l, unique=None, width=WIDTH, fingers=1):
        """The primitive cell of a request, drawn once per layout unless a cell of its own is asked for."""
        name = unique or primitives.cell_name(device, l, width, fingers, body="none")
        if self.layout.has_cell(name):
            return self.layout.cell(name)
        return primitives.draw(device, l, width, fingers, layout=self.layout, name=name, ports=False, body="none")

    def place(self, name, cell, x, row_y, row, turned):
        """Place a primitive with its diffusion's left edge at x in the row whose diffusion starts at row_y.

        The n row is mirrored so that its gate straps face the p row above it.
        """
        record = primitives.described(cell)
        width = record.diffusion.width()
        height = record.diffusion.height()
        if row == "n":
            trans = kdb.Trans(kdb.Trans.R180, x + width, row_y + height) if turned else kdb.Trans(kdb.Trans.M0, x, row_y + height)
        else:
            trans = kdb.Trans(kdb.Trans.M90, x + width, row_y) if turned else kdb.Trans(kdb.Trans.R0, x, row_y)
        self.top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        placed = Placed(name, record, trans)
        self.placed[name] = placed
        return placed

    def via1(self, x, y, along="x"):
        """A via1 centred at (x, y) with metal1 and metal2 around it, each longer along x or along y."""
        half = self.r("via.1a") // 2
        self.shape("via1", kdb.Box(x - half, y - half, x + half, y + half))
        for layer, long, short in (("met1", "via.5a", "via.4a"), ("met2", "m2.5", "m2.4")):
            across, up = (self.r(long), self.r(short)) if along == "x" else (self.r(short), self.r(long))
            self.shape(layer, kdb.Box(x - half - across, y - half - up, x + half + across, y + half + up))

    def mcon(self, x, y):
        """An mcon centred at (x, y) on local interconnect, with a metal1 pad of the minimum area."""
        half = self.r("ct.1") // 2
        self.shape("mcon", kdb.Box(x - half, y - half, x + half, y + half))
        self.shape("li", kdb.Box(x - half, y - half, x + half, y + half))
        self.shape("met1", self.pad(x, y))

    def pad(self, x, y):
        side = -(-int(self.tech.rules["m1.6"] ** 0.5 / self.tech.dbu) // 10) * 10
        side = max(side, self.r("ct.1") + 2 * self.r("m1.5"))
        return kdb.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def label(self, text, box, layer="met1"):
        pin = self.layer[f"{layer}_pin"]
        self.top.shapes(pin).insert(box)
        self.top.shapes(pin).insert(kdb.Text(text, kdb.Trans(box.center().x, box.center().y)))


@dataclass
class Frame:
    """The vertical plan that every cell of the column shares, in database units."""

    n_row: int
    p_row: int
    vss: kdb.Box
    vdd_bottom: int
    top: int
    lower_track: tuple
    upper_track: tuple
    lower_li: tuple
    upper_li: tuple
    n_gate_top: int
    p_gate_bottom: int
    n_pad: tuple
    p_pad: tuple
    n_strap_bottom: int
    gate_width: int


def frame(tech):
    """Rows, tracks and rails, from the shapes of the minimum primitives and the rules."""
    r = tech.rule
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    shapes = {}
    for device in ("nsvt", "psvt"):
        cell = primitives.draw(device, 0.15, WIDTH, 1, layout=layout, ports=False, body="none")
        record = primitives.described(cell)
        li = [s.box for s in cell.shapes(layout.layer(*tech.layers["li"])).each() if s.box.top < 0]
        pad = [s.box for s in cell.shapes(layout.layer(*tech.layers["met2"])).each()][0]
        shapes[device] = (record, li[0], pad)
    n_record, n_li, n_pad = shapes["nsvt"]
    p_record, p_li, p_pad = shapes["psvt"]
    height = n_record.diffusion.height()

    # n row mirrored, diffusion from 0 to height
    n_gate_top = height - n_record.gate_strap.bottom
    n_li_top = height - n_li.bottom
    n_strap_bottom = height - n_record.stripes[0].top
    track = r("via.1a") + 2 * r("via.4a")
    lower_track = (n_gate_top + r("m1.2"), n_gate_top + r("m1.2") + track)
    upper_track = (lower_track[1] + r("m1.2"), lower_track[1] + r("m1.2") + track)
    p_gate_bottom = upper_track[1] + r("m1.2")
    p_row = p_gate_bottom - p_record.gate_strap.bottom
    lower_li = (n_li_top + r("li.3"), n_li_top + r("li.3") + r("ct.1"))
    upper_li = (lower_li[1] + r("li.3"), lower_li[1] + r("li.3") + r("ct.1"))
    if upper_li[1] + r("li.3") > p_row + p_li.bottom:
        raise LayoutError("the local interconnect tracks do not fit between the gate contacts")

    # rails
    rail = tech.margin("strap_width")
    vss_top = n_strap_bottom - r("m1.2")
    vss = kdb.Box(0, vss_top - rail, 0, vss_top)
    vdd_bottom = p_row + p_record.stripes[1].top + r("m1.2")
    top = p_row + p_record.stripes[0].top
    return Frame(
        n_row=0, p_row=p_row, vss=vss, vdd_bottom=vdd_bottom, top=top,
        lower_track=lower_track, upper_track=upper_track, lower_li=lower_li, upper_li=upper_li,
        n_gate_top=n_gate_top, p_gate_bottom=p_gate_bottom,
        n_pad=(height - n_pad.top, height - n_pad.bottom), p_pad=(p_row + p_pad.bottom, p_row + p_pad.top),
        n_strap_bottom=n_strap_bottom, gate_width=n_record.gate_strap.width(),
    )


class Cell:
    """One cell of the column under construction: its builder, frame and placed devices."""

    def __init__(self, name, layout=None, kit="sky130"):
        self.tech = techfile.load(kit)
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = self.tech.dbu
        self.layout = layout
        self.top = layout.create_cell(name)
        self.name = name
        self.build = Builder(layout, self.top, self.tech)
        self.frame = frame(self.tech)
        self.r = self.tech.rule
        self.join = max(self.r("licon.1") + self.r("licon.2"), self.r("ct.1") + self.r("ct.2"))
        self.gap = self.r("difftap.3")
        self.stripe = self.r("licon.1") + 2 * self.r("licon.11")
        self.left = None
        self.right = None

    def device(self, name, device, l, row, x, turned=False, tap=None):
        """Place a device with its diffusion's left edge at x; tap names the side, in cell terms, of a body tap."""
        unique = None
        if tap is not None:
            unique = f"{self.name}_{name.lower()}"
        cell = self.build.primitive(device, l, unique)
        tap_metal = None
        if tap is not None:
            # the primitive's own left is the cell's right when it is turned
            side = tap if not turned else {"left": "right", "right": "left"}[tap]
            tap_metal = primitives.draw_tap(cell, side, ports=False)
        row_y = self.frame.n_row if row == "n" else self.frame.p_row
        placed = self.build.place(name, cell, x, row_y, row, turned)
        placed.row = row
        placed.tap_metal = None if tap_metal is None else placed.box(tap_metal)
        return placed

    def after(self, left, name, device, l, turned=False, tap=None):
        """Place a device that shares the right diffusion stripe of left, with two contact columns in it."""
        x = left.centre("right") + self.join - self.stripe // 2
        placed = self.device(name, device, l, left.row, x, turned, tap)
        first, second = left.stripe("right"), placed.stripe("left")
        bottom, top = max(first.bottom, second.bottom), min(first.top, second.top)
        self.build.shape("met1", kdb.Box(first.left, bottom, second.right, top))
        self.build.shape("diff", kdb.Box(first.left, left.diffusion.bottom, second.right, left.diffusion.top))
        pads = [self.drain_pad(p, side) for p, side in ((left, "right"), (placed, "left"))]
        if all(pads):
            self.build.shape("met2", pads[0] + pads[1])
        return placed

    def beside(self, left, name, device, l, turned=False, tap=None):
        """Place a device on its own diffusion right of left."""
        return self.device(name, device, l, left.row, left.diffusion.right + self.gap, turned, tap)

    def drain_pad(self, placed, side):
        """The metal2 pad over the stripe on that side, or None when the stripe is a source."""
        stripe = placed.stripe(side)
        drain = placed.box(placed.record.stripes[1])
        if stripe != drain:
            return None
        f = self.frame
        half = self.r("via.1a") // 2 + self.r("m2.5")
        low, high = f.n_pad if placed.row == "n" else f.p_pad
        return kdb.Box(stripe.center().x - half, low, stripe.center().x + half, high)

    # wiring

    def via_offset(self):
        """How far a via on a channel track sits from its riser, so that its metal1 clears the gate column beside it."""
        grid = self.tech.nm(self.tech.grid)
        gate_half = self.frame.gate_width // 2
        via_half = self.r("via.1a") // 2 + self.r("via.5a")
        to_gate = self.stripe // 2 + self.tech.nm(0.15) // 2
        offset = gate_half + self.r("m1.2") + via_half - to_gate
        return -(-offset // grid) * grid + grid

    def riser(self, x):
        """Metal2 from the n row's drain pads to the p row's, centred at x."""
        half = self.r("via.1a") // 2 + self.r("m2.4")
        return self.build.shape("met2", kdb.Box(x - half, self.frame.n_pad[0], x + half, self.frame.p_pad[1]))

    def track_via(self, riser_x, via_x, track):
        """A via1 on a metal1 track in the channel, reached from a riser by a metal2 jog."""
        y = (track[0] + track[1]) // 2
        self.build.via1(via_x, y)
        half = self.r("via.1a") // 2 + self.r("m2.4")
        self.build.shape("met2", kdb.Box(min(riser_x, via_x) - half, y - half, max(riser_x, via_x) + half, y + half))
        return via_x - self.r("via.1a") // 2 - self.r("via.5a"), via_x + self.r("via.1a") // 2 + self.r("via.5a")

    def track(self, track, left, right):
        return self.build.shape("met1", kdb.Box(left, track[0], right, track[1]))

    def li_track(self, track, left, right):
        return self.build.shape("li", kdb.Box(left, track[0], right, track[1]))

    def column(self, lower, upper):
        """Metal1 joining an n gate strap to the p gate strap above it."""
        gate, above = lower.gate, upper.gate
        return self.build.shape("met1", kdb.Box(gate.left, gate.bottom, gate.right, above.top))

    def stub(self, placed, top):
        """Metal1 from a gate strap in the n row up to top."""
        gate = placed.gate
        return self.build.shape("met1", kdb.Box(gate.left, gate.bottom, gate.right, top))

    def li_stub(self, placed, track):
        """Local interconnect from an n gate's poly contact up to a track."""
        x = placed.gate_x()
        half = self.r("licon.1") // 2
        bottom = self.frame.lower_li[0] - self.r("li.3")
        return self.build.shape("li", kdb.Box(x - half, bottom, x + half, track[1]))

    def to_vss(self, box):
        return self.build.shape("met1", kdb.Box(box.left, self.frame.vss.top, box.right, box.top))

    def to_vdd(self, box):
        return self.build.shape("met1", kdb.Box(box.left, box.bottom, box.right, self.frame.top))

    def line(self, x):
        """A metal2 line through the cell's full height, centred at x."""
        half = self.r("via.1a") // 2 + self.r("m2.4")
        return self.build.shape("met2", kdb.Box(x - half, self.frame.vss.bottom, x + half, self.frame.top))

    def li_centre(self, track):
        return (track[0] + track[1]) // 2

    # edges

    def close(self, left_edge=None):
        """Set the cell's edges, then draw what runs to them: rails, implant bands and the nwell."""
        grid = self.tech.nm(self.tech.grid)
        extent = kdb.Box()
        for name in ("met1", "met2", "li", "diff", "tap", "poly"):
            extent += kdb.Region(self.top.begin_shapes_rec(self.build.layer[name])).bbox()
        margin = self.r("difftap.3") // 2 + grid
        left = extent.left - margin if left_edge is None else left_edge
        self.left = -(-left // grid) * grid if left_edge is not None else (left // grid) * grid
        self.right = -(-(extent.right + margin) // grid) * grid
        f = self.frame
        self.build.shape("met1", kdb.Box(self.left, f.vss.bottom, self.right, f.vss.top))
        self.build.shape("met1", kdb.Box(self.left, f.vdd_bottom, self.right, f.top))
        self.build.shape("boundary", kdb.Box(self.left, f.vss.bottom, self.right, f.top))

    def band(self, layer, row, left, right):
        devices = [p for p in self.build.placed.values() if p.row == row]
        bottom = min(p.implant().bottom for p in devices)
        top = max(p.implant().top for p in devices)
        self.build.shape(layer, kdb.Box(left, bottom, right, top))

    def well(self):
        devices = [p for p in self.build.placed.values() if p.row == "p"]
        bottom = min(p.box(p.record.well).bottom for p in devices)
        self.build.shape("nwell", kdb.Box(self.left, bottom, self.right, self.frame.top))

    def rail_box(self, net):
        f = self.frame
        if net == "VSS":
            return kdb.Box(self.left, f.vss.bottom, self.right, f.vss.top)
        return kdb.Box(self.left, f.vdd_bottom, self.right, f.top)


def bitcell(layout=None, ports=True):
    cell = Cell("cim_bitcell", layout)
    b, f, r = cell.build, cell.frame, cell.r

    # n row: two latch halves and the read stack
    mnl = cell.device("MNL", "nsvt", 0.15, "n", 0)
    mal = cell.after(mnl, "MAL", "nsvt", 0.15)
    mar = cell.beside(mal, "MAR", "nsvt", 0.15, turned=True)
    mnr = cell.after(mar, "MNR", "nsvt", 0.15, turned=True)
    mru = cell.beside(mnr, "MRU", "nsvt", 1.0, turned=True)
    mrl = cell.after(mru, "MRL", "nsvt", 0.15, turned=True, tap="right")

    # p row over the latch's pull-downs
    mpl = cell.device("MPL", "psvt", 0.15, "p", mnl.diffusion.left)
    mpr = cell.device("MPR", "psvt", 0.15, "p", mnr.diffusion.left, turned=True, tap="right")

    # supplies
    for box in (mnl.stripe("left"), mnr.stripe("right"), mrl.stripe("right"), mrl.tap_metal):
        cell.to_vss(box)
    cell.to_vdd(mpr.tap_metal)

    # Q: drains, the opposite inverter's gates and the upper read gate
    offset = cell.via_offset()
    q = mnl.centre("right")
    cell.riser(q)
    q_left, _ = cell.track_via(q, q + offset, f.upper_track)
    cell.column(mnr, mpr)
    cell.stub(mru, f.upper_track[1])
    cell.track(f.upper_track, q_left, mru.gate.right)

    # QB: drains and the first inverter's gates
    qb = mnr.centre("left")
    cell.riser(qb)
    _, qb_right = cell.track_via(qb, qb - offset, f.lower_track)
    cell.column(mnl, mpl)
    cell.track(f.lower_track, mnl.gate.left, qb_right)

    # bit lines
    wbl = cell.line(mal.centre("right"))
    wblb = cell.line(mar.centre("left"))
    rbl = cell.line(mru.centre("left"))
    cell.wbl, cell.wblb, cell.rbl = wbl, wblb, rbl

    # word lines on local interconnect, with metal1 pins at the left edge
    pad = b.pad(0, 0).width()
    wwl_x = mnl.gate.left - r("m1.2") - pad // 2
    rwl_x = wwl_x - pad - r("m1.2")
    b.mcon(wwl_x, cell.li_centre(f.lower_li))
    b.mcon(rwl_x, cell.li_centre(f.upper_li))
    for device in (mal, mar):
        cell.li_stub(device, f.lower_li)
    cell.li_track(f.lower_li, wwl_x - r("ct.1") // 2, mar.gate_x() + r("licon.1") // 2)
    b.mcon(mrl.gate_x(), cell.li_centre(f.upper_li))
    cell.stub(mrl, cell.li_centre(f.upper_li))
    cell.close()
    cell.li_track(f.upper_li, cell.left, mrl.gate_x() + r("ct.1") // 2)

    # implants and well
    cell.band("nsdm", "n", cell.left, mrl.implant().right)
    cell.band("psdm", "p", cell.left, mpr.implant().right)
    cell.well()

    if ports:
        b.label("WWL", b.pad(wwl_x, cell.li_centre(f.lower_li)))
        b.label("RWL", b.pad(rwl_x, cell.li_centre(f.upper_li)))
        for name, box in (("WBL", wbl), ("WBLB", wblb), ("RBL", rbl)):
            b.label(name, box, "met2")
        b.label("VSS", cell.rail_box("VSS"))
        b.label("VDD", cell.rail_box("VDD"))
    return cell


def refcell(layout=None, ports=True):
    cell = Cell("cim_refcell", layout)
    b, f, r = cell.build, cell.frame, cell.r

    # the read stack of the bitcell, its upper gate on VDD
    mru = cell.device("MRU", "nsvt", 1.0, "n", 0, turned=True)
    mrl = cell.after(mru, "MRL", "nsvt", 0.15, turned=True, tap="right")
    for box in (mrl.stripe("right"), mrl.tap_metal):
        cell.to_vss(box)
    cell.stub(mru, f.top)
    rbl = cell.line(mru.centre("left"))

    # RWL
    pad = b.pad(0, 0).width()
    rwl_x = mru.gate.left - r("m1.2") - pad // 2
    b.mcon(rwl_x, cell.li_centre(f.upper_li))
    b.mcon(mrl.gate_x(), cell.li_centre(f.upper_li))
    cell.stub(mrl, cell.li_centre(f.upper_li))
    cell.close()
    cell.li_track(f.upper_li, cell.left, mrl.gate_x() + r("ct.1") // 2)
    cell.band("nsdm", "n", cell.left, mrl.implant().right)

    if ports:
        b.label("RWL", b.pad(rwl_x, cell.li_centre(f.upper_li)))
        b.label("RBL", rbl, "met2")
        b.label("VSS", cell.rail_box("VSS"))
        b.label("VDD", cell.rail_box("VDD"))
    return cell


def rowdrv(layout=None, ports=True):
    cell = Cell("cim_rowdrv", layout)
    b, f, r = cell.build, cell.frame, cell.r

    # NAND2 of X and EVAL, then the output inverter
    mnx = cell.device("MNX", "nsvt", 0.15, "n", 0, tap="left")
    mne = cell.after(mnx, "MNE", "nsvt", 0.15)
    mno = cell.beside(mne, "MNO", "nsvt", 0.15)
    mpx = cell.device("MPX", "psvt", 0.15, "p", 0, tap="left")
    mpe = cell.after(mpx, "MPE", "psvt", 0.15, turned=True)
    mpo = cell.device("MPO", "psvt", 0.15, "p", mno.diffusion.left)

    # supplies
    for box in (mnx.stripe("left"), mno.stripe("left"), mnx.tap_metal):
        cell.to_vss(box)
    cell.to_vdd(mpx.tap_metal)

    # inputs
    x_column = cell.column(mnx, mpx)
    eval_column = cell.column(mne, mpe)
    pad = b.pad(0, 0).width()
    eval_x = mnx.gate.left - r("m1.2") - pad // 2
    b.mcon(eval_x, cell.li_centre(f.upper_li))
    b.mcon(mne.gate_x(), cell.li_centre(f.upper_li))
    cell.li_track(f.upper_li, eval_x - r("ct.1") // 2, mne.gate_x() + r("ct.1") // 2)
    b.via1(eval_x, (f.lower_track[0] + f.lower_track[1]) // 2 - r("via.1a") // 2, along="y")
    eval_line = cell.line(eval_x)

    # XEB: NAND output to the inverter's gates
    offset = cell.via_offset()
    xeb = mne.centre("right")
    cell.riser(xeb)
    half = r("via.1a") // 2 + r("m2.4")
    b.shape("met2", kdb.Box(cell.drain_pad(mpx, "right").left, f.p_pad[0], xeb + half, f.p_pad[1]))
    xeb_left, _ = cell.track_via(xeb, xeb + offset, f.lower_track)
    cell.column(mno, mpo)
    cell.track(f.lower_track, xeb_left, mno.gate.right)

    # RWL: the output, onto local interconnect towards the row
    rwl = mno.centre("right")
    cell.riser(rwl)
    rwl_via = rwl + offset
    via_y = (f.lower_track[0] + f.lower_track[1]) // 2 - r("via.1a") // 2
    cell.track_via(rwl, rwl_via, (via_y, via_y))
    b.mcon(rwl_via, cell.li_centre(f.upper_li))
    b.shape("met1", kdb.Box(rwl_via - pad // 2, via_y, rwl_via + pad // 2, cell.li_centre(f.upper_li)))
    cell.close()
    cell.li_track(f.upper_li, rwl_via - r("ct.1") // 2, cell.right)

    # implants and well
    cell.band("nsdm", "n", mnx.implant().left, cell.right)
    cell.band("psdm", "p", mpx.implant().left, cell.right)
    cell.well()

    if ports:
        b.label("X", x_column)
        b.label("EVAL", eval_line, "met2")
        b.label("RWL", b.pad(rwl_via, cell.li_centre(f.upper_li)))
        b.label("VSS", cell.rail_box("VSS"))
        b.label("VDD", cell.rail_box("VDD"))
    cell.x_column = x_column
    cell.eval_line = eval_line
    return cell


def tile(layout=None, ports=True):
    """Sixteen rows of a row driver and a bitcell, every other row flipped so that rows share their rails.

    The rails of the rows are joined by a metal2 strap for each supply beyond
    the bitcells.
    """
    tech = techfile.load()
    if layout is None:
        layout = kdb.Layout()
        layout.dbu = tech.dbu
    driver = rowdrv(layout, ports=False)
    cell = bitcell(layout, ports=False)
    top = layout.create_cell("cim_tile16")
    build = Builder(layout, top, tech)
    r = tech.rule
    f = cell.frame
    height = f.top - f.vss.bottom
    driver_width = driver.right - driver.left
    cell_x = driver_width - cell.left
    half = r("via.1a") // 2 + r("m2.4")
    vss_x = cell_x + cell.right + r("m2.2") + half
    vdd_x = vss_x + 2 * half + r("m2.2")
    right = vdd_x + half + r("m2.2") // 2 + tech.nm(tech.grid)

    rows = []
    for row in range(ROWS):
        if row % 2 == 0:
            place = lambda x, row=row: kdb.Trans(kdb.Trans.R0, x, row * height - f.vss.bottom)
        else:
            place = lambda x, row=row: kdb.Trans(kdb.Trans.M0, x, row * height + f.top)
        top.insert(kdb.CellInstArray(driver.top.cell_index(), place(-driver.left)))
        top.insert(kdb.CellInstArray(cell.top.cell_index(), place(cell_x)))
        rows.append(place)

        # supply straps, each with a via to its own rail of this row
        for net, x in (("VSS", vss_x), ("VDD", vdd_x)):
            rail = place(0) * cell.rail_box(net)
            build.shape("met1", kdb.Box(cell_x + cell.right, rail.bottom, right, rail.top))
            build.via1(x, rail.center().y, along="y")
    bottom, upper = 0, ROWS * height
    vss = build.shape("met2", kdb.Box(vss_x - half, bottom, vss_x + half, upper))
    vdd = build.shape("met2", kdb.Box(vdd_x - half, bottom, vdd_x + half, upper))
    build.shape("boundary", kdb.Box(0, bottom, right, upper))

    if ports:
        pad = build.pad(0, 0).width()
        for row, place in enumerate(rows):
            build.label(f"X{row}", place(-driver.left) * driver.x_column)
            wwl = cell.build.placed["MNL"].gate.left - r("m1.2") - pad // 2
            build.label(f"WWL{row}", place(cell_x) * build.pad(wwl, cell.li_centre(f.lower_li)))
        build.label("EVAL", place(-driver.left) * driver.eval_line, "met2")
        for name, box in (("WBL", cell.wbl), ("WBLB", cell.wblb), ("RBL", cell.rbl)):
            build.label(name, rows[0](cell_x) * box, "met2")
        build.label("VSS", vss, "met2")
        build.label("VDD", vdd, "met2")
    return layout, top


def build(name):
    """The layout and top cell of one cell of the column."""
    if name not in CELLS:
        raise LayoutError(f"unknown cell {name!r}; the column's cells are {', '.join(CELLS)}")
    if name == "cim_tile16":
        return tile()
    cell = {"cim_bitcell": bitcell, "cim_refcell": refcell, "cim_rowdrv": rowdrv}[name]()
    return cell.layout, cell.top


def devices(name):
    """{instance: (model, L um, unit width um, fingers)} of every device that a cell's generator places."""
    if name not in CELLS or name == "cim_tile16":
        raise LayoutError(f"devices() serves cim_bitcell, cim_refcell and cim_rowdrv, not {name!r}")
    cell = {"cim_bitcell": bitcell, "cim_refcell": refcell, "cim_rowdrv": rowdrv}[name]()
    tech = cell.tech
    found = {}
    for instance, placed in cell.build.placed.items():
        record = placed.record
        found[instance] = (record.model, record.l * tech.dbu, record.unit_width * tech.dbu, record.fingers)
    return found


def main():
    parser = argparse.ArgumentParser(description="write the GDS of the column's cells")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("cells", nargs="*", metavar="cell", help=f"any of {', '.join(CELLS)} (default: all)")
    args = parser.parse_args()
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; the column's cells are {', '.join(CELLS)}")
    folder = Path(args.out)
    if folder.exists() and not folder.is_dir():
        parser.error(f"--out {folder} is a file, not a folder")
    folder.mkdir(parents=True, exist_ok=True)
    for name in dict.fromkeys(args.cells or CELLS):
        layout, top = build(name)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
