"""Guard-ring check"""

import itertools
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from wiscap.checks import IntentError, Outcome, LayoutError, check_cells, intent_entries, load_cell

KINDS = ("substrate", "nwell", "isolation")
BASES = ("gates", "plates")
KEYS = ("cell", "name", "kind", "net", "protects")
IMPLANTS = {"substrate": "pplus", "nwell": "nplus", "isolation": "nplus"}
TAPS = {"pplus": "p+ tap", "nplus": "n+ tap"}
WELLS = {"substrate": (), "nwell": ("nwell",), "isolation": ("nwell", "isolation")}
METALS = ("local", "metal1")
CUTS = ("contact", "local_cut")
# Roles that a kit without local interconnect lacks, where the contact lands on metal 1
OPTIONAL = ("local", "local_cut")
MIN_WIDTHS = {"tap": "tap.min_width", "local": "local.width", "metal1": "metal1.width"}

# Try every way of giving loops to rings, but only up to this many; a cell holds a handful of rings
MOST_ASSIGNMENTS = 100_000

AMBIGUOUS = object()


@dataclass(frozen=True)
class RingIntent:
    cell: str
    name: str
    kind: str
    net: str
    protects: str

    @property
    def label(self):
        return f"ring {self.name} of {self.cell}"

    @property
    def inner(self):
        """Name of the ring that this one protects, or None when it protects gates or plates."""
        if self.protects.startswith("ring:"):
            return self.protects[len("ring:"):]
        return None


@dataclass
class Result(Outcome):
    ring: RingIntent
    reasons: list = field(default_factory=list)

    @property
    def subject(self):
        return self.ring

    @property
    def line(self):
        head = f"{self.ring.label} ({self.ring.kind}, {self.ring.net})"
        if self.passed:
            return f"PASS {head}"
        return f"FAIL {head}: {'; '.join(self.reasons)}"


def report(text):
    print(f"guardring: {text}", file=sys.stderr, flush=True)


def read_intent(path):
    """The [[ring]] entries of an intent file, checked for form and for what they protect."""
    rings = []
    for where, entry in intent_entries(path, "ring", KEYS):
        wrong = [key for key in KEYS if not isinstance(entry[key], str) or not entry[key].strip()]
        if wrong:
            raise IntentError(f"{where}: {', '.join(wrong)} must be a word in quotes")
        rings.append(RingIntent(**{key: entry[key] for key in KEYS}))
    validate(rings, path)
    return rings


def validate(rings, source):
    declared = {}
    for ring in rings:
        where = f"{source}: {ring.label}"
        if ring.kind not in KINDS:
            raise IntentError(f"{where} has unknown kind '{ring.kind}' (kinds are {', '.join(KINDS)})")
        if ring.protects not in BASES and not ring.inner:
            raise IntentError(f"{where} protects '{ring.protects}', which is none of 'gates', 'plates' and 'ring:NAME'")
        if (ring.cell, ring.name) in declared:
            raise IntentError(f"{where} is declared twice")
        declared[(ring.cell, ring.name)] = ring

    # Follow each chain to the gates or plates, one kind in each cell
    bases = {}
    for ring in rings:
        if ring.inner is None:
            bases.setdefault(ring.cell, set()).add(ring.protects)
    for cell, kinds in bases.items():
        if len(kinds) > 1:
            raise IntentError(f"{source}: rings of {cell} protect both gates and plates; a cell holds one kind")
    for ring in rings:
        chain = [ring.name]
        inner = ring.inner
        while inner is not None:
            if (ring.cell, inner) not in declared:
                raise IntentError(f"{source}: {ring.label} protects ring:{inner}, which {ring.cell} does not declare")
            if inner in chain:
                circle = " -> ".join(f"ring:{name}" for name in chain + [inner])
                raise IntentError(f"{source}: rings of {ring.cell} protect each other in a circle: {circle}")
            chain.append(inner)
            inner = declared[(ring.cell, inner)].inner


def needed_layers(rings, kit):
    names = {"poly", "active", "tap", *METALS, *CUTS} - {name for name in OPTIONAL if name not in kit.layers}
    for ring in rings:
        if ring.protects == "plates":
            names.add("mim")
        names.add(IMPLANTS[ring.kind])
        names.update(WELLS[ring.kind])
    return sorted(names)


def load(kit, gds_path, cell, names):
    """Merged shapes of the named roles of one top cell, flattened; no other layer is read.

    A role that the kit implies, such as SG13G2's n+ (Activ without pSD), is its base layer less
    the layer whose absence marks it.
    """
    drawn = []
    for name in names:
        drawn += list(kit.implied[name]) if name in kit.implied else [name]
    drawn = sorted(set(drawn))
    unknown = [name for name in drawn if name not in kit.layers]
    if unknown:
        raise LayoutError(f"kit {kit.name} has no layer {', '.join(unknown)}")
    layout, top = load_cell(gds_path, cell, [kit.layers[name] for name in drawn])
    regions = {}
    for name in drawn:
        index = layout.find_layer(db.LayerInfo(*kit.layers[name]))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged(True, 0)
    for name, (base, without) in kit.implied.items():
        if name in names:
            regions[name] = (regions[base] - regions[without]).merged(True, 0)
    return regions


def port_labels(kit, gds_path, cell):
    """Texts of the top cell on metal 1's text and pin layers, where LVS reads port names.

    Texts in subcells are left out, since they name nets of the subcell and not of the top cell.
    """
    missing = [kind for kind, layers in (("text", kit.text_layers), ("pin", kit.pin_layers)) if "metal1" not in layers]
    if missing:
        raise LayoutError(f"kit {kit.name} has no {' or '.join(missing)} layer for metal1")
    numbers = {kit.text_layers["metal1"], kit.pin_layers["metal1"]}
    layout, top = load_cell(gds_path, cell, numbers, flatten=False)
    labels = db.Texts()
    for number in numbers:
        index = layout.find_layer(db.LayerInfo(*number))
        if index is not None:
            labels += db.Texts(top.shapes(index))
    return labels


def pieces(region):
    """Connected pieces of a region; shapes that meet only at a corner stay apart."""
    return list(region.merged(True, 0).each())


def filled(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def holes(polygons):
    inside = db.Region()
    for polygon in polygons:
        if polygon.holes():
            inside += filled(polygon) - db.Region(polygon)
    return inside.merged(True, 0)


def check(kit, gds_path, rings):
    """Check the rings of one cell against its GDS, and return one Result a ring in the order given."""
    rings = list(rings)
    if not rings:
        raise IntentError(f"{gds_path}: no rings to check")
    cells = sorted({ring.cell for ring in rings})
    if len(cells) != 1:
        raise IntentError(f"{gds_path}: rings of several cells given at once: {', '.join(cells)}")
    validate(rings, "rings to check")
    try:
        regions = load(kit, gds_path, cells[0], needed_layers(rings, kit))
        labels = port_labels(kit, gds_path, cells[0])
    except LayoutError as error:
        return [Result(ring, [str(error)]) for ring in rings]
    return CellCheck(kit, rings, regions, labels).results()


class CellCheck:
    """The rings of one cell, each given the tap loop that fits its place in the declared nesting."""

    def __init__(self, kit, rings, regions, labels):
        self.kit = kit
        self.order = rings
        self.rings = {ring.name: ring for ring in rings}
        self.regions = regions
        self.labels = labels
        base = next((ring.protects for ring in rings if ring.inner is None), "gates")
        self.base = base
        self.gates = (regions["poly"] & regions["active"] if base == "gates" else regions["mim"]).merged(True, 0)
        self.loops = {implant: pieces(regions["tap"] & regions[implant])
                      for implant in {IMPLANTS[ring.kind] for ring in rings}}
        self.footprints = {}

    def layer_text(self, name):
        if name in self.kit.implied:
            base, without = self.kit.implied[name]
            return f"{self.layer_text(base)} outside {self.layer_text(without)}"
        number, datatype = self.kit.layers[name]
        return f"{self.kit.names[name]} ({number}/{datatype})"

    def absent(self, name):
        if self.regions[name].is_empty():
            return f": the cell has no {self.layer_text(name)}"
        return ""

    def loop(self, option):
        implant, index = option
        return self.loops[implant][index]

    def candidates(self, ring):
        implant = IMPLANTS[ring.kind]
        # Pass over loops that hold gates, which are a row's own diffusion where tap and active share a layer
        gates = self.gates.bbox()
        return [(implant, index) for index, loop in enumerate(self.loops[implant])
                if gates.inside(loop.bbox()) and self.gates.overlapping(db.Region(loop)).is_empty()]

    def footprint(self, ring, option):
        """Everything of a ring that an outer ring must enclose: its tap loop, and its wells when it has them."""
        key = (ring.kind, option)
        if key not in self.footprints:
            loop = self.loop(option)
            area = filled(loop)
            if ring.kind != "substrate":
                for well in pieces(self.regions["nwell"].interacting(db.Region(loop))):
                    area += filled(well)
            if ring.kind == "isolation":
                area += self.regions["isolation"].interacting(area)
            self.footprints[key] = area.merged(True, 0)
        return self.footprints[key]

    def nearest(self, ring, assignment):
        """The closest ring inside this one that holds a loop, or None."""
        name = ring.inner
        while name is not None:
            if assignment.get(name) not in (None, AMBIGUOUS):
                return self.rings[name]
            name = self.rings[name].inner
        return None

    def nests(self, assignment):
        taken = [option for option in assignment.values() if option is not None]
        if len(taken) != len(set(taken)):
            return False
        for name, option in assignment.items():
            if option is None:
                continue
            inner = self.nearest(self.rings[name], assignment)
            if inner is not None:
                if not self.footprint(inner, assignment[inner.name]).bbox().inside(self.loop(option).bbox()):
                    return False
        return True

    def assign(self):
        """Loop of each ring, None where it has none, AMBIGUOUS where the loops fit more than one way."""
        names = [ring.name for ring in self.order]
        options = [self.candidates(ring) + [None] for ring in self.order]
        if math.prod(len(choices) for choices in options) > MOST_ASSIGNMENTS:
            return None

        # Keep the assignments that place the most rings, the innermost loops for each set of placed rings
        most, groups = 0, {}
        for combination in itertools.product(*options):
            assignment = dict(zip(names, combination))
            if not self.nests(assignment):
                continue
            placed = frozenset(name for name, option in assignment.items() if option is not None)
            if len(placed) < most:
                continue
            if len(placed) > most:
                most, groups = len(placed), {}
            area = sum(self.loop(option).bbox().area() for option in combination if option is not None)
            held = groups.get(placed)
            if held is None or area < held[0]:
                groups[placed] = (area, [assignment])
            elif area == held[0]:
                held[1].append(assignment)

        # Rings that differ between the kept assignments cannot be told apart
        kept = [assignment for _, assignments in groups.values() for assignment in assignments]
        result = {}
        for name in names:
            values = {assignment[name] for assignment in kept}
            result[name] = values.pop() if len(values) == 1 else AMBIGUOUS
        return result

    def results(self):
        if self.gates.is_empty():
            shapes = (f"{self.layer_text('poly')} over {self.layer_text('active')}" if self.base == "gates"
                      else self.layer_text("mim"))
            reason = f"has nothing to enclose: the cell has no {self.base} ({shapes})"
            return [Result(ring, [reason]) for ring in self.order]
        assignment = self.assign()
        if assignment is None:
            reason = f"cannot be told apart from the other rings: more than {MOST_ASSIGNMENTS} ways to nest the loops"
            return [Result(ring, [reason]) for ring in self.order]
        return [Result(ring, self.inspect(ring, assignment)) for ring in self.order]

    def inspect(self, ring, assignment):
        option = assignment[ring.name]
        if option is AMBIGUOUS:
            others = [name for name, value in assignment.items() if value is AMBIGUOUS and name != ring.name]
            blame = f", or ring {' or '.join(others)} is" if others else ""
            return [f"is open, missing or out of place{blame}: "
                    f"the tap loops around the {self.base} do not nest as declared"]

        # Find what the ring protects
        inner = self.nearest(ring, assignment)
        if inner is not None:
            protected, what = self.footprint(inner, assignment[inner.name]), f"ring {inner.name}"
        else:
            protected, what = self.gates, f"its {self.base}" if ring.inner is None else f"the {self.base}"
        if option is None:
            return [self.unplaced(ring, what, assignment)]

        # Check the tap loop
        tap = TAPS[IMPLANTS[ring.kind]]
        loop = self.loop(option)
        band = db.Region(loop)
        hole = holes([loop])
        reasons = []
        if not loop.holes():
            reasons.append(f"{tap} is open")
        elif self.narrow(band, "tap"):
            reasons.append(f"{tap} is open: {self.narrow(band, 'tap')}")
        else:
            if not (protected - hole).is_empty():
                reasons.append(f"does not enclose {what}")
            reasons += self.contacts(band, hole)
        reasons += self.nets(ring, band)
        if ring.kind == "nwell":
            reasons += self.nwell(band, hole, protected, what)
        elif ring.kind == "isolation":
            reasons += self.isolation(band, protected, what)
        return reasons

    def unplaced(self, ring, what, assignment):
        implant = IMPLANTS[ring.kind]
        tap = TAPS[implant]
        loops = self.loops[implant]
        if not loops:
            if implant in self.kit.implied:
                return f"has no {tap}: the cell has no {self.layer_text(implant)}"
            return f"has no {tap}: the cell has no {self.layer_text('tap')} under {self.layer_text(implant)}"
        candidates = self.candidates(ring)
        if not candidates:
            gates = f"its {self.base}" if ring.inner is None else f"the {self.base}"
            total = self.gates.count()
            inside = max(self.gates.inside(holes([loop])).count() for loop in loops)
            if inside:
                return (f"does not enclose {gates}: {total - inside} of {total} {self.base} "
                        f"lie outside every {tap} loop")
            if any(loop.holes() for loop in loops):
                return f"does not enclose {gates}: none lies inside a {tap} loop"
            return f"{tap} is open or does not enclose {gates}: no piece of it reaches all round"
        owners = [name for name, option in assignment.items() if option in candidates]
        if owners:
            return f"{tap} is open or missing: the {tap} loops around {what} belong to ring {' and '.join(owners)}"
        return f"does not enclose {what}: no {tap} loop lies around it"

    def narrow(self, region, name, near=None):
        """Where a ring's layer is narrower than the kit allows, which no fab would keep closed."""
        limit = self.kit.rules[MIN_WIDTHS[name]]
        dbu = self.kit.dbu
        pairs = region.width_check(round(limit / dbu)).polygons()
        if near is not None:
            pairs = pairs.interacting(near)
        if pairs.is_empty():
            return ""
        where = pairs.bbox().center()
        return f"narrower than {limit} um near ({where.x * dbu:.3f}, {where.y * dbu:.3f})"

    def contacts(self, band, hole):
        """Metals closed over the whole ring and cuts on each of its four sides."""
        # Close each metal
        reasons = []
        names = self.kit.names
        for name in METALS:
            if name not in self.regions:
                continue
            metal = self.regions[name] & band
            if not (hole - holes(pieces(metal))).is_empty():
                reasons.append(f"{names[name]} is open{self.absent(name)}")
                continue

            # Measure the metal itself, not its part over the tap, since a tap at its own minimum
            # width is narrower than the metal's minimum on some kits
            whole = self.regions[name].interacting(band)
            if self.narrow(whole, name, band):
                reasons.append(f"{names[name]} is open: {self.narrow(whole, name, band)}")

        # Count a cut for a side only when it lies wholly in that side's span between the hole's corners,
        # since a cut in a corner square would otherwise count for both of its sides
        inner, outer = hole.bbox(), band.bbox()
        sides = {
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
            "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "top": db.Box(inner.left, inner.top, inner.right, outer.top),
        }
        for name in CUTS:
            if name not in self.regions:
                continue
            cuts = self.regions[name].inside(band)
            bare = [side for side, box in sides.items() if cuts.inside(db.Region(box)).is_empty()]
            if len(bare) == len(sides):
                cornered = ": its only cuts lie in the corner squares" if not cuts.is_empty() else ""
                reasons.append(f"{names[name]} is open on every side{cornered or self.absent(name)}")
            elif bare:
                reasons.append(f"{names[name]} is open on the {' and '.join(bare)} side{'s' if len(bare) > 1 else ''}")
        return reasons

    def nets(self, ring, band):
        """Port labels on the ring's metal 1 that name a net other than its own; a ring without labels passes."""
        # Read labels anywhere on a metal 1 piece over the loop, since the whole piece is one net
        metal = self.regions["metal1"]
        over = metal.interacting(metal & band)
        found = {label.string for label in self.labels.interacting(over).each()}
        layer = self.kit.names["metal1"]
        reasons = []
        if any(not net.strip() for net in found):
            reasons.append(f"{layer} carries a label with no text")
        others = sorted(net for net in found if net.strip() and net != ring.net)
        if others:
            plural = "s" if len(others) > 1 else ""
            reasons.append(f"{layer} carries a label of net{plural} {' and '.join(others)}, not {ring.net}")
        return reasons

    def nwell(self, band, hole, protected, what):
        """An n-well under the n+ tap that also covers the ring's hole and what it protects."""
        well = self.regions["nwell"]
        if (well & band).is_empty():
            return [f"has no n-well under its n+ tap{self.absent('nwell')}"]
        reasons = []
        if not (band - well).is_empty():
            reasons.append("n+ tap reaches outside its n-well")

        # Count only n-well that the tap touches, since a separate well in the hole is not tied by this ring
        tied = well.interacting(band)
        if (protected & tied).is_empty():
            reasons.append(f"n-well does not cover {what}")
        elif not (protected - tied).is_empty():
            reasons.append(f"n-well leaves part of {what} uncovered")
        elif not (hole - tied).is_empty():
            where = (hole - tied).bbox().center()
            dbu = self.kit.dbu
            reasons.append(f"n-well leaves part of its hole uncovered near ({where.x * dbu:.3f}, {where.y * dbu:.3f})")
        return reasons

    def isolation(self, band, protected, what):
        """An n-well loop under the n+ tap, and the isolation layer under its hole with its edge under the loop."""
        # Find the n-well loop
        wells = pieces(self.regions["nwell"].interacting(band))
        loops = [well for well in wells if well.holes() and (protected - holes([well])).is_empty()]
        if not loops:
            if not wells:
                reason = f"n-well ring is open: no n-well lies under its n+ tap{self.absent('nwell')}"
            elif any(well.holes() for well in wells):
                reason = f"n-well ring does not enclose {what}"
            else:
                reason = "n-well ring is open"
            reasons = [reason]
            if wells and not (band - self.regions["nwell"]).is_empty():
                reasons.append("n+ tap reaches outside its n-well ring")
            return reasons

        loop = loops[0]
        hull = filled(loop)
        hole = holes([loop])
        reasons = []
        if not (band - db.Region(loop)).is_empty():
            reasons.append("n+ tap reaches outside its n-well ring")

        # Grow by one database unit, so that an edge on the loop's edge is not taken as under it
        layer = self.kit.names["isolation"]
        deep = self.regions["isolation"].interacting(hull)
        if (deep & hole).is_empty():
            reasons.append(f"has no {layer} under its hole{self.absent('isolation')}")
        elif not (hole - deep).is_empty():
            reasons.append(f"has no {layer} under part of its hole")
        elif not (hole.sized(1) - deep).is_empty():
            reasons.append(f"{layer} ends on the inner edge of its n-well ring, not under it")
        if not (deep - hull).is_empty():
            reasons.append(f"{layer} reaches out past its n-well ring")
        elif not (deep.sized(1) - hull).is_empty():
            reasons.append(f"{layer} ends on the outer edge of its n-well ring, not under it")
        return reasons


def check_design(root, design, kit_name, cells=None):
    """Check every ring in designs/DESIGN/intent.toml against the built GDS; True only when all pass."""

    def judge(kit, root, cell, entries):
        return check(kit, root / "build" / kit_name / "gds" / f"{cell}.gds", entries)

    return check_cells(root, design, kit_name, cells, "ring", "rings", read_intent, judge, report, required=True)
