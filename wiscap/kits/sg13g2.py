"""SG13G2 kit"""

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from wiscap.kits import GeneratorError
from wiscap.kits.base import DeviceKit

LAYERS = {
    "active": (1, 0),
    "tap": (1, 0),
    "poly": (5, 0),
    "contact": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "mim": (36, 0),
    "nwell": (31, 0),
    "isolation": (32, 0),
    "pplus": (14, 0),
}

# The kit's own name of each role, for messages
NAMES = {
    "active": "Activ", "tap": "Activ", "poly": "GatPoly", "contact": "Cont", "metal1": "Metal1", "via1": "Via1",
    "metal2": "Metal2", "via2": "Via2", "metal3": "Metal3", "via3": "Via3", "metal4": "Metal4", "via4": "Via4",
    "metal5": "Metal5", "mim": "MIM", "nwell": "NWell", "isolation": "nBuLay", "pplus": "pSD",
}

# Roles that the kit marks by the absence of a layer: an n+ tap is Activ where pSD is not drawn
IMPLIED = {"nplus": ("tap", "pplus")}

METALS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67}

# Pin shapes go on datatype 2 of each metal, and the port texts on datatype 25, which the kit's LVS reads
PIN_LAYERS = {role: (number, 2) for role, number in METALS.items()}
TEXT_LAYERS = {role: (number, 25) for role, number in METALS.items()}

# Rules that placement needs, in um
RULES = {
    "grid": 0.005,
    # Activ
    "tap.min_width": 0.15,  # Act.a
    # GatPoly
    "poly.space": 0.18,  # Gat.b
    "poly.active_space": 0.07,  # Gat.d
    "poly.extension": 0.18,  # Gat.c
    # Cont
    "contact.size": 0.16,  # Cnt.a
    "contact.space": 0.18,  # Cnt.b
    "contact.tap_enclosure": 0.07,  # Cnt.c
    "contact.poly_enclosure": 0.07,  # Cnt.d
    "contact.gate_space": 0.14,  # Cnt.e
    "contact.metal1_enclosure": 0.0,  # M1.c
    "contact.metal1_end_enclosure": 0.05,  # M1.c1
    # Metal1
    "metal1.width": 0.16,  # M1.a
    "metal1.space": 0.18,  # M1.b
    "metal1.area": 0.09,  # M1.d
    # Via1 on one landing pad for both metals: Metal1's 0.01 (V1.c) over Metal2's 0.005 (M2.c) on the
    # sides, and the 0.05 endcap of both (V1.c1, M2.c1). Every pad lands on a longer wire, which meets
    # the metals' minimum areas.
    "via1.size": 0.19,  # V1.a
    "via1.space": 0.22,  # V1.b
    "via1.enclosure": 0.01,
    "via1.end_enclosure": 0.05,
    # Metal2 to Metal5
    "metal2.width": 0.2,  # M2.a
    "metal2.space": 0.21,  # M2.b
    "metal2.area": 0.144,  # M2.d
    # Metal2 wider than this needs 0.24 um of space over a run of 1 um (M2.e)
    "metal2.wide": 0.39,
    "metal4.width": 0.2,  # M4.a
    "metal4.space": 0.21,  # M4.b
    "metal5.width": 0.2,  # M5.a
    "metal5.space": 0.21,  # M5.b
    # Implant and wells
    "implant.tap_enclosure": 0.03,  # pSD.c1
    "implant.active_enclosure": 0.18,  # pSD.c
    "nwell.active_enclosure": 0.31,  # NW.c
    "nwell.tap_enclosure": 0.24,  # NW.e
    # nBuLay reaches 1 um under the n-well ring that closes it, and the ring runs on 0.4 um past its
    # edge, as the kit's isolbox does; the 1.4 um loop holds the n+ tap with NW.e to spare
    "nwell.isolation_inside": 1.0,
    "nwell.isolation_outside": 0.4,
    # Rings
    "tap.width": 0.3,  # Cnt.a and Cnt.c on both sides
    "ring.clearance": 0.5,
    # Lift each finger's gate pad off the Activ past the S/D strips, which reach its edge, by a Metal1 space
    "gate_pad.gap": 0.18,  # the larger of Cnt.e and M1.b
}

# Finger width and length of each device. A finger is at least 0.565 um wide, not the kit's 0.15 um,
# because the PCell's 0.16 um S/D strips are as tall as the finger and fall under Metal1's minimum
# area (M1.d) below that, with the gate pads on both sides leaving them no room to grow. The
# largest sizes, 10 um, are the kit's PCell maxima and were measured here to draw exactly. Every
# finger has gate pads of its own on both sides, so there is no paired-contact limit.
NARROW = "the 0.565 um that wiscap draws, where the S/D strips meet Metal1's minimum area"
TRANSISTORS = {
    "sg13_lv_nmos": {"polarity": "n", "wmin": 0.565, "lmin": 0.13, "wmax": 10.0, "lmax": 10.0, "paired_contacts": 0,
                     "fingers_max": 100, "wmin_reason": NARROW},
    "sg13_lv_pmos": {"polarity": "p", "wmin": 0.565, "lmin": 0.13, "wmax": 10.0, "lmax": 10.0, "paired_contacts": 0,
                     "fingers_max": 100, "wmin_reason": NARROW},
}
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# The PCells cut finger width and length down to 5 nm steps. Lengths take 10 nm steps, because
# each gate pad is centred on its gate and must stay on the grid.
WIDTH_STEP = 0.005
LENGTH_STEP = 0.01

KLAYOUT_TECH = "ihp-sg13g2/libs.tech/klayout"
XSCHEMRC = "ihp-sg13g2/libs.tech/xschem/xschemrc"

DRAW_SCRIPT = """\
import json
import pya

request = json.loads({request!r})
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("KLayout has no SG13_dev library")
layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(request["pcell"], "SG13_dev", request["parameters"])
if device is None:
    raise RuntimeError("SG13_dev has no PCell " + request["pcell"])
top = layout.create_cell(request["cell"])
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
options.gds2_write_timestamps = False
options.select_cell(top.cell_index())
layout.write(request["gds"], options)
print("drew", request["cell"])
"""


def nm(value):
    return int(round(value * 1000))


def _size_text(value_nm):
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


class Sg13g2(DeviceKit):
    name = "sg13g2"
    layers = LAYERS
    names = NAMES
    implied = IMPLIED
    pin_layers = PIN_LAYERS
    text_layers = TEXT_LAYERS
    rules = RULES
    transistors = TRANSISTORS
    xschemrc = XSCHEMRC
    generator = "KLayout"
    finger_word = "ng"
    width_step = WIDTH_STEP
    length_step = LENGTH_STEP
    step_reason = "wiscap draws it in"

    def transistor(self, layout, model, width, length, fingers):
        """Return a cell of layout holding the kit's drawing of one multi-finger transistor and its gate pads."""
        self.check_transistor(model, width, length, fingers)
        count = int(fingers)
        finger_width = nm(width / count)
        parameters = {"w": _size_text(finger_width * count), "l": _size_text(nm(length)), "ng": str(count)}
        cell, new = self.cached(layout, model, parameters)
        if new:
            _gate_pads(cell, count)
        return cell

    def _draw(self, model, parameters, name, gds):
        pcell = PCELLS[model]
        klayout = shutil.which("klayout")
        if klayout is None:
            raise GeneratorError("klayout is not on PATH; it draws every SG13G2 device")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root or not (Path(pdk_root) / KLAYOUT_TECH / "tech" / "sg13g2.lyt").exists():
            raise GeneratorError(f"PDK_ROOT must point at a folder holding {KLAYOUT_TECH}")
        self.device_dir.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=self.device_dir) as work:
            # Give each run a temporary folder of its own, since the kit's PCell library writes and
            # deletes fixed file names under it and two runs at once would take each other's files
            environment = dict(os.environ, KLAYOUT_PATH=str(Path(pdk_root) / KLAYOUT_TECH), TMPDIR=work)
            drawn = Path(work) / f"{name}.gds"
            request = {"pcell": pcell, "parameters": parameters, "cell": name, "gds": str(drawn)}
            script = Path(work) / "draw.py"
            script.write_text(DRAW_SCRIPT.format(request=json.dumps(request)))
            try:
                run = subprocess.run([klayout, "-zz", "-r", str(script)], cwd=work, env=environment,
                                     capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
            except subprocess.TimeoutExpired:
                raise GeneratorError(f"KLayout did not finish drawing {pcell} {parameters} in 300 s") from None
            if run.returncode != 0 or not drawn.exists():
                tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
                raise GeneratorError(f"KLayout did not draw {pcell} {parameters}:\n{tail}")
            # Rename into place so that a crash never leaves half a cache entry
            os.replace(drawn, gds)


def _region(cell, role):
    index = cell.layout().find_layer(*LAYERS[role])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _gate_pads(cell, fingers):
    """Draw a GatPoly pad with one Cont and a Metal1 pad on each finger, above and below the Activ."""
    active = _region(cell, "active")
    gates = sorted((polygon.bbox() for polygon in _region(cell, "poly").each()), key=lambda box: box.left)
    if active.count() != 1 or len(gates) != fingers:
        raise GeneratorError(
            f"{cell.name}: the PCell drew {active.count()} Activ shapes and {len(gates)} gates for {fingers} fingers")
    diffusion = active.bbox()

    # Size the pads from the rules
    contact = nm(RULES["contact.size"])
    poly_enclosure = nm(RULES["contact.poly_enclosure"])
    end = nm(RULES["contact.metal1_end_enclosure"])
    grid = nm(RULES["grid"])
    metal_width = contact + 2 * end
    area = round(RULES["metal1.area"] * 1e6)
    metal_height = max(contact, -(-area // metal_width))
    metal_height = -(-metal_height // grid) * grid
    lift = nm(RULES["gate_pad.gap"])

    layout = cell.layout()
    poly = layout.layer(*LAYERS["poly"])
    cut = layout.layer(*LAYERS["contact"])
    metal = layout.layer(*LAYERS["metal1"])
    for gate in gates:
        centre = gate.center().x
        poly_width = max(gate.width(), contact + 2 * poly_enclosure)
        for side in (1, -1):
            edge = diffusion.top if side > 0 else diffusion.bottom
            near = edge + side * lift
            far = near + side * contact
            cell.shapes(cut).insert(_span(centre - contact // 2, centre + contact // 2, near, far))
            cell.shapes(poly).insert(_span(centre - poly_width // 2, centre + poly_width // 2,
                                           near - side * poly_enclosure, far + side * poly_enclosure))
            # Run the gate up into its pad
            cell.shapes(poly).insert(_span(gate.left, gate.right, edge, near))
            cell.shapes(metal).insert(_span(centre - metal_width // 2, centre + metal_width // 2,
                                            near, near + side * metal_height))


def _span(left, right, y1, y2):
    return db.Box(left, min(y1, y2), right, max(y1, y2))
