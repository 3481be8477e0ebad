"""Wires, vias and pins"""

import klayout.db as db

CUTS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2", ("metal3", "metal4"): "via3"}


def um(value, dbu=0.001):
    return int(round(value / dbu))


def layer(layout, kit, name):
    if name not in kit.layers:
        raise ValueError(f"{kit.name} has no {name} layer")
    number, datatype = kit.layers[name]
    return layout.layer(number, datatype)


def rect(cell, kit, name, box):
    cell.shapes(layer(cell.layout(), kit, name)).insert(box)
    return box


def centred_box(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def via(cell, kit, x, y, lower="metal1", upper="metal2", vertical=True):
    """Place one cut between two metals with both landing pads; vertical puts the long enclosure on y."""
    cut = CUTS.get((lower, upper))
    if cut is None:
        raise ValueError(f"no single cut joins {lower} and {upper}")
    size = um(kit.rules[f"{cut}.size"])
    side = size + 2 * um(kit.rules[f"{cut}.enclosure"])
    end = size + 2 * um(kit.rules[f"{cut}.end_enclosure"])
    width, height = (side, end) if vertical else (end, side)
    pad = centred_box(x, y, width, height)
    rect(cell, kit, cut, centred_box(x, y, size, size))
    rect(cell, kit, lower, pad)
    rect(cell, kit, upper, pad)
    return pad


def cut_row(cell, kit, cut, box, size, space, inset=0):
    """Fill box with a single row of square cuts along its long side, centred, and return their count."""
    size, space, inset = um(size), um(space), um(inset)
    horizontal = box.width() >= box.height()
    length = (box.width() if horizontal else box.height()) - 2 * inset
    count = (length + space) // (size + space)
    if count < 1:
        return 0
    used = count * size + (count - 1) * space
    start = (box.left if horizontal else box.bottom) + inset + (length - used) // 2

    # Snap the row down onto the grid, since half of an odd leftover would put every cut off it
    grid = um(kit.rules["grid"])
    start -= start % grid
    centre = box.center()
    for index in range(count):
        low = start + index * (size + space)
        if horizontal:
            rect(cell, kit, cut, db.Box(low, centre.y - size // 2, low + size, centre.y - size // 2 + size))
        else:
            rect(cell, kit, cut, db.Box(centre.x - size // 2, low, centre.x - size // 2 + size, low + size))
    return count


def pin(cell, kit, net, metal, box):
    """Label a port: a pin shape and its text on the metal's pin layer, over drawn metal."""
    if metal not in kit.pin_layers:
        raise ValueError(f"{kit.name} has no pin layer for {metal}")
    layout = cell.layout()
    rect(cell, kit, metal, box)
    cell.shapes(layout.layer(*kit.pin_layers[metal])).insert(box)
    centre = box.center()
    cell.shapes(layout.layer(*kit.text_layers[metal])).insert(db.Text(net, db.Trans(centre.x, centre.y)))
