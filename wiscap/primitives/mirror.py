"""Current mirror"""

from wiscap.primitives import PatternError, refuse_unplaced
from wiscap.primitives.row import Group, Row, finger_word


class Mirror:
    """A reference and its outputs interdigitated in one row, ratio by whole units of two fingers."""

    def __init__(self, kit, circuit, name, reference, outputs, dummies=(), ring_net=None):
        devices = [circuit.device(reference)] + [circuit.device(output) for output in outputs]
        dummy_devices = [circuit.device(device) for device in dummies]
        refuse_unplaced(name, circuit, devices + dummy_devices,
                        "name outputs in outputs= and dummies in dummies=, or take the device out of the schematic")
        gate = devices[0].nets["G"]
        if devices[0].nets["D"] != gate:
            raise PatternError(f"{name}: reference {devices[0].name} must be diode-connected, "
                               f"but its drain is {devices[0].nets['D']} and its gate {gate}")
        for device in devices:
            if device.nets["G"] != gate:
                raise PatternError(f"{name}: {device.name} gate is {device.nets['G']}, not the mirror's {gate}")
            if device.fingers % 2:
                raise PatternError(f"{name}: {device.name} has {finger_word(device)}={device.fingers}, "
                                   "and the mirror needs an even count, two fingers a unit")
        groups = [Group(chr(ord("A") + index), device, device.fingers // 2) for index, device in enumerate(devices)]
        self.row = Row(kit, name, groups, dummy_devices, ring_net or devices[0].nets["B"])

    def build(self, layout):
        return self.row.build(layout)
