"""Schematic netlisting and reading"""

import pytest

from conftest import CASES, require_tools
from wiscap import kits, netlist

DEVICE = "XM1 D G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 m=1\n"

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
    "unknown_device": (".subckt tiny D G VSS\nXR1 D VSS sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=2\n.ends\n").encode(),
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
