"""Dummy check"""

import re

import pytest

from wiscap.checks import centroid, dummies
from wiscap.cli import kit_cells, load_design

from layout_net_cases import (ARRAY_CELL, ARRAY_PORTS, ARRAY_SCHEMATIC, ARRAY_UNITS, PAIR_CELL, PAIR_FINGERS,
                              PAIR_SCHEMATIC, SG13_NMOS, SG13G2_PAIR_SCHEMATIC, UNNAMED, array_extraction, extraction,
                              match_intent, schematic, with_nets, without, write_cell, write_design)

DESIGN = "dummies_case"


def write_design_text(text, root):
    path = root / "intent.toml"
    path.write_text(text)
    return path


def run(tmp_path, devices=PAIR_FINGERS, intent=None, schematic_text=None, extracted_text=None, cell=PAIR_CELL):
    intent = match_intent(cell) if intent is None else intent
    if cell == ARRAY_CELL:
        schematic_text = schematic(ARRAY_SCHEMATIC, ARRAY_CELL, ARRAY_PORTS) if schematic_text is None else schematic_text
        extracted_text = array_extraction(devices) if extracted_text is None else extracted_text
    else:
        schematic_text = schematic(PAIR_SCHEMATIC) if schematic_text is None else schematic_text
        extracted_text = extraction(devices) if extracted_text is None else extracted_text
    schematic_path, extracted_path = write_cell(tmp_path, "sky130", cell, schematic_text, extracted_text)
    result = dummies.check(schematic_path, extracted_path, centroid.read_intent(write_design_text(intent, tmp_path)))
    print(result.line)
    return result


def design_check(root, capsys, cells=(PAIR_CELL,), kit="sky130", design=DESIGN):
    passed = dummies.check_design(root, design, kit, list(cells))
    return passed, capsys.readouterr().err


# Rows

def test_pair_with_its_dummies_passes(tmp_path):
    print("checking a pair drawn with a dummy finger at each end, as the intent gives")
    result = run(tmp_path)
    assert result.passed
    assert result.line == "PASS cell pair_case: set pair has 2 dummy fingers on VSS, as the intent gives"


@pytest.mark.parametrize("index", [0, 5], ids=["left", "right"])
def test_one_dummy_fewer_fails(tmp_path, index):
    print(f"checking a pair drawn without its dummy finger at position {index}")
    result = run(tmp_path, without(PAIR_FINGERS, index))
    assert result.reasons == ["set pair: 1 dummy finger drawn on VSS against 2 in the intent (fewer)"]


@pytest.mark.parametrize("count, words", [
    (3, "the intent gives 3 dummy fingers on VSS, the schematic holds 2"),
    (1, "the intent gives 1 dummy finger on VSS, the schematic holds 2"),
], ids=["one_over", "one_under"])
def test_count_past_the_schematic_fails(tmp_path, count, words):
    print(f"checking a pair of 2 dummy fingers against an intent of {count}")
    result = run(tmp_path, intent=match_intent(count=count))
    assert not result.passed
    assert result.reasons[0] == f"set pair: {words}"
    assert f"2 dummy fingers drawn on VSS against {count} in the intent" in result.reasons[1]


def test_extra_dummy_fails(tmp_path):
    print("checking a pair drawn with a third dummy finger that neither the schematic nor the intent has")
    result = run(tmp_path, PAIR_FINGERS + (PAIR_FINGERS[0],))
    assert result.reasons == ["set pair: 3 dummy fingers drawn on VSS against 2 in the intent (more)"]


def test_floating_dummy_fails(tmp_path):
    print("checking a pair whose right dummy finger stands on a net that the schematic does not name")
    result = run(tmp_path, with_nets(PAIR_FINGERS, 5, "TAIL", UNNAMED, "TAIL", "VSS"))
    assert result.reasons == [f"set pair: 1 dummy finger drawn on VSS against 2 in the intent (fewer); "
                              f"on nets that the schematic does not name: X5 (TAIL, VSS, {UNNAMED})"]


@pytest.mark.parametrize("nets", [("TAIL", "INP", "TAIL", "VSS"), ("DP", "VSS", "TAIL", "VSS"),
                                  ("TAIL", "VSS", "TAIL", "TAIL")], ids=["gate", "drain", "body"])
def test_dummy_on_another_net_fails(tmp_path, nets):
    print(f"checking a pair whose left dummy finger is drawn on {nets}")
    result = run(tmp_path, with_nets(PAIR_FINGERS, 0, *nets))
    assert result.reasons == ["set pair: 1 dummy finger drawn on VSS against 2 in the intent (fewer)"]


def test_drain_and_source_swap(tmp_path):
    print("checking a pair whose dummies are written with drain and source in either order")
    swapped = with_nets(PAIR_FINGERS, 0, "TAIL__a", "VSS", "TAIL__b", "VSS__c")
    assert run(tmp_path, swapped).passed


def test_multiplied_element_counts_as_many(tmp_path):
    print("checking a pair extracted with one dummy element of m=2 and one dummy fewer")
    text = extraction(without(PAIR_FINGERS, 5)).replace(
        "X0 TAIL__label0xt0 VSS__label5xt0 TAIL__label0xt1 VSS__label5xt1 sky130_fd_pr__nfet_01v8 w=2 l=0.5",
        "X0 TAIL__label0xt0 VSS__label5xt0 TAIL__label0xt1 VSS__label5xt1 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2")
    assert "m=2" in text
    assert run(tmp_path, extracted_text=text).passed


def test_sg13g2_pair_passes(tmp_path):
    print("checking the pair on SG13G2, whose schematic writes M elements and whose extraction X lines")
    result = run(tmp_path, schematic_text=schematic(SG13G2_PAIR_SCHEMATIC),
                 extracted_text=extraction(PAIR_FINGERS, model=SG13_NMOS, params="w=2u l=2u"))
    assert result.passed


def test_set_without_dummies(tmp_path):
    print("checking a pair drawn without dummies against an intent of none")
    text = schematic(PAIR_SCHEMATIC[1:3])
    result = run(tmp_path, PAIR_FINGERS[1:5], intent=match_intent(count=0), schematic_text=text)
    assert result.line == "PASS cell pair_case: set pair has 0 dummy fingers on VSS, as the intent gives"


def test_set_without_a_count_fails(tmp_path):
    print("checking a set whose intent gives no dummy count")
    result = run(tmp_path, intent=match_intent(dummies=False))
    assert result.reasons[0].startswith("set pair: the intent gives no dummy count")


def test_set_missing_from_schematic_fails(tmp_path):
    print("checking a set whose groups match no device of the schematic")
    intent = match_intent().replace('gate = "INP"', 'gate = "INX"').replace('gate = "INN"', 'gate = "INY"')
    result = run(tmp_path, intent=intent)
    assert result.reasons == ["set pair: the schematic has no device in the set's groups"]


# Arrays

def test_array_passes(tmp_path):
    print("checking an array of one unit a side in a ring of four dummy units")
    result = run(tmp_path, ARRAY_UNITS, intent=match_intent(ARRAY_CELL, "DUM", 4), cell=ARRAY_CELL)
    assert result.line == "PASS cell array_case: set array has 4 dummy units on DUM, as the intent gives"


def test_array_with_a_floating_dummy_fails(tmp_path):
    print("checking an array whose first dummy unit floats")
    units = with_nets(ARRAY_UNITS, 0, UNNAMED, UNNAMED)
    result = run(tmp_path, units, intent=match_intent(ARRAY_CELL, "DUM", 4), cell=ARRAY_CELL)
    assert result.reasons == [f"set array: 3 dummy units drawn on DUM against 4 in the intent (fewer); "
                              f"on nets that the schematic does not name: X0 ({UNNAMED})"]


def test_array_with_a_dummy_on_a_group_fails(tmp_path):
    print("checking an array whose last dummy unit has its top plate on CA")
    units = with_nets(ARRAY_UNITS, 5, "CA", "DUM")
    result = run(tmp_path, units, intent=match_intent(ARRAY_CELL, "DUM", 4), cell=ARRAY_CELL)
    assert result.reasons == ["set array: 3 dummy units drawn on DUM against 4 in the intent (fewer)"]


def test_array_missing_a_dummy_fails(tmp_path):
    print("checking an array drawn with one dummy unit fewer than its schematic")
    result = run(tmp_path, without(ARRAY_UNITS, 4), intent=match_intent(ARRAY_CELL, "DUM", 4), cell=ARRAY_CELL)
    assert result.reasons == ["set array: 3 dummy units drawn on DUM against 4 in the intent (fewer)"]


# Missing or garbled input

def test_missing_extraction_fails(tmp_path):
    print("checking a pair that was never extracted")
    schematic_path, extracted_path = write_cell(tmp_path, "sky130", PAIR_CELL, schematic(PAIR_SCHEMATIC), None)
    result = dummies.check(schematic_path, extracted_path,
                           centroid.read_intent(write_design_text(match_intent(), tmp_path)))
    print(result.line)
    assert not result.passed
    assert "is missing: run `make extract`" in result.reasons[0]


@pytest.mark.parametrize("text, words", [
    (extraction(PAIR_FINGERS).replace(f".ends {PAIR_CELL}\n", ""), "ends before .ends"),
    (extraction(PAIR_FINGERS).replace("w=2 l=0.5", "w=2 l=0.5 m=1.5", 1), "m=1.5 is not a whole count"),
    (extraction(PAIR_FINGERS).replace("w=2 l=0.5", "w=2 l=0.5 nf=x", 1), "nf=x is not a whole count"),
    (extraction(PAIR_FINGERS).replace("VSS__label5xt1 sky130", "sky130", 1), "has 3 terminals"),
    (extraction(PAIR_FINGERS).replace("X0 ", "Q0 ", 1), "unknown element"),
    ("", "holds no .subckt pair_case"),
], ids=["cut", "fraction", "word", "terminals", "element", "empty"])
def test_garbled_extraction_fails(tmp_path, text, words):
    print(f"checking an extraction that should fail with '{words}'")
    result = run(tmp_path, extracted_text=text)
    assert not result.passed
    assert words in result.reasons[0]


@pytest.mark.parametrize("text, words", [
    (schematic(PAIR_SCHEMATIC).replace("XMA DP INP TAIL VSS", "XMA DP INP TAIL"), "terminals"),
    (schematic(PAIR_SCHEMATIC, cell="other_case"), "no subcircuit pair_case"),
], ids=["terminals", "other_cell"])
def test_garbled_schematic_fails(tmp_path, text, words):
    print(f"checking a pair whose schematic netlist should fail with '{words}'")
    result = run(tmp_path, schematic_text=text)
    assert not result.passed
    assert result.reasons[0].startswith("cannot read the schematic netlist")
    assert words in result.reasons[0]


@pytest.mark.parametrize("value, words", [
    ('{ net = "VSS" }', 'dummies must be { net = "NET", count = N }'),
    ('{ count = 2 }', 'dummies must be { net = "NET", count = N }'),
    ('{ net = "VSS", count = 2, side = "left" }', 'dummies must be { net = "NET", count = N }'),
    ('{ net = "", count = 2 }', 'dummies must be { net = "NET", count = N }'),
    ('{ net = "VSS", count = -1 }', "the dummy count must be a whole number of at least 0, not -1"),
    ('{ net = "VSS", count = "2" }', "the dummy count must be a whole number of at least 0, not '2'"),
    ('{ net = "VSS", count = 2.0 }', "the dummy count must be a whole number of at least 0, not 2.0"),
    ('{ net = "VSS", count = true }', "the dummy count must be a whole number of at least 0, not True"),
    ("2", 'dummies must be { net = "NET", count = N }'),
], ids=["no_count", "no_net", "extra_key", "blank_net", "negative", "string", "float", "bool", "bare"])
def test_garbled_intent_fails(tmp_path, capsys, value, words):
    print(f"checking a design whose dummies are {value}")
    write_design(tmp_path, DESIGN, (PAIR_CELL,), match_intent(dummies=value))
    write_cell(tmp_path, "sky130", PAIR_CELL, schematic(PAIR_SCHEMATIC), extraction(PAIR_FINGERS))
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert words in stderr
    assert "dummies: FAIL" in stderr


# Designs

def test_design_passes_with_one_line_a_cell(tmp_path, capsys):
    print("checking a design of a pair and an array, each with its dummies")
    write_design(tmp_path, DESIGN, (PAIR_CELL, ARRAY_CELL), match_intent() + match_intent(ARRAY_CELL, "DUM", 4))
    write_cell(tmp_path, "sky130", PAIR_CELL, schematic(PAIR_SCHEMATIC), extraction(PAIR_FINGERS))
    write_cell(tmp_path, "sky130", ARRAY_CELL, schematic(ARRAY_SCHEMATIC, ARRAY_CELL, ARRAY_PORTS), array_extraction())
    passed, stderr = design_check(tmp_path, capsys, (PAIR_CELL, ARRAY_CELL))
    assert passed, stderr
    assert re.findall(r"^dummies: PASS cell (\w+):", stderr, re.MULTILINE) == [PAIR_CELL, ARRAY_CELL]
    assert "dummies: 2 of 2 cells passed" in stderr


def test_design_with_a_missing_dummy_fails(tmp_path, capsys):
    print("checking a design whose array lost one dummy unit")
    write_design(tmp_path, DESIGN, (ARRAY_CELL,), match_intent(ARRAY_CELL, "DUM", 4))
    write_cell(tmp_path, "sky130", ARRAY_CELL, schematic(ARRAY_SCHEMATIC, ARRAY_CELL, ARRAY_PORTS),
               array_extraction(without(ARRAY_UNITS, 2)))
    passed, stderr = design_check(tmp_path, capsys, (ARRAY_CELL,))
    assert not passed
    assert ("dummies: FAIL cell array_case: set array: 3 dummy units drawn on DUM against 4 in the intent (fewer)"
            in stderr)


def test_unknown_kit_fails(tmp_path, capsys):
    print("checking a design on kit nokit")
    write_design(tmp_path, DESIGN, (PAIR_CELL,), match_intent())
    passed, stderr = design_check(tmp_path, capsys, kit="nokit")
    assert not passed
    assert "nokit" in stderr


# Built and extracted cells

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_extracted_primitives_pass(request, capsys, kit):
    build = request.getfixturevalue("extracted" if kit == "sky130" else "extracted_sg13g2")
    cells = kit_cells(load_design(build.root, "primitives"), kit)
    print(f"counting the dummies of the {len(cells)} primitives extracted on {kit} in {build.root}")
    passed, stderr = design_check(build.root, capsys, cells, kit=kit, design="primitives")
    print(stderr)
    assert passed
    assert re.findall(r"^dummies: PASS cell (\w+): ", stderr, re.MULTILINE) == list(cells)
    expected = "22 dummy units on DUM" if kit == "sky130" else "2 dummy fingers on VPW"
    assert expected in stderr
