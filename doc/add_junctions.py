"""Drain and source junctions for a schematic netlist of SKY130 transistors"""
# xschem's LVS netlist leaves out ad, as, pd and ps, so the models see no junction leakage or
# capacitance. This writes a copy with the areas and perimeters that the kit's symbols give for
# W, nf and a diffusion of 0.29 um beside each gate, as a layout draws them. Run from the project:
#   python3 doc/add_junctions.py build/sky130/netlist/cvc.spice build/study/junctions/cvc.spice

import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"^X\S+\s+(\S+\s+){4}sky130_fd_pr__[np]fet_\S+\s", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")
DIFFUSION = 0.29


class JunctionError(ValueError):
    pass


def junctions(width, fingers):
    """ad, as, pd and ps in um2 and um, by the formulas of the kit's xschem symbols."""
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    finger = width / fingers
    return {"ad": drains * finger * DIFFUSION, "as": sources * finger * DIFFUSION,
            "pd": 2 * drains * (finger + DIFFUSION), "ps": 2 * sources * (finger + DIFFUSION)}


def add(text, where="netlist"):
    """The netlist with junctions on every transistor call that has none; the count of calls changed."""
    lines, changed = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        if TRANSISTOR.match(line):
            words = dict(word.split("=", 1) for word in line.split() if "=" in word)
            words = {key.lower(): value for key, value in words.items()}
            if any(key in words for key in JUNCTIONS):
                lines.append(line)
                continue
            try:
                width = float(words["w"])
                fingers = int(words.get("nf", "1"))
            except (KeyError, ValueError):
                raise JunctionError(f"{where}:{number}: cannot read W and nf of '{line.strip()}'") from None
            if width <= 0 or fingers < 1:
                raise JunctionError(f"{where}:{number}: W={width} and nf={fingers} give no junction")
            line += "".join(f" {key}={value:.6g}" for key, value in junctions(width, fingers).items())
            changed += 1
        lines.append(line)
    if changed == 0:
        raise JunctionError(f"{where}: no SKY130 transistor call without junctions")
    return "\n".join(lines) + "\n", changed


def main(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise JunctionError(f"{source}: no such netlist")
    if source.resolve() == target.resolve():
        raise JunctionError(f"{target}: write the copy beside the netlist, not over it")
    text, changed = add(source.read_text(), str(source))

    # Write through a temporary file, so that a failed run leaves no half copy
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(text)
    partial.replace(target)
    print(f"add_junctions: {changed} transistors of {source} given junctions in {target}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: add_junctions.py NETLIST COPY")
    try:
        main(sys.argv[1], sys.argv[2])
    except JunctionError as error:
        sys.exit(f"add_junctions: error: {error}")
