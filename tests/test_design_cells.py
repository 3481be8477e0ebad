"""Cells a design draws on each kit"""

import types

import pytest

from wiscap.checks import guardring
from wiscap.cli import kit_cells

import ring_cases as cases
from design_folder import write_design

RING = """\
[[ring]]
cell = "{cell}"
name = "substrate"
kind = "substrate"
net = "VSS"
protects = "gates"
"""


def test_cells_by_kit():
    print("looking up the cells of a design by kit")
    module = types.SimpleNamespace(CELLS={"sky130": ("a", "b"), "sg13g2": ("a",)})
    assert kit_cells(module, "sky130") == ("a", "b")
    assert kit_cells(module, "sg13g2") == ("a",)
    assert kit_cells(types.SimpleNamespace(CELLS=("a",)), "nokit") == ("a",)


def test_design_without_the_kit_is_refused():
    print("asking for the cells of a kit that the design does not draw on")
    with pytest.raises(ValueError, match="draws nothing on nokit, only on sky130"):
        kit_cells(types.SimpleNamespace(CELLS={"sky130": ("a",)}), "nokit")


def write_case(root, cells_by_kit, entries):
    cell = cases.new_cell()
    cases.substrate(cell, cases.block(cell).enlarged(cases.CLEARANCE, cases.CLEARANCE))
    write_design(root, cell, "\n".join(RING.format(cell=name) for name in entries), cases.DESIGN)
    (root / "designs" / cases.DESIGN / "layout.py").write_text(f'"""Case"""\n\nCELLS = {cells_by_kit!r}\n')
    return cell.name


@pytest.mark.parametrize("order", ["this_kit_first", "other_kit_first"])
def test_entry_of_a_cell_drawn_on_another_kit_waits(tmp_path, capsys, order):
    print("checking an intent entry whose cell another kit draws")
    kits = {"sky130": (cases.CELL,), "sg13g2": (cases.CELL, "only_there")}
    if order == "other_kit_first":
        kits = dict(reversed(list(kits.items())))
    write_case(tmp_path, kits, [cases.CELL, "only_there"])
    assert guardring.check_design(tmp_path, cases.DESIGN, "sky130", kits["sky130"])
    stderr = capsys.readouterr().err
    print(stderr)
    assert "only_there is not drawn on sky130, so its [[ring]] entries wait for it (drawn on sg13g2)" in stderr


def test_entry_of_a_cell_drawn_nowhere_fails(tmp_path, capsys):
    print("checking an intent entry whose cell no kit draws")
    kits = {"sky130": (cases.CELL,), "sg13g2": (cases.CELL,)}
    write_case(tmp_path, kits, [cases.CELL, "nowhere"])
    assert not guardring.check_design(tmp_path, cases.DESIGN, "sky130", kits["sky130"])
    stderr = capsys.readouterr().err
    print(stderr)
    assert "declares [[ring]] for cell nowhere, which" in stderr
