"""Schematic netlisting and reading"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CASES, require_tools
from wiscap import kits, netlist

DEVICE = "XM1 D G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 m=1\n"
# xschem's LVS netlist of the SG13G2 symbols: M and C elements with SI sizes
SG13G2_DEVICE = "MM1 D G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1\n"
SG13G2_XSCHEMRC = SimpleNamespace(xschemrc="ihp-sg13g2/libs.tech/xschem/xschemrc")
DESIGNS = Path(__file__).resolve().parents[1] / "designs"

GARBLED = {
    "binary": b".subckt tiny D G VSS\n\xff\xfe\x00\x9cjunk\n.ends\n",
    "control": (".subckt tiny D G VSS\n" + DEVICE + "\x01\x02\x7f\n.ends\n").encode(),
    "unreadable": (".subckt tiny D G VSS\nthis is not spice\n.ends\n").encode(),
    "element": (".subckt tiny D G VSS\nM1 D G VSS VSS nmos W=1 L=1\n.ends\n").encode(),
    "undefined": (".subckt tiny D G VSS\nX1 D G VSS VSS mystery_cell W=1\n.ends\n").encode(),
    "terminals": (".subckt tiny D G VSS\nXM1 D G sky130_fd_pr__nfet_01v8 L=0.5 W=4\n.ends\n").encode(),
    "no_width": (".subckt tiny D G VSS\nXM1 D G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5\n.ends\n").encode(),
    "no_subckt": b"* nothing here\n",
    # KLayout reads W=1,5 as W=1 and a call of a subcircuit ",5", which would drop the device
    "comma": (".subckt tiny D G VSS\nXM1 D G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1,5 nf=2\n.ends\n").encode(),
    "twice": (".subckt tiny D G VSS\n" + DEVICE + DEVICE + ".ends\n").encode(),
    "sg13g2_size": (".subckt tiny D G VSS\nMM1 D G VSS VSS sg13_lv_nmos w=4q l=0.5u ng=2 m=1\n.ends\n").encode(),
    "sg13g2_comma": (".subckt tiny D G VSS\nMM1 D G VSS VSS sg13_lv_nmos w=1,5u l=0.5u ng=2 m=1\n.ends\n").encode(),
    "sg13g2_fingers": (".subckt tiny D G VSS\nMM1 D G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2x m=1\n.ends\n").encode(),
    "sg13g2_expression": (".subckt tiny D G VSS\nMM1 D G VSS VSS sg13_lv_nmos w={-4u} l=0.5u ng=2 m=1\n.ends\n").encode(),
    "sg13g2_no_length": (".subckt tiny D G VSS\nMM1 D G VSS VSS sg13_lv_nmos w=4u ng=2 m=1\n.ends\n").encode(),
    "sg13g2_terminals": (".subckt tiny D G VSS\nMM1 D G VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1\n.ends\n").encode(),
    "sg13g2_capacitor_terminals": (".subckt tiny D G VSS\nCC1 D G VSS cap_cmim w=7u l=7u m=1\n.ends\n").encode(),
    "sg13g2_called": (".subckt tiny D G VSS\nXM1 D G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1\n.ends\n").encode(),
    "sg13g2_twice": (".subckt tiny D G VSS\n" + SG13G2_DEVICE + SG13G2_DEVICE + ".ends\n").encode(),
    "sg13g2_bare_width": (".subckt tiny D G VSS\nMM1 D G VSS VSS sg13_lv_nmos w=0.001 l=0.5u ng=2 m=1\n.ends\n").encode(),
    "sg13g2_nf": (".subckt tiny D G VSS\nMM1 D G VSS VSS sg13_lv_nmos w=4u l=0.5u nf=2 m=1\n.ends\n").encode(),
    "sky130_ng": (".subckt tiny D G VSS\nXM1 D G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ng=2\n.ends\n").encode(),
    "unknown_device": (".subckt tiny D G VSS\nXR1 D VSS sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=2\n.ends\n").encode(),
    "capacitor_value": (".subckt tiny D G VSS\n" + DEVICE + "CW1 D VSS 12.2q m=1\n.ends\n").encode(),
    "capacitor_multiplier": (".subckt tiny D G VSS\n" + DEVICE + "CW1 D VSS 12.2f m=2\n.ends\n").encode(),
    "capacitor_negative": (".subckt tiny D G VSS\n" + DEVICE + "CW1 D VSS -12.2f m=1\n.ends\n").encode(),
    "capacitor_outside": (".subckt tiny D G VSS\n" + DEVICE + ".ends\nCW1 D VSS 12.2f\n").encode(),
    "capacitor_twice": (".subckt tiny D G VSS\n" + DEVICE + "CW1 D VSS 1f\nCW1 G VSS 1f\n.ends\n").encode(),
}


def test_write_with_empty_home(tmp_path, monkeypatch):
    require_tools()
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    print(f"netlisting tiny.sch with HOME={home}")

    # Netlist and read back
    path = netlist.write(CASES / "tiny.sch", kits.get("sky130"), tmp_path / "netlist")
    assert path == tmp_path / "netlist" / "tiny.spice"
    circuit = netlist.read_cell(path, "tiny")
    assert (home / ".xschem").is_dir()

    # Check ports and the one device
    assert circuit.ports == ["D", "G", "VSS"]
    device = circuit.device("xm1")
    assert device.model == "nfet_01v8"
    assert device.nets == {"D": "D", "G": "G", "S": "VSS", "B": "VSS"}
    assert (device.width, device.length, device.fingers) == (4.0, 0.5, 2)


def test_write_missing_schematic(tmp_path):
    schematic = tmp_path / "absent.sch"
    print(f"netlisting missing {schematic.name}")
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.write(schematic, kits.get("sky130"), tmp_path / "netlist")
    assert str(schematic) in str(caught.value)
    assert not (tmp_path / "netlist").exists()


def test_read_missing_netlist(tmp_path):
    path = tmp_path / "absent.spice"
    print(f"reading missing {path.name}")
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.read_cell(path, "tiny")
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_garbled_netlist(tmp_path, case):
    path = tmp_path / f"{case}.spice"
    path.write_bytes(GARBLED[case])
    print(f"reading garbled netlist {path.name}")
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.read_cell(path, "tiny")
    assert str(path) in str(caught.value)


def test_read_cell_absent(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt tiny D G VSS\n" + DEVICE + ".ends\n")
    print(f"reading cell absent from {path.name}")
    assert netlist.read_cell(path, "tiny").device("XM1").fingers == 2
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.read_cell(path, "other")
    message = str(caught.value)
    assert str(path) in message and "other" in message and "TINY" in message


def test_circuit_without_device(tmp_path):
    path = tmp_path / "tiny.spice"
    path.write_text(".subckt tiny D G VSS\n" + DEVICE + ".ends\n")
    print("asking a circuit for a device it lacks")
    with pytest.raises(netlist.NetlistError, match="XM9"):
        netlist.read_cell(path, "tiny").device("XM9")


READABLE = {
    "tab": ".subckt tiny D G VSS\nXM1\tD G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2\n.ends\n",
    "continued": ".subckt tiny D G VSS\nXM1 D G VSS VSS\n+ sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2\n.ends\n",
    "dollar": ".subckt tiny D G VSS\nXM1 D G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 $ note\n.ends\n",
}


@pytest.mark.parametrize("case", sorted(READABLE))
def test_read_ordinary_spice_forms(tmp_path, case):
    print(f"reading a netlist with a {case} form")
    path = tmp_path / f"{case}.spice"
    path.write_text(READABLE[case])
    device = netlist.read_cell(path, "tiny").device("XM1")
    assert device.nets == {"D": "D", "G": "G", "S": "VSS", "B": "VSS"}
    assert (device.width, device.length, device.fingers) == (4.0, 0.5, 2)


def test_read_wiring_capacitors(tmp_path):
    print("reading capacitors that carry a value and no model")
    path = tmp_path / "tiny.spice"
    path.write_text(".subckt tiny D G VSS\n" + DEVICE + "CW1 D G 12.20f m=1\nCW2 G VSS 4.5e-14\n.ends\n")
    circuit = netlist.read_cell(path, "tiny")
    assert set(circuit.devices) == {"XM1"}
    assert circuit.wiring["CW1"][:2] == ("D", "G")
    assert circuit.wiring["CW1"][2] == pytest.approx(12.2e-15)
    assert circuit.wiring["CW2"][2] == pytest.approx(45e-15)


def test_read_sg13g2_devices(tmp_path):
    path = tmp_path / "tiny.spice"
    path.write_text(".subckt tiny D G VSS\n" + SG13G2_DEVICE + "CC1 D VSS cap_cmim w=7.5u l=7.5u m=1\n.ends\n")
    print("reading an SG13G2 transistor and MIM capacitor")
    circuit = netlist.read_cell(path, "tiny")

    # Check the transistor in um, with NG for its fingers
    device = circuit.device("MM1")
    assert device.model == "sg13_lv_nmos"
    assert device.nets == {"D": "D", "G": "G", "S": "VSS", "B": "VSS"}
    assert (device.width, device.length, device.fingers) == (4.0, 0.5, 2)
    assert device.words == {"W": "4u", "L": "0.5u", "NG": "2", "M": "1"}

    # Check the capacitor, top plate first
    capacitor = circuit.device("CC1")
    assert capacitor.model == "cap_cmim"
    assert capacitor.nets == {"TOP": "D", "BOTTOM": "VSS"}
    assert (capacitor.width, capacitor.length) == (7.5, 7.5)


def test_device_by_schematic_name(tmp_path):
    print("finding devices by their schematic names on both kits")
    for kit, line, name in (("sky130", DEVICE, "XM1"), ("sg13g2", SG13G2_DEVICE, "MM1")):
        path = tmp_path / f"{kit}.spice"
        path.write_text(".subckt tiny D G VSS\n" + line + ".ends\n")
        circuit = netlist.read_cell(path, "tiny")
        assert circuit.device("M1").name == name
        assert circuit.device(name.lower()).instance == "M1"


@pytest.mark.parametrize("cell, ports, sizes", [
    ("diffpair", ["INP", "INN", "DP", "DN", "TAIL", "VSS"],
     {"MD1": (2.0, 2.0, 1), "MMA": (16.0, 2.0, 8), "MMB": (16.0, 2.0, 8), "MD2": (2.0, 2.0, 1)}),
    ("mirror", ["IN", "OUT", "VSS"],
     {"MD1": (2.0, 2.0, 1), "MMR": (8.0, 2.0, 4), "MMO": (16.0, 2.0, 8), "MD2": (2.0, 2.0, 1)}),
])
def test_sg13g2_schematics(tmp_path, cell, ports, sizes):
    require_tools()
    print(f"netlisting the SG13G2 {cell} with the kit's xschemrc")
    path = netlist.write(DESIGNS / "primitives" / "sg13g2" / f"{cell}.sch", SG13G2_XSCHEMRC, tmp_path)
    assert f".subckt {cell} {' '.join(ports)}" in path.read_text()
    circuit = netlist.read_cell(path, cell)
    assert circuit.ports == ports
    assert {device.model for device in circuit.devices.values()} == {"sg13_lv_nmos"}
    assert {name: (device.width, device.length, device.fingers)
            for name, device in circuit.devices.items()} == sizes


@pytest.mark.parametrize("width, passes", [("0.00099", True), ("0.001", False), ("4e-6", True)],
                         ids=["under_a_millimetre", "a_millimetre", "exponent"])
def test_sg13g2_bare_width_in_metres(tmp_path, width, passes):
    print(f"reading an SG13G2 device of w={width} with no suffix")
    path = tmp_path / "tiny.spice"
    path.write_text(f".subckt tiny D G VSS\nMM1 D G VSS VSS sg13_lv_nmos w={width} l=0.5u ng=2 m=1\n.ends\n")
    if passes:
        assert netlist.read_cell(path, "tiny").device("M1").width == pytest.approx(float(width) * 1e6)
    else:
        with pytest.raises(netlist.NetlistError, match=f"W={width} is {width} m, since this kit takes sizes in metres"):
            netlist.read_cell(path, "tiny")
