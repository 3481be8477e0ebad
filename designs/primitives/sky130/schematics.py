"""Ring cell and MIM array schematics, and every cell's symbol"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from wiscap.xschem import GENERATED, HEADER, ports_of, symbol  # noqa: E402


# Pins of the kit's symbols relative to the instance origin: gate, drain, source, body, or top and bottom plate
# The MIM symbol's c0 is the top plate (capm), the terminal that Magic also extracts first.
PINS = {"nfet_01v8": ((-20, 0), (20, -30), (20, 30), (20, 0)),
        "pfet_01v8": ((-20, 0), (20, 30), (20, -30), (20, 0)),
        "cap_mim_m3_1": ((0, -30), (0, 30))}

# Side of each pin's label: 0 to the left, 1 to the right
SIDES = {"nfet_01v8": (0, 1, 1, 1),
         "pfet_01v8": (0, 1, 1, 1),
         "cap_mim_m3_1": (0, 0)}


def transistor(model, name, length, width, fingers, drain, gate, source, body):
    return model, name, f"L={length} W={width} nf={fingers} mult=1", (gate, drain, source, body)


def capacitor(name, top, bottom):
    return "cap_mim_m3_1", name, "W=7.6 L=7.6 MF=1", (top, bottom)


CELLS = {
    "ring_nwell": {
        "ports": [("ipin", "IN"), ("iopin", "OUT"), ("iopin", "VDD"), ("iopin", "VSS")],
        "devices": [transistor("pfet_01v8", "D1", 1, 2, 1, "VDD", "VDD", "VDD", "VDD"),
                    transistor("pfet_01v8", "MR", 1, 8, 4, "IN", "IN", "VDD", "VDD"),
                    transistor("pfet_01v8", "MO", 1, 16, 8, "OUT", "IN", "VDD", "VDD"),
                    transistor("pfet_01v8", "D2", 1, 2, 1, "VDD", "VDD", "VDD", "VDD")],
    },
    "ring_dnw": {
        "ports": [("ipin", "INP"), ("ipin", "INN"), ("iopin", "DP"), ("iopin", "DN"), ("iopin", "TAIL"),
                  ("iopin", "VPW"), ("iopin", "VDD"), ("iopin", "VSS")],
        "devices": [transistor("nfet_01v8", "D1", 0.5, 2, 1, "TAIL", "VPW", "TAIL", "VPW"),
                    transistor("nfet_01v8", "MA", 0.5, 16, 8, "DP", "INP", "TAIL", "VPW"),
                    transistor("nfet_01v8", "MB", 0.5, 16, 8, "DN", "INN", "TAIL", "VPW"),
                    transistor("nfet_01v8", "D2", 0.5, 2, 1, "TAIL", "VPW", "TAIL", "VPW")],
    },
    "caparray": {
        "ports": [("iopin", "CA"), ("iopin", "CB"), ("iopin", "CC"), ("iopin", "BOT"), ("iopin", "DUM"), ("iopin", "VSS")],
        "columns": 10,
        "devices": [capacitor(f"CA{n}", "CA", "BOT") for n in range(1, 3)]
                   + [capacitor(f"CB{n}", "CB", "BOT") for n in range(1, 3)]
                   + [capacitor(f"CC{n}", "CC", "BOT") for n in range(1, 5)]
                   + [capacitor(f"D{n}", "DUM", "DUM") for n in range(1, 23)],
    },
}


def schematic(cell, ports, devices, columns=None):
    lines = [HEADER.rstrip("\n"), f"T {{{cell}}} -200 -340 0 0 0.6 0.6 {{}}",
             f"T {{{GENERATED}}} -200 -280 0 0 0.3 0.3 {{}}"]
    columns = columns or len(devices)
    count = 1

    # Place the ports in two columns
    for index, (symbol, net) in enumerate(ports):
        lines.append(f"C {{{symbol}.sym}} {-200 + 40 * (index % 2)} {-200 + 40 * (index // 2)} 0 0 "
                     f"{{name=p{count} lab={net}}}")
        count += 1

    # Place the devices in rows, with a label on every pin
    for index, (model, name, properties, nets) in enumerate(devices):
        x = 240 * (index % columns)
        y = 160 * (index // columns)
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} {properties} "
                     f"model={model} spiceprefix=X}}")
        for (dx, dy), net, flip in zip(PINS[model], nets, SIDES[model]):
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=p{count} lab={net}}}")
            count += 1
    return "\n".join(lines) + "\n"


def main(folder):
    for cell, parts in CELLS.items():
        path = folder / f"{cell}.sch"
        path.write_text(schematic(cell, parts["ports"], parts["devices"], parts.get("columns")))
        print(f"schematics: wrote {path}", file=sys.stderr)

    # Write a symbol beside every schematic, drawn or written here
    for path in sorted(folder.glob("*.sch")):
        target = path.with_suffix(".sym")
        target.write_text(symbol(ports_of(path)))
        print(f"schematics: wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    main(Path(__file__).resolve().parent)
