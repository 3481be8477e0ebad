"""Differential pair"""

from wiscap.primitives import PatternError, refuse_unplaced
from wiscap.primitives.row import Group, Row, finger_word


class DiffPair:
    """Two matched devices in a common-centroid row, dummies at both ends, inside a substrate ring."""

    def __init__(self, kit, circuit, name, pair, dummies=(), ring_net=None):
        if len(pair) != 2:
            raise PatternError(f"{name}: a differential pair has two devices, not {len(pair)}")
        first, second = (circuit.device(device) for device in pair)
        dummy_devices = [circuit.device(device) for device in dummies]
        refuse_unplaced(name, circuit, [first, second] + dummy_devices,
                        "name dummies in dummies= and take every other device out of the schematic")

        # Compare the two sides
        differences = [f"{label} {theirs:g}{unit} against {ours:g}{unit}"
                       for label, theirs, ours, unit in (("W", second.width, first.width, " um"),
                                                         ("L", second.length, first.length, " um"),
                                                         (finger_word(second), second.fingers, first.fingers, ""))
                       if theirs != ours]
        if differences:
            raise PatternError(f"{name}: {second.name} differs from {first.name}: {', '.join(differences)}")
        if first.nets["G"] == second.nets["G"]:
            raise PatternError(f"{name}: both sides of the pair have gate {first.nets['G']}")
        if first.fingers % 2:
            raise PatternError(f"{name}: {first.name} has {finger_word(first)}={first.fingers}, "
                               "and the pair needs an even count, two fingers a unit")
        groups = [Group("A", first, first.fingers // 2), Group("B", second, second.fingers // 2)]
        self.row = Row(kit, name, groups, dummy_devices, ring_net or first.nets["B"])

    def build(self, layout):
        return self.row.build(layout)
