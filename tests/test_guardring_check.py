"""Guard-ring check"""

import copy

import klayout.db as db
import pytest

from conftest import run_cli
from wiscap import kits
from wiscap.checks import guardring
from wiscap.cli import kit_cells, load_design
from wiscap.geometry import rect, um

import ring_cases as cases

KIT = cases.KIT
LAYERS = ("tap", "local", "metal1")


def run(tmp_path, cell, *entries):
    path = cases.write_gds(cell, tmp_path / f"{cell.name}.gds")
    results = guardring.check(KIT, path, cases.rings(*entries))
    for result in results:
        print(result.line)
    return {result.ring.name: result for result in results}


def substrate_case():
    cell = cases.new_cell()
    ring = cases.substrate(cell, cases.block(cell).enlarged(cases.CLEARANCE, cases.CLEARANCE))
    return cell, ring


def design_check(root, capsys, cells=None):
    passed = guardring.check_design(root, cases.DESIGN, "sky130", cells)
    stderr = capsys.readouterr().err
    print(stderr)
    return passed, stderr


# Substrate rings

def test_closed_substrate_ring_passes(tmp_path):
    print("checking a closed p+ ring around four gates")
    cell, _ = substrate_case()
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert results["substrate"].passed, results["substrate"].message


@pytest.mark.parametrize("width, names", [
    (0.005, LAYERS),
    (0.27, LAYERS),
    (0.14, ("metal1",)),
    (0.005, ("local",)),
])
def test_gap_is_open(tmp_path, width, names):
    print(f"cutting a {width} um gap through {', '.join(names)} on the right side")
    cell, ring = substrate_case()
    cases.cut(cell, names, cases.slit(ring.outer, ring.inner, um(width)))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    message = results["substrate"].message
    assert not results["substrate"].passed
    assert message.startswith("ring substrate of ring_case: ")
    assert "is open" in message
    first = "p+ tap" if "tap" in names else KIT.names[names[0]]
    assert f"{first} is open" in message


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_met1_missing_on_one_side_is_open(tmp_path, side):
    print(f"removing met1 from the {side} side of a ring")
    cell, ring = substrate_case()
    cases.cut(cell, ["metal1"], cases.sides(ring.inner, cases.TAP)[side])
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "met1 is open" in results["substrate"].message


def test_corners_that_only_touch_are_open(tmp_path):
    print("drawing a ring whose left and top sides meet only at a corner")
    cell = cases.new_cell()
    inner = cases.block(cell).enlarged(cases.CLEARANCE, cases.CLEARANCE)
    outer = inner.enlarged(cases.TAP, cases.TAP)
    boxes = [db.Box(outer.left, outer.bottom, inner.left, inner.top),
             db.Box(inner.right, outer.bottom, outer.right, outer.top),
             db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
             db.Box(inner.left, inner.top, inner.right, outer.top)]
    for box in boxes:
        for name in LAYERS:
            rect(cell, KIT, name, box)
    rect(cell, KIT, "pplus", outer.enlarged(cases.IMPLANT, cases.IMPLANT))
    cases.cut_rows(cell, inner)
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "p+ tap is open" in results["substrate"].message


def test_implant_gap_is_open(tmp_path):
    print("cutting a 5 nm gap through the psdm over a closed tap")
    cell, ring = substrate_case()
    outer = ring.outer.enlarged(cases.IMPLANT, cases.IMPLANT)
    inner = ring.inner.enlarged(-cases.IMPLANT, -cases.IMPLANT)
    cases.cut(cell, ["pplus"], cases.slit(outer, inner, um(0.005), "top"))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "p+ tap is open" in results["substrate"].message


@pytest.mark.parametrize("name", ["contact", "local_cut"])
def test_side_without_cuts_is_open(tmp_path, name):
    print(f"removing every {name} from the left side, then putting one back")
    cell, ring = substrate_case()
    left = cases.sides(ring.inner, cases.TAP)["left"]
    cases.cut(cell, [name], left)
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert f"{KIT.names[name]} is open on the left side" in results["substrate"].message

    # Put back one cut, which is all a side needs
    middle = left.center()
    square = db.Box(middle.x - cases.CUT // 2, middle.y - cases.CUT // 2,
                    middle.x - cases.CUT // 2 + cases.CUT, middle.y - cases.CUT // 2 + cases.CUT)
    rect(cell, KIT, name, square)
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert results["substrate"].passed, results["substrate"].message


@pytest.mark.parametrize("name", ["contact", "local_cut"])
def test_cuts_only_in_the_corners_are_open(tmp_path, name):
    print(f"moving every {name} of a ring into its four corner squares")
    cell, ring = substrate_case()
    cases.redraw(cell, name)
    cases.corner_cuts(cell, ring.inner, [name])
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert not results["substrate"].passed
    assert (f"{KIT.names[name]} is open on every side: its only cuts lie in the corner squares"
            in results["substrate"].message)


@pytest.mark.parametrize("name", ["contact", "local_cut"])
@pytest.mark.parametrize("into, passes", [(0, True), (0.005, False)], ids=["on_edge", "inside"])
def test_cut_at_the_corner_square(tmp_path, name, into, passes):
    print(f"leaving the left side one {name}, reaching {into} um into the lower left corner square")
    cell, ring = substrate_case()
    cases.cut(cell, [name], cases.sides(ring.inner, cases.TAP)["left"])
    cases.left_cut(cell, ring.inner, name, um(into))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert results["substrate"].passed is passes, results["substrate"].message
    if not passes:
        assert f"{KIT.names[name]} is open on the left side" in results["substrate"].message


def test_missing_layer_fails(tmp_path):
    print("checking a ring drawn without any met1")
    cell, _ = substrate_case()
    cases.redraw(cell, "metal1")
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "met1 is open: the cell has no met1 (68/20)" in results["substrate"].message


def test_other_layers_do_not_close_a_gap(tmp_path):
    print("bridging a gap with pin, marker and text shapes that the check must not read")
    cell, ring = substrate_case()
    gap = cases.slit(ring.outer, ring.inner, um(0.27))
    cases.cut(cell, LAYERS, gap)
    layout = cell.layout()
    for number, datatype in ((65, 48), (67, 16), (68, 16), (81, 4), (94, 44)):
        cell.shapes(layout.layer(number, datatype)).insert(gap.enlarged(um(1), um(1)))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("VSS", db.Trans(gap.center().x, gap.center().y)))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "p+ tap is open" in results["substrate"].message


def test_sliver_across_a_gap_is_open(tmp_path):
    print("bridging a 0.27 um gap in tap, li1 and met1 with a 5 nm sliver")
    cell, ring = substrate_case()
    gap = cases.slit(ring.outer, ring.inner, um(0.27))
    cases.cut(cell, LAYERS, gap)
    for name in LAYERS:
        rect(cell, KIT, name, db.Box(gap.left, gap.bottom, gap.left + um(0.005), gap.top))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "is open" in results["substrate"].message


@pytest.mark.parametrize("width, closed", [(0.17, True), (0.165, False)], ids=["at_limits", "past_limit"])
def test_bridge_at_the_minimum_width(tmp_path, width, closed):
    print(f"bridging a 0.27 um gap in tap, li1 and met1 with a {width} um bridge")
    cell, ring = substrate_case()
    gap = cases.slit(ring.outer, ring.inner, um(0.27))
    cases.cut(cell, LAYERS, gap)
    for name in LAYERS:
        rect(cell, KIT, name, db.Box(gap.left, gap.bottom, gap.left + um(width), gap.top))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    print(results["substrate"].message)
    assert results["substrate"].passed is closed
    if not closed:
        assert "li1 is open: narrower than 0.17 um" in results["substrate"].message


# Enclosure

def test_gates_outside_the_ring_fail(tmp_path):
    print("drawing a closed ring beside the gates instead of around them")
    cell = cases.new_cell()
    box = cases.block(cell)
    cases.substrate(cell, box.moved(box.width() + um(3), 0).enlarged(cases.CLEARANCE, cases.CLEARANCE))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "does not enclose its gates" in results["substrate"].message


def test_one_gate_outside_the_ring_fails(tmp_path):
    print("adding a fifth gate outside a closed ring")
    cell, ring = substrate_case()
    right = ring.outer.right + um(1)
    rect(cell, KIT, "active", db.Box(right, 0, right + um(1), um(2)))
    rect(cell, KIT, "poly", db.Box(right + um(0.4), um(-0.3), right + um(0.55), um(2.3)))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "does not enclose its gates" in results["substrate"].message


@pytest.mark.parametrize("overlap, passes", [(0, True), (0.005, False)])
def test_gate_edge_on_the_hole_edge(tmp_path, overlap, passes):
    print(f"drawing the ring's hole edge {overlap} um over the first gate")
    cell = cases.new_cell()
    box = cases.block(cell)
    inner = box.enlarged(cases.CLEARANCE, cases.CLEARANCE)
    inner.left = box.left + um(0.5) + um(overlap)
    cases.substrate(cell, inner)
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert results["substrate"].passed is passes, results["substrate"].message
    if not passes:
        assert "does not enclose its gates" in results["substrate"].message


def test_cell_without_gates_fails(tmp_path):
    print("checking a ring around nothing")
    cell = cases.new_cell()
    cases.substrate(cell, db.Box(0, 0, um(4), um(2)))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "has nothing to enclose: the cell has no gates" in results["substrate"].message


# Nested rings

@pytest.mark.parametrize("open_inner", [False, True], ids=["closed", "inner_open"])
def test_nested_rings_in_either_order(tmp_path, open_inner):
    cell, inner, _ = cases.nested_pair()
    if open_inner:
        print("cutting a 5 nm gap through the inner ring")
        cases.cut(cell, LAYERS, cases.slit(inner.outer, inner.inner, um(0.005)))
    outcomes = []
    for entries in (cases.PAIR_RINGS, cases.PAIR_RINGS[::-1]):
        print(f"checking rings listed as {', '.join(entry[0] for entry in entries)}")
        results = run(tmp_path, cell, *entries)
        outcomes.append({name: (result.passed, result.message) for name, result in results.items()})
    assert outcomes[0] == outcomes[1]
    assert outcomes[0]["outer"][0]
    if open_inner:
        passed, message = outcomes[0]["inner"]
        assert not passed and message.startswith("ring inner of ring_case: ") and "is open" in message
    else:
        assert outcomes[0]["inner"][0]


def test_inner_ring_in_two_pieces_fails(tmp_path):
    print("cutting the inner ring on both sides, so that neither piece reaches round the gates")
    cell, inner, _ = cases.nested_pair()
    for side in ("left", "right"):
        cases.cut(cell, LAYERS, cases.slit(inner.outer, inner.inner, um(0.27), side))
    for entries in (cases.PAIR_RINGS, cases.PAIR_RINGS[::-1]):
        results = run(tmp_path, cell, *entries)
        assert not results["inner"].passed
        assert "is open" in results["inner"].message


def test_outer_ring_missing_fails(tmp_path):
    print("declaring an outer ring that is not drawn")
    cell, _ = substrate_case()
    results = run(tmp_path, cell, *cases.PAIR_RINGS)
    assert not all(result.passed for result in results.values())
    assert "is open" in results["outer"].message or "does not enclose" in results["outer"].message


# Isolation and n-well rings

def test_closed_isolation_passes(tmp_path):
    print("checking the three rings of a deep n-well block")
    cell, _ = cases.nested_dnw()
    results = run(tmp_path, cell, *cases.DNW_RINGS)
    assert all(result.passed for result in results.values()), [r.message for r in results.values()]


def test_isolation_rings_in_any_order(tmp_path):
    cell, _ = cases.nested_dnw()
    for order in ((2, 0, 1), (1, 2, 0)):
        entries = [cases.DNW_RINGS[index] for index in order]
        print(f"checking rings listed as {', '.join(entry[0] for entry in entries)}")
        results = run(tmp_path, cell, *entries)
        assert all(result.passed for result in results.values())


@pytest.mark.parametrize("width", [0.005, 0.27])
def test_open_nwell_loop_fails(tmp_path, width):
    print(f"cutting a {width} um gap through the n-well loop of a deep n-well")
    cell, hole = cases.nested_dnw()
    loop = cases.WELL_INSIDE + cases.WELL_OUTSIDE
    cases.cut(cell, ["nwell"], cases.slit(hole.enlarged(loop, loop), hole, um(width), "top"))
    results = run(tmp_path, cell, *cases.DNW_RINGS)
    assert "n-well ring is open" in results["isolation"].message
    assert results["pwell_tap"].passed and results["substrate"].passed


def test_open_isolation_tap_fails(tmp_path):
    print("cutting a 5 nm gap through the n+ tap ring over the n-well loop")
    cell, hole = cases.nested_dnw()
    margin = (cases.WELL_INSIDE + cases.WELL_OUTSIDE - cases.TAP) // 2
    inner = hole.enlarged(margin, margin)
    cases.cut(cell, LAYERS, cases.slit(inner.enlarged(cases.TAP, cases.TAP), inner, um(0.005), "left"))
    results = run(tmp_path, cell, *cases.DNW_RINGS)
    assert "n+ tap is open" in results["isolation"].message


def test_isolation_without_dnwell_fails(tmp_path):
    print("drawing the isolation rings with no deep n-well")
    cell, _ = cases.nested_dnw(deep=False)
    results = run(tmp_path, cell, *cases.DNW_RINGS)
    assert "has no dnwell under its hole" in results["isolation"].message


@pytest.mark.parametrize("left, right, words", [
    (-1.03, 0.4, None),
    (-0.005, 0.4, None),
    (0, 0.4, "ends on the inner edge"),
    (0.005, 0.4, "has no dnwell under part of its hole"),
    (-1.03, 0.005, None),
    (-1.03, 0, "ends on the outer edge"),
    (-1.03, -0.005, "reaches out past its n-well ring"),
])
def test_deep_nwell_edge_under_the_loop(tmp_path, left, right, words):
    print(f"drawing the deep n-well edge {left} um from the hole on the left, {right} um in from the loop's "
          f"outer edge on the right")
    cell, hole = cases.nested_dnw()
    loop = cases.WELL_INSIDE + cases.WELL_OUTSIDE
    deep = hole.enlarged(cases.WELL_INSIDE, cases.WELL_INSIDE)
    deep.left = hole.left + um(left)
    deep.right = hole.right + loop - um(right)
    cases.redraw(cell, "isolation", deep)
    results = run(tmp_path, cell, *cases.DNW_RINGS)
    isolation = results["isolation"]
    if words is None:
        assert isolation.passed, isolation.message
    else:
        assert words in isolation.message


def test_isolation_inside_its_protected_ring_fails(tmp_path):
    print("drawing the isolation ring inside the p+ ring that it should enclose")
    cell = cases.new_cell()
    hole = cases.block(cell).enlarged(cases.CLEARANCE, cases.CLEARANCE)
    outer = cases.isolation(cell, hole)
    cases.substrate(cell, outer.enlarged(cases.CLEARANCE, cases.CLEARANCE), "VPW")
    results = run(tmp_path, cell, *cases.DNW_RINGS[:2])
    assert not results["isolation"].passed


@pytest.mark.parametrize("short, passes", [(0, True), (0.005, False)])
def test_nwell_ring_inside_its_well(tmp_path, short, passes):
    print(f"drawing an n+ ring whose n-well stops {short} um inside the tap's outer edge")
    cell = cases.new_cell()
    inner = cases.block(cell).enlarged(cases.CLEARANCE, cases.CLEARANCE)
    outer = cases.nwell_ring(cell, inner)
    well = outer.enlarged(cases.NWELL_ENCLOSURE, cases.NWELL_ENCLOSURE)
    well.top = outer.top - um(short)
    cases.redraw(cell, "nwell", well)
    results = run(tmp_path, cell, ("nwell", "nwell", "VDD", "gates"))
    assert results["nwell"].passed is passes, results["nwell"].message
    if not passes:
        assert "n+ tap reaches outside its n-well" in results["nwell"].message


@pytest.mark.parametrize("short, words", [
    (0, None),
    (0.005, "n-well leaves part of its hole uncovered near (-0.318, 1.000)"),
    (0.9, "n-well leaves part of its gates uncovered"),
], ids=["meets", "short_5nm", "short_0p9um"])
def test_nwell_over_the_hole(tmp_path, short, words):
    print(f"drawing an n+ ring whose n-well over the hole stops {short} um short of the n-well under the tap")
    cell = cases.new_cell()
    cases.nwell_loop_ring(cell, cases.block(cell).enlarged(cases.CLEARANCE, cases.CLEARANCE), um(short))
    results = run(tmp_path, cell, ("nwell", "nwell", "VDD", "gates"))
    if words is None:
        assert results["nwell"].passed, results["nwell"].message
    else:
        assert words in results["nwell"].message


def test_nwell_only_under_the_tap_fails(tmp_path):
    print("drawing an n+ ring whose n-well lies under the tap alone")
    cell = cases.new_cell()
    cases.nwell_loop_ring(cell, cases.block(cell).enlarged(cases.CLEARANCE, cases.CLEARANCE), None)
    results = run(tmp_path, cell, ("nwell", "nwell", "VDD", "gates"))
    assert "n-well does not cover its gates" in results["nwell"].message


def test_nwell_ring_without_nwell_fails(tmp_path):
    print("drawing an n+ ring with no n-well at all")
    cell = cases.new_cell()
    cases.nwell_ring(cell, cases.block(cell).enlarged(cases.CLEARANCE, cases.CLEARANCE))
    cases.redraw(cell, "nwell")
    results = run(tmp_path, cell, ("nwell", "nwell", "VDD", "gates"))
    assert "has no n-well under its n+ tap: the cell has no nwell (64/20)" in results["nwell"].message


def test_nwell_ring_in_substrate_ring_passes(tmp_path):
    print("checking an n+ ring in its n-well inside a p+ ring")
    cell = cases.new_cell()
    outer = cases.nwell_ring(cell, cases.block(cell).enlarged(cases.CLEARANCE, cases.CLEARANCE))
    margin = cases.NWELL_ENCLOSURE + cases.CLEARANCE
    cases.substrate(cell, outer.enlarged(margin, margin))
    results = run(tmp_path, cell, ("nwell", "nwell", "VDD", "gates"), ("substrate", "substrate", "VSS", "ring:nwell"))
    assert all(result.passed for result in results.values())


def test_substrate_ring_over_the_nwell_fails(tmp_path):
    print("drawing a p+ ring that cuts through the n-well of the ring that it should enclose")
    cell = cases.new_cell()
    outer = cases.nwell_ring(cell, cases.block(cell).enlarged(cases.CLEARANCE, cases.CLEARANCE))
    cases.substrate(cell, outer.enlarged(um(0.1), um(0.1)))
    results = run(tmp_path, cell, ("nwell", "nwell", "VDD", "gates"), ("substrate", "substrate", "VSS", "ring:nwell"))
    assert not results["substrate"].passed


# Ring nets

def test_rings_labelled_with_their_nets_pass(tmp_path):
    print("checking the rings of a deep n-well block, each labelled with its own net on met1")
    results = run(tmp_path, cases.labelled_dnw(), *cases.DNW_RINGS)
    assert all(result.passed for result in results.values()), [r.message for r in results.values()]


def test_swapped_rings_fail_on_their_labels(tmp_path):
    print("labelling the inner p+ ring VSS and the outer one VPW, as if the two were drawn in swapped places")
    cell = cases.labelled_dnw(("VSS", "VDD", "VPW"))
    for entries in (cases.DNW_RINGS, cases.DNW_RINGS[::-1]):
        results = run(tmp_path, cell, *entries)
        assert "met1 carries a label of net VSS, not VPW" in results["pwell_tap"].message
        assert "met1 carries a label of net VPW, not VSS" in results["substrate"].message
        assert results["isolation"].passed, results["isolation"].message


@pytest.mark.xfail(strict=True, reason="only labels on metal 1 are read, so a ring whose net is labelled on "
                                       "metal 2 above a via stays undecided")
def test_swapped_rings_labelled_on_metal2_fail(tmp_path):
    print("labelling the swapped p+ rings on met2 over a via to each ring's met1")
    cell = cases.labelled_dnw(("VSS", "VDD", "VPW"), "metal2")
    results = run(tmp_path, cell, *cases.DNW_RINGS)
    assert not results["pwell_tap"].passed
    assert not results["substrate"].passed


@pytest.mark.parametrize("offset, read", [(0, True), (0.005, False)], ids=["on_edge", "outside"])
def test_label_at_the_metal_edge(tmp_path, offset, read):
    print(f"placing a VPW text {offset} um below the outer edge of a VSS ring's met1")
    cell, ring = substrate_case()
    cases.port_text(cell, "VPW", ring.inner.center().x, ring.outer.bottom - um(offset))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert results["substrate"].passed is not read, results["substrate"].message
    if read:
        assert "met1 carries a label of net VPW, not VSS" in results["substrate"].message


@pytest.mark.parametrize("role", ["text", "pin"])
def test_label_with_own_and_other_net_fails(tmp_path, role):
    print(f"placing VSS and VPW texts on the {role} layer over a VSS ring's met1")
    cell, ring = substrate_case()
    middle = (ring.outer.bottom + ring.inner.bottom) // 2
    for net, x in (("VSS", ring.inner.left + um(1)), ("VPW", ring.inner.right - um(1))):
        cases.port_text(cell, net, x, middle, role)
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "met1 carries a label of net VPW, not VSS" in results["substrate"].message


@pytest.mark.parametrize("text", ["", " "], ids=["empty", "blank"])
def test_blank_label_fails(tmp_path, text):
    print(f"placing a text of {text!r} on a ring's met1")
    cell, ring = substrate_case()
    cases.port_text(cell, text, ring.inner.center().x, (ring.outer.bottom + ring.inner.bottom) // 2)
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert "met1 carries a label with no text" in results["substrate"].message


def test_label_in_a_subcell_is_not_read(tmp_path):
    print("placing a VPW text over a VSS ring's met1 inside a subcell")
    cell, ring = substrate_case()
    child = cell.layout().create_cell("labels")
    cases.port_text(child, "VPW", ring.inner.center().x, (ring.outer.bottom + ring.inner.bottom) // 2)
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert results["substrate"].passed, results["substrate"].message


def test_kit_without_label_layers_fails(tmp_path):
    print("checking a labelled ring on a kit that gives metal 1 no text or pin layer")
    kit = copy.copy(KIT)
    kit.text_layers = {}
    kit.pin_layers = {}
    cell, ring = substrate_case()
    cases.label(cell, ring.outer, ring.inner, "VSS")
    path = cases.write_gds(cell, tmp_path / f"{cell.name}.gds")
    results = guardring.check(kit, path, cases.rings(("substrate", "substrate", "VSS", "gates")))
    print(results[0].line)
    assert "kit sky130 has no text or pin layer for metal1" in results[0].message


# Inputs that stop the check

def test_passing_design(tmp_path, capsys):
    print("checking a design whose one ring is closed")
    cell, _ = substrate_case()
    cases.write_design(tmp_path, cell, cases.intent_text(("substrate", "substrate", "VSS", "gates")))
    passed, stderr = design_check(tmp_path, capsys, [cases.CELL])
    assert passed
    assert "guardring: PASS ring substrate of ring_case (substrate, VSS)" in stderr.splitlines()


def test_missing_intent_fails(tmp_path, capsys):
    print("checking a design with no intent file")
    cell, _ = substrate_case()
    cases.write_design(tmp_path, cell, "")
    (tmp_path / "designs" / cases.DESIGN / "intent.toml").unlink()
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert "no intent file" in stderr


@pytest.mark.parametrize("text, words", [
    ("[[ring]\ncell = ", "not valid TOML"),
    ("[other]\nvalue = 1\n", "declares no [[ring]]"),
    (cases.intent_text(("substrate", "moat", "VSS", "gates")), "unknown kind 'moat'"),
    (cases.intent_text(("substrate", "substrate", "VSS", "gates")).replace('net = "VSS"\n', ""), "has no net"),
    (cases.intent_text(("substrate", "substrate", "VSS", "gates")) + 'protect = "gates"\n', "unknown keys protect"),
    (cases.intent_text(("substrate", "substrate", "VSS", "block")), "none of 'gates', 'plates' and 'ring:NAME'"),
    (cases.intent_text(("substrate", "substrate", "VSS", "ring:moat")), "protects ring:moat"),
    (cases.intent_text(("a", "substrate", "VSS", "ring:b"), ("b", "substrate", "VSS", "ring:a")), "in a circle"),
    (cases.intent_text(*cases.PAIR_RINGS, ("inner", "substrate", "VSS", "gates")), "declared twice"),
    (cases.intent_text(("substrate", "substrate", 1, "gates")).replace('"1"', "1"), "must be a word in quotes"),
], ids=["toml", "no_ring", "kind", "no_net", "extra_key", "protects", "unknown_ring", "circle",
        "twice", "number"])
def test_garbled_intent_fails(tmp_path, capsys, text, words):
    print(f"checking an intent that should fail with '{words}'")
    cell, _ = substrate_case()
    cases.write_design(tmp_path, cell, text)
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert words in stderr
    assert "guardring: FAIL" in stderr


def test_cell_without_rings_fails(tmp_path, capsys):
    print("asking for a cell that the intent gives no ring")
    cell, _ = substrate_case()
    cases.write_design(tmp_path, cell, cases.intent_text(("substrate", "substrate", "VSS", "gates")))
    passed, stderr = design_check(tmp_path, capsys, [cases.CELL, "other_cell"])
    assert not passed
    assert "declares no [[ring]] for cell other_cell" in stderr


def test_missing_gds_fails(tmp_path, capsys):
    print("checking a design whose GDS was never built")
    cell, _ = substrate_case()
    gds = cases.write_design(tmp_path, cell, cases.intent_text(("substrate", "substrate", "VSS", "gates")))
    gds.unlink()
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert f"FAIL ring substrate of ring_case (substrate, VSS): {gds} is missing" in stderr


@pytest.mark.parametrize("content, words", [
    (bytes(range(256)) * 8, "is not a GDS file"),
    (b"", "is not a GDS file"),
    (b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)), "cannot be read as GDS"),
], ids=["random", "empty", "broken_records"])
def test_garbled_gds_fails(tmp_path, capsys, content, words):
    print(f"checking a GDS of {len(content)} bytes that should fail with '{words}'")
    cell, _ = substrate_case()
    gds = cases.write_design(tmp_path, cell, cases.intent_text(("substrate", "substrate", "VSS", "gates")))
    gds.write_bytes(content)
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert words in stderr


def test_gds_without_the_cell_fails(tmp_path, capsys):
    print("checking a GDS whose top cell has another name")
    cell, _ = substrate_case()
    cell.name = "elsewhere"
    gds = tmp_path / "build" / "sky130" / "gds" / f"{cases.CELL}.gds"
    cases.write_design(tmp_path, cell, cases.intent_text(("substrate", "substrate", "VSS", "gates")))
    cases.write_gds(cell, gds)
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert "has no top cell ring_case (its top cells: elsewhere)" in stderr


def test_unknown_kit_fails(tmp_path, capsys):
    print("checking a design on kit nokit")
    cell, _ = substrate_case()
    cases.write_design(tmp_path, cell, cases.intent_text(("substrate", "substrate", "VSS", "gates")))
    passed = guardring.check_design(tmp_path, cases.DESIGN, "nokit")
    stderr = capsys.readouterr().err
    print(stderr)
    assert not passed
    assert "nokit" in stderr


# Built cells

def test_built_primitives_pass(built, capsys):
    print(f"checking every ring of the primitives built in {built.root}")
    cells = kit_cells(load_design(built.root, "primitives"), "sky130")
    passed = guardring.check_design(built.root, "primitives", "sky130", cells)
    stderr = capsys.readouterr().err
    print(stderr)
    assert passed
    assert stderr.count("guardring: PASS ") >= len(cells)


@pytest.mark.parametrize("kit_name, cell", [("sky130", "ring_dnw"), ("sg13g2", "ring_nbl")])
def test_built_rings_with_swapped_labels_fail(request, tmp_path, kit_name, cell):
    build = request.getfixturevalue("built" if kit_name == "sky130" else "built_sg13g2")
    kit = kits.get(kit_name)
    print(f"swapping the VPW and VSS labels on the metal 1 of the {cell} built in {build.root}")
    layout = db.Layout()
    layout.read(str(build.gds(cell, kit_name)))
    top = layout.cell(cell)
    swap = {"VPW": "VSS", "VSS": "VPW"}
    swapped = 0
    for shape in list(top.shapes(layout.layer(*kit.text_layers["metal1"])).each()):
        if shape.is_text() and shape.text_string in swap:
            shape.text_string = swap[shape.text_string]
            swapped += 1
    assert swapped == 2
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))

    intent = guardring.read_intent(build.root / "designs" / "primitives" / "intent.toml")
    results = {result.ring.name: result for result in guardring.check(kit, path, [ring for ring in intent
                                                                                   if ring.cell == cell])}
    for result in results.values():
        print(result.line)
    metal = kit.names["metal1"]
    assert f"{metal} carries a label of net VSS, not VPW" in results["pwell_tap"].message
    assert f"{metal} carries a label of net VPW, not VSS" in results["substrate"].message
    assert results["isolation"].passed, results["isolation"].message


# Command line

def test_command_line_exit_codes(tmp_path):
    cell, ring = substrate_case()
    cases.write_design(tmp_path, cell, cases.intent_text(("substrate", "substrate", "VSS", "gates")))
    print("running wiscap check on a closed ring")
    run = run_cli("check", cases.DESIGN, "--kit", "sky130", "--only", "guardring", root=tmp_path)
    print(run.stderr)
    assert run.returncode == 0
    assert "guardring: PASS ring substrate of ring_case (substrate, VSS)" in run.stderr

    print("running wiscap check on the same ring with a gap")
    cases.cut(cell, LAYERS, cases.slit(ring.outer, ring.inner, um(0.005), "top"))
    cases.write_gds(cell, tmp_path / "build" / "sky130" / "gds" / f"{cases.CELL}.gds")
    run = run_cli("check", cases.DESIGN, "--kit", "sky130", "--only", "guardring", root=tmp_path)
    print(run.stderr)
    assert run.returncode == 1
    assert "guardring: FAIL ring substrate of ring_case (substrate, VSS): p+ tap is open" in run.stderr
    assert "Traceback" not in run.stderr

    print("running wiscap check with no intent file")
    (tmp_path / "designs" / cases.DESIGN / "intent.toml").unlink()
    run = run_cli("check", cases.DESIGN, "--kit", "sky130", "--only", "guardring", root=tmp_path)
    print(run.stderr)
    assert run.returncode == 1
    assert "no intent file" in run.stderr
