"""SG13G2 guard-ring check layouts"""

import klayout.db as db

import design_folder
import ring_cases
from ring_cases import DNW_RINGS, PAIR_RINGS, slit

from wiscap import kits
from wiscap.geometry import rect, um
from wiscap.primitives import guardring

KIT = kits.get("sg13g2")
CELL = "ring_case"

TAP = um(KIT.rules["tap.width"])
CLEARANCE = um(KIT.rules["ring.clearance"])
WELL_LOOP = um(KIT.rules["nwell.isolation_inside"] + KIT.rules["nwell.isolation_outside"])
NWELL_ENCLOSURE = um(KIT.rules["nwell.tap_enclosure"])
ACTIVE_IMPLANT = um(KIT.rules["implant.active_enclosure"])

# The rings of ring_nbl and ring_nwell, as the primitives' intent declares them
NBL_RINGS = DNW_RINGS
NWELL_RINGS = (
    ("nwell", "nwell", "VDD", "gates"),
    ("substrate", "substrate", "VSS", "ring:nwell"),
)

def new_cell(name=CELL):
    return design_folder.new_cell(name, KIT.dbu)


def block(cell, pmos=False):
    """Four GatPoly fingers across one Activ, under pSD for a PMOS row; returns the box that they take."""
    active = rect(cell, KIT, "active", db.Box(0, 0, um(4), um(2)))
    for index in range(4):
        left = um(0.5) + index * um(1)
        rect(cell, KIT, "poly", db.Box(left, um(-0.3), left + um(0.13), um(2.3)))
    taken = db.Box(0, um(-0.3), um(4), um(2.3))
    if pmos:
        implant = rect(cell, KIT, "pplus", active.enlarged(ACTIVE_IMPLANT, ACTIVE_IMPLANT))
        taken += implant
    return taken


def around(box):
    return box.enlarged(CLEARANCE, CLEARANCE)


def substrate(cell, inner, net="VSS"):
    return guardring.draw(cell, KIT, inner, net, kind="substrate")


def nwell(cell, inner, net="VDD"):
    return guardring.draw(cell, KIT, inner, net, kind="nwell")


def substrate_case():
    """One p+ ring around an NMOS row; returns the cell and the ring."""
    cell = new_cell()
    return cell, substrate(cell, around(block(cell)))


def nwell_case():
    """One n+ ring in its n-well around a PMOS row; returns the cell and the ring."""
    cell = new_cell()
    return cell, nwell(cell, around(block(cell, pmos=True)))


def nested_nwell():
    """The rings of ring_nwell: an n+ ring around a PMOS row and a p+ ring outside its n-well."""
    cell, ring = nwell_case()
    margin = NWELL_ENCLOSURE + CLEARANCE
    outer = substrate(cell, ring.outer.enlarged(margin, margin))
    return cell, {"nwell": ring, "substrate": outer}


def nested_nbl(isolation=True):
    """The rings of ring_nbl: p+ ring, nBuLay under an n-well loop with its n+ ring, p+ ring outside."""
    cell = new_cell()
    pwell = substrate(cell, around(block(cell)), "VPW")
    loop = guardring.draw(cell, KIT, around(pwell.outer), "VDD", kind="isolation")
    outer = substrate(cell, around(loop.outer))
    if not isolation:
        redraw(cell, "isolation")
    return cell, {"pwell_tap": pwell, "isolation": loop, "substrate": outer}


def nested_pair():
    """Two p+ rings around an NMOS row, the second around the first."""
    cell, inner = substrate_case()
    outer = substrate(cell, around(inner.outer))
    return cell, {"inner": inner, "outer": outer}


def tap_band(ring):
    """Outer and inner box of a ring's tap, which an isolation ring draws inside its n-well loop."""
    hole = ring.tap_hole or ring.inner
    return hole.enlarged(TAP, TAP), hole


def gap(ring, width, side="right"):
    """A box of the given width straight across one side of a ring's tap."""
    outer, inner = tap_band(ring)
    return slit(outer, inner, width, side)


def cut(cell, names, box):
    ring_cases.cut(cell, names, box, kit=KIT)


def redraw(cell, name, *boxes):
    ring_cases.redraw(cell, name, *boxes, kit=KIT)
