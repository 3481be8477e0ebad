"""Dummy check"""

import sys
from dataclasses import dataclass, field
from decimal import Decimal

from wiscap import netlist
from wiscap.checks import Outcome, centroid, check_cells, extracted

# The terminal that puts a device on the dummy net, and the terminals that swap freely
CONTROL = {"gates": "G", "mim": "TOP"}
SWAPPED = ("D", "S")
NOUNS = {"gates": ("dummy finger", "dummy fingers"), "mim": ("dummy unit", "dummy units")}
# Parameters of an extracted device that multiply it
MULTIPLIERS = ("m", "nf", "ng")


@dataclass
class Found:
    """What one set's dummies came to."""
    name: str
    net: str
    nouns: tuple
    drawn: int = 0

    @property
    def count(self):
        return f"{self.drawn} {self.nouns[0] if self.drawn == 1 else self.nouns[1]}"


@dataclass
class Result(Outcome):
    cell: str
    reasons: list = field(default_factory=list)
    found: list = field(default_factory=list)

    @property
    def label(self):
        return f"cell {self.cell}"

    @property
    def subject(self):
        return self

    @property
    def line(self):
        if not self.passed:
            return f"FAIL cell {self.cell}: {'; '.join(self.reasons)}"
        sets = "; ".join(f"set {found.name} has {found.count} on {found.net}" for found in self.found)
        return f"PASS cell {self.cell}: {sets}, as the intent gives"


def report(text):
    print(f"dummies: {text}", file=sys.stderr, flush=True)


def plain_model(model):
    return model.lower().removeprefix("sky130_fd_pr__")


def pattern(model, nets):
    """What makes two devices alike for this check: the model, and the nets on each terminal."""
    ordered = tuple(sorted(nets[name].upper() for name in SWAPPED)) if "D" in nets else ()
    rest = tuple(sorted((name, net.upper()) for name, net in nets.items() if name not in SWAPPED))
    return plain_model(model), ordered, rest


def in_set(match, device):
    """Whether a schematic device belongs to one of the set's groups."""
    for nets in match.groups.values():
        if match.kind == "gates" and device.nets.get("G") == nets["gate"] and device.nets.get("D") == nets["drain"]:
            return True
        if match.kind == "mim" and device.nets.get("TOP") == nets["top"]:
            return True
    return False


def multiplier(circuit, element):
    """How many devices one extracted element stands for."""
    count = 1
    for key in MULTIPLIERS:
        word = element.param(key)
        if word is None:
            continue
        number = extracted.value(word)
        if number is None or number != number.to_integral_value() or number < 1:
            raise extracted.NetlistError(f"{circuit.where(element)}: {key}={word} is not a whole count")
        count *= int(number)
    return count


def drawn_devices(circuit, models):
    """Each extracted device of the given models, as its name, its nets by terminal and its count."""
    for element in circuit.elements:
        if element.model is None or plain_model(element.model) not in models:
            continue
        names = netlist.terminals(plain_model(element.model))
        if len(element.nodes) != len(names):
            raise extracted.NetlistError(f"{circuit.where(element)}: {element.name} has {len(element.nodes)} "
                                         f"terminals, {element.model} needs {len(names)}")
        yield element, dict(zip(names, element.nets)), multiplier(circuit, element)


def judge_set(match, schematic, names, drawn):
    """One set's dummies: what was found, and the reasons it fails."""
    control = CONTROL[match.kind]
    net, count = match.dummies["net"], match.dummies["count"]
    singular, noun = NOUNS[match.kind]
    found = Found(match.name, net, NOUNS[match.kind])

    def counted(number):
        return f"{number} {singular if number == 1 else noun}"

    # Find the set's devices and dummies in the schematic
    members = [device for device in schematic.devices.values() if in_set(match, device)]
    if not members:
        return found, [f"set {match.name}: the schematic has no device in the set's groups"]
    models = {plain_model(device.model) for device in members}
    dummies = [device for device in schematic.devices.values()
               if plain_model(device.model) in models and device.nets.get(control) == net]
    patterns = {pattern(device.model, device.nets) for device in dummies}
    planned = sum(device.fingers * int(device.params.get("M", 1)) for device in dummies)
    reasons = []
    if planned != count:
        reasons.append(f"set {match.name}: the intent gives {counted(count)} on {net}, the schematic holds {planned}")

    # Count the drawn dummies, and name devices of the set's models that sit on unnamed nets
    stray = []
    for element, nets, number in drawn:
        if plain_model(element.model) not in models:
            continue
        if pattern(element.model, nets) in patterns:
            found.drawn += number
        elif nets[control].upper() not in names:
            stray.append(f"{element.name} ({', '.join(sorted(set(nets.values())))})")
    if found.drawn != count:
        fewer = "fewer" if found.drawn < count else "more"
        text = f"set {match.name}: {counted(found.drawn)} drawn on {net} against {count} in the intent ({fewer})"
        if stray:
            text += f"; on nets that the schematic does not name: {', '.join(stray)}"
        reasons.append(text)
    return found, reasons


def check(schematic_path, extracted_path, sets):
    """Check the dummies of one cell's sets against its schematic and its extraction: one Result."""
    sets = list(sets)
    cells = sorted({match.cell for match in sets})
    if len(cells) != 1:
        raise ValueError(f"{extracted_path}: sets of {len(cells)} cells given at once")
    cell = cells[0]
    result = Result(cell)
    try:
        circuits = netlist.read(schematic_path)
        schematic = circuits.get(cell.upper())
        if schematic is None:
            raise netlist.NetlistError(f"{schematic_path}: no subcircuit {cell}")
        names = netlist.flat_nets(circuits, cell)
    except netlist.NetlistError as error:
        result.reasons.append(f"cannot read the schematic netlist: {error}")
        return result

    # Read the extracted devices of every model once
    try:
        circuit = extracted.read(extracted_path, cell)
        models = {plain_model(device.model) for device in schematic.devices.values()}
        drawn = list(drawn_devices(circuit, models))
    except (extracted.NetlistError, netlist.NetlistError) as error:
        result.reasons.append(str(error))
        return result

    # Judge each set
    for match in sets:
        if match.dummies is None:
            result.reasons.append(f"set {match.name}: the intent gives no dummy count; "
                                  f"write dummies = {{ net = \"NET\", count = N }}, with count 0 for none")
            continue
        found, reasons = judge_set(match, schematic, names, drawn)
        result.found.append(found)
        result.reasons += reasons
    return result


def check_design(root, design, kit_name, cells=None):
    """Check the dummies of every [[match]] of designs/DESIGN/intent.toml; True only when all pass."""

    def judge(kit, root, cell, sets):
        build = root / "build" / kit_name
        return [check(build / "netlist" / f"{cell}.spice", build / "extracted" / f"{cell}.spice", sets)]

    return check_cells(root, design, kit_name, cells, "match", "cells", centroid.read_intent, judge, report)
