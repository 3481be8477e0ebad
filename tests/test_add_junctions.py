"""Junctions added to a schematic netlist"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
SCRIPT = PROJECT / "doc" / "add_junctions.py"
spec = importlib.util.spec_from_file_location("add_junctions", SCRIPT)
add_junctions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(add_junctions)

NETLIST = """* a cell
.subckt cell A B VDD VSS
XMN A B VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1
XMP A B VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 m=1
XMK A B VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1 as=1 pd=5 ps=5 m=1
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 MF=1 m=1
.ends
"""


def words_of(line):
    return {key.lower(): float(value) for key, value in (word.split("=") for word in line.split() if "=" in word)}


def test_areas_by_hand():
    print("adding junctions to one finger and to four")
    text, changed = add_junctions.add(NETLIST)
    assert changed == 2
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}

    # One finger: a drain and a source of W x 0.29 um, perimeters 2 (W + 0.29)
    single = words_of(lines["XMN"])
    assert single["ad"] == pytest.approx(2 * 0.29) and single["as"] == pytest.approx(2 * 0.29)
    assert single["pd"] == pytest.approx(2 * 2.29) and single["ps"] == pytest.approx(2 * 2.29)

    # Four fingers of 10 um: two drains and three sources
    four = words_of(lines["XMP"])
    assert four["ad"] == pytest.approx(2 * 10 * 0.29) and four["as"] == pytest.approx(3 * 10 * 0.29)
    assert four["pd"] == pytest.approx(4 * 10.29) and four["ps"] == pytest.approx(6 * 10.29)

    # A device that has its junctions, and the capacitor, stay as written
    assert lines["XMK"] == NETLIST.splitlines()[4] and lines["XC1"] == NETLIST.splitlines()[5]


@pytest.mark.parametrize("case, text", [
    ("width", NETLIST.replace("w=2 nf=1", "w=two nf=1")),
    ("fingers", NETLIST.replace("w=2 nf=1", "w=2 nf=0")),
    ("nothing", ".subckt cell A\n.ends\n"),
])
def test_garbled_netlist_fails(case, text):
    print(f"adding junctions to a netlist with a bad {case}")
    with pytest.raises(add_junctions.JunctionError):
        add_junctions.add(text)


def test_missing_netlist_and_overwrite_fail(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    target = tmp_path / "copy" / "cell.spice"
    print("running the script on a missing netlist, over its own netlist and on a garbled one")
    for arguments in ([tmp_path / "absent.spice", target], [source, source]):
        run = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
        assert run.returncode != 0 and "add_junctions: error" in run.stderr
    assert source.read_text() == NETLIST and not target.exists()

    # A garbled netlist leaves an earlier copy whole
    target.parent.mkdir()
    target.write_text("earlier copy")
    source.write_text(NETLIST.replace("w=2 nf=1", "w=two nf=1"))
    run = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    assert run.returncode != 0 and target.read_text() == "earlier copy"


def test_copy_is_written(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    target = tmp_path / "copy" / "cell.spice"
    run = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "2 transistors" in run.stdout and target.read_text().count(" ad=") == 3
