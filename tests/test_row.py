"""Common-centroid finger order"""

import klayout.db as db
import pytest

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


def pair_circuit(second_width=16, second_gate="INN", fingers=8):
    def nfet(name, gate, drain, width, nf):
        return Device(name, "nfet_01v8", {"D": drain, "G": gate, "S": "TAIL", "B": "VSS"},
                      {"W": width, "L": 0.5, "NF": nf})
    devices = [nfet("XMA", "INP", "DP", 16, fingers), nfet("XMB", second_gate, "DN", second_width, fingers)]
    return Circuit("DIFFPAIR", ["INP", "INN", "DP", "DN", "TAIL", "VSS"], {d.name: d for d in devices})


@pytest.mark.parametrize("case, circuit, words", [
    ("unequal widths", pair_circuit(second_width=8), "differ in W"),
    ("one gate net", pair_circuit(second_gate="INP"), "both sides"),
    ("odd nf", pair_circuit(fingers=3), "even"),
], ids=["width", "gate", "odd_nf"])
def test_diffpair_refuses_mismatch(tmp_path, case, circuit, words):
    print(f"building a diffpair with {case}")
    kit = kits.get("sky130", tmp_path)
    with pytest.raises(PatternError, match=words):
        DiffPair(kit, circuit, "diffpair", pair=("XMA", "XMB"))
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
