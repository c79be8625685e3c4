import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from liens import primitives
from liens import tech as techfile

CELLS = ("cim_bitcell", "cim_refcell", "cim_rowdrv", "cim_tile16", "cim_comparator")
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

    def place(self, name, cell, x, row_y, mirrored, turned):
        """Place a primitive with its diffusion's left edge at x and its diffusion's bottom at row_y.

        A mirrored primitive has its gate strap above the diffusion, as the n
        row of a cell has it to face the p row; otherwise the gate strap is
        below. A turned primitive has its drain stripe on the left.
        """
        record = primitives.described(cell)
        width = record.diffusion.width()
        height = record.diffusion.height()
        if mirrored:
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
    n_pad: tuple
    p_pad: tuple
    gate_width: int


def frame(tech, n_width=WIDTH, p_width=WIDTH):
    """Rows, tracks and rails, from the shapes of one-finger primitives of the rows' widths and the rules."""
    r = tech.rule
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    shapes = {}
    for device, width in (("nsvt", n_width), ("psvt", p_width)):
        cell = primitives.draw(device, 0.15, width, 1, layout=layout, ports=False, body="none")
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
        n_pad=(height - n_pad.top, height - n_pad.bottom), p_pad=(p_row + p_pad.bottom, p_row + p_pad.top),
        gate_width=n_record.gate_strap.width(),
    )


class Cell:
    """One cell of the column under construction: its builder, frame and placed devices."""

    def __init__(self, name, layout=None, kit="sky130", n_width=WIDTH, p_width=WIDTH):
        self.tech = techfile.load(kit)
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = self.tech.dbu
        self.layout = layout
        self.top = layout.create_cell(name)
        self.name = name
        self.build = Builder(layout, self.top, self.tech)
        self.frame = frame(self.tech, n_width, p_width)
        self.widths = {"n": n_width, "p": p_width}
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
        cell = self.build.primitive(device, l, unique, width=self.widths[row])
        tap_metal = None
        if tap is not None:
            # the primitive's own left is the cell's right when it is turned
            side = tap if not turned else {"left": "right", "right": "left"}[tap]
            tap_metal = primitives.draw_tap(cell, side, ports=False)
        row_y = self.frame.n_row if row == "n" else self.frame.p_row
        placed = self.build.place(name, cell, x, row_y, row == "n", turned)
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
        # every gate column beside a riser is a finger of the minimum length
        to_gate = self.stripe // 2 + self.r("poly.1a") // 2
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

    def close(self):
        """Set the cell's edges a half spacing beyond its shapes, and draw the rails and the boundary to them."""
        grid = self.tech.nm(self.tech.grid)
        extent = kdb.Box()
        for name in ("met1", "met2", "li", "diff", "tap", "poly"):
            extent += kdb.Region(self.top.begin_shapes_rec(self.build.layer[name])).bbox()
        margin = self.r("difftap.3") // 2 + grid
        self.left = ((extent.left - margin) // grid) * grid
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



@dataclass
class Pair:
    """Where the input pair put its buses and straps, in the coordinates of the cell that holds it."""

    fingers: dict
    inp: kdb.Box
    inn: kdb.Box
    xp: kdb.Box
    xn: kdb.Box
    tail: kdb.Box
    vss: kdb.Box
    taps: list
    ends: list
    left: int
    right: int


def pair_block(build, device, l, width, pattern):
    """An interdigitated input pair of one-finger primitives on one diffusion, with a dummy finger at each end.

    pattern holds "A" (MIP) or "B" (MIN) for each finger from the
    left. Neighbouring fingers share a stripe, which alternates between the
    common source TAIL, at both ends, and a drain, so the pattern must pair the
    fingers around each shared drain, as in AABBBBAA. The gates leave downwards to INN on metal1 and INP on
    metal2, and the drains upwards to XN and XP, both on metal2. The
    dummies lie on their own diffusion with every terminal on VSS, which LVS
    drops, and a ptap beyond each dummy ties the body.
    """
    r = build.r
    tech = build.tech
    stripe = r("licon.1") + 2 * r("licon.11")
    gap = r("difftap.3")
    half = r("via.1a") // 2 + r("m2.4")
    if len(pattern) % 2 or set(pattern) != {"A", "B"}:
        raise LayoutError(f"pattern {pattern!r} must hold an even number of fingers of A and B")
    for index in range(0, len(pattern), 2):
        if pattern[index] != pattern[index + 1]:
            raise LayoutError(f"fingers {index} and {index + 1} share a drain but belong to {pattern[index]} and {pattern[index + 1]}")

    # dummies and fingers from the left, source stripe first
    placed = []
    dummy = build.primitive(device, l, f"{build.top.name}_dummy_left", width)
    taps = [primitives.draw_tap(dummy, "left", ports=False)]
    left_dummy = build.place("DUMMY_LEFT", dummy, 0, 0, False, False)
    taps[0] = left_dummy.box(taps[0])
    x = left_dummy.diffusion.right + gap
    for index, side in enumerate(pattern):
        cell = build.primitive(device, l, None, width)
        # even fingers have the drain on the right, odd ones on the left
        finger = build.place(f"{side}{index}", cell, x, 0, False, index % 2 == 1)
        finger.side = side
        placed.append(finger)
        x = finger.diffusion.right - stripe
    x += stripe + gap
    dummy = build.primitive(device, l, f"{build.top.name}_dummy_right", width)
    tap = primitives.draw_tap(dummy, "right", ports=False)
    right_dummy = build.place("DUMMY_RIGHT", dummy, x, 0, False, False)
    taps.append(right_dummy.box(tap))

    # gate buses below, INN on metal1 and INP on metal2 under it
    gate_bottom = min(finger.gate.bottom for finger in placed)
    track = r("via.1a") + 2 * r("via.4a")
    inn_y = (gate_bottom - r("m1.2") - track, gate_bottom - r("m1.2"))
    inp_y = (inn_y[0] - r("m2.2") - track, inn_y[0] - r("m2.2"))
    vss_y = (inp_y[0] - r("m1.2") - tech.margin("strap_width"), inp_y[0] - r("m1.2"))
    a_fingers = [f for f in placed if f.side == "A"]
    b_fingers = [f for f in placed if f.side == "B"]
    inn = build.shape("met1", kdb.Box(min(f.gate.left for f in b_fingers), inn_y[0],
                                      max(f.gate.right for f in b_fingers), inn_y[1]))
    for finger in b_fingers:
        build.shape("met1", kdb.Box(finger.gate.left, inn_y[1], finger.gate.right, finger.gate.bottom))
    for finger in a_fingers:
        centre = finger.gate.center()
        build.via1(centre.x, centre.y, along="y")
        build.shape("met2", kdb.Box(centre.x - half, inp_y[0], centre.x + half, centre.y))
    inp = build.shape("met2", kdb.Box(min(f.gate_x() for f in a_fingers) - half, inp_y[0],
                                      max(f.gate_x() for f in a_fingers) + half, inp_y[1]))

    # the common source strap
    source_boxes = [f.box(f.record.stripes[0]) for f in placed]
    source_top = max(b.top for b in source_boxes)
    strap_height = tech.margin("strap_width")
    tail = build.shape("met1", kdb.Box(placed[0].diffusion.left, source_top - strap_height,
                                       placed[-1].diffusion.right, source_top))

    # Both drain buses are metal2 and nearly as long as each other, XN between the
    # risers of the outer drains and XP above it over their full span, so that
    # XP and XN carry about the same wiring capacitance.
    xn_y = (tail.top + r("m1.2"), tail.top + r("m1.2") + track)
    xp_y = (xn_y[1] + r("m2.2"), xn_y[1] + r("m2.2") + track)
    drains = {}
    for finger in placed:
        drain = finger.box(finger.record.stripes[1])
        drains.setdefault(drain.center().x, finger.side)
    pad_top = max(f.box(f.record.stripes[1]).top for f in placed)
    pad_bottom = pad_top - r("via.1a") - 2 * r("m2.5")
    xp_x, xn_x = [], []
    for x, side in sorted(drains.items()):
        top = xp_y[1] if side == "A" else xn_y[1]
        build.shape("met2", kdb.Box(x - half, pad_bottom, x + half, top))
        (xp_x if side == "A" else xn_x).append(x)
    inner = [x for x in xp_x if min(xn_x) < x < max(xn_x)]
    if inner or len(xp_x) < 2:
        raise LayoutError("the pattern must put A's drains outside B's, as at both ends of ABBA")
    xn = build.shape("met2", kdb.Box(min(xp_x) + half + r("m2.2"), xn_y[0], max(xp_x) - half - r("m2.2"), xn_y[1]))
    xp = build.shape("met2", kdb.Box(min(xp_x) - half, xp_y[0], max(xp_x) + half, xp_y[1]))

    # one implant over fingers and dummies
    implants = [f.implant() for f in (left_dummy, right_dummy)]
    build.shape("nsdm", kdb.Box(implants[0].right, implants[0].bottom, implants[1].left, implants[0].top))

    # dummies and taps to VSS
    vss = build.shape("met1", kdb.Box(left_dummy.diffusion.left, vss_y[0], right_dummy.diffusion.right, vss_y[1]))
    ends = []
    for dummy, tap in zip((left_dummy, right_dummy), taps):
        metal = kdb.Region()
        for shape in (dummy.gate, dummy.box(dummy.record.stripes[0]), dummy.box(dummy.record.stripes[1]), tap):
            metal.insert(build.shape("met1", kdb.Box(shape.left, vss_y[0], shape.right, shape.top)))
        ends.append(metal.bbox())
    return Pair(
        fingers={f.name: f for f in placed}, inp=inp, inn=inn, xp=xp, xn=xn, tail=tail, vss=vss, taps=taps, ends=ends,
        left=taps[0].left - r("licon.7"), right=taps[1].right + r("licon.7"),
    )



@dataclass
class RowDevice:
    """One device of a routed row: its primitive, its terminals' nets and, for the first of a group, a body tap."""

    name: str
    device: str
    l: float
    width: float
    fingers: int
    drain: str
    gate: str
    source: str
    tap: str = None
    turned: bool = False


class RoutedRow:
    """Devices in one row, wired through a channel of metal2 tracks above and another below.

    Each terminal leaves on a metal1 stub, gates downwards and sources and
    drains upwards, and each net has one metal2 track in each channel that it
    uses, with a via1 where a stub meets it. A drain leaves its metal2 strap on
    a metal2 riser over the source strap, then continues on metal1, so that
    the stubs of one channel are all metal1 and the tracks all metal2. A net in
    both channels crosses the row on a metal1 feed in a gap of its own.
    """

    def __init__(self, build, items, y=0):
        self.build = build
        self.r = build.r
        self.tech = build.tech
        r = self.r
        self.half = r("via.1a") // 2 + r("m2.4")
        self.track = r("via.1a") + 2 * r("m2.4")
        self.pitch = self.track + r("m2.2")
        self.placed = {}
        self.stubs = {"above": [], "below": []}
        self.feeds = []
        self.gaps = []
        self.taps = []
        x = 0
        previous = None
        well_gap = r("difftap.9") + r("difftap.8")
        for item in items:
            if isinstance(item, str):
                # a feed, where a net crosses the row, or a gap kept for a net from below
                width = 2 * (r("via.1a") // 2 + r("via.5a") + r("m1.2"))
                if item.startswith("from:"):
                    self.gaps.append((item[5:], x + width // 2))
                else:
                    self.feeds.append((item, x + width // 2))
                x += width
                previous = None
                continue
            spec = self.tech.devices[item.device]
            polarity = spec["polarity"]
            if previous is not None:
                x += r("difftap.3") if previous == polarity else well_gap + r("difftap.3")
            unique = f"{build.top.name}_{item.name.lower()}" if item.tap else None
            cell = build.primitive(item.device, item.l, unique, width=item.width, fingers=item.fingers)
            # the primitive's own sides swap when it is turned
            side = {"left": "right", "right": "left"}.get(item.tap) if item.turned else item.tap
            tap = primitives.draw_tap(cell, side, ports=False) if item.tap else None
            record = primitives.described(cell)
            if item.tap == "left":
                x += record.diffusion.left - record.tap_edges["left"] + r("licon.1") + 2 * r("licon.5c")
            placed = build.place(item.name, cell, x, y, False, item.turned)
            placed.item = item
            placed.polarity = polarity
            self.placed[item.name] = placed
            if tap is not None:
                self.taps.append((placed.box(tap), "VSS" if polarity == "n" else "VDD"))
            x = placed.diffusion.right
            if item.tap == "right":
                x += record.tap_edges["right"] - record.diffusion.right + r("licon.1") + 2 * r("licon.5c")
            previous = polarity

    def terminals(self):
        """Draw each terminal's way into its channel and list the stubs, (x, net, bottom or top end)."""
        build, r = self.build, self.r
        source_top = max(p.box(p.record.stripes[0]).top for p in self.placed.values())
        via_y = source_top + r("m1.2") + r("via.1a") // 2 + r("via.5a")
        self.above_base = via_y + r("via.1a") // 2 + r("via.5a") + r("m1.2")
        gate_bottom = min(p.gate.bottom for p in self.placed.values())
        self.below_base = gate_bottom - r("m1.2")
        for placed in self.placed.values():
            item = placed.item
            stripes = [placed.box(s) for s in placed.record.stripes]
            sources, drains = stripes[0::2], stripes[1::2]
            source = sources[0]
            self.stubs["above"].append((source.center().x, item.source, source.top))
            drain = drains[len(drains) // 2]
            x = drain.center().x
            build.shape("met2", kdb.Box(x - self.half, drain.top - 2 * self.half, x + self.half, via_y))
            build.via1(x, via_y, along="y")
            self.stubs["above"].append((x, item.drain, via_y))
            self.stubs["below"].append((placed.gate_x(), item.gate, placed.gate.bottom))
        for metal, net in self.taps:
            self.stubs["above"].append((metal.center().x, net, metal.top))

    def route(self, extra=None, order=None):
        """Assign tracks and draw stubs, tracks, vias and feeds.

        extra adds stubs from outside the row. order gives, for a channel, nets
        that take its first tracks in that order, counted from the row, so that
        the nets of a differential pair can have the same neighbours.
        """
        build, r = self.build, self.r
        for side, stubs in (extra or {}).items():
            self.stubs[side] += stubs
        tracks = {}
        for side in ("above", "below"):
            spans = {}
            for x, net, _ in self.stubs[side]:
                spans.setdefault(net, []).append(x)
            for net, x in self.feeds:
                spans.setdefault(net, []).append(x)
            fixed = [net for net in (order or {}).get(side, ()) if net in spans]
            rest = sorted((net for net in spans if net not in fixed), key=lambda net: min(spans[net]))

            # the lowest track whose nets all keep metal2 spacing from this one
            used = []
            for net in fixed + rest:
                left = min(spans[net]) - self.half - r("via.5a")
                right = max(spans[net]) + self.half + r("via.5a")
                if net in fixed:
                    index = fixed.index(net)
                    while len(used) <= index:
                        used.append([])
                else:
                    index = next((k for k, spans_on in enumerate(used)
                                  if all(right + r("m2.2") <= a or b + r("m2.2") <= left for a, b in spans_on)),
                                 len(used))
                    if index == len(used):
                        used.append([])
                used[index].append((left, right))
                if side == "above":
                    bottom = self.above_base + index * self.pitch
                else:
                    bottom = self.below_base - self.track - index * self.pitch
                tracks[side, net] = build.shape("met2", kdb.Box(left, bottom, right, bottom + self.track))
        for side in ("above", "below"):
            on_track = {}
            for x, net, end in self.stubs[side]:
                track = tracks[side, net]
                y = track.center().y
                low, high = (end, y) if side == "above" else (y, end)
                build.shape("met1", kdb.Box(x - self.half, low, x + self.half, high))
                build.via1(x, y)
                on_track.setdefault(net, []).append(x)
            for net, x in self.feeds:
                on_track.setdefault(net, []).append(x)
            # vias of one net too close for metal1 spacing are joined
            reach = r("via.1a") // 2 + r("via.5a")
            for net, xs in on_track.items():
                xs = sorted(xs)
                y = tracks[side, net].center().y
                for first, second in zip(xs, xs[1:]):
                    if second - first < 2 * reach + r("m1.2"):
                        build.shape("met1", kdb.Box(first, y - self.half, second, y + self.half))
        for net, x in self.feeds:
            low, high = tracks["below", net].center().y, tracks["above", net].center().y
            build.shape("met1", kdb.Box(x - self.half, low, x + self.half, high))
            build.via1(x, low)
            build.via1(x, high)
        self.tracks = tracks
        return tracks



# the comparator's devices: model key, L, width of one finger, fingers, drain, gate, source
COMPARATOR = {
    "MT": ("nsvt", 0.15, 1.5, 2, "TAIL", "CLK", "VSS"),
    "MNP": ("nlvt", 0.15, 4.0, 4, "OP", "ON", "XP"),
    "MNN": ("nlvt", 0.15, 4.0, 4, "ON", "OP", "XN"),
    "MPP": ("psvt", 0.15, 2.0, 1, "OP", "ON", "VDD"),
    "MPN": ("psvt", 0.15, 2.0, 1, "ON", "OP", "VDD"),
    "MRP": ("psvt", 0.15, 4.0, 6, "OP", "CLK", "VDD"),
    "MRN": ("psvt", 0.15, 4.0, 6, "ON", "CLK", "VDD"),
    "MRXP": ("psvt", 0.15, 4.0, 2, "XP", "CLK", "VDD"),
    "MRXN": ("psvt", 0.15, 4.0, 2, "XN", "CLK", "VDD"),
    "MSA1": ("psvt", 0.15, 0.84, 1, "DOUT", "ON", "VDD"),
    "MSA2": ("psvt", 0.15, 0.84, 1, "DOUT", "DOUTB", "VDD"),
    "MSA3": ("nsvt", 0.15, 0.84, 1, "DOUT", "DOUTB", "SA"),
    "MSA4": ("nsvt", 0.15, 0.84, 1, "SA", "ON", "VSS"),
    "MSB1": ("psvt", 0.15, 0.84, 1, "DOUTB", "OP", "VDD"),
    "MSB2": ("psvt", 0.15, 0.84, 1, "DOUTB", "DOUT", "VDD"),
    "MSB3": ("nsvt", 0.15, 0.84, 1, "DOUTB", "DOUT", "SB"),
    "MSB4": ("nsvt", 0.15, 0.84, 1, "SB", "OP", "VSS"),
}
COMPARATOR_PAIR = ("nlvt", 1.0, 4.0, "AABBBBAA")
# left to right; a name is a device, turned when it carries "turned", "from:NET" a gap where a bus of the pair
# rises through the row, and any other word a net that crosses the row there. The right half mirrors the left.
COMPARATOR_ROW = (
    ("MRXP", "left"), "MRP", "MPP", "MSB1", "MSB2", "OP", "DOUTB", "from:VSS",
    ("MSB3", "left"), "MSB4", "MNP", "from:TAIL", "from:XP", "MT", "from:XN", "from:TAIL",
    ("MNN", None, "turned"), ("MSA4", None, "turned"), ("MSA3", "right", "turned"),
    "from:VSS", "DOUT", "ON", ("MSA2", None, "turned"), ("MSA1", None, "turned"), ("MPN", None, "turned"),
    ("MRN", None, "turned"), ("MRXN", "right", "turned"),
)


def comparator(layout=None, ports=True, sizes=COMPARATOR, pair=COMPARATOR_PAIR, order=COMPARATOR_ROW):
    """The StrongARM latch, its NAND set-reset latch and the input pair under them.

    The latch's devices lie in one routed row, mirrored about the tail device
    in its middle, n devices in the middle and the p devices of each side in a
    well of their own. The input pair lies under the row's lower channel, its
    middle drain under the tail, and its buses rise through gaps in the row to
    the upper channel.
    """
    tech = techfile.load()
    if layout is None:
        layout = kdb.Layout()
        layout.dbu = tech.dbu
    top = layout.create_cell("cim_comparator")
    build = Builder(layout, top, tech)
    r = tech.rule

    # the row
    items = []
    for entry in order:
        if isinstance(entry, str) and entry not in sizes:
            items.append(entry)
            continue
        name, tap, *turned = (entry, None) if isinstance(entry, str) else entry
        device, l, width, fingers, drain, gate, source = sizes[name]
        items.append(RowDevice(name, device, l, width, fingers, drain, gate, source, tap, bool(turned)))
    row = RoutedRow(build, items)
    row.terminals()

    # the input pair under the row, its middle drain under the tail
    pair_cell = layout.create_cell("cim_comparator_pair")
    pair_build = Builder(layout, pair_cell, tech)
    device, l, width, pattern = pair
    found = pair_block(pair_build, device, l, width, pattern)
    below_nets = {net for _, net, _ in row.stubs["below"]} | {net for net, _ in row.feeds}
    channel_bottom = row.below_base - len(below_nets) * row.pitch
    middle = row.placed["MT"].diffusion.center().x
    shift = kdb.Trans(middle - found.xn.center().x, channel_bottom - r("m2.2") - found.xp.top)
    top.insert(kdb.CellInstArray(pair_cell.cell_index(), shift))
    xp, xn, tail, vss = (shift * box for box in (found.xp, found.xn, found.tail, found.vss))
    if any(not (xn.left < x < xn.right) for net, x in row.gaps if net != "VSS"):
        raise LayoutError("the gaps for the pair's buses do not all lie over the pair")

    # the pair's buses up through the gaps; XN runs on metal1 out to its gap
    extra = []
    for net, x in row.gaps:
        if net == "XP":
            build.via1(x, xp.center().y)
            extra.append((x, net, xp.center().y))
        elif net == "XN":
            build.via1(x, xn.center().y)
            extra.append((x, net, xn.center().y))
        elif net == "TAIL":
            extra.append((x, net, tail.bottom))
        else:
            build.shape("met1", kdb.Box(min(x - row.half, vss.left), vss.bottom, max(x + row.half, vss.right), vss.top))
            extra.append((x, net, vss.bottom))
            # a riser that passes a dummy fills the dummy's VSS metal1, so that no slot under
            # metal1 spacing is left between the riser and the dummy's stripes
            for end in (shift * box for box in found.ends):
                if end.left <= x <= end.right:
                    build.shape("met1", end)
    # OP and ON sit either side of CLK, whose edge lifts them both, and each has
    # a set-reset output as its other neighbour
    tracks = row.route({"above": extra}, {"below": ("DOUTB", "OP", "CLK", "ON", "DOUT")})
    row.pair = found

    # implants and wells, one of each over every run of devices of one polarity
    runs = []
    for name in (entry if isinstance(entry, str) else entry[0] for entry in order):
        if name not in row.placed:
            continue
        placed = row.placed[name]
        if runs and runs[-1][0] == placed.polarity:
            runs[-1][1].append(placed)
        else:
            runs.append((placed.polarity, [placed]))
    for polarity, run in runs:
        implant = kdb.Box()
        for placed in run:
            implant += placed.implant()
        build.shape("nsdm" if polarity == "n" else "psdm", implant)
        if polarity == "p":
            well = kdb.Box()
            for placed in run:
                well += placed.box(placed.record.well)
            for metal, net in row.taps:
                if net == "VDD" and well.left - tech.nm(1) < metal.center().x < well.right + tech.nm(1):
                    well += metal.enlarged(r("difftap.10") + r("licon.7"), r("difftap.10") + r("licon.7"))
            build.shape("nwell", well)

    if ports:
        build.label("INP", shift * found.inp, "met2")
        build.label("INN", shift * found.inn)
        build.label("CLK", tracks["below", "CLK"], "met2")
        build.label("DOUT", tracks["above", "DOUT"], "met2")
        build.label("VDD", tracks["above", "VDD"], "met2")
        build.label("VSS", tracks["above", "VSS"], "met2")
    return layout, top, row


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
    if name == "cim_comparator":
        layout, top, _ = comparator()
        return layout, top
    cell = {"cim_bitcell": bitcell, "cim_refcell": refcell, "cim_rowdrv": rowdrv}[name]()
    return cell.layout, cell.top


def devices(name):
    """{instance: (model, L um, unit width um, fingers)} of every device that a cell's generator places."""
    if name not in CELLS or name == "cim_tile16":
        raise LayoutError(f"devices() serves cim_bitcell, cim_refcell, cim_rowdrv and cim_comparator, not {name!r}")
    tech = techfile.load()
    found = {}
    if name == "cim_comparator":
        _, _, row = comparator()
        placed = row.placed

        # the pair's fingers, each a primitive of its own, make up MIP and MIN
        for side, instance in zip("AB", ("MIP", "MIN")):
            fingers = [f for f in row.pair.fingers.values() if f.side == side]
            record = fingers[0].record
            if any((f.record.model, f.record.l, f.record.unit_width) != (record.model, record.l, record.unit_width)
                   for f in fingers):
                raise LayoutError(f"the fingers of {instance} differ")
            found[instance] = (record.model, record.l * tech.dbu, record.unit_width * tech.dbu,
                               sum(f.record.fingers for f in fingers))
    else:
        placed = {"cim_bitcell": bitcell, "cim_refcell": refcell, "cim_rowdrv": rowdrv}[name]().build.placed
    for instance, item in placed.items():
        record = item.record
        found[instance] = (record.model, record.l * tech.dbu, record.unit_width * tech.dbu, record.fingers)
    return found


def main():
    parser = argparse.ArgumentParser(description="write the GDS of the column's cells")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("cells", nargs="*", metavar="cell", help=f"any of {', '.join(CELLS)} (default: all)")
    args = parser.parse_args()
    if not args.out.strip():
        parser.exit(2, f"{parser.prog}: error: --out names no folder\n")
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
