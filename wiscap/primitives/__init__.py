"""Matched-device primitives"""

from dataclasses import dataclass, field

import klayout.db as db


class PatternError(ValueError):
    pass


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
