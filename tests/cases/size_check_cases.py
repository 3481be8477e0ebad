"""Schematic and extracted netlists for the size check, written by hand

The schematic side is written as xschem writes it, the extracted side as Magic writes it through signoff,
with every terminal on its own piece of wire (NET__labelNxtM) tied to its net through a resistor.
"""

from dataclasses import dataclass, replace

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

PAIR_CELL = "sizes_pair"
PAIR_PORTS = ("INP", "INN", "DP", "DN", "TAIL", "VSS")

# Two devices of 2 fingers of W = 2 um, L = 0.5 um, and two dummies with identical terminals
PAIR = (
    f"XD1 TAIL VSS TAIL VSS {NFET} L=0.5 W=2 nf=1 m=1",
    f"XMA DP INP TAIL VSS {NFET} L=0.5 W=4 nf=2 m=1",
    f"XMB DN INN TAIL VSS {NFET} L=0.5 W=4 nf=2 m=1",
    f"XD2 TAIL VSS TAIL VSS {NFET} L=0.5 W=2 nf=1 m=1",
)

CAPS_CELL = "sizes_caps"
CAPS_PORTS = ("CA", "CB", "BOT", "DUM")

# Two units a side of 7.6 by 7.6 um, and two dummy units
CAPS = (
    f"XCA1 CA BOT {MIM} W=7.6 L=7.6 m=1",
    f"XCA2 CA BOT {MIM} W=7.6 L=7.6 m=1",
    f"XCB1 CB BOT {MIM} W=7.6 L=7.6 m=1",
    f"XCB2 CB BOT {MIM} W=7.6 L=7.6 m=1",
    f"XD1 DUM DUM {MIM} W=7.6 L=7.6 m=1",
    f"XD2 DUM DUM {MIM} W=7.6 L=7.6 m=1",
)


@dataclass(frozen=True)
class Finger:
    """One drawn transistor finger: its nets in the order drain, gate, source, body, and its size in um."""
    drain: str
    gate: str
    source: str
    body: str = "VSS"
    w: str = "2"
    l: str = "0.5"
    model: str = NFET

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.body)

    def swapped(self):
        return replace(self, drain=self.source, source=self.drain)


@dataclass(frozen=True)
class Unit:
    """One drawn MIM unit: its top and bottom nets and its size in um."""
    top: str
    bottom: str
    w: str = "7.6"
    l: str = "7.6"
    model: str = MIM

    @property
    def nets(self):
        return (self.top, self.bottom)


# The pair as drawn, from left to right: a dummy, ABBA, a dummy, with drain and source swapped on
# alternate fingers as they share diffusion
DRAWN_PAIR = (
    Finger("TAIL", "VSS", "TAIL"),
    Finger("DP", "INP", "TAIL"),
    Finger("TAIL", "INN", "DN"),
    Finger("DN", "INN", "TAIL"),
    Finger("TAIL", "INP", "DP"),
    Finger("TAIL", "VSS", "TAIL"),
)

DRAWN_CAPS = (Unit("DUM", "DUM"), Unit("CA", "BOT"), Unit("CB", "BOT"), Unit("CB", "BOT"), Unit("CA", "BOT"),
              Unit("DUM", "DUM"))

# SG13G2 lines take the form of build/sg13g2/netlist/diffpair.spice, which xschem wrote, and of
# build/sg13g2/extracted/diffpair.spice, which signoff extract wrote from the built diffpair: sizes in metres
# with SI suffixes, NG for the fingers in the schematic, and one X line a finger in the extraction
SG13_NMOS = "sg13_lv_nmos"

SG13G2_PAIR = (
    f"MD1 TAIL VSS TAIL VSS {SG13_NMOS} w=2u l=2u ng=1 m=1",
    f"MMA DP INP TAIL VSS {SG13_NMOS} w=4u l=2u ng=2 m=1",
    f"MMB DN INN TAIL VSS {SG13_NMOS} w=4u l=2u ng=2 m=1",
    f"MD2 TAIL VSS TAIL VSS {SG13_NMOS} w=2u l=2u ng=1 m=1",
)

SG13G2_DRAWN_PAIR = tuple(replace(finger, w="2u", l="2u", model=SG13_NMOS) for finger in DRAWN_PAIR)

# Words that each kit's extraction writes around a finger's w and l
AREAS = {NFET: ("ad=0.29 pd=2.29 as=0.29 ps=2.29 ", ""),
         SG13_NMOS: ("ad=0.38p pd=2.38u as=0.38p ps=2.38u ", " pre_layout=0")}


def schematic(devices, cell=PAIR_CELL, ports=PAIR_PORTS):
    """A netlist as xschem writes it for LVS, with the top level as a subcircuit."""
    lines = [f"** sch_path: /designs/{cell}.sch", f".subckt {cell} {' '.join(ports)}",
             f"*.PININFO {' '.join(f'{port}:B' for port in ports)}", *devices, ".ends"]
    return "\n".join(lines) + "\n"


def drawn(elements, cell=PAIR_CELL, ports=PAIR_PORTS, pieces=True, extra=()):
    """A netlist as Magic writes it with wiring resistance: each terminal on its own piece of its net."""
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(ports)}"]
    wires = []
    labels = {port: number for number, port in enumerate(ports)}
    for number, element in enumerate(elements):
        nodes = []
        for net in element.nets:
            if pieces and net in labels:
                piece = f"{net}__label{labels[net]}xt{len(wires)}"
                wires.append((net, piece))
                nodes.append(piece)
            else:
                nodes.append(net)
        areas, after = AREAS[element.model] if isinstance(element, Finger) else ("", "")
        lines.append(f"X{number} {' '.join(nodes)} {element.model} {areas}w={element.w} l={element.l}{after}")
    lines += list(extra)
    for number, (net, piece) in enumerate(wires):
        lines.append(f"Rw{number} {net} {piece} 86.1579")
    lines += [f"Cw{number} {net} VSS 1.2e-16" for number, (net, _) in enumerate(wires[:3])]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def write(folder, schematic_text, drawn_text, cell=PAIR_CELL, kit="sky130"):
    """Both netlists of one cell as a build folder holds them; returns their paths."""
    paths = (folder / "build" / kit / "netlist" / f"{cell}.spice",
             folder / "build" / kit / "extracted" / f"{cell}.spice")
    for path, text in zip(paths, (schematic_text, drawn_text)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return paths
