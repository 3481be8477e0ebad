"""Matched-device primitives"""

from dataclasses import dataclass, field

import klayout.db as db


class PatternError(ValueError):
    pass


def refuse_unplaced(name, circuit, placed, hint):
    """Refuse schematic devices that a primitive was not told to place, before anything is drawn."""
    names = {device.name for device in placed}
    left = [device for key, device in sorted(circuit.devices.items()) if key not in names]
    if left:
        listing = ", ".join(f"{device.name} ({device.model})" for device in left)
        raise PatternError(f"{name}: the schematic holds {listing}, which the layout does not place; {hint}")


@dataclass
class Ring:
    kind: str
    net: str
    outer: db.Box
    inner: db.Box
    tap_hole: db.Box = None


@dataclass
class Block:
    cell: db.Cell
    pins: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)
    rings: list = field(default_factory=list)
