"""Guard rings"""

import klayout.db as db

from wiscap.geometry import cut_row, pin, rect, um
from wiscap.primitives import Ring

KINDS = ("substrate", "nwell", "isolation")


def sides(inner, width):
    """Four boxes of a closed ring of the given width around inner: left, right, bottom, top."""
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, inner.left, outer.top),
        db.Box(inner.right, outer.bottom, outer.right, outer.top),
        db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        db.Box(inner.left, inner.top, inner.right, outer.top),
    ]


def _tap_ring(cell, kit, inner, implant_layer):
    """Tap, contacts and metal 1 of one closed ring around inner, under its implant."""
    rules = kit.rules
    width = um(rules["tap.width"])
    implant = um(rules["implant.tap_enclosure"])
    local = "local" in kit.layers

    # Draw tap, local interconnect where the kit has it, and metal 1 on the same four sides
    boxes = sides(inner, width)
    for box in boxes:
        for name in ("tap", "local", "metal1") if local else ("tap", "metal1"):
            rect(cell, kit, name, box)

    # Skip an implant that the kit marks by leaving another layer out
    if implant_layer not in kit.implied:
        for box in sides(inner.enlarged(-implant, -implant), width + 2 * implant):
            rect(cell, kit, implant_layer, box)

    # Keep cuts out of the corner squares, where two rows would meet too closely
    for box in boxes:
        if box.height() > box.width():
            along = db.Box(box.left, inner.bottom, box.right, inner.top)
        else:
            along = box
        cut_row(cell, kit, "contact", along, rules["contact.size"], rules["contact.space"], rules["contact.space"])
        if local:
            cut_row(cell, kit, "local_cut", along, rules["local_cut.size"], rules["local_cut.space"],
                    rules["local_cut.space"])
    return inner.enlarged(width, width)


def draw(cell, kit, inner, net, kind="substrate"):
    """Draw a closed ring of the given kind whose hole is inner, and return it."""
    if kind not in KINDS:
        raise ValueError(f"unknown guard ring kind '{kind}': {kit.name} rings are {', '.join(KINDS)}")
    rules = kit.rules
    if kind == "substrate":
        return Ring(kind, net, _tap_ring(cell, kit, inner, "pplus"), inner, inner)
    if kind == "nwell":
        outer = _tap_ring(cell, kit, inner, "nplus")
        enclosure = um(rules["nwell.tap_enclosure"])
        rect(cell, kit, "nwell", outer.enlarged(enclosure, enclosure))
        return Ring(kind, net, outer, inner, inner)

    # Close the deep n-well under an n-well loop that overlaps its edge on both sides
    inside = um(rules["nwell.isolation_inside"])
    outside = um(rules["nwell.isolation_outside"])
    loop = inside + outside
    outer = inner.enlarged(loop, loop)
    for box in sides(inner, loop):
        rect(cell, kit, "nwell", box)
    rect(cell, kit, "isolation", inner.enlarged(inside, inside))
    margin = (loop - um(rules["tap.width"])) // 2
    _tap_ring(cell, kit, inner.enlarged(margin, margin), "nplus")
    return Ring(kind, net, outer, inner, inner.enlarged(margin, margin))


def surround(block, kit, kind, net, clearance=None):
    """Close one more ring around everything in a block, and label its net if it has no pin yet."""
    rules = kit.rules
    gap = um(rules["ring.clearance"] if clearance is None else clearance)
    cell = block.cell
    ring = draw(cell, kit, cell.bbox().enlarged(gap, gap), net, kind)
    block.rings.append(ring)
    if net not in block.pins:
        tap = ring.tap_hole
        side = db.Box(tap.left, tap.bottom - um(rules["tap.width"]), tap.right, tap.bottom)
        width = um(rules["via1.size"] + 2 * rules["via1.enclosure"])
        centre = side.center()
        box = db.Box(centre.x - width // 2, side.bottom, centre.x + width - width // 2, side.top)
        block.pins[net] = ("metal1", box)
        pin(cell, kit, net, "metal1", box)
    return ring
