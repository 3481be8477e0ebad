"""Inputs for the mismatch script, written by hand"""

import shutil
from pathlib import Path

PAIR_ROW = "pair_offset_random"
MIRROR_ROW = "mirror_error_random"

# Thirty samples of +1 and -1 in turn: mean 0, sigma sqrt(30/29)
ALTERNATING = [1.0 if index % 2 else -1.0 for index in range(1, 31)]


def values_text(pair=ALTERNATING, mirror=ALTERNATING, pair_unit="uV", mirror_unit="%", skip=(), garble=None):
    """A values.csv as signoff sim leaves it, with one line for each sample"""
    lines = ["row,where,value,unit,netlist"]
    for row, unit, samples in ((PAIR_ROW, pair_unit, pair), (MIRROR_ROW, mirror_unit, mirror)):
        for index, value in enumerate(samples, 1):
            if (row, index) in skip:
                continue
            text = garble[2] if garble and garble[:2] == (row, index) else repr(value)
            lines.append(f'{row},tt sample {index},{text},{unit},schematic')
    return "\n".join(lines) + "\n"


def write_values(folder, **options):
    path = Path(folder) / "values.csv"
    path.write_text(values_text(**options))
    return path


def schematic_text(devices):
    """An xschem schematic holding only the given device lines"""
    header = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    body = "".join(f"C {{sky130_fd_pr/nfet_01v8.sym}} {index * 240} 0 0 0 {{{words}}}\n"
                   for index, words in enumerate(devices))
    return header + body


def copy_kit_files(pdk_root, target, relative_paths, edit=None):
    """Copy kit model files under a new root, with edit(name, text) applied to each"""
    for relative in relative_paths:
        source = Path(pdk_root) / relative
        destination = Path(target) / relative
        destination.parent.mkdir(parents=True, exist_ok=True)
        if edit is None:
            shutil.copyfile(source, destination)
        else:
            destination.write_text(edit(destination.name, source.read_text(errors="replace")))
    return Path(target)
