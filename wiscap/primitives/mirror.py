"""Current mirror"""

from wiscap.primitives import PatternError
from wiscap.primitives.row import Group, Row


class Mirror:
    """A reference and its outputs interdigitated in one row, ratio by whole units of two fingers."""

    def __init__(self, kit, circuit, name, reference, outputs, dummies=(), ring_net=None):
        devices = [circuit.device(reference)] + [circuit.device(output) for output in outputs]
        gate = devices[0].nets["G"]
        if devices[0].nets["D"] != gate:
            raise PatternError(f"{name}: reference {devices[0].name} must be diode-connected")
        for device in devices:
            if device.nets["G"] != gate:
                raise PatternError(f"{name}: {device.name} gate is {device.nets['G']}, not the mirror's {gate}")
            if device.fingers % 2:
                raise PatternError(f"{name}: nf of {device.name} must be even, two fingers a unit")
        groups = [Group(chr(ord("A") + index), device, device.fingers // 2) for index, device in enumerate(devices)]
        self.row = Row(kit, name, groups, [circuit.device(device) for device in dummies],
                       ring_net or devices[0].nets["B"])

    def build(self, layout):
        return self.row.build(layout)
