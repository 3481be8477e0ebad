"""Guard rings"""

import klayout.db as db

from wiscap.geometry import cut_row, rect, um
from wiscap.primitives import Ring

KINDS = ("substrate",)


def sides(inner, width):
    """Four boxes of a closed ring of the given width around inner: left, right, bottom, top."""
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, inner.left, outer.top),
        db.Box(inner.right, outer.bottom, outer.right, outer.top),
        db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        db.Box(inner.left, inner.top, inner.right, outer.top),
    ]


def draw(cell, kit, inner, net, kind="substrate"):
    """Draw a closed tap ring whose hole is inner, and return it."""
    if kind not in KINDS:
        raise ValueError(f"unknown guard ring kind '{kind}': {kit.name} rings are {', '.join(KINDS)}")
    rules = kit.rules
    width = um(rules["tap.width"])
    implant = um(rules["psdm.tap_enclosure"])

    # Draw tap, li1 and met1 on the same four sides
    boxes = sides(inner, width)
    for box in boxes:
        for name in ("tap", "li1", "met1"):
            rect(cell, kit, name, box)
    for box in sides(inner.enlarged(-implant, -implant), width + 2 * implant):
        rect(cell, kit, "psdm", box)

    # Keep cuts out of the corner squares, where two rows would meet too closely
    for box in boxes:
        if box.height() > box.width():
            along = db.Box(box.left, inner.bottom, box.right, inner.top)
        else:
            along = box
        cut_row(cell, kit, "licon", along, rules["licon.size"], rules["licon.space"], rules["licon.space"])
        cut_row(cell, kit, "mcon", along, rules["mcon.size"], rules["mcon.space"], rules["mcon.space"])
    return Ring(kind, net, inner.enlarged(width, width), inner)
