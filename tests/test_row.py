"""Common-centroid finger order"""

import klayout.db as db
import pytest

from conftest import CASES
from wiscap import kits, netlist
from wiscap.checks import centroid
from wiscap.netlist import Circuit, Device
from wiscap.primitives import PatternError
from wiscap.primitives.diffpair import DiffPair
from wiscap.primitives.mirror import Mirror
from wiscap.primitives.row import Group, centroid_order

DUMMY = "x"


def groups(*counts):
    return [Group(chr(ord("A") + index), None, count) for index, count in enumerate(counts)]


def centroids(order):
    return {name: sum(i for i, unit in enumerate(order) if unit == name) / order.count(name)
            for name in set(order)}


def fingers_from_gds(path):
    """Gates of a built cell traced to their nets by the centroid check, left to right."""
    gates = centroid.Trace(kits.get("sky130"), path, path.stem).gates()
    assert gates, f"{path}: no gates found"
    return sorted(gates, key=lambda gate: gate.centre[0])


def classify(fingers, sides, source, ring):
    """Name each finger by the side whose gate and drain nets it touches."""
    names = []
    for finger in fingers:
        strips = set(finger.strips)
        if finger.gate == ring and source in strips:
            names.append(DUMMY)
            continue
        match = [name for name, (gate, drain) in sides.items() if finger.gate == gate and strips == {source, drain}]
        names.append(match[0] if len(match) == 1 else "?")
    return "".join(names)


def check_centroids(fingers, found):
    position = {}
    for finger, name in zip(fingers, found):
        position.setdefault(name, []).append(finger.centre[0])
    middle = {name: float(sum(xs) / len(xs)) for name, xs in position.items()}
    print(f"gate centroids in nm: {middle}")
    assert abs(middle["A"] - middle["B"]) <= 5
    assert abs(middle["A"] - middle[DUMMY]) <= 5


@pytest.mark.parametrize("counts, expected", [((2, 2), "ABBA"), ((4, 4), "ABBABAAB")], ids=["2-2", "4-4"])
def test_equal_counts(counts, expected):
    print(f"ordering units {counts}")
    order = centroid_order(groups(*counts))
    assert "".join(order) == expected
    middle = centroids(order)
    assert middle["A"] == middle["B"] == (len(order) - 1) / 2


@pytest.mark.parametrize("counts", [(2, 4), (4, 2), (2, 2), (4, 4), (2, 6), (6, 2), (4, 8), (8, 4), (1, 2), (2, 1)],
                         ids=lambda counts: "-".join(map(str, counts)))
def test_centroids_meet_at_centre(counts):
    print(f"ordering units {counts} and its mirror")
    for ordered in (counts, counts[::-1]):
        order = centroid_order(groups(*ordered))
        assert len(order) == sum(counts)
        assert [order.count(name) for name in "AB"] == list(ordered)
        middle = centroids(order)
        assert middle["A"] == pytest.approx(middle["B"]), f"{ordered}: {''.join(order)}"
        assert middle["A"] == pytest.approx((len(order) - 1) / 2)


@pytest.mark.parametrize("counts", [(1, 3), (3, 1), (1, 1), (3, 5)], ids=lambda counts: "-".join(map(str, counts)))
def test_odd_counts_refused(counts):
    print(f"ordering units {counts}, which cannot share a centroid")
    with pytest.raises(PatternError) as caught:
        centroid_order(groups(*counts))
    message = str(caught.value)
    assert "double the fingers" in message and "two rows" in message


ROWS = {
    "diffpair": {"devices": (("A", "XMA"), ("B", "XMB")), "order": "ABBABAAB",
                 "nets": {"A": ("INP", "DP"), "B": ("INN", "DN")}, "source": "TAIL"},
    "mirror": {"devices": (("A", "XMR"), ("B", "XMO")), "order": "BABBAB",
               "nets": {"A": ("IN", "IN"), "B": ("IN", "OUT")}, "source": "VSS"},
}


@pytest.mark.parametrize("cell", sorted(ROWS))
def test_finger_order_in_gds(built, cell):
    print(f"reading the finger order of {cell}.gds")
    row = ROWS[cell]
    fingers = fingers_from_gds(built.gds(cell))
    circuit = netlist.read_cell(built.root / "build/sky130/netlist" / f"{cell}.spice", cell)
    groups_of_cell = [Group(name, circuit.device(device), circuit.device(device).fingers // 2)
                      for name, device in row["devices"]]
    order = "".join(centroid_order(groups_of_cell))
    assert order == row["order"]

    found = classify(fingers, row["nets"], source=row["source"], ring="VSS")
    assert found == DUMMY + "".join(unit * 2 for unit in order) + DUMMY
    check_centroids(fingers, found)


def nfet(name, gate, drain, width, fingers, length=0.5, source="TAIL", body="VSS", model="nfet_01v8"):
    return Device(name, model, {"D": drain, "G": gate, "S": source, "B": body}, {"W": width, "L": length, "NF": fingers})


def pair_circuit(second_width=16, second_gate="INN", fingers=8, second_length=0.5, second_fingers=None, dummies=()):
    devices = [nfet("XMA", "INP", "DP", 16, fingers),
               nfet("XMB", second_gate, "DN", second_width, fingers if second_fingers is None else second_fingers,
                    second_length)] + list(dummies)
    return Circuit("DIFFPAIR", ["INP", "INN", "DP", "DN", "TAIL", "VSS"], {d.name: d for d in devices})


def dummy_pair(**changes):
    """Two dummies of the pair, the first with the given changes to its nets, size or model."""
    first = dict(name="XD1", gate="VSS", drain="TAIL", width=2, fingers=1)
    first.update(changes)
    return (nfet(**first), nfet("XD2", "VSS", "TAIL", 2, 1))


@pytest.mark.parametrize("case, circuit, words", [
    ("unequal widths", pair_circuit(second_width=8), "XMB differs from XMA: W 8 um against 16 um"),
    ("one gate net", pair_circuit(second_gate="INP"), "both sides"),
    ("odd nf", pair_circuit(fingers=3),
     "XMA has nf=3, and the pair needs an even count, two fingers a unit"),
], ids=["width", "gate", "odd_nf"])
def test_diffpair_refuses_mismatch(tmp_path, case, circuit, words):
    print(f"building a diffpair with {case}")
    kit = kits.get("sky130", tmp_path)
    with pytest.raises(PatternError, match=words):
        DiffPair(kit, circuit, "diffpair", pair=("XMA", "XMB"))
    assert not (tmp_path / "devices").exists()


# Messages that give the values that differ

@pytest.mark.parametrize("circuit, pair, words", [
    (pair_circuit(second_length=0.6), ("XMA", "XMB"), "XMB differs from XMA: L 0.6 um against 0.5 um"),
    (pair_circuit(second_length=0.6), ("XMB", "XMA"), "XMA differs from XMB: L 0.5 um against 0.6 um"),
    (pair_circuit(second_width=8), ("XMB", "XMA"), "XMA differs from XMB: W 16 um against 8 um"),
    (pair_circuit(second_fingers=4), ("XMA", "XMB"), "XMB differs from XMA: nf 4 against 8"),
    (pair_circuit(second_width=8, second_length=0.6, second_fingers=4), ("XMA", "XMB"),
     "XMB differs from XMA: W 8 um against 16 um, L 0.6 um against 0.5 um, nf 4 against 8"),
    (pair_circuit(dummies=dummy_pair(length=0.6)), ("XMA", "XMB"), "XD1 differs from XMA: L 0.6 um against 0.5 um"),
    (pair_circuit(dummies=dummy_pair(model="nfet_01v8_lvt")), ("XMA", "XMB"),
     "XD1 differs from XMA: model nfet_01v8_lvt against nfet_01v8"),
    (pair_circuit(dummies=dummy_pair(width=3)), ("XMA", "XMB"),
     "XD1 differs from XMA: finger width W/nf 3 um against 2 um"),
    (pair_circuit(dummies=dummy_pair(body="VDD")), ("XMA", "XMB"), "body of XD1 is VDD, not the ring's net VSS"),
    (pair_circuit(dummies=dummy_pair(width=4, fingers=2)), ("XMA", "XMB"), "dummy XD1 has nf=2, and must have nf=1"),
    (pair_circuit(dummies=dummy_pair(gate="INP")), ("XMA", "XMB"),
     "dummy XD1 has gate INP, and must have it on the ring's net VSS"),
    (pair_circuit(dummies=dummy_pair(drain="DP", source="DN")), ("XMA", "XMB"),
     "dummy XD1 has drain DP and source DN, and must touch the source net TAIL"),
    (pair_circuit(dummies=dummy_pair()[:1]), ("XMA", "XMB"), "the row takes dummies in pairs, one half for each end, and has 1 of them"),
], ids=["l", "l_swapped", "w_swapped", "nf", "all_three", "dummy_l", "dummy_model", "dummy_finger_width",
        "dummy_body", "dummy_nf", "dummy_gate", "dummy_off_source", "odd_dummies"])
def test_messages_give_the_values(tmp_path, circuit, pair, words):
    dummies = [name for name in circuit.devices if name.startswith("XD")]
    print(f"building a diffpair of {pair} with dummies {dummies}, which should fail with '{words}'")
    with pytest.raises(PatternError) as caught:
        DiffPair(kits.get("sky130", tmp_path), circuit, "diffpair", pair=pair, dummies=dummies)
    print(caught.value)
    assert str(caught.value).startswith(f"diffpair: {words}")
    assert not (tmp_path / "devices").exists()


def test_ng_is_named_as_written(tmp_path):
    print("building a diffpair whose devices give their finger count as ng, as SG13G2 schematics do")
    circuit = pair_circuit(fingers=3)
    for device in circuit.devices.values():
        device.params["NG"] = device.params["NF"]
    with pytest.raises(PatternError, match="XMA has ng=3, and the pair needs an even count"):
        DiffPair(kits.get("sky130", tmp_path), circuit, "diffpair", pair=("XMA", "XMB"))


@pytest.mark.parametrize("name, words", [
    ("MMA", "DIFFPAIR: the schematic has no device MMA; its netlist name is XMA, from the element letter that "
            "xschem writes"),
    ("XMC", "DIFFPAIR: the schematic has no device XMC; its devices are XMA, XMB"),
], ids=["prefix", "absent"])
def test_unknown_device_names_the_netlist_names(tmp_path, name, words):
    print(f"building a diffpair of {name} and XMB")
    with pytest.raises(netlist.NetlistError) as caught:
        DiffPair(kits.get("sky130", tmp_path), pair_circuit(), "diffpair", pair=(name, "XMB"))
    print(caught.value)
    assert str(caught.value) == words


# Devices that the layout was not told to place

def unplaced_cell(cell):
    return netlist.read_cell(CASES / "unplaced_devices.spice", cell)


def test_pair_refuses_a_dummy_left_out(tmp_path):
    print("building pair_extra, whose third dummy XD3 is not named in dummies=")
    with pytest.raises(PatternError) as caught:
        DiffPair(kits.get("sky130", tmp_path), unplaced_cell("pair_extra"), "pair_extra", pair=("XMA", "XMB"),
                 dummies=("XD1", "XD2"))
    print(caught.value)
    assert str(caught.value).startswith("pair_extra: the schematic holds XD3 (nfet_01v8), which the layout does not "
                                        "place; name dummies in dummies=")
    assert not (tmp_path / "devices").exists()


def test_mirror_refuses_an_output_left_out(tmp_path):
    kit = kits.get("sky130", tmp_path)
    print("building mirror_extra with XMO alone, leaving out XMO2")
    with pytest.raises(PatternError) as caught:
        Mirror(kit, unplaced_cell("mirror_extra"), "mirror_extra", reference="XMR", outputs=("XMO",),
               dummies=("XD1", "XD2"))
    print(caught.value)
    assert str(caught.value).startswith("mirror_extra: the schematic holds XMO2 (nfet_01v8), which the layout does "
                                        "not place")

    print("building it again with both outputs named, which must be taken")
    Mirror(kit, unplaced_cell("mirror_extra"), "mirror_extra", reference="XMR", outputs=("XMO", "XMO2"),
           dummies=("XD1", "XD2"))

    print("building it with no dummies named")
    with pytest.raises(PatternError, match="holds XD1 \\(nfet_01v8\\), XD2 \\(nfet_01v8\\), XMO2 \\(nfet_01v8\\), "):
        Mirror(kit, unplaced_cell("mirror_extra"), "mirror_extra", reference="XMR", outputs=("XMO",))
    assert not (tmp_path / "devices").exists()


def test_mirror_refuses_undiode_reference(tmp_path):
    print("building a mirror whose reference is not diode-connected")
    with pytest.raises(PatternError, match="diode"):
        Mirror(kits.get("sky130", tmp_path), pair_circuit(), "mirror", reference="XMA", outputs=("XMB",))


def test_mirror_refuses_odd_units(tmp_path):
    print("building a mirror of one unit against three")
    circuit = pair_circuit()
    reference, output = circuit.device("XMA"), circuit.device("XMB")
    reference.nets["D"] = reference.nets["G"] = output.nets["G"] = "IN"
    reference.params.update(W=4, NF=2)
    output.params.update(W=12, NF=6)
    mirror = Mirror(kits.get("sky130", tmp_path), circuit, "mirror", reference="XMA", outputs=("XMB",))
    with pytest.raises(PatternError, match="double the fingers"):
        mirror.build(db.Layout())
    assert not (tmp_path / "devices").exists()
