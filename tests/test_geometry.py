"""Cut rows and vias"""

import klayout.db as db
import pytest

from wiscap import kits
from wiscap.geometry import cut_row, um
from wiscap.primitives import guardring


def cuts(cell, kit, role):
    index = cell.layout().find_layer(*kit.layers[role])
    return [shape.bbox() for shape in cell.shapes(index).each()]


def new_cell(kit):
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell("top")
    cell.owner = layout
    return cell


@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("extra", [0, 5, 10, 15])
def test_ring_contacts_stay_on_the_grid(kit_name, extra):
    # A hole an odd count of grid steps tall leaves an odd leftover beside the contact rows
    kit = kits.get(kit_name)
    grid = um(kit.rules["grid"])
    cell = new_cell(kit)
    inner = db.Box(0, 0, 4000, 1375 + extra)
    print(f"{kit_name}: ring around a hole of {inner.width()} by {inner.height()} nm")
    ring = guardring.draw(cell, kit, inner, "VSS")
    contacts = cuts(cell, kit, "contact")
    assert contacts
    off = [box for box in contacts if any(value % grid for value in (box.left, box.right, box.bottom, box.top))]
    assert not off, f"{len(off)} contacts off the {grid} nm grid, first {off[0]}"
    assert all(ring.outer.contains(box.p1) and ring.outer.contains(box.p2) for box in contacts)
    assert not any(inner.overlaps(box) for box in contacts)


@pytest.mark.parametrize("length, first", [
    (1000, 80),  # leftover 160 nm, centred
    (1010, 85),  # leftover 170 nm, centred on the grid
    (1005, 80),  # leftover 165 nm, snapped down from 82
])
def test_cut_row_is_centred_and_snapped_down(length, first):
    kit = kits.get("sg13g2")
    cell = new_cell(kit)
    count = cut_row(cell, kit, "contact", db.Box(0, 0, length, 300), 0.16, 0.18)
    placed = sorted(box.left for box in cuts(cell, kit, "contact"))
    print(f"row of {length} nm: {count} contacts from x = {placed[0]} nm")
    assert count == 3 and placed[0] == first
