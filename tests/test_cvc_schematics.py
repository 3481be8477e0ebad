"""Converter schematics, symbols and netlists"""

import importlib.util
import re
import shutil

import pytest

from conftest import PROJECT, copy_designs, require_tools, run_cli
from wiscap import kits, netlist, xschem

FOLDER = PROJECT / "designs" / "cvc" / "sky130"
PORTS = ["VDD", "VSS", "IBIAS", "VREFP", "VREFN", "VCM", "CLK", "SENSE_P", "SENSE_N", "SENSE_MASS", "OUTP", "OUTN"]


def generator():
    spec = importlib.util.spec_from_file_location("cvc_schematics", FOLDER / "schematics.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generated_files_are_current(tmp_path):
    print(f"running schematics.py into {tmp_path}")
    module = generator()
    module.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in FOLDER.iterdir() if path.suffix in (".sch", ".sym"))
    assert written == committed
    for name in written:
        text = (tmp_path / name).read_text()
        assert text == (FOLDER / name).read_text(), f"{name} differs from what schematics.py writes"
        assert xschem.GENERATED in text, f"{name} does not say that it is generated"


@pytest.mark.parametrize("cell", sorted(generator().CELLS))
def test_title_and_symbol(cell):
    path = FOLDER / f"{cell}.sch"
    titles = re.findall(r"^T \{([^}]*)\}", path.read_text(), re.MULTILINE)
    assert cell in titles
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\w+)\}$", (FOLDER / f"{cell}.sym").read_text(), re.MULTILINE)
    assert [net for net, _ in pins] == [net for _, net in xschem.ports_of(path)]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    require_tools()
    folder = tmp_path_factory.mktemp("cvc_netlists")
    kit = kits.get("sky130", folder / "build")
    for cell in ("cvc", "ota"):
        print(f"netlisting {cell}.sch into {folder}")
        netlist.write(FOLDER / f"{cell}.sch", kit, folder)
    return folder


def test_converter_ports(netlists):
    circuit = netlist.read_cell(netlists / "cvc.spice", "cvc")
    assert circuit.ports == PORTS


# Capacitors that stand for the feedback pair's wiring until the pair is drawn, in fF
FEEDBACK_WIRING = {"CWM1": ("SENSE_MASS", "PLM", 12.2), "CWM2": ("SENSE_MASS", "VSS", 42.24),
                   "CWM3": ("PLM", "VSS", 4.74), "CWR1": ("INR", "PLR", 12.2), "CWR2": ("INR", "VSS", 42.24),
                   "CWR3": ("PLR", "VSS", 4.74)}


@pytest.mark.parametrize("cell", ["cvc", "ota"])
def test_no_ideal_element_but_the_feedback_wiring(netlists, cell):
    # Every element is a call of a kit device or of a cell of the converter, or a wiring capacitor
    elements = [line.split()[0] for line in (netlists / f"{cell}.spice").read_text().splitlines()
                if line and line[0].isalpha()]
    print(f"{cell}: {len(elements)} elements")
    ideal = sorted(element.upper() for element in elements if not element.upper().startswith("X"))
    assert elements and ideal == (sorted(FEEDBACK_WIRING) if cell == "cvc" else [])
    wiring = netlist.read_cell(netlists / f"{cell}.spice", cell).wiring
    assert {name: (first, second, round(value * 1e15, 2)) for name, (first, second, value) in wiring.items()} == \
        (FEEDBACK_WIRING if cell == "cvc" else {})


def test_feedback_units(netlists):
    text = (netlists / "cvc.spice").read_text()
    units = re.findall(r"^XCF([MR])\d (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6", text, re.MULTILINE)
    print(f"feedback units: {units}")
    assert sorted(units) == [("M", "SENSE_MASS", "PLM")] * 2 + [("R", "INR", "PLR")] * 2


def test_netlist_only_design_builds_no_layout(tmp_path):
    require_tools()
    root = copy_designs(tmp_path / "root")
    run = run_cli("build", "cvc", "--kit", "sky130", root=root)
    assert run.returncode == 0, run.stderr
    assert "cvc has no layout yet" in run.stderr
    assert (root / "build/sky130/netlist/cvc.spice").is_file()
    assert not (root / "build/sky130/gds").exists()


def test_converter_is_drawn_on_no_other_kit(tmp_path):
    root = copy_designs(tmp_path / "root")
    run = run_cli("build", "cvc", "--kit", "sg13g2", root=root)
    assert run.returncode != 0
    assert "draws nothing on sg13g2" in run.stderr


def instance(name, **nets):
    return xschem.Instance("tg.sym", name, nets)


def test_schematic_refuses_wrong_pins():
    locate = lambda symbol: FOLDER / symbol
    good = {"A": "X", "B": "Y", "C": "P1", "CB": "P1B", "VDD": "VDD", "VSS": "VSS"}
    assert "name=XT1" in xschem.schematic("test", [("iopin", "X")], [instance("XT1", **good)], locate)
    with pytest.raises(xschem.SchematicError, match="gives the pins"):
        xschem.schematic("test", [("iopin", "X")], [instance("XT1", **{**good, "D": "Z"})], locate)
    missing = dict(good)
    del missing["CB"]
    with pytest.raises(xschem.SchematicError, match="gives the pins"):
        xschem.schematic("test", [("iopin", "X")], [instance("XT1", **missing)], locate)


def test_schematic_refuses_two_instances_of_one_name():
    locate = lambda symbol: FOLDER / symbol
    nets = {"A": "X", "B": "Y", "C": "P1", "CB": "P1B", "VDD": "VDD", "VSS": "VSS"}
    with pytest.raises(xschem.SchematicError, match="two instances named xt1"):
        xschem.schematic("test", [("iopin", "X")], [instance("XT1", **nets), instance("xt1", **nets)], locate)


def test_schematic_refuses_a_missing_symbol_and_a_port_kind(tmp_path):
    nets = {"A": "X"}
    with pytest.raises(xschem.SchematicError, match="no such symbol"):
        xschem.schematic("test", [("iopin", "X")], [instance("XT1", **nets)], lambda symbol: tmp_path / symbol)
    with pytest.raises(xschem.SchematicError, match="port X has the symbol inpin"):
        xschem.schematic("test", [("inpin", "X")], [], lambda symbol: tmp_path / symbol)
    (tmp_path / "empty.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    with pytest.raises(xschem.SchematicError, match="a symbol with no pins"):
        xschem.symbol_pins(tmp_path / "empty.sym")


def test_cell_refuses_a_wrong_net_count():
    module = generator()
    with pytest.raises(ValueError, match="gives 2 nets to tg"):
        module.cell("tg", "XT1", "A", "B")
