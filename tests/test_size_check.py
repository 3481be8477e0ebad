"""Device-size check"""

import re
import shutil
import subprocess
import sys
from dataclasses import replace

import pytest

from conftest import PROJECT, extract, require_tools, run_cli
from wiscap.checks import extracted as extracted_netlist
from wiscap.checks import sizes
from wiscap.cli import CHECKS, kit_cells, load_design

from size_check_cases import (AREAS, CAPS, CAPS_CELL, CAPS_PORTS, DRAWN_CAPS, DRAWN_PAIR, NFET, PAIR,  # noqa: E402
                              PAIR_CELL, PAIR_PORTS, SG13_NMOS, SG13G2_DRAWN_PAIR, SG13G2_PAIR, Finger, drawn,
                              schematic, write)

DESIGN = "sizes_case"


def run(tmp_path, devices=PAIR, elements=DRAWN_PAIR, cell=PAIR_CELL, ports=None, schematic_text=None,
        drawn_text=None):
    """Write both netlists of one cell and compare them."""
    if ports is None:
        ports = CAPS_PORTS if cell == CAPS_CELL else PAIR_PORTS
    schematic_text = schematic(devices, cell, ports) if schematic_text is None else schematic_text
    drawn_text = drawn(elements, cell, ports) if drawn_text is None else drawn_text
    schematic_path, drawn_path = write(tmp_path, schematic_text, drawn_text, cell)
    result = sizes.compare(schematic_path, drawn_path, cell)
    print(result.line)
    return result


def with_device(devices, name, old, new):
    """The schematic devices with one word of one device changed."""
    [line] = [line for line in devices if line.split()[0] == name]
    assert old in line, f"{old} is not in {name}"
    return tuple(line.replace(old, new) if line.split()[0] == name else line for line in devices)


def with_finger(elements, index, **changes):
    """The drawn fingers (or units) with one of them changed."""
    return tuple(replace(element, **changes) if number == index else element
                 for number, element in enumerate(elements))


def line_of(path, name):
    """The number of the line that starts with an element's name."""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.split()[:1] == [name]:
            return number
    raise AssertionError(f"{name} is not in {path}")


# Equal sizes

def test_equal_sizes_pass(tmp_path):
    print("checking the pair drawn finger for finger as its schematic, on pieces of wire")
    result = run(tmp_path)
    assert result.passed, result.message
    assert (result.devices, result.fingers, result.units) == (4, 6, 0)
    assert result.line == ("PASS cell sizes_pair: 4 devices in 6 fingers, every W and L as in the schematic "
                           "to the nm")


def test_equal_mim_units_pass(tmp_path):
    print("checking the MIM array drawn unit for unit as its schematic")
    result = run(tmp_path, CAPS, DRAWN_CAPS, CAPS_CELL)
    assert result.passed, result.message
    assert (result.devices, result.fingers, result.units) == (6, 0, 6)


@pytest.mark.parametrize("order", ["reversed", "swapped"])
def test_drawn_order_and_drain_source_sense_do_not_matter(tmp_path, order):
    elements = tuple(reversed(DRAWN_PAIR)) if order == "reversed" else tuple(
        finger.swapped() if number % 2 else finger for number, finger in enumerate(DRAWN_PAIR))
    print(f"checking the pair with its fingers {order}")
    result = run(tmp_path, elements=elements)
    assert result.passed, result.message


def test_drain_and_source_swapped_on_alternate_fingers_pass(tmp_path):
    print("drawing XMA's two fingers as drain-source and source-drain, as a shared diffusion does")
    senses = [(finger.drain, finger.source) for finger in DRAWN_PAIR if finger.gate == "INP"]
    assert senses == [("DP", "TAIL"), ("TAIL", "DP")]
    result = run(tmp_path)
    assert result.passed, result.message


# Widths and lengths

@pytest.mark.parametrize("schematic_width, drawn_widths, expected", [
    ("4", ("2", "2.005"), "XMA: 1 of 2 fingers W 2000 nm in the schematic, 2005 nm drawn (drawn 5 nm wider)"),
    ("4.01", ("2.005", "2"), "XMA: 1 of 2 fingers W 2005 nm in the schematic, 2000 nm drawn (drawn 5 nm narrower)"),
], ids=["drawn_wider", "schematic_wider"])
def test_finger_5nm_wider_fails(tmp_path, schematic_width, drawn_widths, expected):
    print(f"XMA: W = {schematic_width} um in 2 fingers in the schematic, fingers of {', '.join(drawn_widths)} um drawn")
    devices = with_device(PAIR, "XMA", "W=4 ", f"W={schematic_width} ")
    elements = DRAWN_PAIR
    for index, width in zip((1, 4), drawn_widths):
        assert elements[index].gate == "INP"
        elements = with_finger(elements, index, w=width)
    result = run(tmp_path, devices, elements)
    assert not result.passed
    assert result.reasons == [expected]


@pytest.mark.parametrize("schematic_length, drawn_length, expected", [
    ("0.415", "0.42", "XMA: fingers L 415 nm in the schematic, 420 nm drawn (drawn 5 nm longer)"),
    ("0.42", "0.415", "XMA: fingers L 420 nm in the schematic, 415 nm drawn (drawn 5 nm shorter)"),
], ids=["drawn_longer", "schematic_longer"])
def test_length_0415_against_042_fails(tmp_path, schematic_length, drawn_length, expected):
    print(f"XMA: L = {schematic_length} um in the schematic, {drawn_length} um drawn")
    devices = with_device(PAIR, "XMA", "L=0.5", f"L={schematic_length}")
    elements = with_finger(with_finger(DRAWN_PAIR, 1, l=drawn_length), 4, l=drawn_length)
    result = run(tmp_path, devices, elements)
    assert result.reasons == [expected]


def test_width_and_length_both_differ(tmp_path):
    print("drawing one finger of XMB 5 nm wider and 10 nm longer")
    result = run(tmp_path, elements=with_finger(DRAWN_PAIR, 2, w="2.005", l="0.51"))
    assert result.reasons == ["XMB: 1 of 2 fingers W 2000 nm and L 500 nm in the schematic, W 2005 nm and L 510 nm "
                              "drawn (drawn 5 nm wider and 10 nm longer)"]


@pytest.mark.parametrize("schematic_length, drawn_length, passes", [
    ("0.5", "0.5004", True), ("0.5", "0.4996", True), ("0.5", "0.5006", False), ("0.5004", "0.5", True),
])
def test_sizes_compare_in_whole_nm(tmp_path, schematic_length, drawn_length, passes):
    print(f"every L {schematic_length} um in the schematic, {drawn_length} um drawn")
    devices = tuple(line.replace("L=0.5", f"L={schematic_length}") for line in PAIR)
    elements = tuple(replace(finger, l=drawn_length) for finger in DRAWN_PAIR)
    result = run(tmp_path, devices, elements)
    assert result.passed is passes, result.message
    if not passes:
        assert "XMA: fingers L 500 nm in the schematic, 501 nm drawn (drawn 1 nm longer)" in result.reasons


def test_fingers_of_a_third_round_alike(tmp_path):
    print("XMA: W = 1 um in 3 fingers in the schematic, three fingers of 0.333 um drawn")
    devices = with_device(PAIR, "XMA", "W=4 nf=2", "W=1 nf=3")
    elements = DRAWN_PAIR[:1] + (Finger("DP", "INP", "TAIL", w="0.333"), Finger("TAIL", "INP", "DP", w="0.333"),
                                 Finger("DP", "INP", "TAIL", w="0.333")) + DRAWN_PAIR[2:4] + DRAWN_PAIR[5:]
    result = run(tmp_path, devices, elements)
    assert result.passed, result.message


# Finger counts

def test_one_finger_fewer_fails(tmp_path):
    print("leaving out one finger of XMA")
    result = run(tmp_path, elements=DRAWN_PAIR[:4] + DRAWN_PAIR[5:])
    assert result.reasons == ["XMA: 2 fingers in the schematic, 1 drawn: 1 finger of W 2000 nm and L 500 nm not "
                              "drawn"]


def test_one_finger_more_fails(tmp_path):
    print("drawing a third finger of XMB")
    result = run(tmp_path, elements=DRAWN_PAIR + (Finger("DN", "INN", "TAIL"),))
    assert result.reasons == ["XMB: 2 fingers in the schematic, 3 drawn: 1 finger of W 2000 nm and L 500 nm drawn "
                              "that the schematic lacks"]


def test_one_finger_of_double_width_fails(tmp_path):
    print("drawing XMA as one finger of 4 um, the same total width as its two fingers of 2 um")
    result = run(tmp_path, elements=with_finger(DRAWN_PAIR[:4] + DRAWN_PAIR[5:], 1, w="4"))
    assert result.reasons == ["XMA: 2 fingers in the schematic, 1 drawn: 2 fingers of W 2000 nm and L 500 nm not "
                              "drawn, 1 finger of W 4000 nm and L 500 nm drawn that the schematic lacks"]


def test_multiplier_counts_fingers(tmp_path):
    print("XMA as m=2 devices of one finger of 2 um")
    result = run(tmp_path, with_device(PAIR, "XMA", "W=4 nf=2 m=1", "W=2 nf=1 m=2"))
    assert result.passed, result.message
    print("XMA as m=2 devices of two fingers of 2 um, against two drawn fingers")
    result = run(tmp_path, with_device(PAIR, "XMA", "W=4 nf=2 m=1", "W=4 nf=2 m=2"))
    assert result.reasons == ["XMA: 4 fingers in the schematic, 2 drawn: 2 fingers of W 2000 nm and L 500 nm not "
                              "drawn"]


# Dummies

def test_two_dummies_with_identical_terminals_merge(tmp_path):
    print("checking XD1 and XD2, both TAIL VSS TAIL VSS, against the two drawn dummies")
    schematic_path, drawn_path = write(tmp_path, schematic(PAIR), drawn(DRAWN_PAIR))
    groups, _, count, problems = sizes.read_schematic(schematic_path, PAIR_CELL)
    assert (count, problems) == (4, [])
    dummies = groups[("nfet_01v8", "VSS", ("TAIL", "TAIL"), "VSS")]
    assert dummies.names == ["XD1", "XD2"]
    assert dummies.fingers == {(2000, 500): 2}
    drawn_groups, problems = sizes.read_drawn(drawn_path, PAIR_CELL, {"INP", "INN", "DP", "DN", "TAIL", "VSS"})
    assert problems == []
    assert [name for _, name in drawn_groups[dummies.key].names] == ["X0", "X5"]
    assert run(tmp_path).passed

    print("leaving out one drawn dummy")
    result = run(tmp_path, elements=DRAWN_PAIR[:5])
    assert result.reasons == ["XD1, XD2: 2 fingers in the schematic, 1 drawn: 1 finger of W 2000 nm and L 500 nm "
                              "not drawn"]


def test_dummy_on_other_nets_fails(tmp_path):
    print("drawing the right-hand dummy with its gate on TAIL instead of VSS")
    result = run(tmp_path, elements=with_finger(DRAWN_PAIR, 5, gate="TAIL"))
    path = tmp_path / "build" / "sky130" / "extracted" / f"{PAIR_CELL}.spice"
    assert result.reasons == [
        "XD1, XD2: 2 fingers in the schematic, 1 drawn: 1 finger of W 2000 nm and L 500 nm not drawn",
        f"{path} line {line_of(path, 'X5')} (X5) (nfet_01v8 with gate TAIL, drain and source both TAIL, body VSS): "
        "1 finger of W 2000 nm and L 500 nm drawn, which no schematic device has on these nets",
    ]


# Pieces of wire

def test_pieces_map_to_their_nets(tmp_path):
    print("reading a drawn pair whose every terminal is a piece of wire")
    _, drawn_path = write(tmp_path, schematic(PAIR), drawn(DRAWN_PAIR))
    circuit = extracted_netlist.read(drawn_path, PAIR_CELL)
    finger = next(element for element in circuit.elements if element.name == "X1")
    assert finger.nodes == ("DP__label2xt4", "INP__label0xt5", "TAIL__label4xt6", "VSS__label5xt7")
    assert finger.nets == ("DP", "INP", "TAIL", "VSS")
    assert circuit.nets == {"INP", "INN", "DP", "DN", "TAIL", "VSS"}

    print("and the same pair with whole nets")
    assert run(tmp_path).passed
    assert run(tmp_path, drawn_text=drawn(DRAWN_PAIR, pieces=False)).passed


def test_piece_of_another_net_fails(tmp_path):
    print("drawing XMA's second finger with its DP side on a piece of DN")
    result = run(tmp_path, elements=with_finger(DRAWN_PAIR, 4, source="DN"))
    assert not result.passed
    assert result.reasons[0] == ("XMA: 2 fingers in the schematic, 1 drawn: 1 finger of W 2000 nm and L 500 nm not "
                                 "drawn")
    assert "(X4) (nfet_01v8 with gate INP, drain and source DN and TAIL, body VSS): 1 finger" in result.reasons[1]


def test_unnamed_net_fails(tmp_path):
    print("drawing XMB's first finger with its drain on a net that Magic named")
    result = run(tmp_path, elements=with_finger(DRAWN_PAIR, 2, drain="a_n120_330#"))
    path = tmp_path / "build" / "sky130" / "extracted" / f"{PAIR_CELL}.spice"
    assert result.reasons == [f"{path} line {line_of(path, 'X2')}: X2: its drain is on net a_n120_330#, "
                              "which has no name in the schematic"]


def test_unnamed_piece_fails(tmp_path):
    print("drawing a finger whose body is a piece of a net that the schematic lacks")
    result = run(tmp_path, elements=with_finger(DRAWN_PAIR, 1, body="VSUBS__label9xt0"))
    assert len(result.reasons) == 1
    assert result.reasons[0].endswith("X1: its body is on net VSUBS (node VSUBS__label9xt0), which has no name in the "
                                      "schematic")


# Devices that the other side lacks

def test_device_not_drawn_fails(tmp_path):
    print("adding XMC to the schematic, on nets that no drawn device has")
    result = run(tmp_path, PAIR + (f"XMC DP INN DN VSS {NFET} L=0.5 W=4 nf=2 m=1",))
    assert result.reasons == ["XMC (nfet_01v8 with gate INN, drain and source DN and DP, body VSS): 2 fingers of "
                              "W 2000 nm and L 500 nm in the schematic, none drawn on these nets"]


def test_device_not_in_schematic_fails(tmp_path):
    print("drawing a device that the schematic lacks")
    result = run(tmp_path, elements=DRAWN_PAIR + (Finger("DP", "INN", "DN"), Finger("DN", "INN", "DP")))
    path = tmp_path / "build" / "sky130" / "extracted" / f"{PAIR_CELL}.spice"
    assert result.reasons == [f"{path} lines {line_of(path, 'X6')}, {line_of(path, 'X7')} (X6, X7) (nfet_01v8 with "
                              "gate INN, drain and source DN and DP, body VSS): 2 fingers of W 2000 nm and L 500 nm "
                              "drawn, which no schematic device has on these nets"]


def test_empty_cell_fails(tmp_path):
    print("checking a cell with no device on either side")
    result = run(tmp_path, (), ())
    assert not result.passed
    assert "holds a device of sizes_pair" in result.message


# MIM units

@pytest.mark.parametrize("index, changes, expected", [
    (1, {"w": "7.605"}, "XCA1, XCA2: 1 of 2 units W 7600 nm in the schematic, 7605 nm drawn (drawn 5 nm wider)"),
    (2, {"l": "7.605"}, "XCB1, XCB2: 1 of 2 units L 7600 nm in the schematic, 7605 nm drawn (drawn 5 nm longer)"),
    (0, {"w": "7.605"}, "XD1, XD2: 1 of 2 units W 7600 nm in the schematic, 7605 nm drawn (drawn 5 nm wider)"),
], ids=["CA_wider", "CB_longer", "dummy_wider"])
def test_mim_unit_5nm_larger_fails(tmp_path, index, changes, expected):
    print(f"drawing unit {index} of the array with {changes}")
    result = run(tmp_path, CAPS, with_finger(DRAWN_CAPS, index, **changes), CAPS_CELL)
    assert result.reasons == [expected]


def test_mim_unit_5nm_larger_in_schematic_fails(tmp_path):
    print("giving XCB2 W = 7.605 um in the schematic")
    result = run(tmp_path, with_device(CAPS, "XCB2", "W=7.6", "W=7.605"), DRAWN_CAPS, CAPS_CELL)
    assert result.reasons == ["XCB1, XCB2: 1 of 2 units W 7605 nm in the schematic, 7600 nm drawn "
                              "(drawn 5 nm narrower)"]


def test_mim_unit_on_swapped_plates_fails(tmp_path):
    print("drawing a CA unit with its plates swapped")
    result = run(tmp_path, CAPS, with_finger(DRAWN_CAPS, 4, top="BOT", bottom="CA"), CAPS_CELL)
    assert result.reasons[0] == ("XCA1, XCA2: 2 units in the schematic, 1 drawn: 1 unit of W 7600 nm and L 7600 nm "
                                 "not drawn")
    assert "(cap_mim_m3_1 from BOT to CA): 1 unit of W 7600 nm and L 7600 nm drawn" in result.reasons[1]


# SG13G2 sizes

def run_sg13g2(tmp_path, devices=SG13G2_PAIR, elements=SG13G2_DRAWN_PAIR, drawn_text=None):
    """Write both SG13G2 netlists of the pair under build/sg13g2 and compare them."""
    drawn_text = drawn(elements) if drawn_text is None else drawn_text
    schematic_path, drawn_path = write(tmp_path, schematic(devices), drawn_text, kit="sg13g2")
    result = sizes.compare(schematic_path, drawn_path, PAIR_CELL)
    print(result.line)
    return result


def sg13g2_line(number, nets, size):
    """One extracted SG13G2 device line on whole nets, in the form that signoff extract writes."""
    areas, after = AREAS[SG13_NMOS]
    return f"X{number} {nets} {SG13_NMOS} {areas}{size}{after}"


def test_sg13g2_equal_sizes_pass(tmp_path):
    print("checking the SG13G2 pair, in metres with NG fingers, drawn finger for finger as its schematic")
    result = run_sg13g2(tmp_path)
    assert result.passed, result.message
    assert result.line == ("PASS cell sizes_pair: 4 devices in 6 fingers, every W and L as in the schematic "
                           "to the nm")


@pytest.mark.parametrize("schematic_width, drawn_widths, expected", [
    ("4u", ("2u", "2.005u"), "MMA: 1 of 2 fingers W 2000 nm in the schematic, 2005 nm drawn (drawn 5 nm wider)"),
    ("4.01u", ("2.005u", "2u"), "MMA: 1 of 2 fingers W 2005 nm in the schematic, 2000 nm drawn (drawn 5 nm narrower)"),
], ids=["drawn_wider", "schematic_wider"])
def test_sg13g2_finger_5nm_wider_fails(tmp_path, schematic_width, drawn_widths, expected):
    print(f"MMA: w={schematic_width} in 2 fingers in the schematic, fingers of {', '.join(drawn_widths)} drawn")
    devices = with_device(SG13G2_PAIR, "MMA", "w=4u ", f"w={schematic_width} ")
    elements = SG13G2_DRAWN_PAIR
    for index, width in zip((1, 4), drawn_widths):
        assert elements[index].gate == "INP"
        elements = with_finger(elements, index, w=width)
    result = run_sg13g2(tmp_path, devices, elements)
    assert result.reasons == [expected]


@pytest.mark.parametrize("schematic_length, drawn_length, expected", [
    ("2u", "2.01u", "MMA: fingers L 2000 nm in the schematic, 2010 nm drawn (drawn 10 nm longer)"),
    ("2.01u", "2u", "MMA: fingers L 2010 nm in the schematic, 2000 nm drawn (drawn 10 nm shorter)"),
], ids=["drawn_longer", "schematic_longer"])
def test_sg13g2_length_10nm_longer_fails(tmp_path, schematic_length, drawn_length, expected):
    print(f"MMA: l={schematic_length} in the schematic, l={drawn_length} drawn")
    devices = with_device(SG13G2_PAIR, "MMA", "l=2u", f"l={schematic_length}")
    elements = with_finger(with_finger(SG13G2_DRAWN_PAIR, 1, l=drawn_length), 4, l=drawn_length)
    result = run_sg13g2(tmp_path, devices, elements)
    assert result.reasons == [expected]


@pytest.mark.parametrize("drawn_length, passes", [
    ("2.0004u", True), ("1.9996u", True), ("2000n", True), ("2.0006u", False),
])
def test_sg13g2_sizes_compare_in_whole_nm(tmp_path, drawn_length, passes):
    print(f"every L 2u in the schematic, {drawn_length} drawn")
    elements = tuple(replace(finger, l=drawn_length) for finger in SG13G2_DRAWN_PAIR)
    result = run_sg13g2(tmp_path, elements=elements)
    assert result.passed is passes, result.message
    if not passes:
        assert "MMA: fingers L 2000 nm in the schematic, 2001 nm drawn (drawn 1 nm longer)" in result.reasons


@pytest.mark.parametrize("old, new, words", [
    ("w=4u ", "w=4q ", "netlist/sizes_pair.spice:5: MMA W=4q is not a number (suffixes meg t g k m u n p f a)"),
    ("w=4u ", "w=4 ", "netlist/sizes_pair.spice:5: MMA W=4 is 4 m, since this kit takes sizes in metres; "
                      "write W=4u for 4 um"),
    ("ng=2", "ng=2x", "netlist/sizes_pair.spice:5: MMA NG=2x is not a number"),
    (" ng=2", "", "MMA: 1 finger in the schematic, 2 drawn: 1 finger of W 4000 nm and L 2000 nm not drawn, "
                  "2 fingers of W 2000 nm and L 2000 nm drawn that the schematic lacks"),
    ("ng=2", "nf=2", "netlist/sizes_pair.spice:5: MMA has nf=2, but this kit counts fingers with ng"),
], ids=["suffix", "no_suffix", "fingers_word", "no_fingers", "sky130_fingers"])
def test_sg13g2_garbled_schematic_fails(tmp_path, old, new, words):
    print(f"writing MMA's {old.strip()} as '{new.strip()}' in the SG13G2 schematic")
    result = run_sg13g2(tmp_path, with_device(SG13G2_PAIR, "MMA", old, new))
    assert not result.passed
    assert len(result.reasons) == 1
    assert result.reasons[0].endswith(words)


@pytest.mark.parametrize("changes, words", [
    ({"w": "2q"}, "extracted/sizes_pair.spice line 4: X1 w=2q is not a number"),
    ({"w": "2"}, "MMA: 1 of 2 fingers W 2000 nm in the schematic, 2000000000 nm drawn (drawn 1999998000 nm wider)"),
    ({"l": "2um"}, "extracted/sizes_pair.spice line 4: X1 l=2um is not a number"),
], ids=["suffix", "no_suffix", "unit"])
def test_sg13g2_garbled_extraction_fails(tmp_path, changes, words):
    print(f"drawing MMA's first SG13G2 finger with {changes}")
    result = run_sg13g2(tmp_path, elements=with_finger(SG13G2_DRAWN_PAIR, 1, **changes))
    assert not result.passed
    assert len(result.reasons) == 1
    assert result.reasons[0].endswith(words)


def test_sg13g2_schematic_finger_count_differs(tmp_path):
    print("giving MMA ng=3 for w=4u in the SG13G2 schematic, against two drawn fingers of 2 um")
    result = run_sg13g2(tmp_path, with_device(SG13G2_PAIR, "MMA", "ng=2", "ng=3"))
    assert result.reasons == ["MMA: 3 fingers in the schematic, 2 drawn: 3 fingers of W 1333 nm and L 2000 nm not "
                              "drawn, 2 fingers of W 2000 nm and L 2000 nm drawn that the schematic lacks"]


@pytest.mark.parametrize("fingers, expected", [
    (2, None),
    (3, "MMA: 2 fingers in the schematic, 3 drawn: 2 fingers of W 2000 nm and L 2000 nm not drawn, 3 fingers of "
        "W 1333 nm and L 2000 nm drawn that the schematic lacks"),
    (1, "MMA: 2 fingers in the schematic, 1 drawn: 2 fingers of W 2000 nm and L 2000 nm not drawn, 1 finger of "
        "W 4000 nm and L 2000 nm drawn that the schematic lacks"),
], ids=["ng2", "ng3", "ng1"])
def test_sg13g2_extracted_finger_count(tmp_path, fingers, expected):
    print(f"drawing MMA as one extracted line of w=4u with ng={fingers}")
    elements = SG13G2_DRAWN_PAIR[:1] + SG13G2_DRAWN_PAIR[2:4] + SG13G2_DRAWN_PAIR[5:]
    line = sg13g2_line(9, "DP INP TAIL VSS", f"w=4u l=2u ng={fingers}")
    result = run_sg13g2(tmp_path, drawn_text=drawn(elements, extra=[line]))
    if expected is None:
        assert result.passed, result.message
    else:
        assert result.reasons == [expected]


def test_sg13g2_one_finger_fewer_fails(tmp_path):
    print("leaving out one SG13G2 finger of MMA")
    result = run_sg13g2(tmp_path, elements=SG13G2_DRAWN_PAIR[:4] + SG13G2_DRAWN_PAIR[5:])
    assert result.reasons == ["MMA: 2 fingers in the schematic, 1 drawn: 1 finger of W 2000 nm and L 2000 nm not "
                              "drawn"]


def test_sg13g2_design_passes(tmp_path, capsys):
    print("checking a design on sg13g2 whose one cell is the SG13G2 pair")
    folder = tmp_path / "designs" / DESIGN
    folder.mkdir(parents=True)
    (folder / "layout.py").write_text(f'"""Size check case"""\n\nCELLS = ("{PAIR_CELL}",)\n')
    write(tmp_path, schematic(SG13G2_PAIR), drawn(SG13G2_DRAWN_PAIR), kit="sg13g2")
    passed, stderr = design_check(tmp_path, capsys, kit="sg13g2")
    assert passed
    assert "sizes: PASS cell sizes_pair: 4 devices in 6 fingers, every W and L as in the schematic to the nm" in stderr


# Files and lines that stop the check

@pytest.mark.parametrize("missing, remedy", [
    (0, "run `make build` to write it"),
    (1, "run `make extract` (after `make build`) to write it"),
], ids=["schematic", "extraction"])
def test_missing_file_fails(tmp_path, missing, remedy):
    paths = write(tmp_path, schematic(PAIR), drawn(DRAWN_PAIR))
    paths[missing].unlink()
    print(f"checking with no {paths[missing]}")
    result = sizes.compare(*paths, PAIR_CELL)
    print(result.line)
    assert result.reasons == [f"{paths[missing]} is missing: {remedy}"]


def test_both_missing_fail_with_both_named(tmp_path):
    print("checking a cell that was neither built nor extracted")
    result = sizes.compare(tmp_path / "a.spice", tmp_path / "b.spice", PAIR_CELL)
    assert [reason.split()[0] for reason in result.reasons] == [str(tmp_path / "a.spice"), str(tmp_path / "b.spice")]


def test_wrong_cell_in_schematic_fails(tmp_path):
    print("checking a schematic that holds another cell")
    result = run(tmp_path, schematic_text=schematic(PAIR, cell="other_pair"))
    path = tmp_path / "build" / "sky130" / "netlist" / f"{PAIR_CELL}.spice"
    assert result.reasons == [f"{path}: no subcircuit {PAIR_CELL}, only OTHER_PAIR"]


def test_wrong_cell_in_extraction_fails(tmp_path):
    print("checking an extraction that holds another cell")
    result = run(tmp_path, drawn_text=drawn(DRAWN_PAIR, cell="other_pair"))
    path = tmp_path / "build" / "sky130" / "extracted" / f"{PAIR_CELL}.spice"
    assert result.reasons == [f"{path} line 2: .subckt other_pair INP INN DP DN TAIL VSS is not the one flat "
                              f".subckt {PAIR_CELL}"]


GOOD = drawn(DRAWN_PAIR)


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("w=2 l=0.5", "w=2.0.1 l=0.5", 1), "X0 w=2.0.1 is not a number"),
    (GOOD.replace("w=2 l=0.5", "w=2x l=0.5", 1), "X0 w=2x is not a number"),
    (GOOD.replace("w=2 l=0.5", "w=2 l=nan", 1), "X0 l=nan is not a number"),
    (GOOD.replace("w=2 l=0.5", "w=2 l=1,5", 1), "X0 l=1,5 is not a number"),
    (GOOD.replace("w=2 l=0.5", "w=2u l=0.5", 1), "X0: W is 0.000002 um, which rounds to no positive whole nm"),
    (GOOD.replace("w=2 l=0.5", "l=0.5", 1), "X0 has no W"),
    (GOOD.replace("w=2 l=0.5", "w=-2 l=0.5", 1), "X0: W is -2 um, which rounds to no positive whole nm"),
    (GOOD.replace("w=2 l=0.5", "w=2 l=0.5 m=1.5", 1), "X0: m=1.5 is not a positive whole number"),
    (GOOD.replace("w=2 l=0.5", "w=2 l=0.5 nf=0", 1), "X0: nf=0 is not a positive whole number of fingers"),
    (GOOD.replace("w=2 l=0.5", "w= l=0.5", 1), "cannot read the parameter w= of X0"),
    (GOOD.replace("86.1579", "86.1.579", 1), "cannot read the value of resistor Rw0"),
    (GOOD.replace("1.2e-16", "1.2e-16 m=2", 1), "cannot read the value of capacitor Cw0"),
    (GOOD.replace("Rw0", "L0", 1), "unknown element L0"),
    (GOOD.replace(f".ends {PAIR_CELL}\n", ""), f"ends before .ends of {PAIR_CELL}"),
    ("+ X0 DP INP TAIL VSS\n" + GOOD, "continues nothing"),
], ids=["dots", "suffix", "nan", "comma", "micro", "no_width", "negative", "half_multiplier", "no_fingers", "empty",
        "resistor", "capacitor", "inductor", "truncated", "continuation"])
def test_garbled_extraction_fails(tmp_path, text, words):
    print(f"checking an extraction that should fail with '{words}'")
    result = run(tmp_path, drawn_text=text)
    path = tmp_path / "build" / "sky130" / "extracted" / f"{PAIR_CELL}.spice"
    assert not result.passed
    assert len(result.reasons) == 1
    assert words in result.reasons[0]
    assert result.reasons[0].startswith(str(path))
    if words.startswith("X0"):
        assert result.reasons[0].startswith(f"{path} line {line_of(path, 'X0')}: X0")


@pytest.mark.parametrize("old, new, words", [
    ("W=4 ", "W=2x ", "XMA W=2x is not a number"),
    ("W=4 ", "W=4.0.1 ", "cannot read the device XMA"),
    ("W=4 ", "W=1,5 ", "cannot read the device XMA"),
    ("L=0.5", "L=abc", "XMA L=abc is not a number"),
    ("L=0.5", "L=0.5u", "XMA: L is 0.0000005 um, which rounds to no positive whole nm"),
    ("nf=2", "nf=2.5", "XMA: nf=2.5 is not a positive whole number of fingers"),
    ("W=4 ", "W='4*nan' ", "XMA W='4*nan' does not give a number"),
], ids=["suffix", "dots", "comma", "word", "micro", "half_finger", "expression"])
def test_garbled_schematic_fails(tmp_path, old, new, words):
    print(f"checking a schematic with XMA's {old.strip()} written {new.strip()}")
    result = run(tmp_path, with_device(PAIR, "XMA", old, new))
    path = tmp_path / "build" / "sky130" / "netlist" / f"{PAIR_CELL}.spice"
    assert not result.passed
    assert len(result.reasons) == 1
    assert words in result.reasons[0]
    assert result.reasons[0].startswith(f"{path}:5: ")


def test_schematic_expression_is_evaluated(tmp_path):
    print("writing XMA's width as the expression {2*2}")
    result = run(tmp_path, with_device(PAIR, "XMA", "W=4 ", "W={2*2} "))
    assert result.passed, result.message


@pytest.mark.parametrize("model", ["sky130_fd_pr__res_generic_po", "sky130_fd_pr__diode_pw2nd_05v5", "nmos"])
def test_unknown_model_in_extraction_fails(tmp_path, model):
    print(f"drawing a device of {model}")
    extra = [f"X9 DP__label2xt0 VSS {model} w=1 l=2"]
    result = run(tmp_path, drawn_text=drawn(DRAWN_PAIR, extra=extra))
    path = tmp_path / "build" / "sky130" / "extracted" / f"{PAIR_CELL}.spice"
    assert result.reasons == [f"{path} line {line_of(path, 'X9')}: X9 is {model}, an unknown model (the size check "
                              "knows the nfet, pfet and cap_mim devices of sky130_fd_pr__, and "
                              "cap_cmim, sg13_lv_nmos and sg13_lv_pmos)"]


def test_unknown_element_model_fails(tmp_path):
    print("drawing a resistor device, which Magic writes as an R line with a model")
    extra = ["R9 DP VSS sky130_fd_pr__res_generic_m1 w=0.14 l=2"]
    result = run(tmp_path, drawn_text=drawn(DRAWN_PAIR, extra=extra))
    assert len(result.reasons) == 1
    assert "R9 is sky130_fd_pr__res_generic_m1, an unknown model" in result.reasons[0]


def test_unknown_model_in_schematic_fails(tmp_path):
    print("adding a high-resistance poly resistor to the schematic")
    result = run(tmp_path, PAIR + ("XR1 DP VSS sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=2",))
    path = tmp_path / "build" / "sky130" / "netlist" / f"{PAIR_CELL}.spice"
    assert result.reasons == [f"{path}:8: XR1: wiscap does not know the terminals of sky130_fd_pr__res_xhigh_po_0p35"]


def test_wrong_terminal_count_fails(tmp_path):
    print("drawing a transistor with three terminals")
    result = run(tmp_path, drawn_text=drawn(DRAWN_PAIR, extra=[f"X9 DP INP TAIL {NFET} w=2 l=0.5"]))
    assert len(result.reasons) == 1
    assert "X9 has 3 terminals, nfet_01v8 needs 4" in result.reasons[0]


# Design folders

def write_design(root, schematic_text=None, drawn_text=None, cells=(PAIR_CELL,)):
    folder = root / "designs" / DESIGN
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "layout.py").write_text(f'"""Size check case"""\n\nCELLS = {tuple(cells)!r}\n')
    write(root, schematic(PAIR) if schematic_text is None else schematic_text,
          drawn(DRAWN_PAIR) if drawn_text is None else drawn_text)


def design_check(root, capsys, cells=(PAIR_CELL,), kit="sky130", design=DESIGN):
    passed = sizes.check_design(root, design, kit, None if cells is None else list(cells))
    stderr = capsys.readouterr().err
    print(stderr)
    return passed, stderr


def test_passing_design(tmp_path, capsys):
    print("checking a design whose one cell is drawn as its schematic, with no intent file")
    write_design(tmp_path)
    assert not (tmp_path / "designs" / DESIGN / "intent.toml").exists()
    passed, stderr = design_check(tmp_path, capsys)
    assert passed
    assert stderr.splitlines() == [
        "sizes: PASS cell sizes_pair: 4 devices in 6 fingers, every W and L as in the schematic to the nm",
        "sizes: 1 of 1 cells passed",
    ]


def test_design_cells_from_layout_script(tmp_path, capsys):
    print("checking a design without naming its cells")
    write_design(tmp_path)
    passed, stderr = design_check(tmp_path, capsys, cells=None)
    assert passed
    assert "sizes: 1 of 1 cells passed" in stderr


def test_failing_design(tmp_path, capsys):
    print("checking a design with one cell drawn 5 nm long and one never extracted")
    write_design(tmp_path, drawn_text=drawn(tuple(replace(finger, l="0.505") for finger in DRAWN_PAIR)),
                 cells=(PAIR_CELL, "ring_cell"))
    passed, stderr = design_check(tmp_path, capsys, cells=(PAIR_CELL, "ring_cell"))
    assert not passed
    assert ("sizes: FAIL cell sizes_pair: XD1, XD2: fingers L 500 nm in the schematic, 505 nm drawn "
            "(drawn 5 nm longer); XMA: fingers") in stderr
    assert "sizes: FAIL cell ring_cell: " in stderr and "ring_cell.spice is missing: run `make build`" in stderr
    assert stderr.splitlines()[-1] == "sizes: 0 of 2 cells passed"


def test_no_cells_fails(tmp_path, capsys):
    print("checking a design that draws no cell")
    write_design(tmp_path)
    passed, stderr = design_check(tmp_path, capsys, cells=())
    assert not passed
    assert "sizes: 0 of 0 cells passed" in stderr


def test_unknown_kit_fails(tmp_path, capsys):
    print("checking a design on kit nokit")
    write_design(tmp_path)
    passed, stderr = design_check(tmp_path, capsys, kit="nokit")
    assert not passed
    assert "sizes: FAIL unknown kit 'nokit'" in stderr


def test_missing_design_fails(tmp_path, capsys):
    print("checking a design that has no layout script, without naming its cells")
    passed, stderr = design_check(tmp_path, capsys, cells=None, design="absent")
    assert not passed
    assert "sizes: FAIL" in stderr and "no layout script for design 'absent'" in stderr


def test_command_line_runs_sizes_alone(tmp_path):
    assert CHECKS["sizes"] is sizes
    print("running `wiscap check --only sizes` on a passing and on a failing design")
    write_design(tmp_path)
    run = run_cli("check", DESIGN, "--kit", "sky130", "--only", "sizes", root=tmp_path)
    print(run.stderr)
    assert run.returncode == 0
    assert "sizes: 1 of 1 cells passed" in run.stderr
    assert "guardring:" not in run.stderr and "balance:" not in run.stderr

    write_design(tmp_path, drawn_text=drawn(DRAWN_PAIR[:5]))
    run = run_cli("check", DESIGN, "--kit", "sky130", "--only", "sizes", root=tmp_path)
    print(run.stderr)
    assert run.returncode == 1
    assert "XD1, XD2: 2 fingers in the schematic, 1 drawn" in run.stderr
    assert "failed sizes" in run.stderr


# Built and extracted cells

def test_extracted_primitives_pass(extracted, capsys):
    print(f"checking every cell of the primitives built and extracted in {extracted.root}")
    cells = kit_cells(load_design(extracted.root, "primitives"), "sky130")
    assert len(cells) == 5
    passed, stderr = design_check(extracted.root, capsys, cells, design="primitives")
    assert passed
    for cell in cells:
        assert re.search(rf"^sizes: PASS cell {cell}: \d+ devices in \d+ (fingers|MIM units), ", stderr, re.MULTILINE)
    assert "sizes: 5 of 5 cells passed" in stderr
    assert "sizes: PASS cell diffpair: 4 devices in 18 fingers" in stderr
    assert "sizes: PASS cell caparray: 30 devices in 30 MIM units" in stderr


def test_length_that_lvs_accepts_fails(tmp_path):
    # The kit refuses sizes that its generator rounds, so plant the old acceptance in a copy
    root = tmp_path / "project"
    root.mkdir()
    for folder in ("wiscap", "designs"):
        shutil.copytree(PROJECT / folder, root / folder)
    patch = PROJECT / "tests" / "faults" / "rounded_length.patch"
    print(f"applying {patch.name} to a copy in {root}")
    subprocess.run(["git", "apply", str(patch)], cwd=root, check=True)
    print("building the mirror with L = 1.015 um, which the kit's generator draws 1.02 um long")
    require_tools()
    run = subprocess.run([sys.executable, "-m", "wiscap.cli", "build", "primitives", "--kit", "sky130"],
                         cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    assert run.returncode == 0, run.stderr
    print("extracting it, which compares sizes within 1 % and passes")
    extract(root, "mirror")

    result = sizes.compare(root / "build" / "sky130" / "netlist" / "mirror.spice",
                           root / "build" / "sky130" / "extracted" / "mirror.spice", "mirror")
    print(result.line)
    assert result.reasons == [f"{names}: fingers L 1015 nm in the schematic, 1020 nm drawn (drawn 5 nm longer)"
                              for names in ("XD1, XD2", "XMR", "XMO")]
