"""Small pair"""

from wiscap.primitives.diffpair import DiffPair

CELLS = ("smallpair",)


def draw(kit, cell, circuit, layout):
    pair = DiffPair(kit, circuit, cell, pair=("XMA", "XMB"), dummies=("XD1", "XD2"))
    return pair.build(layout)
