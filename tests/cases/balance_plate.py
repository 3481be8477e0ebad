"""Parallel-plate layout for the balance check"""

import sys
from pathlib import Path

import klayout.db as db

from wiscap import kits
from wiscap.cli import write_gds
from wiscap.geometry import centred_box, pin, rect, um

from design_folder import configuration

CELL = "plate"
SIDE_UM = 20.0
LABEL_UM = 2.0
FOLDER = "build/balance_plate"

SCHEMATIC = f""".subckt {CELL} A B
.ends
"""

def draw(kit):
    """A met2 plate labelled A over a met1 plate of the same size labelled B."""
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(CELL)
    cell.owner = layout
    plate = db.Box(0, 0, um(SIDE_UM), um(SIDE_UM))
    rect(cell, kit, "metal1", plate)
    rect(cell, kit, "metal2", plate)
    centre = plate.center()
    label = centred_box(centre.x, centre.y, um(LABEL_UM), um(LABEL_UM))
    pin(cell, kit, "A", "metal2", label)
    pin(cell, kit, "B", "metal1", label)
    return layout, cell


def main(root):
    """Write the layout, the schematic and a throwaway signoff configuration, and return the configuration."""
    folder = root / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    layout, cell = draw(kits.get("sky130", root / "build"))
    write_gds(layout, cell, folder / f"{CELL}.gds")
    (folder / f"{CELL}.spice").write_text(SCHEMATIC)
    config = folder / f"{CELL}.toml"
    config.write_text(configuration("Parallel plates for the balance check", [CELL], f"{FOLDER}/{{cell}}.gds",
                                    f"{FOLDER}/{{cell}}.spice"))
    print(f"balance_plate: wrote {folder}/{CELL}.gds, {CELL}.spice and {CELL}.toml; "
          f"run signoff extract {FOLDER}/{CELL}.toml {CELL} from {root}", file=sys.stderr)
    return config


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else ".").resolve())
