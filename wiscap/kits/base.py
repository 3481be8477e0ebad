"""Device backend shared by the kits"""

import hashlib
import json
import math
from pathlib import Path

import klayout.db as db

from wiscap.kits import DeviceSizeError, GeneratorError


def off_step(value, step):
    """The two sizes on whole steps around value, or None when value lies on one."""
    steps = value / step
    if abs(steps - round(steps)) < 1e-6:
        return None
    below = math.floor(steps + 1e-6) * step
    return round(below, 6), round(below + step, 6)


def decimals(step):
    """Digits after the point that a size on this step needs."""
    return max(0, -math.floor(math.log10(step) + 1e-9))


class DeviceKit:
    """Size checks and a device cache for a kit whose generator runs as a program of its own.

    A kit gives its transistors (limits by model), the word for its finger count, the steps that its
    generator draws exactly and why, and a _draw method that writes one device's GDS.
    """

    name = ""
    dbu = 0.001
    generator = ""
    finger_word = "nf"
    width_step = 0.01
    length_step = 0.01
    step_reason = ""
    # Roles marked by the absence of a layer: role -> (base role, role left out)
    implied = {}

    def __init__(self, build_dir):
        # Resolve now, since the generator runs in a folder of its own
        self.device_dir = Path(build_dir).resolve() / "devices"

    def check_transistor(self, model, width, length, fingers):
        if model not in self.transistors:
            raise DeviceSizeError(
                f"{self.name} has no transistor '{model}' in wiscap: use one of {', '.join(self.transistors)}")
        limits = self.transistors[model]
        word = self.finger_word
        if fingers < 1 or int(fingers) != fingers:
            raise DeviceSizeError(f"{model}: {word} must be a whole number of at least 1, not {fingers}")
        most = limits.get("fingers_max")
        if most is not None and fingers > most:
            raise DeviceSizeError(f"{model}: {word} = {int(fingers)} is above the kit's maximum of {most}")
        finger_width = width / fingers
        if finger_width < limits["wmin"] - 1e-9:
            floor = limits.get("wmin_reason", f"the kit's minimum of {limits['wmin']} um")
            raise DeviceSizeError(f"{model}: finger width W/{word} = {finger_width:g} um is below {floor}")
        if length < limits["lmin"] - 1e-9:
            raise DeviceSizeError(f"{model}: L = {length:g} um is below the kit's minimum of {limits['lmin']} um")
        if finger_width > limits["wmax"] + 1e-9:
            raise DeviceSizeError(
                f"{model}: finger width W/{word} = {finger_width:g} um is above the {limits['wmax']:g} um that "
                "wiscap draws; split the device into more fingers")
        if length > limits["lmax"] + 1e-9:
            raise DeviceSizeError(f"{model}: L = {length:g} um is above the {limits['lmax']:g} um that wiscap draws")
        self.check_steps(model, ((f"finger width W/{word}", finger_width, self.width_step),
                                 ("L", length, self.length_step)))

    def check_steps(self, model, sizes):
        """Refuse a size that the generator would round, naming the sizes on either side."""
        for name, value, step in sizes:
            neighbours = off_step(value, step)
            if neighbours is not None:
                digits = decimals(step)
                below, above = neighbours
                raise DeviceSizeError(
                    f"{model}: {name} = {value:g} um cannot be drawn exactly, since {self.step_reason} "
                    f"whole steps of {step:g} um; use {name} = {below:.{digits}f} or {above:.{digits}f} um")

    def cached(self, layout, model, parameters):
        """A cell of layout holding one device, drawn once for each set of parameters and kept under build/devices."""
        key = hashlib.sha1(json.dumps([model, parameters], sort_keys=True).encode()).hexdigest()[:12]
        name = f"{model}_{key}"
        existing = layout.cell(name)
        if existing is not None:
            return existing, False
        gds = self.device_dir / f"{name}.gds"
        if not gds.exists():
            self._draw(model, parameters, name, gds)
        source = db.Layout()
        source.read(str(gds))
        tops = source.top_cells()
        if len(tops) != 1:
            raise GeneratorError(f"{gds}: expected one top cell from {self.generator}, found {len(tops)}")
        if abs(source.dbu - layout.dbu) > 1e-12:
            raise GeneratorError(f"{gds}: database unit {source.dbu} differs from the layout's {layout.dbu}")
        cell = layout.create_cell(name)
        cell.copy_tree(tops[0])
        return cell, True

    def _draw(self, model, parameters, name, gds):
        """Write one device to gds, creating the device folder only once the generator can run."""
        raise NotImplementedError
