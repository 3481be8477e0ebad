"""Common-centroid check layouts"""

import klayout.db as db

import design_folder
from design_folder import write_gds

from wiscap import kits
from wiscap.checks.centroid import MatchSet
from wiscap.geometry import centred_box, um

KIT = kits.get("sky130")
CELL = "centroid_case"
DESIGN = "centroids"

LAYERS = KIT.layers
PINS = KIT.pin_layers

PITCH = um(3)
STRIP = um(0.5)
CUT = um(0.17)
PLATE = um(5)
PLATE_PITCH = um(7)
VIA = um(0.2)

PAIR = {"A": {"gate": "INP", "drain": "DP"}, "B": {"gate": "INN", "drain": "DN"}}
TRIPLE = {"A": {"gate": "INA", "drain": "DA"}, "B": {"gate": "INB", "drain": "DB"},
          "C": {"gate": "INC", "drain": "DC"}}
MIRROR = {"A": {"gate": "IN", "drain": "IN"}, "B": {"gate": "IN", "drain": "OUT"}}
CAPS = {"A": {"top": "TA"}, "B": {"top": "TB"}, "C": {"top": "TC"}}

# Two rows of a 2-2-4 array, C at the ends and A and B crossed in the middle
ARRAY = ("CABC", "CBAC")


def nm(value):
    return um(value / 1000)


def new_cell(name=CELL):
    return design_folder.new_cell(name, KIT.dbu)


def box(cell, name, shape, kit=KIT):
    cell.shapes(cell.layout().layer(*kit.layers[name])).insert(shape)


def label(cell, metal, net, point, pins=None):
    number = (pins or PINS)[metal]
    cell.shapes(cell.layout().layer(*number)).insert(db.Text(net, db.Trans(point.x, point.y)))


def contact(cell, x, y, lower, cut, upper, size=CUT, kit=KIT):
    box(cell, cut, centred_box(x, y, size, size), kit)
    pad = centred_box(x, y, size + um(0.12), size + um(0.12))
    for name in (lower, upper):
        if name:
            box(cell, name, pad, kit)
    return pad


def transistor(cell, x, y, gate, drain, source="TAIL", width=um(2), length=um(0.5), pins=None):
    """One gate of the given W (along y) and L (along x) centred on (x, y), with labelled gate and strips."""
    # Draw diffusion and poly
    box(cell, "active", centred_box(x, y, length + 2 * STRIP, width))
    top = y + width // 2
    box(cell, "poly", db.Box(x - length // 2, y - width // 2 - um(0.3), x + length // 2, top + um(0.8)))

    # Take the gate up through li1 to a met1 label
    pad_y = top + um(0.5)
    contact(cell, x, pad_y, "poly", "contact", "local")
    contact(cell, x, pad_y, "local", "local_cut", "metal1")
    label(cell, "metal1", gate, db.Point(x, pad_y), pins)

    # Label each strip on li1
    for side, net in ((-1, source), (1, drain)):
        strip_x = x + side * (length // 2 + STRIP // 2)
        contact(cell, strip_x, y, "active", "contact", "local")
        label(cell, "local", net, db.Point(strip_x, y), pins)


def row(order, groups=PAIR, shifts=None, sizes=None, skip=(), cell=None, pins=None):
    """Gates in a row, one a letter of order, each moved by shifts[index] = (dx, dy) and sized by sizes[index]."""
    cell = cell or new_cell()
    shifts, sizes = shifts or {}, sizes or {}
    for index, name in enumerate(order):
        if index in skip:
            continue
        dx, dy = shifts.get(index, (0, 0))
        width, length = sizes.get(index, (um(2), um(0.5)))
        nets = groups[name]
        transistor(cell, index * PITCH + dx, dy, nets["gate"], nets["drain"], width=width, length=length, pins=pins)
    return cell


# SG13G2 rows

SG13G2 = kits.get("sg13g2")
SG13G2_CUT = um(0.16)
# Gate length plus one strip between two gates
ROW_PITCH = um(1)

# Gate orders whose neighbours share a drain strip, as on one multi-finger device: the 1:2 mirror and the pair
SHARED_MIRROR = "BBAABB"
SHARED_PAIR = "AABBBBAA"


def shared_row(order, groups=MIRROR, source="VSS", kit=SG13G2, shifts=None, skip=(), pins=None):
    """Gates on one active area, as SG13G2's devices draw them, with sources and drains alternating.

    Strips carry their net on a metal1 label over a contact, since SG13G2 has no local interconnect. shifts
    moves gate index by dx in nm; skip leaves a gate's poly out, which joins the strips on both its sides.
    """
    shifts = shifts or {}
    pins = pins or kit.text_layers
    length, width = um(0.5), um(2)
    strip = ROW_PITCH - length
    cell = design_folder.new_cell(CELL, kit.dbu)

    # Find each strip's net: sources on even strips, and each drain shared by the two gates beside it
    nets = []
    for index in range(len(order) + 1):
        if index % 2 == 0:
            nets.append(source)
            continue
        drains = {groups[order[gate]]["drain"] for gate in (index - 1, index) if gate < len(order)}
        if len(drains) != 1:
            raise ValueError(f"gates {index - 1} and {index} of {order} share a drain strip but not a drain net")
        nets.append(drains.pop())

    # Draw one active area under every gate
    left = -length // 2 - strip
    right = (len(order) - 1) * ROW_PITCH + length // 2 + strip
    box(cell, "active", db.Box(left, -width // 2, right, width // 2), kit)

    # Draw each gate with its contact to a labelled metal1 pad above the active area
    for index, name in enumerate(order):
        if index in skip:
            continue
        x = index * ROW_PITCH + nm(shifts.get(index, 0))
        box(cell, "poly", db.Box(x - length // 2, -width // 2 - um(0.18), x + length // 2, width // 2 + um(0.8)), kit)
        pad_y = width // 2 + um(0.5)
        contact(cell, x, pad_y, None, "contact", "metal1", SG13G2_CUT, kit)
        label(cell, "metal1", groups[name]["gate"], db.Point(x, pad_y), pins)

    # Land a contact on each strip and label it on metal1
    for index, net in enumerate(nets):
        x = left + strip // 2 + index * ROW_PITCH
        contact(cell, x, 0, None, "contact", "metal1", SG13G2_CUT, kit)
        label(cell, "metal1", net, db.Point(x, 0), pins)
    return cell


def plate(cell, x, y, net, metal="metal4", cut=True, pins=None):
    """One MIM top plate centred on (x, y), reached by via3 from a met4 pad and labelled on met4 or met5."""
    box(cell, "mim", centred_box(x, y, PLATE, PLATE))
    box(cell, "metal4", centred_box(x, y, PLATE - um(0.4), PLATE - um(0.4)))
    if cut:
        for dx in (-um(1), um(1)):
            for dy in (-um(1), um(1)):
                box(cell, "via3", centred_box(x + dx, y + dy, VIA, VIA))
    if metal == "metal5":
        box(cell, "via4", centred_box(x, y, um(0.8), um(0.8)))
        box(cell, "metal5", centred_box(x, y, um(1.6), um(1.6)))
    label(cell, metal, net, db.Point(x, y), pins)


def array(rows=ARRAY, shifts=None, uncut=(), pins=None):
    """MIM plates over one labelled bottom plate; shifts moves every plate of a group, uncut leaves plates unreached."""
    cell = new_cell()
    shifts = shifts or {}
    for line, letters in enumerate(rows):
        for column, name in enumerate(letters):
            dx, dy = shifts.get(name, (0, 0))
            metal = "metal5" if name == "C" else "metal4"
            plate(cell, column * PLATE_PITCH + dx, line * PLATE_PITCH + dy, CAPS[name]["top"], metal,
                  cut=(line, column) not in uncut, pins=pins)

    # Reach the bottom plate through via3 beside the array, on the same met3 that lies under every top plate
    extent = cell.bbox().enlarged(um(1), um(1))
    box(cell, "metal3", extent)
    corner = db.Point(extent.right - um(0.5), extent.bottom + um(0.5))
    box(cell, "via3", centred_box(corner.x, corner.y, VIA, VIA))
    box(cell, "metal4", centred_box(corner.x, corner.y, um(0.6), um(0.6)))
    label(cell, "metal4", "BOT", corner)
    label(cell, "metal3", "BOT", db.Point(extent.left + um(0.5), extent.bottom + um(0.5)))
    return cell


def remove(cell, name, kit=KIT):
    cell.shapes(cell.layout().layer(*kit.layers[name])).clear()


def cut(cell, name, shape):
    """Remove a box from one layer."""
    shapes = cell.shapes(cell.layout().layer(*LAYERS[name]))
    left = db.Region(shapes) - db.Region(shape)
    shapes.clear()
    shapes.insert(left)


def match(groups, kind="gates", units=None, name="set", cell=CELL):
    return MatchSet(cell, name, kind, dict(groups), units)


def toml_value(value):
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, str):
        return f'"{value}"'
    return str(value)


def intent_text(*sets):
    tables = []
    for entry in sets:
        lines = [f"{key} = {toml_value(value)}" for key, value in entry.items()]
        tables.append("[[match]]\n" + "\n".join(lines) + "\n")
    return "\n".join(tables)


def entry(groups, kind="gates", units=None, name="set", cell=CELL):
    table = {"cell": cell, "name": name, "kind": kind, "groups": groups}
    if units is not None:
        table["units"] = units
    return table


def write_design(root, cell, text, design=DESIGN, kit="sky130"):
    return design_folder.write_design(root, cell, text, design, kit)
