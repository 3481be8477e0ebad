"""Named-net check"""

import re

import pytest

from wiscap.checks import nets
from wiscap.cli import kit_cells, load_design

from layout_net_cases import (ARRAY_CELL, ARRAY_PORTS, ARRAY_SCHEMATIC, ARRAY_UNITS, PAIR_CELL, PAIR_FINGERS,
                              PAIR_SCHEMATIC, PAIR_WIRING, UNNAMED, array_extraction, extraction, floating_intent,
                              match_intent, schematic, with_nets, write_cell, write_design)

DESIGN = "nets_case"


def run(tmp_path, devices=PAIR_FINGERS, wiring=PAIR_WIRING, allowed=(), schematic_text=None, extracted_text=None):
    schematic_text = schematic(PAIR_SCHEMATIC) if schematic_text is None else schematic_text
    extracted_text = extraction(devices, wiring=wiring) if extracted_text is None else extracted_text
    schematic_path, extracted_path = write_cell(tmp_path, "sky130", PAIR_CELL, schematic_text, extracted_text)
    result = nets.check(schematic_path, extracted_path, PAIR_CELL, allowed)
    print(result.line)
    return result


def design_check(root, capsys, cells=(PAIR_CELL,), kit="sky130", design=DESIGN):
    passed = nets.check_design(root, design, kit, list(cells))
    return passed, capsys.readouterr().err


# Single cells

def test_named_nets_pass(tmp_path):
    print("checking a pair whose every net, in pieces, is a net of the schematic")
    result = run(tmp_path)
    assert result.passed
    assert result.line == "PASS cell pair_case: 6 nets, each named in the schematic"


def test_unnamed_net_fails(tmp_path):
    print("checking a pair with one dummy finger on a net that the schematic does not name")
    result = run(tmp_path, with_nets(PAIR_FINGERS, 5, UNNAMED, "VSS", UNNAMED, "VSS"))
    assert not result.passed
    assert result.reasons == [f"1 net that the schematic does not name, which is floating metal: {UNNAMED}"]


def test_unnamed_wiring_fails(tmp_path):
    print("checking a pair whose extraction has a piece of metal on its own net, seen only in its capacitance")
    result = run(tmp_path, wiring=PAIR_WIRING + (f"Cw9 {UNNAMED} VSS 0.4f", f"Cw10 {UNNAMED}__1 DP 0.1f"))
    assert not result.passed
    assert result.unnamed == [UNNAMED]


def test_ground_of_a_floating_net_is_no_net(tmp_path):
    print("checking a pair whose unnamed net signoff has tied to node 0 through 1e15 ohm")
    result = run(tmp_path, wiring=PAIR_WIRING + (f"Cw9 {UNNAMED} VSS 0.4f", f"Rfloat0 {UNNAMED} 0 1e15"))
    assert result.reasons == [f"1 net that the schematic does not name, which is floating metal: {UNNAMED}"]


def test_every_unnamed_net_is_named(tmp_path):
    print("checking a pair with two unnamed nets, which the reason must list in order")
    second = "net_93_91_5_5_m3"
    result = run(tmp_path, with_nets(PAIR_FINGERS, 0, UNNAMED, "VSS", second, "VSS"))
    assert result.reasons == [f"2 nets that the schematic does not name, which is floating metal: {second}, {UNNAMED}"]


def test_listed_net_passes(tmp_path):
    print("checking a pair whose unnamed net the intent lists with a reason")
    allowed = [nets.Floating(PAIR_CELL, UNNAMED, "a shield left open at one end")]
    result = run(tmp_path, wiring=PAIR_WIRING + (f"Cw9 {UNNAMED} VSS 0.4f",), allowed=allowed)
    assert result.passed
    assert result.line == f"PASS cell pair_case: 7 nets, each named in the schematic but {UNNAMED}, which the intent lists"


def test_listed_net_leaves_others_failing(tmp_path):
    print("checking a pair with two unnamed nets, of which the intent lists one")
    allowed = [nets.Floating(PAIR_CELL, UNNAMED, "a shield left open at one end")]
    result = run(tmp_path, wiring=PAIR_WIRING + (f"Cw9 {UNNAMED} VSS 0.4f", "Cw10 net_1_2_3_4_m2 DP 0.1f"),
                 allowed=allowed)
    assert result.reasons == ["1 net that the schematic does not name, which is floating metal: net_1_2_3_4_m2"]


@pytest.mark.parametrize("net, words", [
    (UNNAMED, f"the intent lists {UNNAMED} as floating, but the extraction has no such net"),
    ("TAIL", "the intent lists TAIL as floating, but the schematic names it"),
], ids=["absent", "named"])
def test_stale_listing_fails(tmp_path, net, words):
    print(f"checking a clean pair whose intent lists {net} as floating")
    result = run(tmp_path, allowed=[nets.Floating(PAIR_CELL, net, "left from an older drawing")])
    assert result.reasons == [words]


def test_names_are_compared_in_any_case(tmp_path):
    print("checking a pair whose extraction writes its nets in lower case, as SPICE reads them alike")
    lower = tuple(tuple(node.lower() for node in device) for device in PAIR_FINGERS)
    assert run(tmp_path, lower, wiring=()).passed


def test_array_passes(tmp_path):
    print("checking a MIM array of one unit a side in a ring of dummies")
    schematic_path, extracted_path = write_cell(tmp_path, "sky130", ARRAY_CELL,
                                                schematic(ARRAY_SCHEMATIC, ARRAY_CELL, ARRAY_PORTS),
                                                array_extraction())
    result = nets.check(schematic_path, extracted_path, ARRAY_CELL)
    print(result.line)
    assert result.passed


def test_array_with_a_floating_dummy_fails(tmp_path):
    print("checking a MIM array whose first dummy unit lost its via to the dummy net")
    schematic_path, extracted_path = write_cell(tmp_path, "sky130", ARRAY_CELL,
                                                schematic(ARRAY_SCHEMATIC, ARRAY_CELL, ARRAY_PORTS),
                                                array_extraction(with_nets(ARRAY_UNITS, 0, UNNAMED, UNNAMED)))
    result = nets.check(schematic_path, extracted_path, ARRAY_CELL)
    print(result.line)
    assert result.unnamed == [UNNAMED]
    assert not result.passed


# Hierarchical schematics

CALLED = """** sch_path: top_case.sch
.subckt top_case IN OUT VDD VSS
XU1 IN MID VDD VSS buffer_case
XU2 MID OUT VDD VSS buffer_case
.ends
.subckt buffer_case A Y VDD VSS
XN1 N A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XN2 Y N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XP1 N A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XP2 Y N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
.end
"""


@pytest.mark.parametrize("inner, passes", [("XU1_N", True), ("U1_N", False), ("XU1_A", False)],
                         ids=["flat_name", "without_letter", "pin_inside"])
def test_nets_of_called_cells(tmp_path, inner, passes):
    print(f"checking a flat extraction of two calls whose inner net is written {inner}")
    devices = ((inner, "IN", "VSS", "VSS"), ("MID", inner, "VSS", "VSS"), ("XU2_N", "MID", "VSS", "VSS"),
               ("OUT", "XU2_N", "VSS", "VSS"))
    schematic_path, extracted_path = write_cell(tmp_path, "sky130", "top_case", CALLED,
                                                extraction(devices, wiring=(), cell="top_case",
                                                           ports=("IN", "OUT", "VDD", "VSS")))
    result = nets.check(schematic_path, extracted_path, "top_case")
    print(result.line)
    assert result.passed is passes


# Missing or garbled input

def test_missing_extraction_fails(tmp_path):
    print("checking a pair that was never extracted")
    schematic_path, extracted_path = write_cell(tmp_path, "sky130", PAIR_CELL, schematic(PAIR_SCHEMATIC), None)
    result = nets.check(schematic_path, extracted_path, PAIR_CELL)
    print(result.line)
    assert not result.passed
    assert "is missing: run `make extract`" in result.reasons[0]


@pytest.mark.parametrize("text, words", [
    (extraction(PAIR_FINGERS).replace(f".ends {PAIR_CELL}\n", ""), "ends before .ends"),
    (extraction(PAIR_FINGERS).replace("Cw0 DP TAIL 3.1f", "Cw0 DP TAIL 3.1q"), "cannot read the value"),
    (extraction(PAIR_FINGERS).replace("Cw0 DP TAIL 3.1f", "Q1 DP TAIL VSS npn"), "unknown element"),
    (extraction(PAIR_FINGERS, cell="other_case"), "is not the one flat .subckt pair_case"),
    ("", "holds no .subckt pair_case"),
], ids=["cut", "value", "element", "other_cell", "empty"])
def test_garbled_extraction_fails(tmp_path, text, words):
    print(f"checking an extraction that should fail with '{words}'")
    result = run(tmp_path, extracted_text=text)
    assert not result.passed
    assert words in result.reasons[0]


@pytest.mark.parametrize("text, words", [
    (None, "no such netlist"),
    (schematic(PAIR_SCHEMATIC).replace("XMA DP INP TAIL VSS", "XMA DP INP TAIL"), "terminals"),
    (schematic(PAIR_SCHEMATIC, cell="other_case"), "no subcircuit pair_case"),
], ids=["missing", "terminals", "other_cell"])
def test_garbled_schematic_fails(tmp_path, text, words):
    print(f"checking a pair whose schematic netlist should fail with '{words}'")
    schematic_path, extracted_path = write_cell(tmp_path, "sky130", PAIR_CELL, text, extraction(PAIR_FINGERS))
    result = nets.check(schematic_path, extracted_path, PAIR_CELL)
    print(result.line)
    assert not result.passed
    assert result.reasons[0].startswith("cannot read the schematic netlist")
    assert words in result.reasons[0]


# Designs

def test_design_passes_with_one_line_a_cell(tmp_path, capsys):
    print("checking a design of a pair and an array, both clean")
    write_design(tmp_path, DESIGN, (PAIR_CELL, ARRAY_CELL), match_intent())
    write_cell(tmp_path, "sky130", PAIR_CELL, schematic(PAIR_SCHEMATIC), extraction(PAIR_FINGERS))
    write_cell(tmp_path, "sky130", ARRAY_CELL, schematic(ARRAY_SCHEMATIC, ARRAY_CELL, ARRAY_PORTS), array_extraction())
    passed, stderr = design_check(tmp_path, capsys, (PAIR_CELL, ARRAY_CELL))
    assert passed
    assert re.findall(r"^nets: PASS cell (\w+):", stderr, re.MULTILINE) == [PAIR_CELL, ARRAY_CELL]
    assert "nets: 2 of 2 cells passed" in stderr


@pytest.mark.parametrize("intent, passes, words", [
    (floating_intent(), True, f"nets: PASS cell pair_case: 7 nets, each named in the schematic but {UNNAMED}, "
                              "which the intent lists"),
    (match_intent(), False, "nets: FAIL cell pair_case: 1 net that the schematic does not name, which is floating "
                            f"metal: {UNNAMED}"),
], ids=["listed", "not_listed"])
def test_design_with_unnamed_net(tmp_path, capsys, intent, passes, words):
    print(f"checking a design whose pair has an unnamed net, {'listed' if passes else 'not listed'} in the intent")
    write_design(tmp_path, DESIGN, (PAIR_CELL,), intent)
    write_cell(tmp_path, "sky130", PAIR_CELL, schematic(PAIR_SCHEMATIC),
               extraction(PAIR_FINGERS, wiring=PAIR_WIRING + (f"Cw9 {UNNAMED} VSS 0.4f",)))
    passed, stderr = design_check(tmp_path, capsys)
    assert passed is passes
    assert words in stderr
    assert f"nets: {int(passes)} of 1 cells passed" in stderr


@pytest.mark.parametrize("text, words", [
    (None, "no intent file"),
    ("[[floating]\ncell = ", "not valid TOML"),
    (floating_intent().replace('reason = "a shield left open at one end"\n', ""), "has no reason"),
    (floating_intent(reason=" "), "reason must be words in quotes"),
    (floating_intent().replace(f'"{UNNAMED}"', "3"), "net must be words in quotes"),
    (floating_intent() + 'layer = "met3"\n', "unknown keys layer"),
    (floating_intent() + floating_intent(), "is listed twice"),
    (floating_intent(cell="ring_case"), "lists floating nets of cell ring_case, which nets_case does not draw"),
], ids=["missing", "toml", "no_reason", "blank_reason", "number", "extra_key", "twice", "other_cell"])
def test_garbled_intent_fails(tmp_path, capsys, text, words):
    print(f"checking an intent that should fail with '{words}'")
    intent = write_design(tmp_path, DESIGN, (PAIR_CELL,), text or "")
    if text is None:
        intent.unlink()
    write_cell(tmp_path, "sky130", PAIR_CELL, schematic(PAIR_SCHEMATIC), extraction(PAIR_FINGERS))
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert words in stderr
    assert "nets: FAIL" in stderr


def test_unknown_kit_fails(tmp_path, capsys):
    print("checking a design on kit nokit")
    write_design(tmp_path, DESIGN, (PAIR_CELL,), match_intent())
    passed, stderr = design_check(tmp_path, capsys, kit="nokit")
    assert not passed
    assert "nokit" in stderr


def test_unextracted_cell_in_design_fails(tmp_path, capsys):
    print("checking a design one of whose two cells was never extracted")
    write_design(tmp_path, DESIGN, (PAIR_CELL, ARRAY_CELL), match_intent())
    write_cell(tmp_path, "sky130", PAIR_CELL, schematic(PAIR_SCHEMATIC), extraction(PAIR_FINGERS))
    passed, stderr = design_check(tmp_path, capsys, (PAIR_CELL, ARRAY_CELL))
    assert not passed
    assert "nets: FAIL cell array_case: cannot read the schematic netlist" in stderr
    assert "nets: 1 of 2 cells passed" in stderr


# Built and extracted cells

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_extracted_primitives_pass(request, capsys, kit):
    build = request.getfixturevalue("extracted" if kit == "sky130" else "extracted_sg13g2")
    cells = kit_cells(load_design(build.root, "primitives"), kit)
    print(f"checking every net of the {len(cells)} primitives extracted on {kit} in {build.root}")
    passed, stderr = design_check(build.root, capsys, cells, kit=kit, design="primitives")
    print(stderr)
    assert passed
    assert re.findall(r"^nets: PASS cell (\w+): \d+ nets, each named in the schematic$", stderr,
                      re.MULTILINE) == list(cells)
