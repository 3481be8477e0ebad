"""wiscap command line"""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

import klayout.db as db

from wiscap import kits, netlist
from wiscap.checks import balance, centroid, dummies, guardring, nets, sizes


def progress(message):
    print(f"wiscap: {message}", file=sys.stderr, flush=True)


def load_design(root, design):
    script = root / "designs" / design / "layout.py"
    if not script.is_file():
        raise FileNotFoundError(f"{script}: no layout script for design '{design}'")
    spec = importlib.util.spec_from_file_location(f"wiscap_design_{design}", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_cells(module, kit_name):
    """The cells that a design draws on one kit, from its CELLS: a tuple for every kit, or a dict by kit."""
    cells = module.CELLS
    if isinstance(cells, dict):
        if kit_name not in cells:
            raise ValueError(f"the design draws nothing on {kit_name}, only on {', '.join(cells)}")
        return tuple(cells[kit_name])
    return tuple(cells)


def write_gds(layout, cell, path):
    """Write one cell and its tree, with no timestamps, through a temporary file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    partial = path.with_name(path.name + ".partial")
    layout.write(str(partial), options)
    os.replace(partial, path)


def build(root, design, kit_name):
    kit = kits.get(kit_name, root / "build")
    module = load_design(root, design)
    schematics = root / "designs" / design / kit_name
    netlist_dir = root / "build" / kit_name / "netlist"
    gds_dir = root / "build" / kit_name / "gds"
    draw = getattr(module, "draw", None)
    for cell in kit_cells(module, kit_name):
        progress(f"netlisting {design}/{kit_name}/{cell}.sch")
        path = netlist.write(schematics / f"{cell}.sch", kit, netlist_dir)
        circuit = netlist.read_cell(path, cell)
        if draw is None:
            progress(f"{cell} has no layout yet; wrote its netlist only")
            continue

        # Refuse to draw wiring that the extraction must supply
        if circuit.wiring:
            raise ValueError(f"{cell}: the schematic holds the capacitors {', '.join(sorted(circuit.wiring))} "
                             f"with a value and no kit model; they stand for wiring, which a drawn cell "
                             f"gets from its extraction, so take them out before the cell is drawn")
        progress(f"drawing {cell} on {kit_name}")
        layout = db.Layout()
        layout.dbu = kit.dbu
        block = draw(kit, cell, circuit, layout)
        target = gds_dir / f"{cell}.gds"
        write_gds(layout, block.cell, target)
        progress(f"wrote {target.relative_to(root)}")


CHECKS = {"guardring": guardring, "centroid": centroid, "balance": balance, "sizes": sizes, "nets": nets,
          "dummies": dummies}


def check(root, design, kit_name, only=None):
    kits.get(kit_name, root / "build")
    cells = kit_cells(load_design(root, design), kit_name)
    names = list(CHECKS) if only is None else [only]
    failed = [name for name in names if not CHECKS[name].check_design(root, design, kit_name, cells)]
    if failed:
        raise RuntimeError(f"{design} on {kit_name}: failed {', '.join(failed)}")
    progress(f"{design} on {kit_name}: passed {', '.join(names)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wiscap", description="Matched analog layout primitives")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("build", "netlist the schematics and draw every cell"),
                       ("check", "run the layout checks on what was built")):
        command = commands.add_parser(name, help=text)
        command.add_argument("design")
        command.add_argument("--kit", required=True)
        command.add_argument("--root", default=".", help="project folder (default: here)")
        if name == "check":
            command.add_argument("--only", choices=sorted(CHECKS), help="run this check alone")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()
    try:
        if arguments.command == "build":
            build(root, arguments.design, arguments.kit)
        else:
            check(root, arguments.design, arguments.kit, arguments.only)
    except (kits.UnknownKit, ValueError, RuntimeError, FileNotFoundError) as error:
        print(f"wiscap: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
