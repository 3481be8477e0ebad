"""Differential pair"""

from wiscap.primitives import PatternError
from wiscap.primitives.row import Group, Row


class DiffPair:
    """Two matched devices in a common-centroid row, dummies at both ends, inside a substrate ring."""

    def __init__(self, kit, circuit, name, pair, dummies=(), ring_net=None):
        if len(pair) != 2:
            raise PatternError(f"{name}: a differential pair has two devices, not {len(pair)}")
        first, second = (circuit.device(device) for device in pair)
        if (first.width, first.length, first.fingers) != (second.width, second.length, second.fingers):
            raise PatternError(f"{name}: {first.name} and {second.name} differ in W, L or nf")
        if first.nets["G"] == second.nets["G"]:
            raise PatternError(f"{name}: both sides of the pair have gate {first.nets['G']}")
        if first.fingers % 2:
            raise PatternError(f"{name}: nf of {first.name} must be even, two fingers a unit")
        groups = [Group("A", first, first.fingers // 2), Group("B", second, second.fingers // 2)]
        self.row = Row(kit, name, groups, [circuit.device(device) for device in dummies],
                       ring_net or first.nets["B"])

    def build(self, layout):
        return self.row.build(layout)
