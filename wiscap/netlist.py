"""Schematic netlists"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# SKY130 names its devices with a prefix, SG13G2 by the plain model names of SG13G2_TERMINALS
KIT_PREFIXES = ("sky130_fd_pr__",)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Convention:
    """How xschem's LVS netlist writes one kit's devices."""
    element: str
    scale: float
    fingers: str
    # SPICE scale suffixes that a size may carry
    suffixes: tuple = ()


SI_SUFFIXES = ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a")
# SKY130's models take sizes in um and its calls are subcircuits; SG13G2's take SI sizes and
# its symbols write M and C elements, with NG for the fingers
SKY130 = Convention("X", 1.0, "NF")
SG13G2_TRANSISTOR = Convention("M", 1e6, "NG", SI_SUFFIXES)
SG13G2_CAPACITOR = Convention("C", 1e6, "NG", SI_SUFFIXES)


def convention(model):
    """How a kit device is written, or None for a model of no kit."""
    lower = model.lower()
    if lower.startswith(KIT_PREFIXES):
        return SKY130
    if lower in SG13G2_TERMINALS:
        return SG13G2_CAPACITOR if lower.startswith("cap_") else SG13G2_TRANSISTOR
    return None


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    params: dict = field(default_factory=dict)
    # Where the device stands in its netlist, and its parameters as written there
    line: int = None
    words: dict = field(default_factory=dict)
    written: Convention = SKY130

    @property
    def instance(self):
        """The name in the schematic, without the element letter that the netlist adds."""
        return self.name[1:]

    def _um(self, key):
        value = self.params[key]
        return value if self.written.scale == 1 else round(value * self.written.scale, 6)

    @property
    def width(self):
        return self._um("W")

    @property
    def length(self):
        return self._um("L")

    @property
    def fingers(self):
        return int(round(self.params.get(self.written.fingers, 1)))


@dataclass(frozen=True)
class Call:
    """A call of another subcircuit of the netlist, by the element's name and the subcircuit's."""
    name: str
    cell: str


@dataclass
class Circuit:
    name: str
    ports: list
    devices: dict
    # Capacitors with a value and no model, by name: (first net, second net, farads)
    wiring: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    calls: list = field(default_factory=list)

    def device(self, name):
        """A device by its netlist name (XMA, MMA) or by its name in the schematic (MA)."""
        key = name.upper()
        if key in self.devices:
            return self.devices[key]
        for device in self.devices.values():
            if device.instance == key:
                return device

        # Name the device that another element letter gives, or else every device there is
        other = [device.name for device in self.devices.values() if device.instance == key[1:]]
        if other:
            hint = f"its netlist name is {other[0]}, from the element letter that xschem writes"
        else:
            hint = f"its devices are {', '.join(sorted(self.devices)) or 'none'}"
        raise NetlistError(f"{self.name}: the schematic has no device {name}; {hint}")


TERMINALS = {"nfet": ("D", "G", "S", "B"), "pfet": ("D", "G", "S", "B"), "cap_mim": ("TOP", "BOTTOM")}
SG13G2_TERMINALS = {"sg13_lv_nmos": ("D", "G", "S", "B"), "sg13_lv_pmos": ("D", "G", "S", "B"),
                    "cap_cmim": ("TOP", "BOTTOM")}


def terminals(model):
    """The terminal names of a kit device, in the order of its call."""
    if model.lower() in SG13G2_TERMINALS:
        return SG13G2_TERMINALS[model.lower()]
    for kind, names in TERMINALS.items():
        if kind in model.lower():
            return names
    raise NetlistError(f"wiscap does not know the terminals of {model}")


class _KitDevices(db.NetlistSpiceReaderDelegate):
    """Reads calls of the kit's device subcircuits, and SG13G2's M and C elements, as devices."""

    def __init__(self):
        super().__init__()
        self.found = {}

    def wants_subcircuit(self, name):
        return name.lower().startswith(KIT_PREFIXES)

    def parse_element(self, text, element):
        # Read an SG13G2 element as nets, model and parameters, since KLayout wants a value on a C
        # and adds default sizes to an M
        if element == "X":
            return super().parse_element(text, element)
        parts = self.parse_element_components(text)
        data = db.ParseElementData()
        data.model_name = parts.strings[-1]
        data.net_names = parts.strings[:-1]
        data.parameters = parts.parameters
        return data

    def element(self, circuit, element, name, model, value, nets, params):
        written = convention(model)
        if written is None or element != written.element:
            raise NetlistError(f"{circuit.name}: element {element}{name} is not a kit device")
        model = model.lower()
        names = terminals(model)
        if len(nets) != len(names):
            raise NetlistError(f"{circuit.name}: {element}{name} has {len(nets)} terminals, {model} needs {len(names)}")
        for required in ("W", "L"):
            if required not in params:
                raise NetlistError(f"{circuit.name}: {element}{name} has no {required}")
        device = Device(f"{element}{name}".upper(), model.removeprefix("sky130_fd_pr__"),
                        {terminal: net.name for terminal, net in zip(names, nets)}, dict(params),
                        written=written)
        self.found.setdefault(circuit.name, {})[device.name] = device
        return True


STATEMENTS = (".subckt", ".ends", ".end", ".param", ".include", ".lib", ".option", ".global")
SPICE_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?f?$", re.IGNORECASE)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}


def _plain_capacitor(path, number, words):
    """The nets and value of a C element that carries a value and no model, or None for any other element."""
    if words[0][0].lower() != "c" or len(words) < 4 or "=" in words[3]:
        return None
    value = SPICE_VALUE.match(words[3])
    if value is None:
        if convention(words[3]) is None and all("=" in word for word in words[4:]):
            raise NetlistError(f"{path}:{number}: cannot read the value {words[3]} of the capacitor {words[0]}")
        return None
    extra = [word for word in words[4:] if word.lower() != "m=1"]
    if extra:
        raise NetlistError(f"{path}:{number}: the capacitor {words[0]} has {' '.join(extra)}; "
                           f"write its whole value and no multiplier")
    farads = float(value.group(1)) * SPICE_SCALE.get((value.group(2) or "").lower(), 1)
    if not farads > 0:
        raise NetlistError(f"{path}:{number}: the capacitor {words[0]} has {words[3]}, not a positive value")
    return words[1].upper(), words[2].upper(), farads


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


NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", re.IGNORECASE)


def _check_words(where, given, written):
    """Refuse a size that KLayout would read as its leading digits or as its own default."""
    for key in ("W", "L"):
        if key not in given:
            raise NetlistError(f"{where} has no {key}")
    for key in ("W", "L", written.fingers, "M"):
        word = given.get(key)
        if word is None or word[:1] in "{'\"":
            continue
        number = NUMBER.match(word)
        rest = word[number.end():].lower() if number else word
        allowed = written.suffixes if key in ("W", "L") else ()
        if number is None or (rest and rest not in allowed):
            suffixes = f" (suffixes {' '.join(allowed)})" if allowed else ""
            raise NetlistError(f"{where} {key}={word} is not a number{suffixes}")

        # Refuse a bare size in metres that was meant in um, as W=4 for W=4u
        if allowed and not rest and key in ("W", "L") and abs(float(number.group())) >= 1e-3:
            raise NetlistError(f"{where} {key}={word} is {word} m, since this kit takes sizes in metres; "
                               f"write {key}={word}u for {word} um")


def _scan(path):
    """Refuse lines that the SPICE reader would skip with no more than a warning.

    Returns the statements as one text, the calls of kit devices inside each subcircuit, keyed by
    upper-case subcircuit and device name, each with its line number and its parameters as written,
    and the capacitors that carry a value and no model, by subcircuit. Those capacitors stand for
    wiring and are left out of the text, since they are no kit device.
    """
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text netlist ({error.reason} at byte {error.start})") from None
    defined = set()
    called = []
    kit_calls = {}
    wiring = {}
    kept = []
    inside = None
    statements = _statements(path, text)
    for number, words in statements:
        first = words[0].lower()
        capacitor = _plain_capacitor(path, number, words)
        if capacitor is not None:
            if inside is None:
                raise NetlistError(f"{path}:{number}: the capacitor {words[0]} stands outside every subcircuit")
            if words[0].upper() in wiring.setdefault(inside, {}):
                raise NetlistError(f"{path}:{number}: a second capacitor {words[0]} in {inside}")
            wiring[inside][words[0].upper()] = capacitor
            continue
        kept.append((number, words))
        if first == ".subckt" and len(words) > 1:
            defined.add(words[1].lower())
            inside = words[1].upper()
        elif first == ".ends":
            inside = None
        elif first[0] in "xmc":
            position = max(index for index, word in enumerate(words) if "=" not in word)
            if position == 0:
                raise NetlistError(f"{path}:{number}: {words[0]} names no model")
            model = words[position]
            written = convention(model)
            if first[0] == "x":
                called.append((number, model.lower()))
            elif written is None:
                raise NetlistError(f"{path}:{number}: cannot read '{' '.join(words)}'")
            if written is not None and first[0] != written.element.lower():
                raise NetlistError(f"{path}:{number}: {words[0]} calls {model}, which the kit's netlist "
                                   f"writes as element {written.element}")
            if inside is not None and written is not None:
                try:
                    names = terminals(model)
                except NetlistError as error:
                    raise NetlistError(f"{path}:{number}: {words[0]}: {error}") from None
                nets = position - 1
                if nets != len(names):
                    raise NetlistError(f"{path}:{number}: {words[0]} has {nets} terminals, "
                                       f"{model} needs {len(names)} ({' '.join(names)})")
                if (inside, words[0].upper()) in kit_calls:
                    raise NetlistError(f"{path}:{number}: a second device {words[0]} in {inside}")
                given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                given = {key.upper(): word for key, word in given.items()}
                # Check SG13G2's elements here, since they are parsed by this module, not KLayout
                if written.element != "X":
                    _check_words(f"{path}:{number}: {words[0]}", given, written)

                # Refuse the other kit's word for the finger count, which the reader would pass over
                other = "NF" if written.fingers == "NG" else "NG"
                if other in given:
                    raise NetlistError(f"{path}:{number}: {words[0]} has {other.lower()}={given[other]}, but this "
                                       f"kit counts fingers with {written.fingers.lower()}")
                kit_calls[(inside, words[0].upper())] = (number, given)
        elif first not in STATEMENTS:
            raise NetlistError(f"{path}:{number}: cannot read '{' '.join(words)}'")
    for number, model in called:
        if model not in defined and convention(model) is None:
            raise NetlistError(f"{path}:{number}: {model} is neither a kit device nor defined here")
    return "\n".join(" ".join(words) for _, words in kept) + "\n", kit_calls, wiring


def _check_values(where, device):
    """Refuse a size whose expression gives no positive number."""
    for key in ("W", "L"):
        value = device.params.get(key)
        if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
            raise NetlistError(f"{where} {key}={device.words.get(key, value)} is not a positive number")


def read(path):
    """Read an xschem netlist into circuits keyed by upper-case name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist; run the schematic through xschem first")
    clean, kit_calls, wiring = _scan(path)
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
        if device.written.element != "X":
            _check_values(f"{path}:{number}: {name}", device)
    circuits = {}
    for circuit in netlist.each_circuit():
        ports = [pin.name() for pin in circuit.each_pin()]
        devices = delegate.found.get(circuit.name, {})
        capacitors = wiring.get(circuit.name, {})

        # Collect every net, and the calls of other subcircuits, which KLayout names without their X
        calls = []
        for call in circuit.each_subcircuit():
            calls.append(Call(f"X{call.name}", call.circuit_ref().name))
        nets = set(ports) | {net.name for net in circuit.each_net()}
        nets.update(net for device in devices.values() for net in device.nets.values())
        nets.update(net for first, second, _ in capacitors.values() for net in (first, second))
        circuits[circuit.name] = Circuit(circuit.name, ports, devices, capacitors, nets, calls)
    if not circuits:
        raise NetlistError(f"{path}: no .subckt; netlist with top_is_subckt set")
    return circuits


def read_cell(path, cell):
    circuits = read(path)
    try:
        return circuits[cell.upper()]
    except KeyError:
        raise NetlistError(f"{path}: no subcircuit {cell}, only {', '.join(circuits)}") from None


def flat_nets(circuits, cell):
    """Every net of a cell and of the subcircuits that it calls, named as a flat netlist names them.

    A net n inside the call x1 becomes x1_n, and a pin takes the name of the net that the call joins
    it to. Names are upper case, as KLayout reads them.
    """
    names = set()
    if cell.upper() not in circuits:
        raise NetlistError(f"no subcircuit {cell}, only {', '.join(circuits)}")

    def walk(name, prefix):
        circuit = circuits[name]
        pins = set(circuit.ports)
        names.update(f"{prefix}{net}" for net in circuit.nets if not prefix or net not in pins)
        for call in circuit.calls:
            walk(call.cell, f"{prefix}{call.name}_")

    walk(cell.upper(), "")
    return names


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
    # Run in the schematic's folder, where xschem looks for a symbol that its library path lacks
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "--tcl", "set lvs_netlist 1; set top_is_subckt 1; set undo_type memory",
         "-o", str(out_dir.resolve()), str(schematic.resolve())],
        cwd=schematic.resolve().parent, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    if run.returncode != 0 or not target.is_file():
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
        raise NetlistError(f"xschem wrote no netlist for {schematic} (exit code {run.returncode}):\n{tail}")
    return target
