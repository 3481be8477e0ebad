"""SKY130 kit"""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from wiscap.kits import DeviceSizeError, GeneratorError
from wiscap.kits.base import DeviceKit

# Kit layers of each role that primitives and checks name
LAYERS = {
    "active": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "contact": (66, 44),
    "local": (67, 20),
    "local_cut": (67, 44),
    "metal1": (68, 20),
    "via1": (68, 44),
    "metal2": (69, 20),
    "via2": (69, 44),
    "metal3": (70, 20),
    "via3": (70, 44),
    "metal4": (71, 20),
    "via4": (71, 44),
    "metal5": (72, 20),
    "mim": (89, 44),
    "nwell": (64, 20),
    "isolation": (64, 18),
    "nplus": (93, 44),
    "pplus": (94, 20),
}

# The kit's own name of each role, for messages
NAMES = {
    "active": "diff", "tap": "tap", "poly": "poly", "contact": "licon", "local": "li1", "local_cut": "mcon",
    "metal1": "met1", "via1": "via", "metal2": "met2", "via2": "via2", "metal3": "met3", "via3": "via3",
    "metal4": "met4", "via4": "via4", "metal5": "met5", "mim": "capm", "nwell": "nwell", "isolation": "dnwell",
    "nplus": "nsdm", "pplus": "psdm",
}

PIN_LAYERS = {
    "local": (67, 16),
    "metal1": (68, 16),
    "metal2": (69, 16),
    "metal3": (70, 16),
    "metal4": (71, 16),
    "metal5": (72, 16),
}

# Rules that placement needs, in um
RULES = {
    "grid": 0.005,
    "metal1.width": 0.14,
    "metal1.space": 0.14,
    "metal2.width": 0.14,
    "metal2.space": 0.14,
    # Metal 2 wider than this needs 0.28 um of space (met2.3b)
    "metal2.wide": 3.0,
    "local.width": 0.17,
    "local.space": 0.17,
    "contact.size": 0.17,
    "contact.space": 0.17,
    "contact.tap_enclosure": 0.12,
    "local_cut.size": 0.17,
    "local_cut.space": 0.19,
    "local_cut.metal1_enclosure": 0.06,
    "via1.size": 0.15,
    "via1.space": 0.17,
    "via1.enclosure": 0.055,
    "via1.end_enclosure": 0.085,
    "via4.size": 0.8,
    "via4.metal4_enclosure": 0.19,
    "via4.metal5_enclosure": 0.31,
    "metal4.width": 0.3,
    "metal4.space": 0.3,
    "metal5.width": 1.6,
    "metal5.space": 1.6,
    "mim.plate_space": 1.2,
    "tap.width": 0.41,
    # Smallest width of diffusion and tap (difftap.1), which a ring may not narrow to
    "tap.min_width": 0.15,
    "implant.tap_enclosure": 0.125,
    "nwell.tap_enclosure": 0.18,
    "nwell.isolation_inside": 1.03,
    "nwell.isolation_outside": 0.4,
    "ring.clearance": 0.5,
    # Gap from the diffusion to each finger's gate pad, as the generator draws it
    "gate_pad.gap": 0.16,
}

# Finger width and length of each device. The smallest are the kit's Magic defaults. A finger
# is at most 30 um wide, the generator's own bound for diffusion within 15 um of a tap, and at
# most 20 um long, the longest run through sign-off here. Below paired_contacts (the generator's
# min_allc) a device of several fingers gets its gate contacts on alternate sides, one a finger.
TRANSISTORS = {
    "nfet_01v8": {"polarity": "n", "wmin": 0.42, "lmin": 0.15, "wmax": 30.0, "lmax": 20.0, "paired_contacts": 0.26},
    "pfet_01v8": {"polarity": "p", "wmin": 0.42, "lmin": 0.15, "wmax": 30.0, "lmax": 20.0, "paired_contacts": 0.26},
}

# Magic's generator centres diffusion and gate on the origin in 5 nm steps, so it draws a finger
# width or a length only in whole steps of 10 nm and rounds any other size up
DRAWN_STEP = 0.01

# Side limits of each MIM capacitor, from the kit's Magic defaults
CAPACITORS = {
    "cap_mim_m3_1": {"min": 2.0, "max": 30.0},
}

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
XSCHEMRC = "sky130A/libs.tech/xschem/xschemrc"

DRAW_SCRIPT = """\
set parameters [dict merge [sky130::sky130_fd_pr__{model}_defaults] {{{parameters}}}]
set parameters [sky130::sky130_fd_pr__{model}_check $parameters]
file delete -force {cell}.mag
load {cell}
units internal
box values 0 0 0 0
sky130::sky130_fd_pr__{model}_draw $parameters
gds write {cell}.gds
quit -noprompt
"""


def snap(value, grid=RULES["grid"]):
    return round(round(value / grid) * grid, 6)


class Sky130(DeviceKit):
    name = "sky130"
    layers = LAYERS
    names = NAMES
    pin_layers = PIN_LAYERS
    # Port texts share the pin layer
    text_layers = PIN_LAYERS
    rules = RULES
    transistors = TRANSISTORS
    xschemrc = XSCHEMRC
    generator = "Magic"
    finger_word = "nf"
    width_step = DRAWN_STEP
    length_step = DRAWN_STEP
    step_reason = "the generator draws"

    def check_capacitor(self, model, width, length):
        if model not in CAPACITORS:
            raise DeviceSizeError(f"sky130 has no capacitor '{model}' in wiscap: use one of {', '.join(CAPACITORS)}")
        limits = CAPACITORS[model]
        for name, value in (("W", width), ("L", length)):
            if not limits["min"] - 1e-9 <= value <= limits["max"] + 1e-9:
                raise DeviceSizeError(
                    f"{model}: {name} = {value:g} um lies outside the kit's {limits['min']} to {limits['max']} um")

        # The generator centres the plates too, so it rounds a side off its steps up
        self.check_steps(model, (("W", width, DRAWN_STEP), ("L", length, DRAWN_STEP)))

    def transistor(self, layout, model, width, length, fingers):
        """Return a cell of layout holding the kit's drawing of one multi-finger transistor."""
        self.check_transistor(model, width, length, fingers)
        parameters = {
            "w": f"{snap(width / fingers):.3f}",
            "l": f"{snap(length):.3f}",
            "nf": str(int(fingers)),
            "guard": "0",
            "topc": "1",
            "botc": "1",
        }
        return self.cached(layout, model, parameters)[0]

    def capacitor(self, layout, model, width, length):
        """Return a cell of layout holding the kit's drawing of one MIM capacitor."""
        self.check_capacitor(model, width, length)
        return self.cached(layout, model, {"w": f"{snap(width):.3f}", "l": f"{snap(length):.3f}"})[0]

    def _draw(self, model, parameters, name, gds):
        magic = shutil.which("magic")
        if magic is None:
            raise GeneratorError("magic is not on PATH; it draws every SKY130 device")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root or not (Path(pdk_root) / MAGICRC).exists():
            raise GeneratorError(f"PDK_ROOT must point at a folder holding {MAGICRC}")
        self.device_dir.mkdir(parents=True, exist_ok=True)
        text = " ".join(f"{key} {value}" for key, value in parameters.items())
        with tempfile.TemporaryDirectory(dir=self.device_dir) as work:
            script = Path(work) / "draw.tcl"
            script.write_text(DRAW_SCRIPT.format(model=model, parameters=text, cell=name))
            run = subprocess.run(
                [magic, "-dnull", "-noconsole", "-rcfile", str(Path(pdk_root) / MAGICRC), str(script)],
                cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
            drawn = Path(work) / f"{name}.gds"
            if run.returncode != 0 or not drawn.exists():
                tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
                raise GeneratorError(f"Magic did not draw {model} {parameters}:\n{tail}")
            # Rename into place so that a crash never leaves half a cache entry
            os.replace(drawn, gds)
