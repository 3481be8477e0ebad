"""Wiring-balance check"""

import math
import sys
from dataclasses import dataclass, field
from decimal import Decimal

from wiscap.checks import IntentError, Outcome, check_cells, extracted, intent_entries
from wiscap.checks.extracted import NetlistError, value  # noqa: F401 (value is read by the tests)

KEYS = ("cell", "name", "partners", "limit_ff")
FEMTO = Decimal("1e-15")


@dataclass(frozen=True)
class BalanceSet:
    cell: str
    name: str
    partners: tuple
    limit_ff: float

    @property
    def label(self):
        return f"set {self.name} of {self.cell}"

    @property
    def limit(self):
        return Decimal(str(self.limit_ff))


@dataclass
class Pair:
    first: str
    second: str
    net: str = None
    mirrored: str = None
    first_value: Decimal = Decimal(0)
    second_value: Decimal = Decimal(0)

    @property
    def label(self):
        return f"{self.first}/{self.second}"

    @property
    def difference(self):
        return abs(self.first_value - self.second_value)

    @property
    def other(self):
        return self.net if self.mirrored == self.net else f"{self.net}/{self.mirrored}"

    @property
    def worst(self):
        if self.net is None:
            return f"0 fF, {self.label} couples to no other net"
        return f"{figure(self.difference)} fF, {self.label} to {self.other}"

    def over(self, limit):
        return (f"{self.label} to {self.other}: C({self.first}, {self.net}) = {figure(self.first_value)} fF "
                f"but C({self.second}, {self.mirrored}) = {figure(self.second_value)} fF, "
                f"{figure(self.difference)} fF apart against a limit of {figure(limit)} fF")


@dataclass
class Result(Outcome):
    balance: BalanceSet
    reasons: list = field(default_factory=list)
    pairs: list = field(default_factory=list)

    @property
    def subject(self):
        return self.balance

    @property
    def worst(self):
        if not self.pairs:
            return None
        return max(self.pairs, key=lambda pair: pair.difference)

    @property
    def line(self):
        if self.passed:
            return f"PASS {self.balance.label} (worst {self.worst.worst})"
        return f"FAIL {self.balance.label}: {'; '.join(self.reasons)}"


def report(text):
    print(f"balance: {text}", file=sys.stderr, flush=True)


def figure(femtofarads):
    """A Decimal in fF as plain digits, to a thousandth of an aF."""
    text = format(femtofarads.quantize(Decimal("1e-6")).normalize(), "f")
    return "0" if text in ("-0", "0") else text


def read_intent(path):
    """The [[balance]] entries of an intent file, checked for form."""
    sets = []
    for where, entry in intent_entries(path, "balance", KEYS, may_be_absent=True):
        wrong = [key for key in ("cell", "name") if not isinstance(entry[key], str) or not entry[key].strip()]
        if wrong:
            raise IntentError(f"{where}: {', '.join(wrong)} must be a word in quotes")
        partners = entry["partners"]
        if not isinstance(partners, list) or not all(isinstance(pair, list) for pair in partners):
            raise IntentError(f"{where}: partners must be a list of pairs of nets, as [[\"DP\", \"DN\"]]")
        sets.append(BalanceSet(entry["cell"], entry["name"], tuple(tuple(pair) for pair in partners),
                               entry["limit_ff"]))
    validate(sets, path)
    return sets


def validate(sets, source):
    declared = set()
    for balance in sets:
        where = f"{source}: {balance.label}"
        if (balance.cell, balance.name) in declared:
            raise IntentError(f"{where} is declared twice")
        declared.add((balance.cell, balance.name))

        # Check the limit
        limit = balance.limit_ff
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
            raise IntentError(f"{where}: limit_ff must be a number of fF, not {limit!r}")
        if limit < 0:
            raise IntentError(f"{where}: limit_ff is {limit}, and a limit on a difference cannot be negative")

        # Check the pairs
        if not balance.partners:
            raise IntentError(f"{where} names no partners")
        seen = set()
        for pair in balance.partners:
            if len(pair) != 2 or not all(isinstance(net, str) and net.strip() for net in pair):
                raise IntentError(f"{where}: partner {list(pair)} is not a pair of net names")
            if pair[0] == pair[1]:
                raise IntentError(f"{where}: {pair[0]} is paired with itself")
            for net in pair:
                if net in seen:
                    raise IntentError(f"{where}: {net} stands in more than one pair")
                seen.add(net)


@dataclass
class Netlist:
    cell: str
    ports: list
    nets: set
    couplings: dict

    def capacitance(self, first, second):
        return self.couplings.get(first, {}).get(second, Decimal(0))

    def neighbours(self, net):
        return set(self.couplings.get(net, {}))


def read_netlist(path, cell):
    """Couplings between whole nets of one flat cell, in farads, summed over every piece of wire."""
    circuit = extracted.read(path, cell)
    couplings = {}
    for element in circuit.elements:
        if element.letter != "c":
            continue

        # Add a capacitor between two nets
        if element.value is None:
            raise NetlistError(f"{circuit.where(element)}: cannot read the value of capacitor {element.text[:80]}")
        first, second = element.nets
        if first != second:
            couplings.setdefault(first, {}).setdefault(second, Decimal(0))
            couplings.setdefault(second, {}).setdefault(first, Decimal(0))
            couplings[first][second] += element.value
            couplings[second][first] += element.value
    return Netlist(cell, circuit.ports, circuit.nets, couplings)


def partner_map(partners):
    partner = {}
    for first, second in partners:
        partner[first], partner[second] = second, first
    return partner


def comparisons(netlist, first, second, partner):
    """Every net seen on either side, mirrored onto the first side, with both couplings in fF."""
    others = netlist.neighbours(first) | {partner.get(net, net) for net in netlist.neighbours(second)}
    for net in sorted(others - {first, second}):
        mirrored = partner.get(net, net)
        yield Pair(first, second, net, mirrored,
                   netlist.capacitance(first, net) / FEMTO, netlist.capacitance(second, mirrored) / FEMTO)


def compare(netlist, first, second, partner):
    """The worst difference between what couples to first and, mirrored, to second; the first found on a tie."""
    worst = Pair(first, second)
    for pair in comparisons(netlist, first, second, partner):
        if worst.net is None or pair.difference > worst.difference:
            worst = pair
    return worst


def evaluate(netlist, balance):
    partner = partner_map(balance.partners)

    # Check each pair
    result = Result(balance)
    for first, second in balance.partners:
        absent = []
        for net in (first, second):
            if net not in netlist.nets:
                absent.append(f"{net} is not in the netlist of {balance.cell}")
            elif not netlist.neighbours(net):
                absent.append(f"{net} has no capacitance to any other net in the netlist of {balance.cell}")
        if absent:
            result.reasons += absent
            continue
        pair = compare(netlist, first, second, partner)
        result.pairs.append(pair)
        if pair.difference > balance.limit:
            result.reasons.append(pair.over(balance.limit))
    return result


def check(netlist_path, sets):
    """Check the sets of one cell against its extracted netlist, and return one Result a set in the order given."""
    sets = list(sets)
    if not sets:
        raise IntentError(f"{netlist_path}: no sets to check")
    cells = sorted({balance.cell for balance in sets})
    if len(cells) != 1:
        raise IntentError(f"{netlist_path}: sets of several cells given at once: {', '.join(cells)}")
    validate(sets, "sets to check")
    try:
        netlist = read_netlist(netlist_path, cells[0])
    except NetlistError as error:
        return [Result(balance, [str(error)]) for balance in sets]
    return [evaluate(netlist, balance) for balance in sets]


def check_design(root, design, kit_name, cells=None):
    """Check every [[balance]] of designs/DESIGN/intent.toml on the extracted netlists; True only when all pass."""

    def judge(kit, root, cell, sets):
        return check(root / "build" / kit_name / "extracted" / f"{cell}.spice", sets)

    return check_cells(root, design, kit_name, cells, "balance", "sets", read_intent, judge, report)
