"""Netlists for the named-net and dummy checks"""

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SG13_NMOS = "sg13_lv_nmos"

PAIR_CELL = "pair_case"
PAIR_PORTS = ("INP", "INN", "DP", "DN", "TAIL", "VSS")
ARRAY_CELL = "array_case"
ARRAY_PORTS = ("CA", "CB", "BOT", "DUM", "VSS")

# A pair of two fingers a side with one dummy finger at each end, in xschem's LVS netlist
PAIR_SCHEMATIC = (
    f"XD1 TAIL VSS TAIL VSS {NFET} L=0.5 W=2 nf=1 m=1",
    f"XMA DP INP TAIL VSS {NFET} L=0.5 W=4 nf=2 m=1",
    f"XMB DN INN TAIL VSS {NFET} L=0.5 W=4 nf=2 m=1",
    f"XD2 TAIL VSS TAIL VSS {NFET} L=0.5 W=2 nf=1 m=1",
)

# The same pair on SG13G2, whose symbols write M elements with sizes in metres
SG13G2_PAIR_SCHEMATIC = (
    f"MD1 TAIL VSS TAIL VSS {SG13_NMOS} w=2u l=2u ng=1 m=1",
    f"MMA DP INP TAIL VSS {SG13_NMOS} w=4u l=2u ng=2 m=1",
    f"MMB DN INN TAIL VSS {SG13_NMOS} w=4u l=2u ng=2 m=1",
    f"MD2 TAIL VSS TAIL VSS {SG13_NMOS} w=2u l=2u ng=1 m=1",
)

# Its extraction, finger by finger, with nets in pieces as signoff writes them (DP__label1xt0 is a piece of DP)
PAIR_FINGERS = (
    ("TAIL__label0xt0", "VSS__label5xt0", "TAIL__label0xt1", "VSS__label5xt1"),
    ("DP__label1xt0", "INP__label3xt0", "TAIL__label0xt1", "VSS__label5xt2"),
    ("TAIL__label0xt2", "INN__label4xt0", "DN__label2xt0", "VSS__label5xt3"),
    ("DN__label2xt1", "INN__label4xt1", "TAIL__label0xt3", "VSS__label5xt4"),
    ("TAIL__label0xt3", "INP__label3xt1", "DP__label1xt1", "VSS__label5xt5"),
    ("TAIL__label0xt4", "VSS__label5xt6", "TAIL__label0xt4", "VSS__label5xt7"),
)
PAIR_WIRING = (
    "Cw0 DP TAIL 3.1f", "Cw1 DN TAIL 3.1f", "Cw2 INP VSS 2.7f", "Cw3 INN VSS 2.7f",
    "Rw0 DP DP__label1xt0 20.5", "Rw1 DP DP__label1xt1 20.5",
)

# An array of one unit a side in a ring of four dummy units
ARRAY_SCHEMATIC = (
    f"XCA1 CA BOT {MIM} W=7.6 L=7.6 m=1",
    f"XCB1 CB BOT {MIM} W=7.6 L=7.6 m=1",
    *(f"XD{number} DUM DUM {MIM} W=7.6 L=7.6 m=1" for number in range(1, 5)),
)
ARRAY_UNITS = (("DUM", "DUM"), ("CA", "BOT"), ("DUM", "DUM"), ("CB", "BOT"), ("DUM", "DUM"), ("DUM", "DUM"))
ARRAY_WIRING = ("Cw0 BOT CA 12.2f", "Cw1 BOT CB 12.2f", "Cw2 CA DUM 2.1f", "Cw3 CB DUM 2.1f", "Cw4 BOT VSS 11.1f")

# An unnamed net as signoff's extraction names one
UNNAMED = "net_n4_73_5_5_m3"


def schematic(lines, cell=PAIR_CELL, ports=PAIR_PORTS):
    """The text of a one-cell schematic netlist as xschem writes it."""
    return "\n".join([f"** sch_path: {cell}.sch", f".subckt {cell} {' '.join(ports)}", *lines, ".ends", ".end"]) + "\n"


def extraction(devices, model=NFET, wiring=PAIR_WIRING, cell=PAIR_CELL, ports=PAIR_PORTS, params="w=2 l=0.5"):
    """The text of one extracted cell: one X line for each device's nets, then its wiring."""
    lines = [f"* {cell}, written by the layout net tests", f".subckt {cell} {' '.join(ports)}"]
    lines += [f"X{number} {' '.join(nets)} {model} {params}".rstrip() for number, nets in enumerate(devices)]
    lines += [*wiring, f".ends {cell}"]
    return "\n".join(lines) + "\n"


def array_extraction(units=ARRAY_UNITS, wiring=ARRAY_WIRING):
    return extraction(units, MIM, wiring, ARRAY_CELL, ARRAY_PORTS, "l=7.6 w=7.6")


def with_nets(devices, index, *nets):
    """The devices with one of them moved onto other nets."""
    return tuple(tuple(nets) if number == index else device for number, device in enumerate(devices))


def without(devices, index):
    return tuple(device for number, device in enumerate(devices) if number != index)


def write_cell(root, kit, cell, schematic_text, extracted_text):
    """Write a cell's schematic netlist and extraction where `wiscap check` reads them."""
    paths = []
    for folder, text in (("netlist", schematic_text), ("extracted", extracted_text)):
        path = root / "build" / kit / folder / f"{cell}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        if text is not None:
            path.write_text(text)
        paths.append(path)
    return tuple(paths)


def write_design(root, design, cells, intent):
    folder = root / "designs" / design
    folder.mkdir(parents=True, exist_ok=True)
    listing = ", ".join(f'"{cell}"' for cell in cells)
    (folder / "layout.py").write_text(f'"""Check case"""\n\nCELLS = ({listing},)\n')
    (folder / "intent.toml").write_text(intent)
    return folder / "intent.toml"


def match_intent(cell=PAIR_CELL, net="VSS", count=2, dummies=True):
    """A [[match]] entry for the pair case, or with cell ARRAY_CELL for the array case."""
    if cell == ARRAY_CELL:
        text = (f'[[match]]\ncell = "{cell}"\nname = "array"\nkind = "mim"\n'
                'groups = { A = { top = "CA" }, B = { top = "CB" } }\nunits = { A = 1, B = 1 }\n')
    else:
        text = (f'[[match]]\ncell = "{cell}"\nname = "pair"\nkind = "gates"\n'
                'groups = { A = { gate = "INP", drain = "DP" }, B = { gate = "INN", drain = "DN" } }\n')
    if dummies is True:
        text += f'dummies = {{ net = "{net}", count = {count} }}\n'
    elif dummies:
        text += f"dummies = {dummies}\n"
    return text


def floating_intent(cell=PAIR_CELL, net=UNNAMED, reason="a shield left open at one end"):
    return f'[[floating]]\ncell = "{cell}"\nnet = "{net}"\nreason = "{reason}"\n'
