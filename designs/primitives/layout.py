"""Primitive demonstration cells"""

from wiscap.primitives import guardring
from wiscap.primitives.caparray import CapArray
from wiscap.primitives.diffpair import DiffPair
from wiscap.primitives.mirror import Mirror

CELLS = {
    "sky130": ("diffpair", "mirror", "ring_nwell", "ring_dnw", "caparray"),
    "sg13g2": ("diffpair", "mirror", "ring_nwell", "ring_nbl"),
}


def draw(kit, cell, circuit, layout):
    if cell == "caparray":
        groups = {"CA": 2, "CB": 2, "CC": 4}
        block = CapArray(kit, circuit, cell, groups, bottom="BOT", dummy="DUM").build(layout)
        guardring.surround(block, kit, "substrate", "VSS")
        return block
    if cell in ("diffpair", "ring_dnw", "ring_nbl"):
        block = DiffPair(kit, circuit, cell, pair=("MA", "MB"), dummies=("D1", "D2")).build(layout)
    elif cell in ("mirror", "ring_nwell"):
        block = Mirror(kit, circuit, cell, reference="MR", outputs=("MO",), dummies=("D1", "D2")).build(layout)
    else:
        raise KeyError(cell)

    # Isolate the pair's own p-well over the kit's isolation layer, and tap the substrate outside every well
    if cell in ("ring_dnw", "ring_nbl"):
        guardring.surround(block, kit, "isolation", "VDD")
    if cell in ("ring_nwell", "ring_dnw", "ring_nbl"):
        guardring.surround(block, kit, "substrate", "VSS")
    return block
