"""Committed schematics and symbols"""

import importlib.util
import re
import shutil

import pytest

from conftest import CASES, PROJECT, require_tools
from wiscap import kits, netlist
from wiscap.cli import load_design

FOLDER = PROJECT / "designs" / "primitives" / "sky130"
CELLS = load_design(PROJECT, "primitives").CELLS


def generator():
    spec = importlib.util.spec_from_file_location("schematics", FOLDER / "schematics.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_schematic_is_a_cell():
    found = sorted(path.stem for path in FOLDER.glob("*.sch"))
    print(f"schematics in {FOLDER.relative_to(PROJECT)}: {', '.join(found)}")
    assert found == sorted(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_title_and_symbol(cell):
    path = FOLDER / f"{cell}.sch"
    print(f"reading the title of {path.name} and the pins of {cell}.sym")
    titles = re.findall(r"^T \{([^}]*)\}", path.read_text(), re.MULTILINE)
    assert cell in titles, f"{path.name} has no title text {cell}, only {titles}"

    # Compare the symbol's pins with the schematic's ports, in order
    symbol = (FOLDER / f"{cell}.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\w+)\}$", symbol, re.MULTILINE)
    ports = generator().ports_of(path)
    assert [net for net, _ in pins] == [net for _, net in ports]
    assert "type=subcircuit" in symbol


def test_generated_files_are_current(tmp_path):
    print(f"running schematics.py in a copy of {FOLDER.relative_to(PROJECT)}")
    for path in FOLDER.glob("*.sch"):
        shutil.copy(path, tmp_path)
    generator().main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir() if path.suffix in (".sch", ".sym"))
    assert written == sorted(path.name for path in FOLDER.iterdir() if path.suffix in (".sch", ".sym"))
    for name in written:
        assert (tmp_path / name).read_text() == (FOLDER / name).read_text(), f"{name} differs from what schematics.py writes"

    # Check that every generated file says so
    generated = [name for name in written if generator().GENERATED in (FOLDER / name).read_text()]
    print(f"marked as generated: {', '.join(generated)}")
    assert sorted(generated) == sorted([f"{cell}.sch" for cell in generator().CELLS] + [f"{cell}.sym" for cell in CELLS])


def test_symbols_place_in_a_larger_schematic(tmp_path, monkeypatch):
    require_tools()
    print("netlisting place_cells.sch, which places the symbol of every cell, beside the cells' schematics")
    for path in list(FOLDER.glob("*.sch")) + list(FOLDER.glob("*.sym")):
        shutil.copy(path, tmp_path)
    shutil.copy(CASES / "place_cells.sch", tmp_path)

    # Run xschem in that folder, since it looks for a symbol outside its library path in the current directory
    monkeypatch.chdir(tmp_path)
    path = netlist.write(tmp_path / "place_cells.sch", kits.get("sky130"), tmp_path / "netlist")
    text = path.read_text()

    # Each call must join every port of its cell to the net named after that port
    for cell in CELLS:
        ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE | re.IGNORECASE)
        assert ports, f"the netlist holds no .subckt {cell}"
        ports = ports.group(1).split()
        call = re.search(rf"^x{cell} (.*) {cell}$", text, re.MULTILINE | re.IGNORECASE)
        assert call, f"the netlist holds no call of {cell}"
        print(f"{cell}: {call.group(0)}")
        assert call.group(1).split() == [f"{cell}_{port}" for port in ports]

        # Read the cell back as the build reads it
        own = netlist.read_cell(path, cell)
        assert own.ports == ports
        assert own.devices
