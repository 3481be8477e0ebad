"""Common-centroid MIM capacitor array"""

import dataclasses
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import CASES, PROJECT
from wiscap import kits, netlist
from wiscap.checks import IntentError, centroid, guardring
from wiscap.cli import load_design, write_gds
from wiscap.geometry import um
from wiscap.primitives import PatternError
from wiscap.primitives.caparray import CapArray, landing, plan_channels
from wiscap.primitives.row import Group, centroid_order

import ring_cases

KIT = kits.get("sky130")
CELL = "caparray"
GROUPS = {"CA": 2, "CB": 2, "CC": 4}
ORDER = ["CC", "CA", "CB", "CC", "CC", "CB", "CA", "CC"]
CHANNELS = {"up": ["DUM", "CC", "CA", "DUM"], "down": ["DUM", "CC", "CB", "DUM"]}
INTENT = PROJECT / "designs" / "primitives" / "intent.toml"
NETLIST = "build/sky130/netlist/caparray.spice"
MODEL = "cap_mim_m3_1"

# Eight units between two end dummies, under and over a full row of dummies
COLUMNS, ROWS = 10, 3
RING = 22

# Allow 0.1 % of a unit with its wiring, rounded down to 140 fF
WIRING_SPREAD_FF = 0.14


def draw(kit, circuit):
    """The caparray cell drawn by the primitives design from a circuit."""
    layout = db.Layout()
    layout.dbu = kit.dbu
    return layout, load_design(PROJECT, "primitives").draw(kit, CELL, circuit, layout)


def unit(name, top, bottom="BOT", width=7.6, length=7.6):
    return f"{name} {top} {bottom} sky130_fd_pr__{MODEL} W={width} L={length} m=1"


def write_netlist(built, path, drop=(), extra=(), changes=None, width=None, length=None):
    """The built caparray netlist with units dropped, added or rewritten, read back as a circuit."""
    changes = changes or {}
    lines = []
    for line in (built.root / NETLIST).read_text().splitlines():
        words = line.split()
        name = words[0] if words else ""
        if name in drop:
            continue
        if name.lower() == ".ends":
            lines += extra
        line = changes.get(name, line)
        if width is not None and name.startswith("X"):
            line = re.sub(r"\bW=\S+", f"W={width}", line)
        if length is not None and name.startswith("X"):
            line = re.sub(r"\bL=\S+", f"L={length}", line)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return netlist.read_cell(path, CELL)


def plate_sites(path):
    """Centres of the capm (89/44) plates of a GDS, as (x, y) in dbu."""
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*KIT.layers["mim"])
    assert index is not None, f"{path}: no capm layer"
    region = db.Region(layout.cell(CELL).begin_shapes_rec(index)).merged()
    return {(polygon.bbox().center().x, polygon.bbox().center().y) for polygon in region.each()}


def matched_sets():
    return [match for match in centroid.read_intent(INTENT) if match.cell == CELL]


def substrate_rings():
    return [ring for ring in guardring.read_intent(INTENT) if ring.cell == CELL]


def centroid_check(path):
    result, = centroid.check(KIT, path, matched_sets())
    print(result.line)
    return result


def ring_check(path, rings):
    results = guardring.check(KIT, path, rings)
    for result in results:
        print(result.line)
    return results


@pytest.fixture(scope="session")
def extracted_caparray(built):
    """The built caparray extracted by signoff in the session's copy of the project."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    shutil.copytree(PROJECT / "signoff", built.root / "signoff", dirs_exist_ok=True)
    print(f"extracting caparray in {built.root}")
    extraction = subprocess.run(["signoff", "extract", "signoff/primitives_sky130.toml", CELL,
                                 "--to", "build/sky130/extracted"],
                                cwd=built.root, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    assert extraction.returncode == 0, f"signoff extract failed:\n{extraction.stdout}{extraction.stderr}"
    path = built.root / "build" / "sky130" / "extracted" / f"{CELL}.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path


# Missing units

def test_built_array_passes(built):
    print(f"checking the plates and centroids of the caparray built in {built.root}")
    sites = plate_sites(built.gds(CELL))
    assert len(sites) == COLUMNS * ROWS
    assert centroid_check(built.gds(CELL)).passed


def test_missing_unit_leaves_its_site_empty(built, tmp_path):
    print("drawing the caparray from a netlist without XCA2")
    circuit = write_netlist(built, tmp_path / f"{CELL}.spice", drop=("XCA2",))
    assert "XCA2" not in circuit.devices

    # Draw from the session's device cache, so that Magic does not run again
    kit = kits.get("sky130", built.root / "build")
    layout, block = draw(kit, circuit)
    gds = tmp_path / f"{CELL}.gds"
    write_gds(layout, block.cell, gds)

    # Find the empty site on the grid of the plates
    sites = plate_sites(gds)
    xs = sorted({x for x, _ in sites})
    ys = sorted({y for _, y in sites})
    empty = [(xs.index(x), ys.index(y)) for x in xs for y in ys if (x, y) not in sites]
    print(f"{len(sites)} plates on {len(xs)} columns and {len(ys)} rows; empty (column, row): {empty}")
    assert len(sites) == COLUMNS * ROWS - 1
    assert (len(xs), len(ys)) == (COLUMNS, ROWS)
    assert len(empty) == 1
    column, row = empty[0]
    assert row == 1
    assert ORDER[column - 1] == "CA"

    result = centroid_check(gds)
    assert not result.passed
    assert "group A is missing 1 of 2 units: it has 1 top plate" in result.reasons


# Schematics the array refuses

@pytest.mark.parametrize("drop, extra, changes, words", [
    (("XD22",), (), None, f"the dummy ring holds {RING} units; the schematic has 21"),
    ((), (unit("XD23", "DUM", "DUM"),), None, f"the dummy ring holds {RING} units; the schematic has 23"),
    ((), (), {"XCB1": unit("XCB1", "CB", width=7.0)},
     "XCB1 differs from XCA1: W by L 7 by 7.6 um against 7.6 by 7.6 um; units must be equal"),
    ((), (), {"XCA1": unit("XCA1", "CA", length=7.0)},
     "XCA2 differs from XCA1: W by L 7.6 by 7.6 um against 7.6 by 7 um; units must be equal"),
    ((), (), {"XCB1": unit("XCB1", "CB").replace(MODEL, "cap_mim_m4_2")},
     "XCB1 differs from XCA1: model cap_mim_m4_2 against cap_mim_m3_1; units must be equal"),
    ((), (), {"XCA2": unit("XCA2", "BOT", "CA")}, "XCA2 joins BOT and CA, which no group or dummy does"),
    ((), (unit("XCA3", "CA"),), None, "the schematic has 3 units on CA, the array 2"),
], ids=["21_dummies", "23_dummies", "unequal_size", "unequal_size_first", "other_model", "top_on_bot",
        "3_on_ca"])
def test_schematic_refused(built, tmp_path, drop, extra, changes, words):
    print(f"building the caparray from a netlist that should fail with '{words}'")
    circuit = write_netlist(built, tmp_path / f"{CELL}.spice", drop, extra, changes)
    with pytest.raises(PatternError) as caught:
        CapArray(KIT, circuit, CELL, GROUPS, bottom="BOT", dummy="DUM")
    print(caught.value)
    assert str(caught.value) == f"{CELL}: {words}"


def test_device_not_placed_is_refused(tmp_path):
    path = CASES / "unplaced_devices.spice"
    print(f"building array_extra of {path.name}, which holds a transistor beside its MIM units")
    circuit = netlist.read_cell(path, "array_extra")
    kit = kits.get("sky130", tmp_path)
    with pytest.raises(PatternError) as caught:
        CapArray(kit, circuit, "array_extra", {"CA": 2, "CB": 2}, bottom="BOT", dummy="DUM")
    print(caught.value)
    assert str(caught.value) == ("array_extra: the schematic holds XM1 (nfet_01v8), which the layout does not place; "
                                 "the array places MIM units only")

    print("building it again without the transistor, which must be taken")
    del circuit.devices["XM1"]
    CapArray(kit, circuit, "array_extra", {"CA": 2, "CB": 2}, bottom="BOT", dummy="DUM")
    assert not (tmp_path / "devices").exists()


UNBALANCED = [
    ({"CA": 1, "CB": 1, "CC": 2}, ("XCA2", "XCB2", "XCC3", "XCC4"), ()),
    ({"CA": 2, "CB": 2, "CC": 3}, ("XCC4",), ()),
    ({"CA": 2, "CB": 2, "CC": 2}, ("XCC3", "XCC4"), ()),
    ({"CA": 1, "CB": 3}, ("XCA2", "XCC1", "XCC2", "XCC3", "XCC4"), (unit("XCB3", "CB"),)),
]
UNBALANCED_IDS = ["1-1-2", "2-2-3", "2-2-2", "1-3"]
TAKES = "the array takes two groups of one even count and at most one group of twice that count"


@pytest.mark.parametrize("groups", [groups for groups, _, _ in UNBALANCED], ids=UNBALANCED_IDS)
def test_plan_refuses_unbalanced_counts(groups):
    print(f"planning channels for {groups}")
    order = [net for net, count in groups.items() for _ in range(count)]
    with pytest.raises(PatternError, match=TAKES):
        plan_channels(groups, order, "DUM")


@pytest.mark.parametrize("groups, drop, extra", [
    *UNBALANCED,
], ids=UNBALANCED_IDS)
def test_array_refuses_unbalanced_counts(built, tmp_path, groups, drop, extra):
    print(f"building the caparray with groups {groups}")
    circuit = write_netlist(built, tmp_path / f"{CELL}.spice", drop, extra)
    with pytest.raises(PatternError) as caught:
        CapArray(KIT, circuit, CELL, groups, bottom="BOT", dummy="DUM")
    print(caught.value)
    assert str(caught.value).startswith(f"{CELL}: ")
    assert TAKES in str(caught.value)


# Unit size against the kit

@pytest.mark.parametrize("width", [1.9, 30.5])
def test_unit_size_fails_before_magic(built, no_magic, tmp_path, width):
    print(f"drawing the caparray of {MODEL} units W={width:g} with magic unreachable")
    circuit = write_netlist(built, tmp_path / f"{CELL}.spice", width=width)
    with pytest.raises(kits.DeviceSizeError) as caught:
        draw(no_magic, circuit)
    print(caught.value)
    assert not isinstance(caught.value, kits.GeneratorError)
    assert f"W = {width:g} um lies outside the kit's 2.0 to 30.0 um" in str(caught.value)
    assert not (tmp_path / "build" / "devices").exists()


STEPS = "cannot be drawn exactly, since the generator draws whole steps of 0.01 um"


@pytest.mark.parametrize("width, length, words", [
    (1.99, 7.6, "W = 1.99 um lies outside the kit's 2.0 to 30.0 um"),
    (7.6, 1.99, "L = 1.99 um lies outside the kit's 2.0 to 30.0 um"),
    (2.195, 7.6, f"W = 2.195 um {STEPS}; use W = 2.19 or 2.20 um"),
    (7.6, 7.605, f"L = 7.605 um {STEPS}; use L = 7.60 or 7.61 um"),
    (2.003, 7.6, f"W = 2.003 um {STEPS}; use W = 2.00 or 2.01 um"),
], ids=["below_smallest_w", "below_smallest_l", "odd_5nm_w", "odd_5nm_l", "off_5nm_grid"])
def test_unit_size_refused_by_the_array(built, no_magic, tmp_path, width, length, words):
    print(f"making the caparray of {MODEL} units W={width:g} L={length:g} with magic unreachable")
    circuit = write_netlist(built, tmp_path / f"{CELL}.spice", width=width, length=length)
    with pytest.raises(kits.DeviceSizeError) as caught:
        CapArray(no_magic, circuit, CELL, GROUPS, bottom="BOT", dummy="DUM")
    print(caught.value)
    assert str(caught.value) == f"{MODEL}: {words}"
    assert not (tmp_path / "build" / "devices").exists()


@pytest.mark.parametrize("width, length", [(2.0, 7.6), (2.0, 2.0)])
def test_limit_size_reaches_magic(built, no_magic, tmp_path, width, length):
    # Prove the PATH trick hides magic, so the size cases above really stop first
    print(f"drawing the caparray of {MODEL} units W={width:g} L={length:g} with magic unreachable")
    circuit = write_netlist(built, tmp_path / f"{CELL}.spice", width=width, length=length)
    with pytest.raises(kits.GeneratorError, match="magic"):
        draw(no_magic, circuit)
    assert not (tmp_path / "build" / "devices").exists()


@pytest.mark.parametrize("width, length", [(2.0, 7.6), (30.0, 7.6), (2.0, 2.0), (30.0, 30.0), (7.6, 30.0),
                                           (2.01, 29.99)])
def test_limit_size_passes(width, length):
    print(f"checking {MODEL} W={width:g} L={length:g} at the limit")
    KIT.check_capacitor(MODEL, width, length)


# Via4 landings on small top plates

# One axis of the top plates of the 2.0 um unit, whose four cuts Magic reads as a contact 1.52 um wide,
# and of the 2.5 um unit, whose five cuts it reads as 1.92 um wide, in dbu
PAD, PIECE = 1180, 320
PLATE_2_0 = dict(low=-1535, high=75, middle=-730, contact_low=-1490, contact_high=30)
PLATE_2_5 = dict(low=-1785, high=325, middle=-730, contact_low=-1690, contact_high=230)


@pytest.mark.parametrize("plate, toward, centre", [
    (PLATE_2_5, 1, -730),
    (PLATE_2_0, -1, -1535 + PAD // 2),
    (PLATE_2_0, 1, 75 - PAD // 2),
], ids=["middle", "flush_low", "flush_high"])
def test_via4_lands_where_the_contact_stays_wide(plate, toward, centre):
    print(f"landing a via4 pad of {PAD} dbu on the plate {plate} toward {toward}")
    landed = landing(**plate, pad=PAD, piece=PIECE, toward=toward)
    print(f"centred at {landed}")
    assert landed == centre
    pieces = (landed - PAD // 2 - plate["contact_low"], plate["contact_high"] - landed - PAD // 2)
    assert all(width <= 0 or width >= PIECE for width in pieces), pieces


def test_via4_without_a_landing_is_none():
    print("landing a via4 pad on a plate whose contact leaves a sliver on either placement")
    assert landing(-700, 700, 0, -700, 700, PAD, PIECE, 1) is None


# Channels

def positions(order, net):
    return [position for position, name in enumerate(order) if name == net]


def test_channels_of_the_cell():
    print(f"planning the channels of groups {GROUPS}")
    order = centroid_order([Group(net, None, count) for net, count in GROUPS.items()])
    assert order == ORDER
    direction, channels = plan_channels(GROUPS, order, "DUM")
    sides = {net: [direction[position] for position in positions(order, net)] for net in GROUPS}
    print(f"straps: {sides}; channels: {channels}")
    assert sides == {"CA": ["up", "up"], "CB": ["down", "down"], "CC": ["up", "down", "down", "up"]}
    assert channels == CHANNELS


@pytest.mark.parametrize("names", [("CB", "CA", "CC"), ("CB", "CC", "CA"), ("CC", "CA", "CB")],
                         ids=lambda names: "-".join(names))
def test_channels_in_another_order(names):
    groups = {net: GROUPS[net] for net in names}
    print(f"planning the channels of groups {groups}")
    order = centroid_order([Group(net, None, count) for net, count in groups.items()])
    direction, channels = plan_channels(groups, order, "DUM")
    print(f"order: {' '.join(order)}; channels: {channels}")
    centre = (len(order) - 1) / 2
    for net in groups:
        assert sum(positions(order, net)) / groups[net] == centre, net

    # Give each small group one channel and send its straps there
    signal = {side: tracks[1:-1] for side, tracks in channels.items()}
    assert [tracks[0] for tracks in signal.values()] == ["CC", "CC"]
    assert sorted(tracks[1] for tracks in signal.values()) == ["CA", "CB"]
    for side, tracks in signal.items():
        assert {direction[position] for position in positions(order, tracks[1])} == {side}
    large = positions(order, "CC")
    assert [direction[position] for position in large] == ["up", "down", "down", "up"]


# Guard ring around the plates

def test_ring_protects_plates(built):
    print("checking the caparray's ring as declared, around plates")
    rings = substrate_rings()
    assert [ring.protects for ring in rings] == ["plates"]
    assert all(result.passed for result in ring_check(built.gds(CELL), rings))


def test_ring_around_gates_finds_none(built):
    print("checking the caparray's ring declared around gates")
    rings = [dataclasses.replace(ring, protects="gates") for ring in substrate_rings()]
    result, = ring_check(built.gds(CELL), rings)
    assert not result.passed
    assert "has nothing to enclose: the cell has no gates" in result.message


def test_rings_of_both_kinds_refused(tmp_path):
    print("reading an intent whose rings of caparray protect both gates and plates")
    path = tmp_path / "intent.toml"
    path.write_text(ring_cases.intent_text(("inner", "substrate", "VSS", "plates"),
                                           ("outer", "substrate", "VSS", "gates"), cell=CELL))
    with pytest.raises(IntentError) as caught:
        guardring.read_intent(path)
    print(caught.value)
    assert f"rings of {CELL} protect both gates and plates; a cell holds one kind" in str(caught.value)


def test_cut_ring_is_open(built, tmp_path):
    print("cutting 1 um of tap, li1 and met1 out of the right side of the caparray's ring")
    layout = db.Layout()
    layout.read(str(built.gds(CELL)))
    cell = layout.cell(CELL)
    tap = db.Region(cell.shapes(layout.layer(*KIT.layers["tap"]))).merged()
    assert tap.count() == 1, "expected one tap ring in the top cell"
    outer = tap.bbox()
    width = um(KIT.rules["tap.width"])
    ring_cases.cut(cell, ("tap", "local", "metal1"), ring_cases.slit(outer, outer.enlarged(-width, -width), um(1)))
    gds = tmp_path / f"{CELL}.gds"
    write_gds(layout, cell, gds)
    result, = ring_check(gds, substrate_rings())
    assert not result.passed
    assert "is open" in result.message


# Wiring per unit

def farads(value):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    if value[-1].lower() in scale:
        return float(value[:-1]) * scale[value[-1].lower()]
    return float(value)


def wiring_per_unit(path):
    """Capacitance in fF from each group's net to every other net, divided by the group's units."""
    total = dict.fromkeys(GROUPS, 0.0)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue

        # Count a piece NET__x as part of NET
        first, second = (name.split("__")[0] for name in words[1:3])
        if first == second:
            continue
        for net in (first, second):
            if net in total:
                total[net] += farads(words[3]) * 1e15
    return {net: total[net] / GROUPS[net] for net in GROUPS}


def test_wiring_alike_per_unit(extracted_caparray):
    print(f"summing the wiring of each group in {extracted_caparray}")
    wiring = wiring_per_unit(extracted_caparray)
    mean = sum(wiring.values()) / len(wiring)
    print("wiring per unit: " + ", ".join(f"{net} {value:.4f} fF" for net, value in wiring.items())
          + f"; mean {mean:.4f} fF")
    assert all(value > 0 for value in wiring.values()), wiring
    worst = max(abs(value - mean) for value in wiring.values())
    assert worst <= WIRING_SPREAD_FF, f"per-unit wiring {wiring} strays {worst:.4f} fF from its mean"
