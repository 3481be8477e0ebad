"""Design folders for check cases"""

import klayout.db as db

# Corners as in signoff/primitives_KIT.limits.toml, under the kit name that signoff uses
HEADS = {
    "sky130": """\
# {title}
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
""",
    "sg13g2": """\
# {title}
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
""",
}

LIBRARY = """
[library]
cells = [{cells}]
layout = "{layout}"
schematic = "{schematic}"
parasitics = "c"
"""


def configuration(title, cells, layout, schematic, kit="sky130"):
    """A signoff configuration of one kit's cells with capacitance-only extraction, for DRC, LVS and extraction."""
    if kit not in HEADS:
        raise KeyError(f"no signoff configuration for kit '{kit}': the cases know {', '.join(HEADS)}")
    listing = ", ".join(f'"{cell}"' for cell in cells)
    return (HEADS[kit] + LIBRARY).format(title=title, cells=listing, layout=layout, schematic=schematic)


def new_cell(name, dbu):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)

    # Tie the layout to its cell, since a klayout cell does not keep its layout alive
    cell.owner = layout
    return cell


def write_gds(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    cell.layout().write(str(path))
    return path


def write_design(root, cell, text, design, kit="sky130"):
    """A design folder holding a layout script that lists the cell and an intent file, and the cell's GDS."""
    folder = root / "designs" / design
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "layout.py").write_text(f'"""Check case"""\n\nCELLS = ("{cell.name}",)\n')
    (folder / "intent.toml").write_text(text)
    return write_gds(cell, root / "build" / kit / "gds" / f"{cell.name}.gds")
