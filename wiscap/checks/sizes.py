"""Device-size check"""

import sys
from collections import Counter
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

from wiscap import kits, netlist
from wiscap.checks import Outcome, extracted

NM_PER_UM = Decimal(1000)
TRANSISTOR = ("D", "G", "S", "B")
CAPACITOR = ("TOP", "BOTTOM")
# What the check compares, by the terminals that wiscap.netlist gives a kit device
KINDS = {TRANSISTOR: "fet", CAPACITOR: "mim"}
TERMINAL_NAMES = {"D": "drain", "G": "gate", "S": "source", "B": "body", "TOP": "top", "BOTTOM": "bottom"}
# Name only this many lines of an extracted group; the count says the rest
MOST_LISTED = 4


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    cell: str
    schematic: Path
    extracted: Path

    @property
    def label(self):
        return f"cell {self.cell}"


@dataclass
class Result(Outcome):
    sizes: Sizes
    reasons: list = field(default_factory=list)
    devices: int = 0
    fingers: int = 0
    units: int = 0

    @property
    def subject(self):
        return self.sizes

    @property
    def line(self):
        if not self.passed:
            return f"FAIL {self.sizes.label}: {'; '.join(self.reasons)}"
        parts = [plural(self.fingers, "finger")] if self.fingers else []
        parts += [plural(self.units, "MIM unit")] if self.units else []
        return (f"PASS {self.sizes.label}: {plural(self.devices, 'device')} in {' and '.join(parts)}, "
                f"every W and L as in the schematic to the nm")


@dataclass
class Group:
    """Devices on one model and one set of terminal nets, with their fingers (or units) as (W, L) in nm."""
    key: tuple
    names: list = field(default_factory=list)
    fingers: Counter = field(default_factory=Counter)

    @property
    def kind(self):
        return "fet" if len(self.key) == 4 else "mim"

    @property
    def count(self):
        return sum(self.fingers.values())


def report(text):
    print(f"sizes: {text}", file=sys.stderr, flush=True)


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def unit_noun(kind):
    return "finger" if kind == "fet" else "unit"


def describe(key):
    """A group's model and nets in words."""
    if len(key) == 4:
        model, gate, (first, second), body = key
        pair = f"both {first}" if first == second else f"{first} and {second}"
        return f"{model} with gate {gate}, drain and source {pair}, body {body}"
    model, top, bottom = key
    return f"{model} from {top} to {bottom}"


def nanometres(micrometres, divisor=1):
    """A size in um as whole nm, rounded half up; None when it rounds to no positive nm."""
    nm = (micrometres * NM_PER_UM / divisor).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return int(nm) if nm >= 1 else None


def whole(number):
    """A count given as a number, or None when it is not a positive whole number."""
    if number != number.to_integral_value() or number < 1:
        return None
    return int(number)


def sizes_of(kind, get, where, written=netlist.SKY130):
    """The (W, L) in nm of each finger or unit of one device, from get(key) -> Decimal or None.

    written is the kit's convention: its scale takes the sizes to um (SG13G2 writes them in metres), and it
    names the finger count (NF on SKY130, NG on SG13G2).
    """
    width, length = get("w"), get("l")
    for key, number in (("W", width), ("L", length)):
        if number is None:
            raise SizeError(f"{where} has no {key}")
    if written.scale != 1:
        scale = Decimal(repr(written.scale))
        width, length = width * scale, length * scale
    repeat = get("m")
    count = 1 if repeat is None else whole(repeat)
    if count is None:
        raise SizeError(f"{where}: m={repeat} is not a positive whole number")
    fingers = 1
    if kind == "fet":
        name = written.fingers.lower()
        given = get(name)
        fingers = 1 if given is None else whole(given)
        if fingers is None:
            raise SizeError(f"{where}: {name}={given} is not a positive whole number of fingers")
    finger_width, finger_length = nanometres(width, fingers), nanometres(length)
    if finger_width is None or finger_length is None:
        shown = "W" if finger_width is None else "L"
        given = width if shown == "W" else length
        raise SizeError(f"{where}: {shown} is {format(given, 'f')} um, which rounds to no positive whole nm")
    return Counter({(finger_width, finger_length): fingers * count})


# Schematic

def schematic_number(path, device, key):
    """A parameter of a schematic device as a Decimal; a quoted or braced expression as the reader evaluated it."""
    where = f"{path}:{device.line}: {device.name}"
    word = device.words.get(key)
    if word is None:
        return None
    if word[0] in "'{\"":
        number = device.params.get(key)
        try:
            number = Decimal(repr(number)) if isinstance(number, float) else None
        except InvalidOperation:
            number = None
        if number is None or not number.is_finite():
            raise SizeError(f"{where} {key}={word} does not give a number")
        return number
    number = extracted.value(word)
    if number is None:
        raise SizeError(f"{where} {key}={word} is not a number")
    return number


def read_schematic(path, cell):
    """The schematic's groups, in the order of their first device, and its nets."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} is missing: run `make build` to write it")
    circuit = netlist.read_cell(path, cell)
    groups, problems = {}, []
    for device in circuit.devices.values():
        where = f"{path}:{device.line}: {device.name}"
        kind = KINDS.get(netlist.terminals(device.model))
        if kind is None:
            problems.append(f"{where} is {device.model}, which the size check does not compare")
            continue
        try:
            fingers = sizes_of(kind, lambda key: schematic_number(path, device, key.upper()), where, device.written)
        except SizeError as error:
            problems.append(str(error))
            continue
        nets = device.nets
        if kind == "fet":
            key = (device.model, nets["G"], tuple(sorted((nets["D"], nets["S"]))), nets["B"])
        else:
            key = (device.model, nets["TOP"], nets["BOTTOM"])
        group = groups.setdefault(key, Group(key))
        group.names.append(device.name)
        group.fingers += fingers
    names = {port.upper() for port in circuit.ports}
    for device in circuit.devices.values():
        names.update(net.upper() for net in device.nets.values())
    return groups, names, len(circuit.devices), problems


# Extraction

def kit_model(model):
    """A kit model without its kit prefix, its terminal names and how its kit writes it; None when unknown."""
    lower = model.lower()
    written = netlist.convention(lower)
    if written is None:
        return None
    try:
        terminals = netlist.terminals(lower)
    except netlist.NetlistError:
        return None
    for prefix in netlist.KIT_PREFIXES:
        lower = lower.removeprefix(prefix)
    return (lower, terminals, written) if terminals in KINDS else None


def read_drawn(path, cell, schematic_nets):
    """The extracted devices' groups, each named by its lines, and the problems of devices that cannot be grouped."""
    circuit = extracted.read(path, cell)
    groups, problems = {}, []
    for element in circuit.elements:
        if element.model is None:
            continue
        where = f"{circuit.where(element)}: {element.name}"
        known = kit_model(element.model)
        if known is None:
            prefixes = " or ".join(netlist.KIT_PREFIXES)
            kinds = [kind for kind, terminals in netlist.TERMINALS.items() if terminals in KINDS]
            models = sorted(netlist.SG13G2_TERMINALS)
            problems.append(f"{where} is {element.model}, an unknown model (the size check knows the "
                            f"{', '.join(kinds[:-1])} and {kinds[-1]} devices of {prefixes}, and "
                            f"{', '.join(models[:-1])} and {models[-1]})")
            continue
        model, terminals, written = known
        if len(element.nodes) != len(terminals):
            problems.append(f"{where} has {len(element.nodes)} terminals, {model} needs {len(terminals)}")
            continue

        # Map pieces of wire to their nets, which the schematic must name
        nets, unnamed = {}, []
        for terminal, node, net in zip(terminals, element.nodes, element.nets):
            if net.upper() not in schematic_nets:
                piece = f" (node {node})" if node != net else ""
                unnamed.append(f"{where}: its {TERMINAL_NAMES[terminal]} is on net {net}{piece}, "
                               f"which has no name in the schematic")
            nets[terminal] = net.upper()
        if unnamed:
            problems += unnamed
            continue

        # Read its sizes
        def get(key, element=element, where=where):
            word = element.param(key)
            if word is None:
                return None
            number = extracted.value(word)
            if number is None:
                raise SizeError(f"{where} {key}={word} is not a number")
            return number

        kind = KINDS[terminals]
        try:
            fingers = sizes_of(kind, get, where, written)
        except SizeError as error:
            problems.append(str(error))
            continue
        if kind == "fet":
            key = (model, nets["G"], tuple(sorted((nets["D"], nets["S"]))), nets["B"])
        else:
            key = (model, nets["TOP"], nets["BOTTOM"])
        group = groups.setdefault(key, Group(key))
        group.names.append((element.number, element.name))
        group.fingers += fingers
    return groups, problems


# Comparison

def listed(words):
    if len(words) > MOST_LISTED:
        return f"{', '.join(words[:MOST_LISTED])} and {len(words) - MOST_LISTED} more"
    return ", ".join(words)


def lines_of(path, group):
    """Where the devices of an extracted group stand."""
    word = "line" if len(group.names) == 1 else "lines"
    numbers = listed([str(number) for number, _ in group.names])
    return f"{path} {word} {numbers} ({listed([name for _, name in group.names])})"


def size_text(size):
    return f"W {size[0]} nm and L {size[1]} nm"


def counted(fingers, noun):
    """A multiset of sizes in words, largest count first."""
    return ", ".join(f"{plural(count, noun)} of {size_text(size)}"
                     for size, count in sorted(fingers.items(), key=lambda item: (-item[1], item[0])))


def change(schematic, drawn):
    """One finger's size in the schematic against its drawn size, in nm."""
    (sw, sl), (dw, dl) = schematic, drawn
    sense = []
    if sw != dw:
        sense.append(f"{abs(dw - sw)} nm {'wider' if dw > sw else 'narrower'}")
    if sl != dl:
        sense.append(f"{abs(dl - sl)} nm {'longer' if dl > sl else 'shorter'}")
    if sw != dw and sl != dl:
        text = f"W {sw} nm and L {sl} nm in the schematic, W {dw} nm and L {dl} nm drawn"
    elif sw != dw:
        text = f"W {sw} nm in the schematic, {dw} nm drawn"
    else:
        text = f"L {sl} nm in the schematic, {dl} nm drawn"
    return f"{text} (drawn {' and '.join(sense)})"


def differences(group, drawn):
    """What differs between one schematic group and its drawn group, in words; empty when they are equal."""
    names = ", ".join(group.names)
    noun = unit_noun(group.kind)
    if group.fingers == drawn.fingers:
        return []
    only_schematic = group.fingers - drawn.fingers
    only_drawn = drawn.fingers - group.fingers
    total, drawn_total = group.count, drawn.count

    # The same count: pair the odd fingers in order of size
    if total == drawn_total:
        changes = Counter(change(first, second) for first, second in
                          zip(sorted(only_schematic.elements()), sorted(only_drawn.elements())))
        reasons = []
        for text, count in changes.items():
            whom = f"{noun}s" if count == total else f"{count} of {plural(total, noun)}"
            reasons.append(f"{names}: {whom} {text}")
        return reasons

    # Another count
    parts = []
    if only_schematic:
        parts.append(f"{counted(only_schematic, noun)} not drawn")
    if only_drawn:
        parts.append(f"{counted(only_drawn, noun)} drawn that the schematic lacks")
    return [f"{names}: {plural(total, noun)} in the schematic, {drawn_total} drawn: {', '.join(parts)}"]


def compare(schematic, extracted_path, cell):
    """Compare the sizes of every device of one cell, schematic against extraction; one Result."""
    schematic, extracted_path = Path(schematic), Path(extracted_path)
    result = Result(Sizes(cell, schematic, extracted_path))
    groups = nets = None
    try:
        groups, nets, result.devices, problems = read_schematic(schematic, cell)
        result.reasons += problems
    except (SizeError, netlist.NetlistError) as error:
        result.reasons.append(str(error))
    drawn = None
    try:
        drawn, problems = read_drawn(extracted_path, cell, nets or set())
        if nets is not None:
            result.reasons += problems
    except extracted.NetlistError as error:
        result.reasons.append(str(error))
    if result.reasons:
        return result

    # Compare group by group, in the schematic's order
    if not groups and not drawn:
        result.reasons.append(f"neither {schematic} nor {extracted_path} holds a device of {cell}")
    for key, group in groups.items():
        if key not in drawn:
            result.reasons.append(f"{', '.join(group.names)} ({describe(key)}): "
                                  f"{counted(group.fingers, unit_noun(group.kind))} in the schematic, "
                                  f"none drawn on these nets")
            continue
        result.reasons += differences(group, drawn[key])
    for key, group in drawn.items():
        if key not in groups:
            result.reasons.append(f"{lines_of(extracted_path, group)} ({describe(key)}): "
                                  f"{counted(group.fingers, unit_noun(group.kind))} drawn, "
                                  f"which no schematic device has on these nets")
    result.fingers = sum(group.count for group in groups.values() if group.kind == "fet")
    result.units = sum(group.count for group in groups.values() if group.kind == "mim")
    return result


def check_design(root, design, kit_name, cells=None):
    """Compare every cell's schematic sizes with its extraction; True only when every cell passes.

    The schematic is build/KIT/netlist/CELL.spice and the extraction build/KIT/extracted/CELL.spice. With cells
    None, the cells are those that designs/DESIGN/layout.py lists. No intent entry is needed.
    """
    root = Path(root)
    try:
        kits.get(kit_name, root / "build")
        if cells is None:
            from wiscap.cli import kit_cells, load_design
            cells = kit_cells(load_design(root, design), kit_name)
    except (kits.UnknownKit, FileNotFoundError) as error:
        report(f"FAIL {error}")
        return False
    results = []
    for cell in cells:
        result = compare(root / "build" / kit_name / "netlist" / f"{cell}.spice",
                         root / "build" / kit_name / "extracted" / f"{cell}.spice", cell)
        report(result.line)
        results.append(result)
    passes = sum(result.passed for result in results)
    report(f"{passes} of {len(results)} cells passed")
    return bool(results) and passes == len(results)
