"""Process kits"""

from pathlib import Path


class UnknownKit(LookupError):
    pass


class DeviceSizeError(ValueError):
    pass


class GeneratorError(RuntimeError):
    pass


KITS = ("sky130", "sg13g2")


def get(name, build_dir="build"):
    if name == "sky130":
        from wiscap.kits.sky130 import Sky130
        return Sky130(Path(build_dir))
    if name == "sg13g2":
        from wiscap.kits.sg13g2 import Sg13g2
        return Sg13g2(Path(build_dir))
    known = ", ".join(KITS)
    raise UnknownKit(f"unknown kit '{name}': wiscap knows {known}")
