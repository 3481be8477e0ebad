"""Common-centroid MIM capacitor array"""

from dataclasses import dataclass

import klayout.db as db

from wiscap import geometry
from wiscap.geometry import centred_box, rect, um
from wiscap.primitives import Block, PatternError, refuse_unplaced
from wiscap.primitives.row import Group, centroid_order

# Magic reads a MIM contact as its cuts grown by 0.06 um (via3.4) and wants every piece of it 0.32 um
# wide (via3.1 + 2 * via3.4). It cannot stack a via4 on that contact, so a via4 that lands on a top
# plate cuts the contact under it, and the pieces left beside it must be as wide.
CONTACT_GROWTH = 0.06
CONTACT_PIECE = 0.32


@dataclass
class Unit:
    plate: db.Box
    capm: db.Box
    top: db.Box
    strip: db.Box
    contact: db.Box


def _unit_geometry(layout, kit, cell):
    """Find the bottom plate, top plate and both contacts of a drawn MIM unit from its shapes."""

    def boxes(name):
        index = layout.find_layer(*kit.layers[name])
        if index is None:
            return []
        return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]

    plates, capm, metal = boxes("metal3"), boxes("mim"), boxes("metal4")
    if len(plates) != 1 or len(capm) != 1 or len(metal) != 2:
        raise PatternError(f"{cell.name}: expected one met3 plate, one capm and two met4 contacts")
    top = next(box for box in metal if box.overlaps(capm[0]))
    strip = next(box for box in metal if box is not top)
    if strip.center().x < top.center().x:
        raise PatternError(f"{cell.name}: the bottom-plate contact is expected right of the top plate")
    cuts = [box for box in boxes("via3") if capm[0].contains(box.center())]
    if not cuts:
        raise PatternError(f"{cell.name}: expected via3 cuts on the top plate")
    contact = db.Box()
    for box in cuts:
        contact += box
    return Unit(plates[0], capm[0], top, strip, contact)


def landing(low, high, middle, contact_low, contact_high, pad, piece, toward):
    """Where along one axis of a top plate, from low to high, a via4 pad of side pad is centred.

    The pad lands in the middle if the contact from contact_low to contact_high, as Magic reads it, is
    left beside it in pieces at least piece wide or not at all; otherwise flush with the plate's edge
    on the side toward (-1 for low, 1 for high), if that leaves such pieces. None if neither does.
    """
    flush = high - (pad - pad // 2) if toward > 0 else low + pad // 2
    for centre in (middle, flush):
        pieces = (centre - pad // 2 - contact_low, contact_high - (centre + pad - pad // 2))
        if all(width <= 0 or width >= piece for width in pieces):
            return centre
    return None


def split_counts(groups):
    """The two groups of the smallest count, and the group of twice that count if there is one."""
    smallest = min(groups.values())
    single = [net for net in groups if groups[net] == smallest]
    double = [net for net in groups if groups[net] == 2 * smallest]
    if smallest % 2 or len(single) != 2 or len(double) > 1 or len(single) + len(double) != len(groups):
        listing = ", ".join(f"{net} {count}" for net, count in groups.items())
        raise PatternError(f"unit counts {listing} have no common centroid with balanced wiring here: the array "
                           "takes two groups of one even count and at most one group of twice that count")
    return single, double


def plan_channels(groups, order, dummy):
    """Send each unit's strap up or down, and give each channel its tracks from the array outward.

    The two groups of the smallest count take one channel each. A group of twice that count, if
    there is one, sends its outer half up and its inner half down and has the inner track of both
    channels, so that every group has the same track length per unit. Shields of the dummy net
    close each channel on both sides, and every strap runs over every signal track of its channel.
    """
    single, double = split_counts(groups)
    direction = {}
    centre = (len(order) - 1) / 2
    for position, net in enumerate(order):
        if net in single:
            direction[position] = "up" if net == single[0] else "down"
    for net in double:
        positions = sorted((position for position, name in enumerate(order) if name == net),
                           key=lambda position: (-abs(position - centre), position))
        for rank, position in enumerate(positions):
            direction[position] = "up" if rank < len(positions) // 2 else "down"
    channels = {"up": [dummy] + double + [single[0], dummy], "down": [dummy] + double + [single[1], dummy]}
    return direction, channels


class CapArray:
    """Units of several groups in one row, ordered for a common centroid, inside a ring of dummy units.

    Each unit has the same strap, and each group has full-width tracks in proportion to its units,
    so that the wiring per unit is alike in every group.
    """

    def __init__(self, kit, circuit, name, groups, bottom, dummy):
        self.kit = kit
        self.name = name
        self.bottom = bottom
        self.dummy = dummy
        capacitors = [device for device in circuit.devices.values() if device.model.startswith("cap_mim")]
        if not capacitors:
            raise PatternError(f"{name}: the schematic has no MIM capacitor")
        refuse_unplaced(name, circuit, capacitors, "the array places MIM units only")
        first = capacitors[0]
        for device in capacitors:
            differs = f"{name}: {device.name} differs from {first.name}:"
            if device.model != first.model:
                raise PatternError(f"{differs} model {device.model} against {first.model}; units must be equal")
            if (device.width, device.length) != (first.width, first.length):
                raise PatternError(f"{differs} W by L {device.width:g} by {device.length:g} um against "
                                   f"{first.width:g} by {first.length:g} um; units must be equal")
        self.model, self.width, self.length = first.model, first.width, first.length

        # Refuse a size that the kit cannot draw before its generator runs
        kit.check_capacitor(self.model, self.width, self.length)

        # Sort the units into groups and dummies
        self.present = {net: 0 for net in groups}
        self.dummies = 0
        for device in capacitors:
            top, bottom_net = device.nets["TOP"], device.nets["BOTTOM"]
            if top == bottom_net == dummy:
                self.dummies += 1
            elif top in groups and bottom_net == bottom:
                self.present[top] += 1
            else:
                raise PatternError(f"{name}: {device.name} joins {top} and {bottom_net}, which no group or dummy does")
        for net, count in self.present.items():
            if count > groups[net]:
                raise PatternError(f"{name}: the schematic has {count} units on {net}, the array {groups[net]}")
        self.groups = dict(groups)
        try:
            split_counts(self.groups)
        except PatternError as error:
            raise PatternError(f"{name}: {error}") from None
        self.order = centroid_order([Group(net, None, count) for net, count in groups.items()])
        self.columns = len(self.order) + 2
        ring = 2 * self.columns + 2
        if self.dummies != ring:
            raise PatternError(f"{name}: the dummy ring holds {ring} units; the schematic has {self.dummies}")

    def build(self, layout):
        kit = self.kit
        rules = kit.rules
        cell = layout.create_cell(self.name)
        unit_cell = kit.capacitor(layout, self.model, self.width, self.length)
        unit = _unit_geometry(layout, kit, unit_cell)
        gap = um(rules["mim.plate_space"]) + um(0.3)
        pitch_x = unit.plate.width() + gap
        pitch_y = unit.plate.height() + gap
        direction, channels = plan_channels(self.groups, self.order, self.dummy)

        # Place units, the middle row holding the groups and leaving a group's last sites empty
        # when the schematic lacks units
        sites = {}
        placed = dict.fromkeys(self.groups, 0)
        for column in range(self.columns):
            for row in range(3):
                net = self.dummy
                if row == 1 and 0 < column < self.columns - 1:
                    net = self.order[column - 1]
                    placed[net] += 1
                    if placed[net] > self.present[net]:
                        sites[(row, column)] = None
                        continue
                sites[(row, column)] = net
                cell.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(column * pitch_x, row * pitch_y)))

        def moved(box, row, column):
            return box.moved(column * pitch_x, row * pitch_y)

        # Short every dummy and join the bottom plates along the dummy rows. The dummies at the row's
        # ends join through their straps instead, so that no extra metal stands beside the end units.
        # A bridge no taller than the top plate leaves no notch of metal 4 beside it.
        middle = unit.top.center().y
        bridge = db.Box(unit.top.right, max(middle - um(1), unit.top.bottom), unit.strip.left,
                        min(middle + um(1), unit.top.top))
        for (row, column), net in sites.items():
            if net != self.dummy:
                continue
            rect(cell, kit, "metal4", moved(bridge, row, column))
            if row != 1 and sites.get((row, column + 1), "") == self.dummy:
                first = moved(unit.plate, row, column)
                second = moved(unit.plate, row, column + 1)
                rect(cell, kit, "metal3", db.Box(first.right, first.bottom, second.left, first.top))

        # Join the groups' bottom plates with a narrow spine along the row, through any empty site
        first_plate = moved(unit.plate, 1, 1)
        last_plate = moved(unit.plate, 1, self.columns - 2)
        centre_y = first_plate.center().y
        reach = unit.plate.width() + gap - um(rules["mim.plate_space"]) - unit.plate.width()
        spine = db.Box(first_plate.left - reach, centre_y - um(0.5), last_plate.right + reach, centre_y + um(0.5))
        rect(cell, kit, "metal3", spine)

        # Size vias, straps and tracks
        cut = um(rules["via4.size"])
        lower = cut + 2 * um(rules["via4.metal4_enclosure"])
        strap = um(rules["metal5.width"])
        upper = max(cut + 2 * um(rules["via4.metal5_enclosure"]), strap)
        track = lower + um(0.02)
        track_space = um(0.6)

        def via4(x, y):
            rect(cell, kit, "via4", centred_box(x, y, cut, cut))
            rect(cell, kit, "metal4", centred_box(x, y, lower, lower))
            rect(cell, kit, "metal5", centred_box(x, y, upper, upper))

        # Land each via4 on a top plate in its middle, or where the plate is too small for that, flush
        # with the plate's left edge and with its edge toward the strap's end, so that the pad leaves
        # Magic's reading of the plate's contact in pieces wide enough
        grow, piece = um(CONTACT_GROWTH), um(CONTACT_PIECE)
        top, contact = unit.top, unit.contact.enlarged(grow, grow)
        land_x = landing(top.left, top.right, top.center().x, contact.left, contact.right, lower, piece, -1)
        land_y = {side: landing(top.bottom, top.top, top.center().y, contact.bottom, contact.top, lower, piece,
                                1 if side == "up" else -1) for side in ("up", "down")}
        if land_x is None or None in land_y.values():
            raise PatternError(f"{self.name}: a via4 finds no place on the top plate of a {self.width:g} by "
                               f"{self.length:g} um unit")

        def landed(row, column, side):
            return land_x + column * pitch_x, land_y[side] + row * pitch_y

        # Lay the tracks of both channels over the full width, leaving room at the ends for the ties
        double = channels["up"][1:-2]
        columns = 4 if double else 2
        pitch = 2 * strap
        inner = moved(unit.plate, 0, 0).left - um(rules["metal5.space"]) - upper // 2
        left = inner - (columns - 1) * pitch - upper // 2
        inner_right = moved(unit.plate, 0, self.columns - 1).right + um(rules["metal5.space"]) + upper // 2
        right = inner_right + (columns - 1) * pitch + upper // 2
        step = track + track_space
        lanes = {}
        above = moved(unit.plate, 2, 0).top + um(1.0) + track // 2
        below = moved(unit.plate, 0, 0).bottom - um(1.0) - track // 2
        for side, start, sign in (("up", above, 1), ("down", below, -1)):
            for index, net in enumerate(channels[side]):
                y = start + sign * index * step
                box = db.Box(left, y - track // 2, right, y + track - track // 2)
                rect(cell, kit, "metal4", box)
                lanes.setdefault(side, []).append((net, box))

        def column_x(index, end):
            return (inner - index * pitch) if end == "left" else (inner_right + index * pitch)

        def vertical(x, low, high):
            rect(cell, kit, "metal5", db.Box(x - upper // 2, low - upper // 2, x + upper - upper // 2,
                                           high + upper - upper // 2))

        # Tie the inner shields, the larger group's tracks and the outer shields from inside out. The two
        # smaller groups each get a stub toward the middle in the column between, half as long as the
        # larger group's tie, so that per unit every group has the same length of tie, crossings and
        # neighbours.
        for end in ("left", "right"):
            shields = [lanes["up"][0][1], lanes["down"][0][1], lanes["up"][-1][1], lanes["down"][-1][1]]
            ties = [(0, shields[:2]), (columns - 1, shields)]
            if double:
                ties.append((2, [lanes["up"][1][1], lanes["down"][1][1]]))
            for index, boxes in ties:
                x = column_x(index, end)
                for box in boxes:
                    via4(x, box.center().y)
                vertical(x, min(box.center().y for box in boxes), max(box.center().y for box in boxes))
            if double:
                x = column_x(1, end)
                half = (lanes["up"][1][1].center().y - lanes["down"][1][1].center().y + upper) // 2
                up, down = lanes["up"][-2][1].center().y, lanes["down"][-2][1].center().y
                via4(x, up)
                via4(x, down)
                vertical(x, up + upper // 2 - half + upper // 2, up)
                vertical(x, down, down - upper // 2 + half - upper // 2)

        # Hold the shields on the dummy net through the corner dummies
        for row, side in ((2, "up"), (0, "down")):
            shield = lanes[side][0][1]
            for column in (0, self.columns - 1):
                plate = moved(unit.top, row, column)
                x = plate.center().x
                low, high = (plate.top - lower, shield.top) if side == "up" else (shield.bottom, plate.bottom + lower)
                rect(cell, kit, "metal4", db.Box(x - lower // 2, low, x + lower - lower // 2, high))

        # Run each strap over every signal track of its channel and drop a via on its own
        signal = {side: [box for net, box in lanes[side][1:-1]] for side in lanes}
        ends = {"up": max(box.top for box in signal["up"]), "down": min(box.bottom for box in signal["down"])}
        for position, net in enumerate(self.order):
            column = position + 1
            if sites[(1, column)] is None:
                continue
            side = direction[position]
            x, y = landed(1, column, side)
            via4(x, y)
            rect(cell, kit, "metal5", db.Box(x - strap // 2, min(y, ends[side]), x + strap - strap // 2,
                                           max(y, ends[side])))
            own = next(box for name, box in lanes[side] if name == net)
            via4(x, own.center().y)

        # Give each dummy at the row's ends the strap of the end unit's other neighbour, so that the end
        # unit sees alike on both sides, and land it on the corner dummy
        for column, neighbour in ((0, 1), (self.columns - 1, len(self.order) - 2)):
            side = direction[neighbour]
            x, y = landed(1, column, side)
            _, end = landed(2, column, "down") if side == "up" else landed(0, column, "up")
            via4(x, y)
            via4(x, end)
            rect(cell, kit, "metal5", db.Box(x - strap // 2, min(y, end), x + strap - strap // 2, max(y, end)))

        # Label each net once
        pins = {}
        for side in ("up", "down"):
            for net, box in lanes[side][1:-1]:
                if net not in pins:
                    pins[net] = ("metal4", centred_box(box.center().x, box.center().y, lower, box.height()))
        pins[self.bottom] = ("metal3", centred_box(spine.center().x, spine.center().y, lower, spine.height()))
        corner = moved(unit.top, 2, 0)
        pins[self.dummy] = ("metal4", centred_box(corner.center().x, corner.center().y, lower, lower))
        for net, (metal, box) in pins.items():
            geometry.pin(cell, kit, net, metal, box)

        units = {}
        for (row, column), net in sites.items():
            if net is not None and net != self.dummy:
                units.setdefault(net, []).append(moved(unit.capm, row, column))
        return Block(cell, pins, units, [])
