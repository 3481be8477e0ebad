"""Guard-ring check layouts"""

import klayout.db as db

import design_folder
from design_folder import write_gds

from wiscap import kits
from wiscap.checks.guardring import RingIntent
from wiscap.geometry import layer, pin, rect, um, via
from wiscap.primitives import guardring

KIT = kits.get("sky130")
CELL = "ring_case"
DESIGN = "rings"

TAP = um(KIT.rules["tap.width"])
IMPLANT = um(0.125)
CLEARANCE = um(0.5)
WELL_INSIDE = um(1.03)
WELL_OUTSIDE = um(0.4)
NWELL_ENCLOSURE = um(0.18)
CUT = um(0.17)
CUT_SPACES = {"contact": um(0.17), "local_cut": um(0.19)}

DNW_RINGS = (
    ("pwell_tap", "substrate", "VPW", "gates"),
    ("isolation", "isolation", "VDD", "ring:pwell_tap"),
    ("substrate", "substrate", "VSS", "ring:isolation"),
)
PAIR_RINGS = (
    ("inner", "substrate", "VPW", "gates"),
    ("outer", "substrate", "VSS", "ring:inner"),
)


def new_cell(name=CELL):
    return design_folder.new_cell(name, KIT.dbu)


def block(cell, x=0, y=0):
    """Four gates, poly fingers across one diffusion; returns the box that they take."""
    rect(cell, KIT, "active", db.Box(x, y, x + um(4), y + um(2)))
    for index in range(4):
        left = x + um(0.5) + index * um(1)
        rect(cell, KIT, "poly", db.Box(left, y - um(0.3), left + um(0.15), y + um(2.3)))
    return db.Box(x, y - um(0.3), x + um(4), y + um(2.3))


def sides(inner, width):
    outer = inner.enlarged(width, width)
    return {
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }


def substrate(cell, inner, net="VSS"):
    return guardring.draw(cell, KIT, inner, net, kind="substrate")


def cut_rows(cell, inner):
    """One row of licon and one of mcon along the middle of each side, clear of the corners."""
    for side, box in sides(inner, TAP).items():
        vertical = side in ("left", "right")
        low, high = (inner.bottom, inner.top) if vertical else (inner.left, inner.right)
        middle = box.center().x if vertical else box.center().y
        for name, space in CUT_SPACES.items():
            position = low + space
            while position + CUT <= high - space:
                if vertical:
                    square = db.Box(middle - CUT // 2, position, middle - CUT // 2 + CUT, position + CUT)
                else:
                    square = db.Box(position, middle - CUT // 2, position + CUT, middle - CUT // 2 + CUT)
                rect(cell, KIT, name, square)
                position += CUT + space


def corner_cuts(cell, inner, names=tuple(CUT_SPACES)):
    """One cut of each named layer in the middle of each corner square of a tap ring around inner."""
    outer = inner.enlarged(TAP, TAP)
    for x in ((outer.left + inner.left) // 2, (inner.right + outer.right) // 2):
        for y in ((outer.bottom + inner.bottom) // 2, (inner.top + outer.top) // 2):
            for name in names:
                rect(cell, KIT, name, db.Box(x - CUT // 2, y - CUT // 2, x - CUT // 2 + CUT, y - CUT // 2 + CUT))


def left_cut(cell, inner, name, into):
    """One cut in the middle of the left side's band, its bottom edge reaching into the lower corner square by into."""
    x = inner.left - TAP // 2
    bottom = inner.bottom - into
    rect(cell, KIT, name, db.Box(x - CUT // 2, bottom, x - CUT // 2 + CUT, bottom + CUT))


def tap_ring(cell, inner, implant):
    """A tap ring of plain boxes with its implant and cut rows; returns its outer box."""
    for box in sides(inner, TAP).values():
        for name in ("tap", "local", "metal1"):
            rect(cell, KIT, name, box)
    for box in sides(inner.enlarged(-IMPLANT, -IMPLANT), TAP + 2 * IMPLANT).values():
        rect(cell, KIT, implant, box)
    cut_rows(cell, inner)
    return inner.enlarged(TAP, TAP)


def isolation(cell, hole, deep=True):
    """Deep n-well under an n-well loop around hole with the n+ tap ring on it; returns the loop's outer box."""
    loop = WELL_INSIDE + WELL_OUTSIDE
    for box in sides(hole, loop).values():
        rect(cell, KIT, "nwell", box)
    if deep:
        rect(cell, KIT, "isolation", hole.enlarged(WELL_INSIDE, WELL_INSIDE))
    margin = (loop - TAP) // 2
    tap_ring(cell, hole.enlarged(margin, margin), "nplus")
    return hole.enlarged(loop, loop)


def nwell_ring(cell, inner):
    """An n+ tap ring of plain boxes inside one n-well box that also covers its hole; returns the tap's outer box."""
    outer = tap_ring(cell, inner, "nplus")
    rect(cell, KIT, "nwell", outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE))
    return outer


def nested_dnw(deep=True):
    """The rings of ring_dnw; returns the cell and the hole of the n-well loop."""
    cell = new_cell()
    pwell = substrate(cell, block(cell).enlarged(CLEARANCE, CLEARANCE), "VPW")
    hole = pwell.outer.enlarged(CLEARANCE, CLEARANCE)
    outer = isolation(cell, hole, deep)
    substrate(cell, outer.enlarged(CLEARANCE, CLEARANCE))
    return cell, hole


def nested_pair():
    """Two p+ rings around the gates, the second around the first; returns the cell and both rings."""
    cell = new_cell()
    inner = substrate(cell, block(cell).enlarged(CLEARANCE, CLEARANCE), "VPW")
    outer = substrate(cell, inner.outer.enlarged(CLEARANCE, CLEARANCE))
    return cell, inner, outer


def nwell_loop_ring(cell, inner, short=0):
    """An n+ tap ring over an n-well loop, and an n-well box over its hole that stops short of the loop on the left.

    Returns the tap's outer box. A short of 0 closes the n-well over the hole, and None leaves the box out.
    """
    outer = tap_ring(cell, inner, "nplus")
    for box in sides(inner.enlarged(-NWELL_ENCLOSURE, -NWELL_ENCLOSURE), TAP + 2 * NWELL_ENCLOSURE).values():
        rect(cell, KIT, "nwell", box)
    if short is not None:
        cover = inner.enlarged(-NWELL_ENCLOSURE, -NWELL_ENCLOSURE)
        cover.left += short
        rect(cell, KIT, "nwell", cover)
    return outer


def labelled_dnw(nets=("VPW", "VDD", "VSS"), metal="metal1"):
    """The rings of ring_dnw, each with a port on the middle of its bottom side, labelled from the innermost out.

    On metal 1 the port is drawn on the ring's own metal, and on metal 2 it stands on a via down to it.
    Returns the cell.
    """
    cell = new_cell()
    pwell = substrate(cell, block(cell).enlarged(CLEARANCE, CLEARANCE), nets[0])
    hole = pwell.outer.enlarged(CLEARANCE, CLEARANCE)
    outer = isolation(cell, hole)
    margin = (WELL_INSIDE + WELL_OUTSIDE - TAP) // 2
    tap = hole.enlarged(margin, margin)
    last = substrate(cell, outer.enlarged(CLEARANCE, CLEARANCE), nets[2])
    bands = ((pwell.outer, pwell.inner), (tap.enlarged(TAP, TAP), tap), (last.outer, last.inner))
    for net, (band_outer, band_inner) in zip(nets, bands):
        label(cell, band_outer, band_inner, net, metal)
    return cell


def label(cell, outer, inner, net, metal="metal1"):
    """A port of net at the middle of the bottom side of the ring between outer and inner."""
    x = inner.center().x
    if metal == "metal1":
        box = db.Box(x - um(0.2), outer.bottom, x + um(0.2), inner.bottom)
    else:
        box = via(cell, KIT, x, (outer.bottom + inner.bottom) // 2, vertical=False)
    pin(cell, KIT, net, metal, box)


def port_text(cell, net, x, y, role="text"):
    """A bare text on metal 1's text or pin layer, with no pin shape under it."""
    layers = KIT.text_layers if role == "text" else KIT.pin_layers
    cell.shapes(cell.layout().layer(*layers["metal1"])).insert(db.Text(net, db.Trans(x, y)))


def slit(outer, inner, width, side="right"):
    """A box of the given width straight across one side of the band between outer and inner."""
    if side in ("left", "right"):
        middle = inner.center().y
        low, high = (outer.left, inner.left) if side == "left" else (inner.right, outer.right)
        return db.Box(low, middle - width // 2, high, middle + width - width // 2)
    middle = inner.center().x
    low, high = (outer.bottom, inner.bottom) if side == "bottom" else (inner.top, outer.top)
    return db.Box(middle - width // 2, low, middle + width - width // 2, high)


def cut(cell, names, box, kit=KIT):
    """Remove box from the named roles."""
    for name in names:
        shapes = cell.shapes(layer(cell.layout(), kit, name))
        left = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(left)


def redraw(cell, name, *boxes, kit=KIT):
    """Replace everything on one role's layer by boxes."""
    shapes = cell.shapes(layer(cell.layout(), kit, name))
    shapes.clear()
    for box in boxes:
        shapes.insert(box)


def rings(*entries, cell=CELL):
    return [RingIntent(cell, *entry) for entry in entries]


def intent_text(*entries, cell=CELL):
    tables = []
    for name, kind, net, protects in entries:
        tables.append(f'[[ring]]\ncell = "{cell}"\nname = "{name}"\nkind = "{kind}"\nnet = "{net}"\n'
                      f'protects = "{protects}"\n')
    return "\n".join(tables)


def write_design(root, cell, text, design=DESIGN, kit="sky130"):
    return design_folder.write_design(root, cell, text, design, kit)
