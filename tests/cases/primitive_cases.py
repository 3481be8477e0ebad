"""Primitive layout cases"""

import sys
from pathlib import Path

import klayout.db as db

from wiscap import kits, netlist
from wiscap.cli import load_design, write_gds
from wiscap.geometry import centred_box, layer, um

HERE = Path(__file__).resolve().parent


def draw(root, schematic):
    kit = kits.get("sky130", root / "build")
    circuit = netlist.read_cell(schematic, "diffpair")
    layout = db.Layout()
    layout.dbu = kit.dbu
    return kit, layout, load_design(root, "primitives").draw(kit, "diffpair", circuit, layout)


def end_strips(root):
    """ABBA, where both end strips, each carrying one finger's current, fall to side A."""
    _, layout, block = draw(root, HERE / "abba" / "diffpair.spice")
    return layout, block.cell


def one_sided_strap(root):
    """The source bar narrowed to minimum width and fed from its left end only."""
    kit, layout, block = draw(root, root / "build/sky130/netlist/diffpair.spice")
    cell = block.cell
    metal, label = block.pins["TAIL"]
    met2 = layer(layout, kit, metal)

    # Find the source bar under the tail label
    bars = [shape for shape in cell.shapes(met2).each()
            if shape.box.contains(label.center()) and shape.box.width() > 4 * shape.box.height()]
    if len(bars) != 1:
        raise SystemExit(f"expected one source bar under the TAIL label, found {len(bars)}")
    bar = bars[0].box
    for shape in list(cell.shapes(met2).each()):
        if shape.box == label or shape.box == bar:
            cell.shapes(met2).erase(shape)

    # Narrow the bar and move the tail port to its left end
    width = um(kit.rules["metal2.width"])
    centre = bar.center().y
    cell.shapes(met2).insert(db.Box(bar.left, centre - width // 2, bar.right, centre + width // 2))
    end = centred_box(bar.left + label.width() // 2, centre, label.width(), width)
    pin_layer = layout.layer(*kit.pin_layers[metal])
    for shape in list(cell.shapes(pin_layer).each()):
        if shape.is_text() and shape.text.string == "TAIL" or shape.is_box() and shape.box == label:
            cell.shapes(pin_layer).erase(shape)
    cell.shapes(met2).insert(end)
    cell.shapes(pin_layer).insert(end)
    cell.shapes(pin_layer).insert(db.Text("TAIL", db.Trans(end.center().x, end.center().y)))
    return layout, cell


CASES = {"end_strips": end_strips, "one_sided_strap": one_sided_strap}


def main(root, case):
    layout, cell = CASES[case](root)
    target = root / "build" / "cases" / case / "diffpair.gds"
    write_gds(layout, cell, target)
    print(f"primitive_cases: wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    main(Path(sys.argv[1]).resolve(), sys.argv[2])
