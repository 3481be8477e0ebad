"""Ring cell schematics"""

import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# Pins of the kit's symbols relative to the instance origin: gate, drain, source, body
PINS = {"nfet_01v8": ((-20, 0), (20, -30), (20, 30), (20, 0)),
        "pfet_01v8": ((-20, 0), (20, 30), (20, -30), (20, 0))}

CELLS = {
    "ring_nwell": {
        "ports": [("ipin", "IN"), ("iopin", "OUT"), ("iopin", "VDD"), ("iopin", "VSS")],
        "devices": [("pfet_01v8", "D1", 1, 2, 1, "VDD", "VDD", "VDD", "VDD"),
                    ("pfet_01v8", "MR", 1, 8, 4, "IN", "IN", "VDD", "VDD"),
                    ("pfet_01v8", "MO", 1, 16, 8, "OUT", "IN", "VDD", "VDD"),
                    ("pfet_01v8", "D2", 1, 2, 1, "VDD", "VDD", "VDD", "VDD")],
    },
    "ring_dnw": {
        "ports": [("ipin", "INP"), ("ipin", "INN"), ("iopin", "DP"), ("iopin", "DN"), ("iopin", "TAIL"),
                  ("iopin", "VPW"), ("iopin", "VDD"), ("iopin", "VSS")],
        "devices": [("nfet_01v8", "D1", 0.5, 2, 1, "TAIL", "VPW", "TAIL", "VPW"),
                    ("nfet_01v8", "MA", 0.5, 16, 8, "DP", "INP", "TAIL", "VPW"),
                    ("nfet_01v8", "MB", 0.5, 16, 8, "DN", "INN", "TAIL", "VPW"),
                    ("nfet_01v8", "D2", 0.5, 2, 1, "TAIL", "VPW", "TAIL", "VPW")],
    },
}


def schematic(ports, devices):
    lines = [HEADER.rstrip("\n"), "T {Written by schematics.py} -200 -280 0 0 0.3 0.3 {}"]
    count = 1

    # Place the ports in two columns
    for index, (symbol, net) in enumerate(ports):
        lines.append(f"C {{{symbol}.sym}} {-200 + 40 * (index % 2)} {-200 + 40 * (index // 2)} 0 0 "
                     f"{{name=p{count} lab={net}}}")
        count += 1

    # Place the devices in a row, with a label on every pin
    for index, (model, name, length, width, fingers, drain, gate, source, body) in enumerate(devices):
        x = 240 * index
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} 0 0 0 {{name={name} L={length} W={width} "
                     f"nf={fingers} mult=1 model={model} spiceprefix=X}}")
        for (dx, dy), net, flip in zip(PINS[model], (gate, drain, source, body), (0, 1, 1, 1)):
            lines.append(f"C {{lab_pin.sym}} {x + dx} {dy} 0 {flip} {{name=p{count} lab={net}}}")
            count += 1
    return "\n".join(lines) + "\n"


def main(folder):
    for cell, parts in CELLS.items():
        path = folder / f"{cell}.sch"
        path.write_text(schematic(parts["ports"], parts["devices"]))
        print(f"schematics: wrote {path}", file=sys.stderr)


if __name__ == "__main__":
    main(Path(__file__).resolve().parent)
