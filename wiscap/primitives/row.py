"""Common-centroid transistor row"""

from dataclasses import dataclass

import klayout.db as db

from wiscap import geometry
from wiscap.geometry import centred_box, rect, um, via
from wiscap.primitives import Block, PatternError, guardring

# Least space between strip bars, in dbu
BAR_SPACE = 200


@dataclass
class Finger:
    group: str
    device: str
    gate: str
    left: str
    right: str


@dataclass
class Group:
    name: str
    device: object
    units: int


def finger_word(device):
    """The finger count's name as the schematic writes it: ng on SG13G2, nf on SKY130."""
    return "ng" if "NG" in device.params else "nf"


def _palindrome(counts):
    """Units of every group in a palindrome, spread evenly in each half."""
    odd = [name for name, count in counts.items() if count % 2]
    total = sum(counts.values())
    if odd and (len(odd) > 1 or total % 2 == 0):
        listing = ", ".join(f"{name} {count}" for name, count in counts.items())
        raise PatternError(
            f"unit counts {listing} cannot share a centroid in one row: "
            "double the fingers of every device, or draw two rows")
    half_length = total // 2
    placed = []
    for rank, (name, count) in enumerate(counts.items()):
        for index in range(count // 2):
            placed.append(((index + 0.5) * half_length / (count // 2), rank, name))
    half = [name for _, _, name in sorted(placed)]
    return half + (odd if total % 2 else []) + half[::-1]


def centroid_order(groups):
    """Order units of every group in one row so that all centroids meet at its centre.

    Where every count splits into two even halves, the row is two palindromes with the
    groups in turn at the front, as in ABBA BAAB. The end strips, which carry the current
    of one finger where inner ones carry two, then fall to different groups.
    """
    counts = {group.name: group.units for group in groups}
    if len(counts) > 1 and all(count % 4 == 0 for count in counts.values()):
        half = {name: count // 2 for name, count in counts.items()}
        names = list(half)
        turned = {name: half[name] for name in names[1:] + names[:1]}
        return _palindrome(half) + _palindrome(turned)
    return _palindrome(counts)


def _geometry(layout, kit, device_cell, fingers):
    """Find the diffusion, gates, strips and gate pads of a drawn transistor from its shapes."""

    def boxes(name):
        number, datatype = kit.layers[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            return []
        region = db.Region(device_cell.begin_shapes_rec(index)).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    diffusion = boxes("active")
    if len(diffusion) != 1:
        raise PatternError(f"{device_cell.name}: expected one diffusion, found {len(diffusion)}")
    diffusion = diffusion[0]
    gates = boxes("poly")
    metal = boxes("metal1")
    strips = [box for box in metal if box.bottom >= diffusion.bottom - 1 and box.top <= diffusion.top + 1
              and box.height() > box.width()]
    top = [box for box in metal if box.bottom > diffusion.top]
    bottom = [box for box in metal if box.top < diffusion.bottom]
    if len(gates) != fingers or len(strips) != fingers + 1 or len(top) != fingers or len(bottom) != fingers:
        raise PatternError(
            f"{device_cell.name}: found {len(gates)} gates, {len(strips)} strips and "
            f"{len(top)}/{len(bottom)} gate pads for {fingers} fingers")
    return diffusion, gates, strips, top, bottom


class Row:
    """One row of fingers in shared diffusion with a body-tap ring around it."""

    def __init__(self, kit, name, groups, dummies, ring_net):
        self.kit = kit
        self.name = name
        self.groups = groups
        self.dummies = dummies
        self.ring_net = ring_net
        self._check()

    def _check(self):
        devices = [group.device for group in self.groups] + list(self.dummies)
        first = devices[0]
        for device in devices:
            differs = f"{self.name}: {device.name} differs from {first.name}:"
            if device.model != first.model:
                raise PatternError(f"{differs} model {device.model} against {first.model}")
            if abs(device.length - first.length) > 1e-9:
                raise PatternError(f"{differs} L {device.length:g} um against {first.length:g} um")
            if abs(device.width / device.fingers - first.width / first.fingers) > 1e-9:
                raise PatternError(f"{differs} finger width W/{finger_word(device)} "
                                   f"{device.width / device.fingers:g} um against {first.width / first.fingers:g} um")
            if device.nets["B"] != self.ring_net:
                raise PatternError(f"{self.name}: body of {device.name} is {device.nets['B']}, "
                                   f"not the ring's net {self.ring_net}")
        sources = {group.device.nets["S"] for group in self.groups}
        if len(sources) != 1:
            raise PatternError(f"{self.name}: matched devices must share one source net, not {sorted(sources)}")
        self.source = sources.pop()
        for group in self.groups:
            device = group.device
            if device.fingers != 2 * group.units:
                raise PatternError(f"{self.name}: {device.name} has {finger_word(device)}={device.fingers} for "
                                   f"{group.units} units; the row needs two fingers a unit")
        if len(self.dummies) % 2:
            raise PatternError(f"{self.name}: the row takes dummies in pairs, one half for each end, "
                               f"and has {len(self.dummies)} of them")
        for dummy in self.dummies:
            if dummy.fingers != 1:
                word = finger_word(dummy)
                raise PatternError(f"{self.name}: dummy {dummy.name} has {word}={dummy.fingers}, "
                                   f"and must have {word}=1")
            if self.source not in (dummy.nets["D"], dummy.nets["S"]):
                raise PatternError(f"{self.name}: dummy {dummy.name} has drain {dummy.nets['D']} and source "
                                   f"{dummy.nets['S']}, and must touch the source net {self.source}")
            if dummy.nets["G"] != self.ring_net:
                raise PatternError(f"{self.name}: dummy {dummy.name} has gate {dummy.nets['G']}, "
                                   f"and must have it on the ring's net {self.ring_net}")

        # Refuse what the generator would draw with one gate contact a finger
        paired = self.kit.transistors.get(first.model, {}).get("paired_contacts", 0)
        if first.length < paired - 1e-9:
            raise PatternError(
                f"{self.name}: at L = {first.length:g} um the kit's generator puts each finger's gate contact on "
                f"alternate sides, and the row joins every gate from both sides; draw L of at least {paired:g} um")

        # Refuse fingers too narrow for a strip bar of every net
        bars = len(self.bar_nets())
        narrowest = bars * self.bar_height() + (bars - 1) * self.bar_space() + 2 * self.pad_clearance()
        finger_width = first.width / first.fingers
        if um(finger_width) < narrowest:
            raise PatternError(
                f"{self.name}: a finger width of {finger_width:g} um holds no {bars} strip bars; "
                f"draw fingers of at least {narrowest * self.kit.dbu:g} um")

    def bar_height(self):
        rules = self.kit.rules
        return um(rules["via1.size"] + 2 * rules["via1.end_enclosure"])

    def pad_clearance(self):
        """How far bars must stay inside the diffusion to keep a metal 2 space from the gate pads."""
        rules = self.kit.rules
        return max(0, um(rules["metal2.space"]) - um(rules["gate_pad.gap"]))

    def bar_space(self):
        return max(BAR_SPACE, um(self.kit.rules["metal2.space"]))

    def bar_nets(self):
        """Nets of the strip bars from top to bottom: the first group's drain, the source, the other drains."""
        drains = []
        for group in self.groups:
            if group.device.nets["D"] not in drains:
                drains.append(group.device.nets["D"])
        return drains[:1] + [self.source] + drains[1:]

    def fingers(self):
        order = centroid_order(self.groups)
        by_name = {group.name: group for group in self.groups}
        units = []
        for name in order:
            device = by_name[name].device
            gate, drain = device.nets["G"], device.nets["D"]
            units += [Finger(name, device.name, gate, self.source, drain),
                      Finger(name, device.name, gate, drain, self.source)]
        half = len(self.dummies) // 2
        left, right = [], []
        for index, dummy in enumerate(self.dummies):
            outer = dummy.nets["D"] if dummy.nets["S"] == self.source else dummy.nets["S"]
            if index < half:
                left.append(Finger("dummy", dummy.name, dummy.nets["G"], outer, self.source))
            else:
                right.append(Finger("dummy", dummy.name, dummy.nets["G"], self.source, outer))
        # Outer dummies sit at the row's ends, so only the innermost touch the matched fingers
        for index in range(len(left) - 1):
            left[index + 1].left = left[index].right = self.source
        for index in range(len(right) - 1):
            right[index].right = right[index + 1].left = self.source
        return left + units + right

    def build(self, layout):
        kit = self.kit
        rules = kit.rules
        cell = layout.create_cell(self.name)
        fingers = self.fingers()
        count = len(fingers)
        device = self.groups[0].device
        finger_width = device.width / device.fingers
        transistor = kit.transistor(layout, device.model, finger_width * count, device.length, count)
        cell.insert(db.CellInstArray(transistor.cell_index(), db.Trans()))
        diffusion, gates, strips, top_pads, bottom_pads = _geometry(layout, kit, transistor, count)

        strip_nets = [finger.left for finger in fingers] + [fingers[-1].right]
        for index in range(count - 1):
            if fingers[index].right != fingers[index + 1].left:
                raise PatternError(f"{self.name}: fingers {index} and {index + 1} disagree on their shared strip")

        # Stack strip bars with the first group's drain on top and the rest below the source. Each
        # bar is a whole number of double grid steps, so that its centre and vias stay on the grid.
        order = self.bar_nets()
        extra = sorted(set(strip_nets) - set(order))
        if extra:
            raise PatternError(f"{self.name}: strips on nets {extra} have no bar")
        pad_height = self.bar_height()
        pad_width = um(rules["via1.size"] + 2 * rules["via1.enclosure"])
        space = self.bar_space()
        # Keep bars a metal 2 space clear of the gate pads on both sides, which carry the gate bars
        clear = um(rules["metal2.space"])
        high = min([diffusion.top] + [pad.bottom - clear for pad in top_pads])
        low = max([diffusion.bottom] + [pad.top + clear for pad in bottom_pads])
        height = high - low
        step = 2 * um(rules["grid"])
        bar = (height - (len(order) - 1) * space) // len(order)
        bar -= bar % step
        pitch = bar + space

        # Keep bars narrower than wide metal 2, which needs more space, and spread them over the fingers
        widest = um(rules["metal2.wide"]) - step
        if bar > widest and len(order) > 1:
            bar = widest
            pitch = (height - bar) // (len(order) - 1)
            pitch -= pitch % step
        first = high - bar // 2
        bar_y = {net: first - index * pitch for index, net in enumerate(order)}

        # Join every strip to its net's bar
        strip_x = [box.center().x for box in strips]
        spans = {}
        for x, net in zip(strip_x, strip_nets):
            via(cell, kit, x, bar_y[net])
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))

        # Tie gates of the matched groups to a bar above and, for a second net, below
        gate_nets = []
        for group in self.groups:
            if group.device.nets["G"] not in gate_nets:
                gate_nets.append(group.device.nets["G"])
        if len(gate_nets) > 2:
            raise PatternError(f"{self.name}: a row joins at most two gate nets, not {gate_nets}")
        # Grow every gate pad away from the diffusion to a via's landing, which also meets metal 1's
        # minimum area where the generator's pads at short L do not
        grown_top = [db.Box(pad.left, pad.bottom, pad.right, max(pad.top, pad.bottom + pad_height)) for pad in top_pads]
        grown_bottom = [db.Box(pad.left, min(pad.bottom, pad.top - pad_height), pad.right, pad.top)
                        for pad in bottom_pads]
        for pad in grown_top + grown_bottom:
            rect(cell, kit, "metal1", pad)
        gate_y = {}
        gate_spans = {}
        for side, net in zip(("top", "bottom"), gate_nets):
            pads = grown_top if side == "top" else grown_bottom
            for finger, gate, pad in zip(fingers, gates, pads):
                if finger.group == "dummy" or finger.gate != net:
                    continue
                x = gate.center().x
                grown = db.Box(pad.left, pad.bottom, pad.right, pad.bottom + pad_height) if side == "top" \
                    else db.Box(pad.left, pad.top - pad_height, pad.right, pad.top)
                via(cell, kit, x, grown.center().y)
                gate_y[net] = grown.center().y
                low, high = gate_spans.get(net, (x, x))
                gate_spans[net] = (min(low, x), max(high, x))

        # Reach a gate net's own drain bar through end connectors over the pad row
        reach = pad_width // 2 + um(rules["metal2.space"]) + pad_width // 2
        ends = (strip_x[0] - reach, strip_x[-1] + reach)
        connectors = []
        for side, net in zip(("top", "bottom"), gate_nets):
            if net not in bar_y:
                continue
            if net != (order[0] if side == "top" else order[-1]):
                raise PatternError(f"{self.name}: gate net {net} would have to cross another strip bar")
            for x in ends:
                connectors.append(db.Box(x - pad_width // 2, min(bar_y[net], gate_y[net]),
                                         x + pad_width // 2, max(bar_y[net], gate_y[net])))
            spans[net] = ends
            gate_spans[net] = ends
        for box in connectors:
            rect(cell, kit, "metal2", box)

        bars = {}
        for net, (low, high) in spans.items():
            bars[net] = db.Box(low - pad_width // 2, bar_y[net] - bar // 2, high + pad_width // 2,
                               bar_y[net] - bar // 2 + bar)
        gate_bars = {}
        for net, (low, high) in gate_spans.items():
            gate_bars[net] = centred_box((low + high) // 2, gate_y[net], high - low + pad_width, pad_height)

        # Clear the ring from everything drawn so far
        inside = cell.bbox()
        for box in list(bars.values()) + list(gate_bars.values()):
            inside += box
        clearance = um(rules["ring.clearance"])
        kind = "nwell" if kit.transistors[device.model]["polarity"] == "p" else "substrate"
        ring = guardring.draw(cell, kit, inside.enlarged(clearance, clearance), self.ring_net, kind)

        # Tie dummy gates to the ring from their top pads
        for finger, pad in zip(fingers, top_pads):
            if finger.group != "dummy":
                continue
            if finger.gate != self.ring_net:
                raise PatternError(f"{self.name}: dummy {finger.device} gate must be on {self.ring_net}")
            if pad.center().x < diffusion.center().x:
                rect(cell, kit, "metal1", db.Box(ring.inner.left, pad.bottom, pad.right, pad.top))
            else:
                rect(cell, kit, "metal1", db.Box(pad.left, pad.bottom, ring.inner.right, pad.top))

        # Run a source bar on the ring's net out to the ring at both ends
        if self.source == self.ring_net:
            box = bars[self.source]
            for x in (ring.inner.left - um(rules["tap.width"]) // 2, ring.inner.right + um(rules["tap.width"]) // 2):
                via(cell, kit, x, box.center().y, vertical=False)
            bars[self.source] = db.Box(ring.outer.left, box.bottom, ring.outer.right, box.top)

        for box in list(bars.values()) + list(gate_bars.values()):
            rect(cell, kit, "metal2", box)

        # Label each net once, at the middle of its bar
        pins = {}
        for net, box in list(bars.items()) + list(gate_bars.items()):
            if net in pins:
                continue
            centre = box.center()
            pins[net] = ("metal2", centred_box(centre.x, centre.y, pad_width, box.height()))
        if self.ring_net not in pins:
            side = db.Box(ring.inner.left, ring.outer.bottom, ring.inner.right, ring.inner.bottom)
            centre = side.center()
            pins[self.ring_net] = ("metal1", centred_box(centre.x, centre.y, pad_width, side.height()))
        for net, (metal, box) in pins.items():
            geometry.pin(cell, kit, net, metal, box)

        units = {}
        for finger, gate in zip(fingers, gates):
            area = gate & diffusion
            units.setdefault(finger.group, []).append(area)
        return Block(cell, pins, units, [ring])
