import klayout.db as kdb

from liens import primitives, study
from liens import tech as techfile

RINGLESS_FINGERS = 4
RINGLESS_WIDTH = 0.42
RINGLESS_PORTS = ("G", "D", "S", "B")


def sweep_layout(device, kit="sky130"):
    """The test structure of one device: every unit width of the study side by side.

    Neighbours share one side of their tap rings, so the body is one net.
    Each source strap rises on metal2 to a bus above the row.
    """
    tech = techfile.load(kit)
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell(study.sweep_name(device))
    placed = []
    x = 0
    for index, width in study.points(device):
        cell = primitives.draw(device, study.LENGTHS[device], width, study.FINGERS, layout=layout, ports=False)
        record = primitives.described(cell)
        shift = kdb.Trans(x - record.ring_outer.left, -record.ring_outer.bottom)
        top.insert(kdb.CellInstArray(cell.cell_index(), shift))
        placed.append((index, record, shift))
        ring_side = record.ring_outer.right - record.ring_inner.right
        x += record.ring_outer.width() - ring_side
    top.flatten(-1, True)

    r = tech.rule
    via = r("via.1a")
    via1 = layout.layer(*tech.layers["via1"])
    met2 = layout.layer(*tech.layers["met2"])
    bus_bottom = max(shift * record.ring_outer for _, record, shift in placed).top + tech.margin("ring_clearance")
    bus_top = bus_bottom + tech.margin("strap_width")
    left = right = None
    for index, record, shift in placed:
        strap = shift * record.source_strap
        centre = strap.center()
        via_box = kdb.Box(centre.x - via // 2, centre.y - via // 2, centre.x + via // 2, centre.y + via // 2)
        top.shapes(via1).insert(via_box)
        riser_half = via // 2 + r("m2.4")
        top.shapes(met2).insert(kdb.Box(centre.x - riser_half, via_box.bottom - r("m2.5"), centre.x + riser_half, bus_top))
        left = centre.x - riser_half if left is None else min(left, centre.x - riser_half)
        right = centre.x + riser_half if right is None else max(right, centre.x + riser_half)
        primitives.label(top, tech, f"G{index}", shift * record.gate_strap)
        primitives.label(top, tech, f"D{index}", shift * record.drain_pin)
    top.shapes(met2).insert(kdb.Box(left, bus_bottom, right, bus_top))
    _, first, shift = placed[0]
    primitives.label(top, tech, "S", shift * first.source_strap)
    primitives.label(top, tech, "B", shift * first.ring_pin)
    return layout, top


def sweep_ports(device):
    ports = []
    for index, _ in study.points(device):
        ports += [f"G{index}", f"D{index}"]
    return ports + ["S", "B"]


def finger_diffusion(tech, unit_width, fingers):
    """Per finger (ad, as, pd, ps) in um and um2, split as Magic splits shared diffusion.

    A stripe between two gates is halved between its fingers; an end stripe
    belongs to its one finger. The perimeter is the whole stripe outline.
    """
    stripe = tech.rules["licon.1"] + 2 * tech.rules["licon.11"]
    area = stripe * unit_width
    perimeter = 2 * (stripe + unit_width)
    values = []
    for finger in range(fingers):
        shares = []
        for stripe_index in (finger, finger + 1):
            end = stripe_index in (0, fingers)
            shares.append((area, perimeter) if end else (area / 2, perimeter / 2))
        source, drain = (shares[0], shares[1]) if finger % 2 == 0 else (shares[1], shares[0])
        values.append((drain[0], source[0], drain[1], source[1]))
    return values


def sweep_netlist(device, kit="sky130"):
    """The schematic of one test structure, typed from the study's table and the rule values."""
    tech = techfile.load(kit)
    model = tech.devices[device]["model"]
    l = study.LENGTHS[device]
    name = study.sweep_name(device)
    lines = [
        f"* {name}: {study.FINGERS} fingers of each unit width, written by structures/liens_sweep.py",
        f".subckt {name} {' '.join(sweep_ports(device))}",
    ]
    for index, width in study.points(device):
        for finger, (ad, as_, pd, ps) in enumerate(finger_diffusion(tech, width, study.FINGERS)):
            lines.append(
                f"XM{index}_{finger + 1} D{index} G{index} S B {model} L={l:g} W={width:g} nf=1 "
                f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"
            )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def ringless_devices(kit="sky130"):
    return tuple(techfile.load(kit).devices)


def ringless_name(device):
    return f"liens_ringless_{device}"


def ringless_layout(device, kit="sky130"):
    """The ringless test structure of one device: a ringless primitive at its minimum L with a tap on its left.

    The primitive is drawn straight into the top cell, which carries its G, D
    and S pins, and the tap's metal1 carries B.
    """
    tech = techfile.load(kit)
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    l = tech.devices[device]["l_min"]
    top = primitives.draw(
        device, l, RINGLESS_WIDTH, RINGLESS_FINGERS, kit=kit, layout=layout, name=ringless_name(device), body="none",
    )
    primitives.draw_tap(top, "left")
    return layout, top


def ringless_netlist(device, kit="sky130"):
    """The schematic of one ringless structure, typed from its parameters and the rule values."""
    tech = techfile.load(kit)
    spec = tech.devices[device]
    name = ringless_name(device)
    lines = [
        f"* {name}: {RINGLESS_FINGERS} fingers of {RINGLESS_WIDTH:g} um with a tap beside them, "
        "written by structures/liens_sweep.py",
        f".subckt {name} {' '.join(RINGLESS_PORTS)}",
    ]
    for finger, (ad, as_, pd, ps) in enumerate(finger_diffusion(tech, RINGLESS_WIDTH, RINGLESS_FINGERS)):
        lines.append(
            f"XM{finger + 1} D G S B {spec['model']} L={spec['l_min']:g} W={RINGLESS_WIDTH:g} nf=1 "
            f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"
