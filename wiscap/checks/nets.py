"""Named-net check"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

from wiscap import kits, netlist
from wiscap.checks import IntentError, extracted, intent_entries, other_kits

KEYS = ("cell", "net", "reason")
# signoff ties a net that reaches no device to the simulator's ground through 1e15 ohm, so node 0
# belongs to no cell
GROUND = "0"


@dataclass(frozen=True)
class Floating:
    """A net that the extraction may hold and the schematic does not name, with the reason why."""
    cell: str
    net: str
    reason: str


@dataclass
class Result:
    cell: str
    nets: int = 0
    unnamed: list = field(default_factory=list)
    listed: list = field(default_factory=list)
    reasons: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.reasons

    @property
    def line(self):
        if not self.passed:
            return f"FAIL cell {self.cell}: {'; '.join(self.reasons)}"
        if self.listed:
            return (f"PASS cell {self.cell}: {self.nets} nets, each named in the schematic but "
                    f"{', '.join(self.listed)}, which the intent lists")
        return f"PASS cell {self.cell}: {self.nets} nets, each named in the schematic"


def report(text):
    print(f"nets: {text}", file=sys.stderr, flush=True)


def read_intent(path):
    """The [[floating]] entries of an intent file, checked for form; none when it has no such table."""
    entries = []
    seen = set()
    for where, entry in intent_entries(path, "floating", KEYS, may_be_absent=True):
        wrong = [key for key in KEYS if not isinstance(entry[key], str) or not entry[key].strip()]
        if wrong:
            raise IntentError(f"{where}: {', '.join(wrong)} must be words in quotes")
        key = (entry["cell"], entry["net"].upper())
        if key in seen:
            raise IntentError(f"{where}: net {entry['net']} of {entry['cell']} is listed twice")
        seen.add(key)
        entries.append(Floating(entry["cell"], entry["net"], entry["reason"].strip()))
    return entries


def schematic_names(path, cell):
    """The upper-case net names of a schematic netlist, flattened as the extraction names them."""
    circuits = netlist.read(path)
    try:
        return netlist.flat_nets(circuits, cell)
    except netlist.NetlistError as error:
        raise netlist.NetlistError(f"{path}: {error}") from None


def check(schematic_path, extracted_path, cell, allowed=()):
    """Compare the nets of one extracted cell with its schematic's names, less the nets that may float."""
    result = Result(cell)
    try:
        names = schematic_names(schematic_path, cell)
    except netlist.NetlistError as error:
        result.reasons.append(f"cannot read the schematic netlist: {error}")
        return result
    try:
        drawn = extracted.read(extracted_path, cell).nets - {GROUND}
    except extracted.NetlistError as error:
        result.reasons.append(str(error))
        return result
    result.nets = len(drawn)

    # Sort the unnamed nets into listed and floating
    listed = {entry.net.upper(): entry for entry in allowed}
    unnamed = sorted(net for net in drawn if net.upper() not in names)
    floating = [net for net in unnamed if net.upper() not in listed]
    result.unnamed = unnamed
    result.listed = [net for net in unnamed if net.upper() in listed]
    if floating:
        noun = "net" if len(floating) == 1 else "nets"
        result.reasons.append(f"{len(floating)} {noun} that the schematic does not name, which is floating "
                              f"metal: {', '.join(floating)}")

    # Refuse an entry that names no unnamed net, since it would hide the next one
    present = {net.upper() for net in unnamed}
    for key, entry in sorted(listed.items()):
        if key in names:
            result.reasons.append(f"the intent lists {entry.net} as floating, but the schematic names it")
        elif key not in present:
            result.reasons.append(f"the intent lists {entry.net} as floating, but the extraction has no such net")
    return result


def check_design(root, design, kit_name, cells):
    """Check every cell that the design draws on the kit; True only when all pass."""
    root = Path(root)
    intent = root / "designs" / design / "intent.toml"
    try:
        kits.get(kit_name, root / "build")
        entries = read_intent(intent)
    except (kits.UnknownKit, IntentError) as error:
        report(f"FAIL {error}")
        return False

    # Refuse entries for cells that no kit draws
    passed = True
    elsewhere = other_kits(root, design, kit_name)
    for cell in sorted({entry.cell for entry in entries} - set(cells)):
        if cell not in elsewhere:
            report(f"FAIL {intent}: lists floating nets of cell {cell}, which {design} does not draw")
            passed = False

    # Check each cell
    results = []
    for cell in cells:
        allowed = [entry for entry in entries if entry.cell == cell]
        result = check(root / "build" / kit_name / "netlist" / f"{cell}.spice",
                       root / "build" / kit_name / "extracted" / f"{cell}.spice", cell, allowed)
        report(result.line)
        results.append(result)
    passes = sum(result.passed for result in results)
    report(f"{passes} of {len(results)} cells passed")
    return passed and passes == len(results)
