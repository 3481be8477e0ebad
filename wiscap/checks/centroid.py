"""Common-centroid check"""

import itertools
import math
import sys
from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from wiscap.checks import IntentError, Outcome, LayoutError, check_cells, intent_entries, load_cell

KINDS = {"gates": ("gate", "drain"), "mim": ("top",)}
KEYS = ("cell", "name", "kind", "groups")
OPTIONAL_KEYS = ("units", "dummies")
NOUNS = {"gates": "gate", "mim": "top plate"}
NEEDED = {"gates": ("poly", "active"), "mim": ("mim", "metal3", "via3", "metal4")}
METALS = ("local", "metal1", "metal2", "metal3", "metal4", "metal5")
WIRES = (("local", "local_cut", "metal1"), ("metal1", "via1", "metal2"), ("metal2", "via2", "metal3"), ("metal4", "via4", "metal5"))
LAYERS = ("active", "tap", "poly", "contact", "local_cut", "via1", "via2", "via3", "via4", "mim", *METALS)
# Roles that a kit without local interconnect lacks, where the contact lands on metal 1
OPTIONAL = ("local", "local_cut")

# List only this many odd units by place; the count says the rest
MOST_LISTED = 3


@dataclass
class MatchSet:
    cell: str
    name: str
    kind: str
    groups: dict
    units: dict = None
    # The dummies that the set's row or ring holds, as { net = "NET", count = N }, read by the dummy check
    dummies: dict = None

    @property
    def label(self):
        return f"set {self.name} of {self.cell}"

    @property
    def names(self):
        return sorted(self.groups)

    def describe(self, group):
        nets = self.groups[group]
        if self.kind == "gates":
            return f"gate {nets['gate']} and drain {nets['drain']}"
        return f"net {nets['top']}"


@dataclass
class Result(Outcome):
    match: MatchSet
    reasons: list = field(default_factory=list)
    spread: float = None

    @property
    def subject(self):
        return self.match

    @property
    def line(self):
        groups = ", ".join(self.match.names)
        if self.passed:
            return f"PASS {self.match.label} ({groups} within {self.spread:.1f} nm)"
        return f"FAIL {self.match.label} ({groups}): {'; '.join(self.reasons)}"


@dataclass(frozen=True)
class Gate:
    polygon: db.Polygon
    gate: str
    strips: tuple

    @property
    def centre(self):
        return centre(self.polygon)


@dataclass(frozen=True)
class Plate:
    polygon: db.Polygon
    top: str

    @property
    def centre(self):
        return centre(self.polygon)


def report(text):
    print(f"centroid: {text}", file=sys.stderr, flush=True)


# Intent

def read_intent(path):
    """The [[match]] entries of an intent file, checked for form."""
    sets = []
    for where, entry in intent_entries(path, "match", KEYS, OPTIONAL_KEYS):
        wrong = [key for key in ("cell", "name", "kind") if not word(entry[key])]
        if wrong:
            raise IntentError(f"{where}: {', '.join(wrong)} must be a word in quotes")
        sets.append(MatchSet(entry["cell"], entry["name"], entry["kind"], entry["groups"], entry.get("units"),
                             entry.get("dummies")))
    validate(sets, path)
    return sets


def word(value):
    return isinstance(value, str) and value.strip() != ""


def validate(sets, source):
    declared = set()
    for match in sets:
        where = f"{source}: {match.label}"
        if match.kind not in KINDS:
            raise IntentError(f"{where} has unknown kind '{match.kind}' (kinds are {', '.join(KINDS)})")
        if (match.cell, match.name) in declared:
            raise IntentError(f"{where} is declared twice")
        declared.add((match.cell, match.name))

        # Check the groups
        roles = KINDS[match.kind]
        shape = ", ".join(f'{role} = "NET"' for role in roles)
        if not isinstance(match.groups, dict) or len(match.groups) < 2:
            raise IntentError(f"{where}: groups must be a table of at least two groups, as NAME = {{ {shape} }}")
        for name, nets in match.groups.items():
            if not isinstance(nets, dict) or set(nets) != set(roles) or not all(map(word, nets.values())):
                raise IntentError(f"{where}: group {name} must be {{ {shape} }} for kind {match.kind}")
        seen = {}
        for name in match.names:
            key = tuple(match.groups[name][role] for role in roles)
            if key in seen:
                raise IntentError(f"{where}: groups {seen[key]} and {name} are on the same nets")
            seen[key] = name

        # Check the dummies
        if match.dummies is not None:
            dummies = match.dummies
            if not isinstance(dummies, dict) or set(dummies) != {"net", "count"} or not word(dummies["net"]):
                raise IntentError(f'{where}: dummies must be {{ net = "NET", count = N }}')
            count = dummies["count"]
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise IntentError(f"{where}: the dummy count must be a whole number of at least 0, not {count!r}")

        # Check the unit counts
        if match.units is None:
            if match.kind == "mim":
                raise IntentError(f"{where}: a set of kind mim needs units = {{ NAME = COUNT, ... }}")
            continue
        if not isinstance(match.units, dict) or set(match.units) != set(match.groups):
            raise IntentError(f"{where}: units must give a count for each group, {', '.join(match.names)}")
        for name, count in match.units.items():
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise IntentError(f"{where}: units of group {name} must be a whole number of at least 1")


# Layout

def layer_table(kit):
    """GDS layer of every conductor, and of the text layer that labels each metal."""
    shapes, pins = {}, {}
    wanted = [name for name in LAYERS if name in kit.layers or name not in OPTIONAL]
    for name in wanted:
        if name in kit.layers:
            shapes[name] = tuple(kit.layers[name])
    for name in METALS:
        if name in kit.text_layers:
            pins[name] = tuple(kit.text_layers[name])
    unknown = [name for name in wanted if name not in shapes]
    unknown += [f"{name} pin" for name in METALS if name in shapes and name not in pins]
    if unknown:
        raise LayoutError(f"kit {kit.name} has no layer {', '.join(unknown)}")
    return shapes, pins


def moments(polygon):
    """Twice the area and six times the first moments of a polygon less its holes, in dbu."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    total = [0, 0, 0]
    for index, points in enumerate(contours):
        area = x_moment = y_moment = 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            area += cross
            x_moment += (p.x + q.x) * cross
            y_moment += (p.y + q.y) * cross
        sign = (1 if area >= 0 else -1) * (1 if index == 0 else -1)
        total = [total[0] + sign * area, total[1] + sign * x_moment, total[2] + sign * y_moment]
    return tuple(total)


def centre(polygon):
    area, x_moment, y_moment = moments(polygon)
    return Fraction(x_moment, 3 * area), Fraction(y_moment, 3 * area)


def inside(polygon):
    """A point inside a polygon, to probe its net with."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def pieces(region):
    """Connected pieces of a region in a fixed order; shapes that meet only at a corner stay apart."""
    return sorted(region.merged(True, 0).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


class Trace:
    """Nets of one flattened cell, traced from its own shapes and pin labels."""

    def __init__(self, kit, gds_path, cell):
        self.kit = kit
        self.cell = cell
        shapes, pins = layer_table(kit)
        self.numbers = shapes
        self.layout, self.top = load_cell(gds_path, cell, list(shapes.values()) + list(pins.values()))
        self.dbu = Fraction(str(self.layout.dbu))
        layout = self.layout

        # Read the flat shapes that units are made of
        self.flat = {name: db.Region(self.top.begin_shapes_rec(layout.layer(*shapes[name]))).merged(True, 0)
                     for name in ("poly", "active", "mim", "metal3", "via3", "metal4")}

        # Collect conductors and labels
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))
        self.extractor = extractor
        layers = {name: extractor.make_polygon_layer(layout.layer(*number), name) for name, number in shapes.items()}
        labels = {name: extractor.make_text_layer(layout.layer(*number), f"{name}_pin") for name, number in pins.items()}
        strips = layers["active"] - layers["poly"]
        extractor.register(strips, "strips")

        # Cut taps at the gates too, since on SG13G2 a tap is drawn on the same layer as the active area
        taps = layers["tap"] - layers["poly"]
        extractor.register(taps, "taps")

        # Split via3 into cuts on a MIM top plate and cuts between met3 and met4. A cut on a plate also lies over
        # met3, the bottom plate, and must not join it.
        plate_cuts = layers["via3"].interacting(layers["mim"])
        wire_cuts = layers["via3"] - plate_cuts
        extractor.register(plate_cuts, "via3_plate")
        extractor.register(wire_cuts, "via3_wire")
        self.layers = dict(layers, strips=strips)

        # Connect from diffusion and poly up to met5
        conductors = [strips, layers["poly"], taps, layers["contact"], layers["mim"], plate_cuts, wire_cuts]
        conductors += [layers[name] for name in METALS + ("local_cut", "via1", "via2", "via4") if name in layers]
        for conductor in conductors:
            extractor.connect(conductor)
        for lower in (strips, layers["poly"], taps):
            extractor.connect(lower, layers["contact"])
        extractor.connect(layers["contact"], layers["local" if "local" in layers else "metal1"])
        for lower, cut, upper in WIRES:
            if cut not in layers:
                continue
            extractor.connect(layers[lower], layers[cut])
            extractor.connect(layers[cut], layers[upper])
        for lower, cuts in (("mim", plate_cuts), ("metal3", wire_cuts)):
            extractor.connect(layers[lower], cuts)
            extractor.connect(cuts, layers["metal4"])
        for name in labels:
            extractor.connect(layers[name], labels[name])
        extractor.extract_netlist()
        self._gates = None
        self._plates = None

    def net(self, layer, polygon):
        net = self.extractor.probe_net(self.layers[layer], inside(polygon))
        if net is None:
            return "?"
        return net.expanded_name()

    def layer_text(self, name):
        number, datatype = self.numbers[name]
        return f"{self.kit.names[name]} ({number}/{datatype})"

    def gates(self):
        """Every gate (poly over diff), with the net of its poly and the nets of the strips beside it."""
        if self._gates is None:
            poly, diff = self.flat["poly"], self.flat["active"]
            strips = (diff - poly).merged(True, 0)
            self._gates = []
            for polygon in pieces(poly & diff):
                beside = pieces(strips.interacting(db.Region(polygon)))
                nets = tuple(sorted({self.net("strips", strip) for strip in beside}))
                self._gates.append(Gate(polygon, self.net("poly", polygon), nets))
        return self._gates

    def plates(self):
        """Every MIM capacitor, where its top plate lies over met3, with the net that its via3 cuts reach."""
        if self._plates is None:
            self._plates = []
            for polygon in pieces(self.flat["mim"]):
                overlap = pieces(db.Region(polygon) & self.flat["metal3"])
                if not overlap:
                    centre_point = polygon.bbox().center()
                    raise LayoutError(f"the top plate at ({float(centre_point.x * self.dbu):.3f}, "
                                      f"{float(centre_point.y * self.dbu):.3f}) has no met3 under it")
                largest = max(overlap, key=lambda piece: piece.area())
                self._plates.append(Plate(largest, self.net("mim", polygon)))
        return self._plates

    def judge(self, match):
        """Check one matched set of this cell."""
        absent = [self.layer_text(name) for name in NEEDED[match.kind] if self.flat[name].is_empty()]
        if absent:
            return Result(match, [f"the cell has no {name}" for name in absent])
        try:
            units = self.gates() if match.kind == "gates" else self.plates()
        except LayoutError as error:
            return Result(match, [str(error)])
        return Judgement(match, units, self.dbu, Fraction(str(self.kit.rules["grid"]))).result()


def labels_of(net):
    """Every label that a traced net carries; a net shorted to another carries both."""
    return set(net.split(","))


def member(match, group, unit):
    nets = match.groups[group]
    if match.kind == "gates":
        return nets["gate"] in labels_of(unit.gate) and any(nets["drain"] in labels_of(strip) for strip in unit.strips)
    return nets["top"] in labels_of(unit.top)


def size(polygon):
    box = polygon.bbox()
    return box.width(), box.height(), moments(polygon)[0]


class Judgement:
    """Groups of one set with their units, their centroids and what is wrong with them."""

    def __init__(self, match, units, dbu, grid):
        self.match = match
        self.noun = NOUNS[match.kind]
        self.dbu = dbu
        self.grid = grid / dbu
        self.members = {name: [] for name in match.names}
        self.shared = []
        for unit in units:
            groups = [name for name in match.names if member(match, name, unit)]
            if len(groups) > 1:
                self.shared.append((unit, groups))
            elif groups:
                self.members[groups[0]].append(unit)

    def microns(self, value):
        return float(value * self.dbu)

    def place(self, point):
        return f"({self.microns(point[0]):.3f}, {self.microns(point[1]):.3f}) um"

    def plural(self, count):
        return f"{count} {self.noun}{'' if count == 1 else 's'}"

    def result(self):
        reasons = []
        empty = [name for name in self.match.names if not self.members[name]]
        for name in empty:
            reasons.append(f"group {name} has no {self.noun}s on {self.match.describe(name)}")
        if self.shared:
            groups = sorted({name for _, names in self.shared for name in names})
            verb = "matches" if len(self.shared) == 1 else "match"
            reasons.append(f"{self.plural(len(self.shared))} {verb} more than one group ({' and '.join(groups)})")
        reasons += self.counts()
        reasons += self.sizes()
        if empty:
            return Result(self.match, reasons)
        spread, far = self.distances()
        return Result(self.match, reasons + far, spread)

    def counts(self):
        if self.match.units is None:
            return []
        reasons = []
        for name in self.match.names:
            found, given = len(self.members[name]), self.match.units[name]
            if found < given:
                reasons.append(f"group {name} is missing {given - found} of {given} units: "
                               f"it has {self.plural(found)}")
            elif found > given:
                reasons.append(f"group {name} has {found - given} more than its {given} units: "
                               f"it has {self.plural(found)}")
        return reasons

    def sizes(self):
        """Units whose box or area differs from the set's most common unit by more than one grid step of edge."""
        units = [unit for name in self.match.names for unit in self.members[name]]
        if not units:
            return []

        # Break a tie between sizes by the larger size, so that the pick does not follow the order of the groups.
        tally = Counter(size(unit.polygon) for unit in units)
        common = max(tally, key=lambda key: (tally[key], key[2], key[0], key[1]))
        width, height, area = common
        slack = 2 * self.grid * max(width, height)

        reasons = []
        for name in self.match.names:
            odd = []
            for unit in self.members[name]:
                w, h, a = size(unit.polygon)
                if abs(w - width) > self.grid or abs(h - height) > self.grid or abs(a - area) > slack:
                    odd.append((w, h, unit.centre))
            if not odd:
                continue
            odd.sort(key=lambda item: (item[2][0], item[2][1]))
            listed = [f"{self.microns(w):.3f} x {self.microns(h):.3f} um at {self.place(point)}"
                      for w, h, point in odd[:MOST_LISTED]]
            if len(odd) > MOST_LISTED:
                listed.append(f"{len(odd) - MOST_LISTED} more")
            reasons.append(f"group {name} has {self.plural(len(odd))} of another size than the set's "
                           f"{self.microns(width):.3f} x {self.microns(height):.3f} um "
                           f"({tally[common]} of {len(units)}): {', '.join(listed)}")
        return reasons

    def centroid(self, name):
        area = x_moment = y_moment = 0
        for unit in self.members[name]:
            a, x, y = moments(unit.polygon)
            area, x_moment, y_moment = area + a, x_moment + x, y_moment + y
        return Fraction(x_moment, 3 * area), Fraction(y_moment, 3 * area)

    def distances(self):
        """The largest distance between two group centroids in nm, and a reason for each pair too far apart."""
        centroids = {name: self.centroid(name) for name in self.match.names}
        spread, far = 0.0, []
        for first, second in itertools.combinations(self.match.names, 2):
            (x1, y1), (x2, y2) = centroids[first], centroids[second]
            dx, dy = x2 - x1, y2 - y1
            nm = math.hypot(dx, dy) * float(self.dbu) * 1000
            spread = max(spread, nm)
            if dx * dx + dy * dy > self.grid * self.grid:
                far.append((-nm, first, second,
                            f"groups {first} and {second} are {nm:.1f} nm apart, more than "
                            f"{float(self.grid * self.dbu) * 1000:g} nm ({first} at {self.place(centroids[first])}, "
                            f"{second} at {self.place(centroids[second])})"))
        return spread, [text for *_, text in sorted(far)]


# Checks

def check(kit, gds_path, sets):
    """Check the matched sets of one cell against its GDS, and return one Result a set in the order given."""
    sets = list(sets)
    if not sets:
        raise IntentError(f"{gds_path}: no sets to check")
    cells = sorted({match.cell for match in sets})
    if len(cells) != 1:
        raise IntentError(f"{gds_path}: sets of several cells given at once: {', '.join(cells)}")
    validate(sets, "sets to check")
    try:
        trace = Trace(kit, gds_path, cells[0])
    except LayoutError as error:
        return [Result(match, [str(error)]) for match in sets]
    return [trace.judge(match) for match in sets]


def check_design(root, design, kit_name, cells=None):
    """Check every set in designs/DESIGN/intent.toml against the built GDS; True only when all pass."""

    def judge(kit, root, cell, entries):
        return check(kit, root / "build" / kit_name / "gds" / f"{cell}.gds", entries)

    return check_cells(root, design, kit_name, cells, "match", "sets", read_intent, judge, report)
