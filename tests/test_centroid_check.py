"""Common-centroid check"""


import klayout.db as db
import pytest

from wiscap.checks import centroid
from wiscap.cli import kit_cells, load_design
from wiscap.geometry import um

import centroid_cases as cases

KIT = cases.KIT
ORDER = "ABBABAAB"


def run(tmp_path, cell, *sets):
    path = cases.write_gds(cell, tmp_path / f"{cell.name}.gds")
    results = centroid.check(KIT, path, sets)
    for result in results:
        print(result.line)
    return results


def reversed_groups(groups):
    return dict(reversed(list(groups.items())))


def design_check(root, capsys, cells=None, kit="sky130"):
    passed = centroid.check_design(root, cases.DESIGN, kit, cells)
    stderr = capsys.readouterr().err
    print(stderr)
    return passed, stderr


def pair_design(tmp_path):
    cell = cases.row(ORDER)
    return cases.write_design(tmp_path, cell, cases.intent_text(cases.entry(cases.PAIR, units={"A": 4, "B": 4})))


# Centroid offset

@pytest.mark.parametrize("shift, offset, passes", [
    ((0, 0), 0.0, True),
    ((16, 0), 4.0, True),
    ((20, 0), 5.0, True),
    ((24, 0), 6.0, False),
    ((0, -24), 6.0, False),
    ((12, 16), 5.0, True),
    ((16, 16), 5.7, False),
], ids=["none", "x4", "x5", "x6", "y6", "xy5", "xy5.7"])
def test_offset_at_the_limit(tmp_path, shift, offset, passes):
    # Moving one of four units by d moves its group's centroid by d / 4
    print(f"moving the first A gate of {ORDER} by {shift} nm, its centroid by {offset} nm")
    cell = cases.row(ORDER, shifts={0: tuple(map(cases.nm, shift))})
    result, = run(tmp_path, cell, cases.match(cases.PAIR, units={"A": 4, "B": 4}))
    assert result.passed is passes, result.message
    if passes:
        assert result.line == f"PASS set set of centroid_case (A, B within {offset:.1f} nm)"
    else:
        assert result.message.startswith("set set of centroid_case: groups A and B are "
                                         f"{offset:.1f} nm apart, more than 5 nm")
        assert len(result.reasons) == 1


@pytest.mark.parametrize("shifts, spread, line", [
    ({0: 6, 2: -2}, 4.0, "PASS set set of centroid_case (A, B, C within 4.0 nm)"),
    ({0: 12, 2: -2}, 7.0, "FAIL set set of centroid_case (A, B, C): groups A and C are 7.0 nm apart"),
    ({0: -2, 2: 12}, 7.0, "FAIL set set of centroid_case (A, B, C): groups A and C are 7.0 nm apart"),
], ids=["pass", "a_far", "c_far"])
def test_groups_in_either_order(tmp_path, shifts, spread, line):
    # Each group has two units, so a unit moved by d moves its centroid by d / 2
    print(f"moving units of ABCCBA by {shifts} nm in x, with the groups listed both ways")
    cell = cases.row("ABCCBA", cases.TRIPLE, shifts={index: (cases.nm(dx), 0) for index, dx in shifts.items()})
    outcomes = []
    for groups in (cases.TRIPLE, reversed_groups(cases.TRIPLE)):
        print(f"listing groups as {', '.join(groups)}")
        result, = run(tmp_path, cell, cases.match(groups))
        outcomes.append((result.passed, result.line, result.spread))
    assert outcomes[0] == outcomes[1]
    assert outcomes[0][1].startswith(line)
    assert outcomes[0][2] == pytest.approx(spread)


def test_worst_pair_first(tmp_path):
    print("moving the A and C units of ABCCBA apart by unequal steps, both listing orders")
    cell = cases.row("ABCCBA", cases.TRIPLE, shifts={0: (cases.nm(14), 0), 2: (cases.nm(-4), 0)})
    for groups in (cases.TRIPLE, reversed_groups(cases.TRIPLE)):
        result, = run(tmp_path, cell, cases.match(groups))
        assert [reason.split(",")[0] for reason in result.reasons] == [
            "groups A and C are 9.0 nm apart", "groups A and B are 7.0 nm apart"]


# Units

@pytest.mark.parametrize("skip, units, words", [
    ((2,), {"A": 3, "B": 2}, "group A is missing 1 of 3 units: it has 2 gates"),
    ((), {"A": 2, "B": 2}, "group A has 1 more than its 2 units: it has 3 gates"),
], ids=["missing", "extra"])
def test_unit_count_against_intent(tmp_path, skip, units, words):
    # The middle A sits on the common centre, so only the count can find it gone
    print(f"checking BAAAB with gates {skip} left out against units {units}")
    cell = cases.row("BAAAB", skip=skip)
    result, = run(tmp_path, cell, cases.match(cases.PAIR, units=units))
    assert not result.passed
    assert result.reasons == [words]


def test_missing_unit_off_centre_fails(tmp_path):
    print(f"leaving the first A out of {ORDER}")
    cell = cases.row(ORDER, skip=(0,))
    result, = run(tmp_path, cell, cases.match(cases.PAIR, units={"A": 4, "B": 4}))
    assert "group A is missing 1 of 4 units" in result.message
    assert "groups A and B are" in result.message


@pytest.mark.parametrize("index, size, odd", [
    (0, (2, 0.51), True),
    (1, (2, 0.51), True),
    (0, (1, 1), True),
    (1, (2.01, 0.5), True),
    (0, (2, 0.505), False),
], ids=["A_longer", "B_longer", "A_square", "B_wider", "one_step"])
def test_unit_of_another_size(tmp_path, index, size, odd):
    group = ORDER[index]
    print(f"drawing gate {index} ({group}) of {ORDER} as W = {size[0]} um, L = {size[1]} um")
    cell = cases.row(ORDER, sizes={index: (um(size[0]), um(size[1]))})
    outcomes = []
    for groups in (cases.PAIR, reversed_groups(cases.PAIR)):
        result, = run(tmp_path, cell, cases.match(groups))
        outcomes.append(result.reasons)
    assert outcomes[0] == outcomes[1]
    sized = [reason for reason in outcomes[0] if "of another size" in reason]
    if odd:
        assert sized == [f"group {group} has 1 gate of another size than the set's 0.500 x 2.000 um (7 of 8): "
                         f"{um(size[1]) / 1000:.3f} x {um(size[0]) / 1000:.3f} um at ({index * 3:.3f}, 0.000) um"]
    else:
        assert sized == []


def test_gate_in_two_groups_fails(tmp_path):
    print("drawing a mirror output gate whose strips are IN and OUT")
    cell = cases.row("BAAB", cases.MIRROR)
    cases.transistor(cell, 4 * cases.PITCH, 0, "IN", "OUT", source="IN")
    result, = run(tmp_path, cell, cases.match(cases.MIRROR))
    assert "1 gate matches more than one group (A and B)" in result.message


def test_group_without_gates_fails(tmp_path):
    print("declaring a drain net that no strip carries")
    cell = cases.row(ORDER)
    groups = {"A": cases.PAIR["A"], "B": {"gate": "INN", "drain": "DX"}}
    result, = run(tmp_path, cell, cases.match(groups))
    assert result.reasons == ["group B has no gates on gate INN and drain DX"]


@pytest.mark.parametrize("name, kind", [("poly", "gates"), ("active", "gates")])
def test_missing_layer_fails(tmp_path, name, kind):
    print(f"checking a row drawn without {name}")
    cell = cases.row(ORDER)
    cases.remove(cell, name)
    result, = run(tmp_path, cell, cases.match(cases.PAIR))
    number, datatype = KIT.layers[name]
    assert result.reasons == [f"the cell has no {KIT.names[name]} ({number}/{datatype})"]


def test_labels_on_other_layers_name_no_net(tmp_path):
    print("labelling the strips on li1 drawing (67/20) and the gates on met1 label (68/5)")
    cell = cases.row(ORDER, pins=dict(cases.PINS, local=(67, 20), metal1=(68, 5)))
    result, = run(tmp_path, cell, cases.match(cases.PAIR))
    assert result.reasons == ["group A has no gates on gate INP and drain DP",
                              "group B has no gates on gate INN and drain DN"]


# SG13G2 rows

SG13G2 = cases.SG13G2
SHARED = {
    "mirror": (cases.SHARED_MIRROR, cases.MIRROR, "VSS", {"A": 2, "B": 4}),
    "pair": (cases.SHARED_PAIR, cases.PAIR, "TAIL", {"A": 4, "B": 4}),
}


def run_sg13g2(tmp_path, cell, *sets):
    path = cases.write_gds(cell, tmp_path / f"{cell.name}.gds")
    results = centroid.check(SG13G2, path, sets)
    for result in results:
        print(result.line)
    return results


@pytest.mark.parametrize("name", SHARED)
def test_sg13g2_shared_row_passes(tmp_path, name):
    # SG13G2 draws taps on the active layer, so a trace through the tap would join every strip of the row
    order, groups, source, units = SHARED[name]
    print(f"checking the {name} {order} on one SG13G2 active area, with both listing orders")
    cell = cases.shared_row(order, groups, source)
    for listed in (groups, reversed_groups(groups)):
        result, = run_sg13g2(tmp_path, cell, cases.match(listed, units=units))
        assert result.line == "PASS set set of centroid_case (A, B within 0.0 nm)", result.message


@pytest.mark.parametrize("shift, offset, passes", [
    (20, 5.0, True),
    (24, 6.0, False),
    (-24, 6.0, False),
], ids=["x5", "x6", "minus_x6"])
def test_sg13g2_offset_at_the_limit(tmp_path, shift, offset, passes):
    # Gate 0 is one of four B gates, so moving it by d moves the B centroid by d / 4
    order, groups, source, units = SHARED["mirror"]
    print(f"moving the first B gate of the SG13G2 mirror {order} by {shift} nm, its centroid by {offset} nm")
    cell = cases.shared_row(order, groups, source, shifts={0: shift})
    result, = run_sg13g2(tmp_path, cell, cases.match(groups, units=units))
    assert result.passed is passes, result.message
    if passes:
        assert result.line == f"PASS set set of centroid_case (A, B within {offset:.1f} nm)"
    else:
        assert result.reasons == [f"groups A and B are {offset:.1f} nm apart, more than 5 nm "
                                  f"(A at (2.500, 0.000) um, B at ({2.5 + shift / 4000:.3f}, 0.000) um)"]


def test_sg13g2_missing_unit_fails(tmp_path):
    order, groups, source, units = SHARED["mirror"]
    print(f"leaving the poly of the first B gate out of the SG13G2 mirror {order}")
    cell = cases.shared_row(order, groups, source, skip=(0,))
    result, = run_sg13g2(tmp_path, cell, cases.match(groups, units=units))
    assert not result.passed
    assert result.reasons[0] == "group B is missing 1 of 4 units: it has 3 gates"
    assert result.reasons[1].startswith("groups A and B are 833.3 nm apart, more than 5 nm")


@pytest.mark.parametrize("name", ["poly", "active"])
def test_sg13g2_missing_layer_fails(tmp_path, name):
    print(f"checking an SG13G2 mirror drawn without {SG13G2.names[name]}")
    order, groups, source, units = SHARED["mirror"]
    cell = cases.shared_row(order, groups, source)
    cases.remove(cell, name, SG13G2)
    result, = run_sg13g2(tmp_path, cell, cases.match(groups, units=units))
    number, datatype = SG13G2.layers[name]
    assert result.reasons == [f"the cell has no {SG13G2.names[name]} ({number}/{datatype})"]


def test_sg13g2_labels_on_pin_shapes_name_no_net(tmp_path):
    # The kit's own LVS reads port texts on datatype 25, not on the pin shapes' datatype 2
    print("labelling an SG13G2 mirror on Metal1 pin (8/2) instead of Metal1 text (8/25)")
    order, groups, source, _ = SHARED["mirror"]
    cell = cases.shared_row(order, groups, source, pins=SG13G2.pin_layers)
    result, = run_sg13g2(tmp_path, cell, cases.match(groups))
    assert result.reasons == ["group A has no gates on gate IN and drain IN",
                              "group B has no gates on gate IN and drain OUT"]


def test_sg13g2_design_passes(tmp_path, capsys):
    print("checking a design on sg13g2 whose one cell is the shared-row mirror")
    order, groups, source, units = SHARED["mirror"]
    cell = cases.shared_row(order, groups, source)
    cases.write_design(tmp_path, cell, cases.intent_text(cases.entry(groups, units=units)), kit="sg13g2")
    passed, stderr = design_check(tmp_path, capsys, kit="sg13g2")
    assert passed
    assert "centroid: PASS set set of centroid_case (A, B within 0.0 nm)" in stderr.splitlines()


# MIM arrays

def mim_set(groups=cases.CAPS, units=None):
    return cases.match(groups, kind="mim", units=units or {"A": 2, "B": 2, "C": 4})


def test_common_centroid_array_passes(tmp_path):
    print(f"checking the 2-2-4 array {' / '.join(cases.ARRAY)} over one bottom plate")
    cell = cases.array()
    path = cases.write_gds(cell, tmp_path / "array.gds")
    plates = centroid.Trace(KIT, path, cases.CELL).plates()
    print(f"top plate nets: {[plate.top for plate in plates]}")
    assert sorted(plate.top for plate in plates) == ["TA", "TA", "TB", "TB", "TC", "TC", "TC", "TC"]
    for groups in (cases.CAPS, reversed_groups(cases.CAPS)):
        result, = run(tmp_path, cell, mim_set(groups))
        assert result.line == "PASS set set of centroid_case (A, B, C within 0.0 nm)"


def test_shifted_group_fails(tmp_path):
    print("moving both A plates 40 nm to the right")
    cell = cases.array(shifts={"A": (um(0.04), 0)})
    outcomes = []
    for groups in (cases.CAPS, reversed_groups(cases.CAPS)):
        result, = run(tmp_path, cell, mim_set(groups))
        outcomes.append(result.reasons)
    assert outcomes[0] == outcomes[1]
    assert [reason.split(" (")[0] for reason in outcomes[0]] == [
        "groups A and B are 40.0 nm apart, more than 5 nm", "groups A and C are 40.0 nm apart, more than 5 nm"]


def test_unreached_plate_is_a_missing_unit(tmp_path):
    print("leaving the via3 cuts off one C plate")
    cell = cases.array(uncut=((0, 0),))
    result, = run(tmp_path, cell, mim_set())
    assert "group C is missing 1 of 4 units: it has 3 top plates" in result.reasons


def test_plate_of_another_size_fails(tmp_path):
    print("growing one B plate by 10 nm on its right edge")
    cell = cases.array()
    x = y = 1 * cases.PLATE_PITCH
    half = cases.PLATE // 2
    cases.box(cell, "mim", db.Box(x + half, y - half, x + half + um(0.01), y + half))
    result, = run(tmp_path, cell, mim_set())
    assert any(reason.startswith("group B has 1 top plate of another size than the set's 5.000 x 5.000 um (7 of 8)")
               for reason in result.reasons), result.message


def test_bottom_plate_cut_short_fails(tmp_path):
    print("cutting the met3 bottom plate away from under the left half of one A plate")
    cell = cases.array()
    half = cases.PLATE // 2
    x = 1 * cases.PLATE_PITCH
    cases.cut(cell, "metal3", db.Box(x - half - um(1), -half - um(1), x, half + um(1)))
    result, = run(tmp_path, cell, mim_set())
    assert not result.passed


def test_mim_without_capm_fails(tmp_path):
    print("checking an array drawn without capm")
    cell = cases.array()
    cases.remove(cell, "mim")
    result, = run(tmp_path, cell, mim_set())
    assert result.reasons == ["the cell has no capm (89/44)"]


# Inputs that stop the check

def test_passing_design(tmp_path, capsys):
    print("checking a design whose one pair is centred")
    pair_design(tmp_path)
    passed, stderr = design_check(tmp_path, capsys, [cases.CELL])
    assert passed
    assert "centroid: PASS set set of centroid_case (A, B within 0.0 nm)" in stderr.splitlines()


def test_cell_without_sets_is_not_a_failure(tmp_path, capsys):
    print("listing a cell that the intent gives no [[match]]")
    pair_design(tmp_path)
    passed, stderr = design_check(tmp_path, capsys, [cases.CELL, "ring_only"])
    assert passed
    assert "no [[match]] for ring_only" in stderr


def test_missing_intent_fails(tmp_path, capsys):
    print("checking a design with no intent file")
    pair_design(tmp_path)
    (tmp_path / "designs" / cases.DESIGN / "intent.toml").unlink()
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert "no intent file" in stderr


PAIR_ENTRY = cases.entry(cases.PAIR)


@pytest.mark.parametrize("text, words", [
    ("[[match]\ncell = ", "not valid TOML"),
    ('[[ring]]\ncell = "x"\n', "declares no [[match]]"),
    (cases.intent_text(dict(PAIR_ENTRY, kind="resistor")), "unknown kind 'resistor'"),
    (cases.intent_text({key: value for key, value in PAIR_ENTRY.items() if key != "groups"}), "has no groups"),
    (cases.intent_text(dict(PAIR_ENTRY, group=1)), "unknown keys group"),
    (cases.intent_text(dict(PAIR_ENTRY, name=3)), "must be a word in quotes"),
    (cases.intent_text(dict(PAIR_ENTRY, groups={"A": cases.PAIR["A"]})), "at least two groups"),
    (cases.intent_text(dict(PAIR_ENTRY, groups={"A": cases.PAIR["A"], "B": {"gate": "INN"}})),
     "group B must be { gate = \"NET\", drain = \"NET\" }"),
    (cases.intent_text(dict(PAIR_ENTRY, groups={"A": cases.PAIR["A"], "B": cases.PAIR["A"]})),
     "groups A and B are on the same nets"),
    (cases.intent_text(dict(PAIR_ENTRY, units={"A": 4})), "units must give a count for each group"),
    (cases.intent_text(dict(PAIR_ENTRY, units={"A": 4, "B": 0})), "units of group B must be a whole number"),
    (cases.intent_text(cases.entry(cases.CAPS, kind="mim")), "a set of kind mim needs units"),
    (cases.intent_text(cases.entry({"A": {"gate": "X", "drain": "Y"}, "B": {"top": "T"}}, kind="mim",
                                   units={"A": 1, "B": 1})), "group A must be { top = \"NET\" }"),
    (cases.intent_text(PAIR_ENTRY, PAIR_ENTRY), "is declared twice"),
    ('match = "pair"\n', "declares no [[match]]"),
], ids=["toml", "no_match", "kind", "no_groups", "extra_key", "number", "one_group", "group_keys", "same_nets",
        "units_keys", "units_zero", "mim_units", "mim_keys", "twice", "not_tables"])
def test_garbled_intent_fails(tmp_path, capsys, text, words):
    print(f"checking an intent that should fail with '{words}'")
    pair_design(tmp_path)
    (tmp_path / "designs" / cases.DESIGN / "intent.toml").write_text(text)
    passed, stderr = design_check(tmp_path, capsys, [cases.CELL])
    assert not passed
    assert words in stderr
    assert "centroid: FAIL" in stderr


def test_missing_gds_fails(tmp_path, capsys):
    print("checking a design whose GDS was never built")
    gds = pair_design(tmp_path)
    gds.unlink()
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert f"FAIL set set of centroid_case (A, B): {gds} is missing" in stderr


@pytest.mark.parametrize("content, words", [
    (bytes(range(256)) * 8, "is not a GDS file"),
    (b"", "is not a GDS file"),
    (b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)), "cannot be read as GDS"),
], ids=["random", "empty", "broken_records"])
def test_garbled_gds_fails(tmp_path, capsys, content, words):
    print(f"checking a GDS of {len(content)} bytes that should fail with '{words}'")
    pair_design(tmp_path).write_bytes(content)
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert words in stderr


def test_gds_without_the_cell_fails(tmp_path, capsys):
    print("checking a GDS whose top cell has another name")
    gds = pair_design(tmp_path)
    cases.write_gds(cases.row(ORDER, cell=cases.new_cell("elsewhere")), gds)
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert "has no top cell centroid_case (its top cells: elsewhere)" in stderr


def test_unknown_kit_fails(tmp_path, capsys):
    print("checking a design on kit nokit")
    pair_design(tmp_path)
    passed, stderr = design_check(tmp_path, capsys, kit="nokit")
    assert not passed
    assert "nokit" in stderr


def test_check_refuses_an_unknown_kind():
    print("handing the check a set of kind resistor")
    with pytest.raises(centroid.IntentError, match="unknown kind 'resistor'"):
        centroid.check(KIT, "unused.gds", [cases.match(cases.PAIR, kind="resistor")])


# Built cells

def test_built_primitives_pass(built, capsys):
    print(f"checking every matched set of the primitives built in {built.root}")
    cells = kit_cells(load_design(built.root, "primitives"), "sky130")
    passed = centroid.check_design(built.root, "primitives", "sky130", cells)
    stderr = capsys.readouterr().err
    print(stderr)
    assert passed
    lines = stderr.splitlines()
    for cell in cells:
        assert any(line.startswith("centroid: PASS set ") and f" of {cell} (" in line and line.endswith(" within 0.0 nm)")
                   for line in lines), cell
