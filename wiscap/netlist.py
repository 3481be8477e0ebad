"""Schematic netlists"""

import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

KIT_PREFIXES = ("sky130_fd_pr__",)


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    params: dict = field(default_factory=dict)
    # Where the device stands in its netlist, and its parameters as written there
    line: int = None
    words: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.params["W"]

    @property
    def length(self):
        return self.params["L"]

    @property
    def fingers(self):
        return int(round(self.params.get("NF", 1)))


@dataclass
class Circuit:
    name: str
    ports: list
    devices: dict

    def device(self, name):
        try:
            return self.devices[name.upper()]
        except KeyError:
            prefixed = f"X{name.upper()}"
            hint = (f"its netlist name is {prefixed}, from xschem's spiceprefix=X" if prefixed in self.devices
                    else f"its devices are {', '.join(sorted(self.devices)) or 'none'}")
            raise NetlistError(f"{self.name}: the schematic has no device {name}; {hint}") from None


TERMINALS = {"nfet": ("D", "G", "S", "B"), "pfet": ("D", "G", "S", "B"), "cap_mim": ("TOP", "BOTTOM")}


def terminals(model):
    """The terminal names of a kit device, in the order of its subcircuit call."""
    for kind, names in TERMINALS.items():
        if kind in model.lower():
            return names
    raise NetlistError(f"wiscap does not know the terminals of {model}")


class _KitDevices(db.NetlistSpiceReaderDelegate):
    """Reads calls of the kit's device subcircuits as devices."""

    def __init__(self):
        super().__init__()
        self.found = {}

    def wants_subcircuit(self, name):
        return name.lower().startswith(KIT_PREFIXES)

    def element(self, circuit, element, name, model, value, nets, params):
        if element != "X":
            raise NetlistError(f"{circuit.name}: element {element}{name} is not a kit device")
        model = model.lower()
        names = terminals(model)
        if len(nets) != len(names):
            raise NetlistError(f"{circuit.name}: X{name} has {len(nets)} terminals, {model} needs {len(names)}")
        for required in ("W", "L"):
            if required not in params:
                raise NetlistError(f"{circuit.name}: X{name} has no {required}")
        device = Device(f"X{name}".upper(), model.removeprefix("sky130_fd_pr__"),
                        {terminal: net.name for terminal, net in zip(names, nets)}, dict(params))
        self.found.setdefault(circuit.name, {})[device.name] = device
        return True


STATEMENTS = (".subckt", ".ends", ".end", ".param", ".include", ".lib", ".option", ".global")


def _statements(path, text):
    """Join continuation lines and drop comments, keeping each statement's first line number."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        if any(not (character.isprintable() or character in "\t\r") for character in line):
            raise NetlistError(f"{path}:{number}: unprintable characters")
        line = line.split(" $ ")[0].split("\t$ ")[0].split(";")[0]
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing to continue")
            statements[-1][1].extend([words[0][1:]] + words[1:] if words[0] != "+" else words[1:])
            continue
        statements.append((number, words))
    return statements


def _scan(path):
    """Refuse lines that the SPICE reader would skip with no more than a warning.

    Returns the statements as one text, and the calls of kit devices inside each subcircuit, keyed by
    upper-case subcircuit and device name, each with its line number and its parameters as written.
    """
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text netlist ({error.reason} at byte {error.start})") from None
    defined = set()
    called = []
    kit_calls = {}
    inside = None
    statements = _statements(path, text)
    for number, words in statements:
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            defined.add(words[1].lower())
            inside = words[1].upper()
        elif first == ".ends":
            inside = None
        elif first[0] == "x":
            model = next((word for word in reversed(words[1:]) if "=" not in word), None)
            if model is None:
                raise NetlistError(f"{path}:{number}: {words[0]} names no subcircuit")
            called.append((number, model.lower()))
            if inside is not None and model.lower().startswith(KIT_PREFIXES):
                try:
                    terminals(model)
                except NetlistError as error:
                    raise NetlistError(f"{path}:{number}: {words[0]}: {error}") from None
                if (inside, words[0].upper()) in kit_calls:
                    raise NetlistError(f"{path}:{number}: a second device {words[0]} in {inside}")
                given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                kit_calls[(inside, words[0].upper())] = (number, {key.upper(): word for key, word in given.items()})
        elif first not in STATEMENTS:
            raise NetlistError(f"{path}:{number}: cannot read '{' '.join(words)}'")
    for number, model in called:
        if model not in defined and not model.startswith(KIT_PREFIXES):
            raise NetlistError(f"{path}:{number}: {model} is neither a kit device nor defined here")
    return "\n".join(" ".join(words) for _, words in statements) + "\n", kit_calls


def read(path):
    """Read an xschem netlist into circuits keyed by upper-case name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist; run the schematic through xschem first")
    clean, kit_calls = _scan(path)
    delegate = _KitDevices()
    netlist = db.Netlist()
    try:
        # Read the statements as scanned, since KLayout takes no inline $ comments
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / path.name
            copy.write_text(clean)
            netlist.read(str(copy), db.NetlistSpiceReader(delegate))
    except RuntimeError as error:
        # Keep the reader's own words, not the stack that KLayout appends
        reason = str(error).splitlines()[0].split(" in NetlistSpiceReaderDelegate")[0]
        raise NetlistError(f"{path}: {reason}") from None

    # Refuse a kit device that the reader took for something else, as it takes W=1,5 for W=1 and a call of ",5"
    for (circuit, name), (number, words) in kit_calls.items():
        device = delegate.found.get(circuit, {}).get(name)
        if device is None:
            raise NetlistError(f"{path}:{number}: cannot read the device {name}; check its parameters")
        device.line, device.words = number, words
    circuits = {}
    for circuit in netlist.each_circuit():
        ports = [pin.name() for pin in circuit.each_pin()]
        circuits[circuit.name] = Circuit(circuit.name, ports, delegate.found.get(circuit.name, {}))
    if not circuits:
        raise NetlistError(f"{path}: no .subckt; netlist with top_is_subckt set")
    return circuits


def read_cell(path, cell):
    circuits = read(path)
    try:
        return circuits[cell.upper()]
    except KeyError:
        raise NetlistError(f"{path}: no subcircuit {cell}, only {', '.join(circuits)}") from None


def write(schematic, kit, out_dir):
    """Netlist one xschem schematic as a subcircuit, ready for LVS and for read_cell."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise NetlistError(f"{schematic}: no such schematic")
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on PATH; it writes every schematic netlist")
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / kit.xschemrc
    if not rcfile.is_file():
        raise NetlistError(f"PDK_ROOT must point at a folder holding {kit.xschemrc}")
    # xschem writes nothing when HOME lacks .xschem, as it does in a fresh CI home
    Path(os.path.expanduser("~"), ".xschem").mkdir(parents=True, exist_ok=True)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "--tcl", "set lvs_netlist 1; set top_is_subckt 1; set undo_type memory",
         "-o", str(out_dir.resolve()), str(schematic.resolve())],
        capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    if run.returncode != 0 or not target.is_file():
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
        raise NetlistError(f"xschem wrote no netlist for {schematic}:\n{tail}")
    return target
