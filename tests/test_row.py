"""Common-centroid finger order"""

import klayout.db as db
import pytest

from wiscap import kits, netlist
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
    """Trace each gate of a built cell to its nets, left to right, with gate x in dbu."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(name, number, datatype):
        return extractor.make_polygon_layer(layout.layer(number, datatype), name)

    # Collect layers from diffusion up to met2 and their labels
    diff = polygons("diff", 65, 20)
    poly = polygons("poly", 66, 20)
    tap = polygons("tap", 65, 44)
    stack = [polygons(name, number, datatype)
             for name, number, datatype in (("licon", 66, 44), ("li1", 67, 20), ("mcon", 67, 44),
                                            ("met1", 68, 20), ("via1", 68, 44), ("met2", 69, 20))]
    licon, li1, mcon, met1, via1, met2 = stack
    labels = {"met1": extractor.make_text_layer(layout.layer(68, 16), "met1_label"),
              "met2": extractor.make_text_layer(layout.layer(69, 16), "met2_label")}

    # Extract one device per gate
    gate = poly & diff
    source_drain = diff - poly
    extractor.register(gate, "gate")
    extractor.register(source_drain, "source_drain")
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                              {"SD": source_drain, "G": gate, "P": poly})

    # Connect and name the nets
    for layer in (source_drain, poly, tap, *stack):
        extractor.connect(layer)
    for lower, upper in ((source_drain, licon), (poly, licon), (tap, licon), (licon, li1), (li1, mcon),
                         (mcon, met1), (met1, via1), (via1, met2), (met1, labels["met1"]),
                         (met2, labels["met2"])):
        extractor.connect(lower, upper)
    extractor.extract_netlist()

    fingers = []
    for circuit in extractor.netlist().each_circuit():
        for device in circuit.each_device():
            nets = {terminal: device.net_for_terminal(terminal).expanded_name() for terminal in ("S", "G", "D")}
            fingers.append((round(device.trans.disp.x / layout.dbu), nets))
    assert fingers, f"{path}: no gates found"
    return sorted(fingers, key=lambda finger: finger[0])


def classify(fingers, sides, source, ring):
    """Name each finger by the side whose gate and drain nets it touches."""
    names = []
    for _, nets in fingers:
        strips = {nets["S"], nets["D"]}
        if nets["G"] == ring and source in strips:
            names.append(DUMMY)
            continue
        match = [name for name, (gate, drain) in sides.items() if nets["G"] == gate and strips == {source, drain}]
        names.append(match[0] if len(match) == 1 else "?")
    return "".join(names)


def check_centroids(fingers, found):
    position = {}
    for (x, _), name in zip(fingers, found):
        position.setdefault(name, []).append(x)
    middle = {name: sum(xs) / len(xs) for name, xs in position.items()}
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
