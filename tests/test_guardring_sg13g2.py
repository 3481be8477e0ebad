"""Guard-ring check on SG13G2"""

import json
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import PROJECT, require_tools
from design_folder import write_design, write_gds
from ring_cases import intent_text, rings
from wiscap import kits
from wiscap.checks import LayoutError, guardring
from wiscap.geometry import rect, um

import ring_cases_sg13g2 as cases

KIT = cases.KIT
TAP_LAYERS = ("tap", "metal1")
GAP = um(0.27)
MARKERS = {"HeatTrans": (51, 0), "TEXT": (63, 0), "Metal1 pin": (8, 2), "Metal1 text": (8, 25)}
TAPS = {"substrate": "p+ tap", "nwell": "n+ tap"}
CASES = {"substrate": cases.substrate_case, "nwell": cases.nwell_case}
SETS = {"pair": (cases.nested_pair, cases.PAIR_RINGS), "nbl": (cases.nested_nbl, cases.NBL_RINGS),
        "nwell": (cases.nested_nwell, cases.NWELL_RINGS)}
NBULAY = KIT.layers["isolation"]


def run(tmp_path, cell, *entries, kit=KIT):
    path = write_gds(cell, tmp_path / f"{cell.name}.gds")
    results = guardring.check(kit, path, rings(*entries))
    for result in results:
        print(result.line)
    return {result.ring.name: result for result in results}


def single(kind):
    return (kind, kind, "VDD" if kind == "nwell" else "VSS", "gates")


def outcomes(tmp_path, cell, entries):
    """Each ring's verdict and message, the same whichever order the rings are listed in."""
    found = []
    for listed in (entries, entries[::-1]):
        print(f"checking rings listed as {', '.join(entry[0] for entry in listed)}")
        results = run(tmp_path, cell, *listed)
        found.append({name: (result.passed, result.message) for name, result in results.items()})
    assert found[0] == found[1]
    return found[0]


# Closed rings

def test_closed_nwell_ring_passes(tmp_path):
    print("checking a closed n+ ring in its n-well around a PMOS row")
    cell, _ = cases.nwell_case()
    results = run(tmp_path, cell, single("nwell"))
    assert results["nwell"].passed, results["nwell"].message


def test_closed_nwell_set_passes(tmp_path):
    print("checking the n+ ring of a PMOS row and the p+ ring outside its n-well")
    cell, _ = cases.nested_nwell()
    passed = outcomes(tmp_path, cell, cases.NWELL_RINGS)
    assert all(verdict for verdict, _ in passed.values()), passed


def test_closed_isolation_set_passes(tmp_path):
    print("checking the p+ ring, nBuLay isolation ring and substrate ring of ring_nbl")
    cell, _ = cases.nested_nbl()
    for order in ((0, 1, 2), (2, 0, 1), (1, 2, 0)):
        entries = [cases.NBL_RINGS[index] for index in order]
        print(f"checking rings listed as {', '.join(entry[0] for entry in entries)}")
        results = run(tmp_path, cell, *entries)
        assert all(result.passed for result in results.values()), [result.message for result in results.values()]


def test_isolation_without_nbulay_fails(tmp_path):
    print("drawing the rings of ring_nbl with no nBuLay")
    cell, _ = cases.nested_nbl(isolation=False)
    results = run(tmp_path, cell, *cases.NBL_RINGS)
    assert not results["isolation"].passed
    assert "has no nBuLay under its hole" in results["isolation"].message
    assert "nBuLay (32/0)" in results["isolation"].message
    assert results["pwell_tap"].passed and results["substrate"].passed


# Gaps

@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_marker_layers_leave_a_gap_open(tmp_path, kind):
    print(f"cutting a 0.27 um gap through the Activ and Metal1 of a {kind} ring, then covering it with "
          f"{', '.join(MARKERS)} shapes and a TEXT label as the nmos PCell draws them")
    cell, ring = CASES[kind]()
    gap = cases.gap(ring, GAP)
    cases.cut(cell, TAP_LAYERS, gap)
    layout = cell.layout()
    for number, datatype in MARKERS.values():
        cell.shapes(layout.layer(number, datatype)).insert(gap.enlarged(um(1), um(1)))
    centre = gap.center()
    cell.shapes(layout.layer(*MARKERS["TEXT"])).insert(db.Text("nmos", db.Trans(centre.x, centre.y)))
    results = run(tmp_path, cell, single(kind))
    assert not results[kind].passed
    assert f"{TAPS[kind]} is open" in results[kind].message


# Narrow Activ alone with Metal1 left whole, or Metal1 alone with Activ left whole
BRIDGES = [
    pytest.param("tap", "tap.min_width", 0.0, True, id="activ_at_minimum"),
    pytest.param("tap", "tap.min_width", 0.005, False, id="activ_past_minimum"),
    pytest.param("metal1", "metal1.width", 0.0, True, id="metal1_at_minimum"),
    pytest.param("metal1", "metal1.width", 0.005, False, id="metal1_past_minimum"),
]


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
@pytest.mark.parametrize("name, rule, short, closed", BRIDGES)
def test_bridge_at_the_minimum_width(tmp_path, kind, name, rule, short, closed):
    limit = KIT.rules[rule]
    width = round(limit - short, 3)
    print(f"cutting a 0.27 um gap through the {KIT.names[name]} of a {kind} ring alone and bridging it with "
          f"{width} um of {KIT.names[name]} ({rule} is {limit} um)")
    cell, ring = CASES[kind]()
    gap = cases.gap(ring, GAP)
    cases.cut(cell, [name], gap)
    rect(cell, KIT, name, db.Box(gap.left, gap.bottom, gap.left + um(width), gap.top))
    results = run(tmp_path, cell, single(kind))
    result = results[kind]
    assert result.passed is closed, result.message
    if not closed:
        layer = TAPS[kind] if name == "tap" else KIT.names[name]
        assert f"{layer} is open: narrower than {limit} um" in result.message


# Implant over the n+ tap

@pytest.mark.parametrize("width", [0.005, 0.3])
def test_psd_across_an_nplus_ring_opens_it(tmp_path, width):
    print(f"drawing a {width} um strip of pSD across the top of an n+ ring, so that its Activ there is p+")
    cell, ring = cases.nwell_case()
    rect(cell, KIT, "pplus", cases.gap(ring, um(width), "top"))
    results = run(tmp_path, cell, single("nwell"))
    assert not results["nwell"].passed
    assert "n+ tap is open" in results["nwell"].message


def test_nplus_ring_under_psd_has_no_tap(tmp_path):
    print("covering a whole n+ ring with pSD")
    cell, ring = cases.nwell_case()
    rect(cell, KIT, "pplus", ring.outer.enlarged(um(0.1), um(0.1)))
    results = run(tmp_path, cell, single("nwell"))
    assert "has no n+ tap: the cell has no Activ (1/0) outside pSD (14/0)" in results["nwell"].message


# Rings picked among others

@pytest.mark.parametrize("opened, how", [
    ("pair:inner", "cut"), ("pair:outer", "cut"),
    ("nbl:pwell_tap", "cut"), ("nbl:isolation", "cut"), ("nbl:isolation", "psd"), ("nbl:substrate", "cut"),
    ("nwell:nwell", "cut"), ("nwell:nwell", "psd"), ("nwell:substrate", "cut"),
])
def test_one_open_ring_among_others(tmp_path, opened, how):
    group, name = opened.split(":")
    maker, entries = SETS[group]
    cell, drawn = maker()
    ring = drawn[name]
    gap = cases.gap(ring, um(0.005), "left")
    if how == "cut":
        print(f"cutting a 5 nm gap through the Activ and Metal1 of ring {name} of the {group} set")
        cases.cut(cell, TAP_LAYERS, gap)
    else:
        print(f"drawing a 5 nm strip of pSD across the n+ tap of ring {name} of the {group} set")
        rect(cell, KIT, "pplus", gap)
    found = outcomes(tmp_path, cell, entries)
    for other, (passed, message) in found.items():
        if other == name:
            assert not passed and "tap is open" in message, message
        else:
            assert passed, message


# A row's own Activ is on the tap's layer, under pSD for a PMOS row and without it for an NMOS row,
# and its box holds every gate, so it must never be taken for a ring's loop

def test_substrate_ring_alone_around_a_pmos_row(tmp_path):
    print("declaring only the p+ ring of the ring_nwell set, as protecting the gates")
    cell, _ = cases.nested_nwell()
    results = run(tmp_path, cell, ("substrate", "substrate", "VSS", "gates"))
    assert results["substrate"].passed, results["substrate"].message


def test_isolation_ring_alone_around_an_nmos_row(tmp_path):
    print("declaring only the isolation ring of the ring_nbl set, as protecting the gates")
    cell, _ = cases.nested_nbl()
    results = run(tmp_path, cell, ("isolation", "isolation", "VDD", "gates"))
    assert results["isolation"].passed, results["isolation"].message


# Implied roles

def test_gds_without_psd_gives_nplus_as_all_activ(tmp_path):
    print("loading n+ from a GDS that holds no pSD layer at all: an n+ ring around an NMOS row")
    cell = cases.new_cell()
    cases.nwell(cell, cases.around(cases.block(cell)))
    path = write_gds(cell, tmp_path / "no_psd.gds")
    layout = db.Layout()
    layout.read(str(path))
    assert layout.find_layer(db.LayerInfo(*KIT.layers["pplus"])) is None
    regions = guardring.load(KIT, path, cases.CELL, ["nplus", "tap"])
    print(f"Activ {regions['tap'].area()} and n+ {regions['nplus'].area()} square database units")
    assert not regions["nplus"].is_empty()
    assert (regions["nplus"] ^ regions["tap"]).is_empty()


def test_nplus_is_activ_less_psd(tmp_path):
    print("loading n+ from a GDS with a PMOS row under pSD inside an n+ ring")
    cell, ring = cases.nwell_case()
    path = write_gds(cell, tmp_path / "with_psd.gds")
    regions = guardring.load(KIT, path, cases.CELL, ["nplus", "tap", "pplus"])
    expected = (regions["tap"] - regions["pplus"]).merged()
    assert not (regions["tap"] & regions["pplus"]).is_empty()
    assert (regions["nplus"] ^ expected).is_empty()
    assert regions["nplus"].count() == 1 and regions["nplus"].bbox() == ring.outer


def missing_base(kit):
    kit.implied = {"nplus": ("tap", "nimplant")}
    return "nimplant"


def missing_layer(kit):
    kit.layers = {name: number for name, number in kit.layers.items() if name != "pplus"}
    return "pplus"


@pytest.mark.parametrize("spoil", [missing_base, missing_layer], ids=["implied_base", "kit_layer"])
def test_missing_kit_role_fails(tmp_path, spoil):
    kit = kits.get("sg13g2")
    missing = spoil(kit)
    print(f"checking an n+ ring with a kit that lacks the role {missing}")
    cell, _ = cases.nwell_case()
    path = write_gds(cell, tmp_path / "ring.gds")
    with pytest.raises(LayoutError, match=f"kit sg13g2 has no layer {missing}"):
        guardring.load(kit, path, cases.CELL, ["nplus"])
    results = run(tmp_path, cell, single("nwell"), kit=kit)
    assert results["nwell"].message == f"ring nwell of ring_case: kit sg13g2 has no layer {missing}"


def test_role_that_sg13g2_lacks_fails(tmp_path):
    print("loading the local interconnect role, which SG13G2 does not have")
    cell, _ = cases.nwell_case()
    path = write_gds(cell, tmp_path / "ring.gds")
    with pytest.raises(LayoutError, match="kit sg13g2 has no layer local"):
        guardring.load(KIT, path, cases.CELL, ["tap", "local"])


# Design folder

def test_design_check_on_sg13g2(tmp_path, capsys):
    print("checking the ring_nbl set through a design folder on sg13g2")
    cell, _ = cases.nested_nbl()
    write_design(tmp_path, cell, intent_text(*cases.NBL_RINGS), "rings", "sg13g2")
    passed = guardring.check_design(tmp_path, "rings", "sg13g2", [cases.CELL])
    stderr = capsys.readouterr().err
    print(stderr)
    assert passed
    for name, kind, net, _ in cases.NBL_RINGS:
        assert f"guardring: PASS ring {name} of ring_case ({kind}, {net})" in stderr.splitlines()


# LVS of the built ring_nbl

CONFIG = """\
include = "signoff/primitives_sg13g2.limits.toml"

[library]
cells = ["ring_nbl"]
layout = "gds/{cell}.gds"
schematic = "netlist/{cell}.spice"
parasitics = "c"
"""


def lvs_folder(root, gds, netlist):
    """A folder of its own holding one cell's layout, schematic and a signoff configuration."""
    (root / "signoff").mkdir(parents=True)
    (root / "gds").mkdir()
    (root / "netlist").mkdir()
    shutil.copy(PROJECT / "signoff" / "primitives_sg13g2.limits.toml", root / "signoff")
    shutil.copy(netlist, root / "netlist" / "ring_nbl.spice")
    (root / "signoff" / "ring_nbl.toml").write_text(CONFIG)
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    return root / "gds" / "ring_nbl.gds"


@pytest.mark.parametrize("remove, passes", [(False, True), (True, False)], ids=["with_nbulay", "without_nbulay"])
def test_lvs_of_ring_nbl_without_nbulay(built_sg13g2, tmp_path, remove, passes):
    require_tools("sg13g2")
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert shutil.which("git"), "git is not on PATH"
    target = lvs_folder(tmp_path, built_sg13g2.gds("ring_nbl"),
                        built_sg13g2.root / "build" / "sg13g2" / "netlist" / "ring_nbl.spice")

    # Remove nBuLay from every cell of the built layout
    layout = db.Layout()
    layout.read(str(built_sg13g2.gds("ring_nbl")))
    index = layout.find_layer(db.LayerInfo(*NBULAY))
    assert index is not None, "the built ring_nbl has no nBuLay"
    shapes = sum(cell.shapes(index).size() for cell in layout.each_cell())
    print(f"ring_nbl holds {shapes} nBuLay shapes; {'removing' if remove else 'keeping'} them")
    assert shapes
    if remove:
        layout.clear_layer(index)
    layout.write(str(target))

    print(f"running signoff lvs on ring_nbl in {tmp_path}")
    run = subprocess.run(["signoff", "run", "signoff/ring_nbl.toml", "--only", "lvs"], cwd=tmp_path,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    print(run.stdout + run.stderr)
    report = tmp_path / "build" / "signoff" / "ring_nbl" / "report.json"
    assert report.is_file(), "signoff wrote no report"
    items = {item["name"]: item for item in json.loads(report.read_text())["checks"]["lvs"]["items"]}
    assert set(items) == {"ring_nbl"}
    if passes:
        assert run.returncode == 0
        assert items["ring_nbl"]["status"] == "pass", items["ring_nbl"]["text"]
    else:
        assert run.returncode == 1
        assert items["ring_nbl"]["status"] == "fail"
        assert "the ports VPW and VSS are shorted" in items["ring_nbl"]["text"]
        assert "fail ring_nbl: the ports VPW and VSS are shorted" in run.stdout
