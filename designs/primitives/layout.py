"""Primitive demonstration cells"""

from wiscap.primitives.diffpair import DiffPair
from wiscap.primitives.mirror import Mirror

CELLS = ("diffpair", "mirror")


def draw(kit, cell, circuit, layout):
    if cell == "diffpair":
        block = DiffPair(kit, circuit, cell, pair=("XMA", "XMB"), dummies=("XD1", "XD2"))
    elif cell == "mirror":
        block = Mirror(kit, circuit, cell, reference="XMR", outputs=("XMO",), dummies=("XD1", "XD2"))
    else:
        raise KeyError(cell)
    return block.build(layout)
