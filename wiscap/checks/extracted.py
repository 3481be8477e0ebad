"""Extracted netlists"""

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

SCALES = {
    "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
    "m": Decimal("1e-3"), "u": Decimal("1e-6"), "n": Decimal("1e-9"), "p": Decimal("1e-12"),
    "f": Decimal("1e-15"), "a": Decimal("1e-18"),
}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)

# Nodes that each element names before its value or model; an X line names all but its last word
NODES = {"c": 2, "r": 2, "d": 2, "m": 4}
NOUNS = {"c": "capacitor", "r": "resistor"}


class NetlistError(RuntimeError):
    pass


def net_of(node):
    """The net that a piece of wire belongs to: NET__label2xn1 is a piece of NET."""
    return node.split("__", 1)[0] or node


def value(word):
    """A SPICE number, as a Decimal with its suffix applied; None when it is not one."""
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    number = Decimal(match.group(1))
    if match.group(2):
        number *= SCALES[match.group(2).lower()]
    return number


def statements(path, text):
    """Lines of a netlist with continuations joined, each with the number of its first line."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path} line {number} continues nothing: {stripped[:80]}")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {stripped[1:].strip()}")
        elif stripped and not stripped.startswith("*"):
            joined.append((number, stripped))
    return joined


@dataclass(frozen=True)
class Element:
    """One element line: its nodes as written, and its model or its value."""
    name: str
    number: int
    text: str
    nodes: tuple
    model: str = None
    value: Decimal = None
    params: dict = field(default_factory=dict)

    @property
    def letter(self):
        return self.name[0].lower()

    @property
    def nets(self):
        return tuple(net_of(node) for node in self.nodes)

    def param(self, key):
        """The word given for a parameter, whatever its case; None when absent."""
        return self.params.get(key.lower())


@dataclass
class Subcircuit:
    path: Path
    cell: str
    ports: list
    elements: list

    @property
    def nets(self):
        nets = {net_of(port) for port in self.ports}
        for element in self.elements:
            nets.update(element.nets)
        return nets

    def where(self, element):
        return f"{self.path} line {element.number}"


def _params(where, line, words):
    params = {}
    for word in words:
        key, _, text = word.partition("=")
        if not key or not text:
            raise NetlistError(f"{where}: cannot read the parameter {word} of {line[:80]}")
        params[key.lower()] = text
    return params


def element(where, number, line, words):
    """One element line as an Element; NetlistError when it cannot be read."""
    letter = words[0][0].lower()
    if letter == "x":
        if len(words) < 3:
            raise NetlistError(f"{where}: cannot read the subcircuit call {line[:80]}")
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise NetlistError(f"{where}: cannot read the subcircuit call {line[:80]}")
        return Element(words[0], number, line, tuple(positional[:-1]), model=positional[-1],
                       params=_params(where, line, [word for word in words[1:] if "=" in word]))
    if letter not in NODES:
        raise NetlistError(f"{where}: unknown element {line[:80]}")
    count = NODES[letter]
    if len(words) < count + 2 or any("=" in word for word in words[1:count + 1]):
        raise NetlistError(f"{where}: cannot read {line[:80]}")
    nodes = tuple(words[1:count + 1])
    first, rest = words[count + 1], words[count + 2:]

    # A parasitic capacitor or resistor has a value alone; any element may name a model instead
    if letter in NOUNS and not first[0].isalpha():
        amount = value(first) if not rest else None
        if amount is None:
            raise NetlistError(f"{where}: cannot read the value of {NOUNS[letter]} {line[:80]}")
        return Element(words[0], number, line, nodes, value=amount)
    if "=" in first or not first[0].isalpha() or any("=" not in word for word in rest):
        raise NetlistError(f"{where}: cannot read {line[:80]}")
    return Element(words[0], number, line, nodes, model=first, params=_params(where, line, rest))


def read(path, cell):
    """The elements of one flat subcircuit of an extracted netlist."""
    # Read the file
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path} is missing: run `make extract` (after `make build`) to write it")
    if not path.is_file():
        raise NetlistError(f"{path} is not a file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not a text netlist") from None

    # Walk the one subcircuit
    ports, elements = None, []
    closed = False
    for number, line in statements(path, text):
        where = f"{path} line {number}"
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2 or words[1] != cell or ports is not None:
                raise NetlistError(f"{where}: {line[:80]} is not the one flat .subckt {cell}")
            ports = words[2:]
            continue
        if key == ".ends":
            if ports is None or closed or words[1:] not in ([], [cell]):
                raise NetlistError(f"{where}: {line[:80]} closes no .subckt {cell}")
            closed = True
            continue
        if key == ".end":
            break
        if ports is None or closed:
            raise NetlistError(f"{where}: {line[:80]} stands outside .subckt {cell}")
        elements.append(element(where, number, line, words))

    if ports is None:
        raise NetlistError(f"{path} holds no .subckt {cell}")
    if not closed:
        raise NetlistError(f"{path} ends before .ends of {cell}")
    return Subcircuit(path, cell, ports, elements)
