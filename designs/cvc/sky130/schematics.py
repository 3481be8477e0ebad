"""Converter schematics and symbols, SKY130"""

import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from wiscap.xschem import Instance, ports_of, schematic, symbol  # noqa: E402

KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
XSCHEM_DEVICES = Path(shutil.which("xschem") or "/usr/local/bin/xschem").resolve().parents[1] / "share/xschem/xschem_library"


def transistor(model, name, length, width, fingers, drain, gate, source, body):
    return Instance(f"sky130_fd_pr/{model}.sym", name, {"D": drain, "G": gate, "S": source, "B": body},
                    f"L={length} W={width} nf={fingers} mult=1 model={model} spiceprefix=X")


def nfet(*arguments):
    return transistor("nfet_01v8", *arguments)


def pfet(*arguments):
    return transistor("pfet_01v8", *arguments)


def nfet_lvt(*arguments):
    return transistor("nfet_01v8_lvt", *arguments)


def pfet_lvt(*arguments):
    return transistor("pfet_01v8_lvt", *arguments)


def mim(name, side, top, bottom):
    """A square cap_mim_m3_1 unit, top plate (capm) first."""
    return Instance("sky130_fd_pr/cap_mim_m3_1.sym", name, {"c0": top, "c1": bottom},
                    f"W={side} L={side} MF=1 model=cap_mim_m3_1 spiceprefix=X")


def capacitor(name, value, plus, minus):
    """A capacitor of xschem's own library, for wiring that is not drawn yet."""
    return Instance("devices/capa.sym", name, {"p": plus, "m": minus}, f"value={value} m=1")


def cell(name, instance, *nets):
    """An instance of another cell of this folder, nets in the order of its ports."""
    ports = [net for _, net in CELLS[name]["ports"]]
    if len(nets) != len(ports):
        raise ValueError(f"{instance} gives {len(nets)} nets to {name}, which has {len(ports)} ports")
    return Instance(f"{name}.sym", instance, dict(zip(ports, nets)))


SUPPLIES = [("iopin", "VDD"), ("iopin", "VSS")]
SWITCH_PORTS = [("iopin", "A"), ("iopin", "B"), ("ipin", "C"), ("ipin", "CB")] + SUPPLIES

CELLS = {}

def transmission_gate(nmos, pmos, nmos_width, pmos_width, nmos_length, pmos_length):
    return {"ports": SWITCH_PORTS,
            "devices": [nmos("MN", nmos_length, nmos_width, 1, "A", "C", "B", "VSS"),
                        pmos("MP", pmos_length, pmos_width, 1, "A", "CB", "B", "VDD")]}


def inverter(nmos_width, pmos_width):
    return {"ports": [("ipin", "A"), ("opin", "Y")] + SUPPLIES,
            "devices": [nfet("MN", 0.15, nmos_width, 1, "Y", "A", "VSS", "VSS"),
                        pfet("MP", 0.25, pmos_width, 1, "Y", "A", "VDD", "VDD")]}


# Switches near VCM, of low-Vt devices because standard ones lose their drive there at ss and -40 C
CELLS["tg"] = transmission_gate(nfet_lvt, pfet_lvt, 2, 4, 0.15, 0.35)
CELLS["tgs"] = transmission_gate(nfet_lvt, pfet_lvt, 0.42, 1, 0.15, 0.35)

# Electrode switches to VREFN and VREFP, standard-Vt since both levels lie outside the dead zone
# Both devices conduct on either edge, so the rising and the falling electrode move alike and the
# mass node sees little of a common-mode kick. The pfet is 0.25 um long, since at 0.15 um it leaks
# about 7 nA per um of width at ff and 125 C.
CELLS["tge"] = transmission_gate(nfet, pfet, 1, 3, 0.15, 0.25)

# Bias mirror from IBIAS
CELLS["bias"] = {
    "ports": [("ipin", "IBIAS"), ("iopin", "IB")] + SUPPLIES,
    "devices": [nfet("MD", 16, 2, 1, "IBIAS", "IBIAS", "VSS", "VSS"),
                nfet("MO", 16, 2, 1, "IB", "IBIAS", "VSS", "VSS")],
}

# Clock logic, with pfets 0.25 um long to keep their leakage at ff and 125 C small
CELLS["clk_inv"] = inverter(0.42, 0.84)
CELLS["clk_drv"] = inverter(0.84, 1.68)
CELLS["clk_nor2"] = {
    "ports": [("ipin", "A"), ("ipin", "B"), ("opin", "Y")] + SUPPLIES,
    "devices": [nfet("MNA", 0.15, 0.42, 1, "Y", "A", "VSS", "VSS"),
                nfet("MNB", 0.15, 0.42, 1, "Y", "B", "VSS", "VSS"),
                pfet("MPA", 0.25, 1.68, 1, "MID", "A", "VDD", "VDD"),
                pfet("MPB", 0.25, 1.68, 1, "Y", "B", "MID", "VDD")],
}

# Delay stage, whose slow node is loaded by a long second stage
# A MOS capacitor with its drain tied to its source simulates as about 1 fF in these models,
# so it cannot set the delay.
CELLS["clk_dly"] = {
    "ports": [("ipin", "A"), ("opin", "Y")] + SUPPLIES,
    "devices": [nfet("MN1", 2, 0.42, 1, "SLOW", "A", "VSS", "VSS"),
                pfet("MP1", 2, 0.84, 1, "SLOW", "A", "VDD", "VDD"),
                nfet("MN2", 2.5, 2, 1, "Y", "SLOW", "VSS", "VSS"),
                pfet("MP2", 2.5, 2, 1, "Y", "SLOW", "VDD", "VDD")],
}

# Folded-cascode amplifier with its own bias from IB
# Ratioed current sources are repeated units of nf=1 rather than fingers, because the models
# choose their bin and their corner shift from a device's total width, so that a replica of nf=1
# would not track a source of nf=4.
def units(model, prefix, first, count, length, width, drain, gate, source, body):
    return [model(f"{prefix}{first + index}", length, width, 1, drain, gate, source, body) for index in range(count)]


CELLS["ota"] = {
    "ports": [("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "CMFB"),
              ("opin", "CMREF"), ("iopin", "IB")] + SUPPLIES,
    "devices": [
        # Input pair, tail and folding sources
        nfet("M1", 1, 40, 4, "FOLDN", "INP", "TAIL", "VSS"),
        nfet("M2", 1, 40, 4, "FOLDP", "INN", "TAIL", "VSS"),
        *units(nfet, "M", 3, 8, 4, 4, "TAIL", "TAIL_BIAS", "VSS", "VSS"),
        *units(pfet, "M", 11, 4, 4, 4, "FOLDP", "IB", "VDD", "VDD"),
        *units(pfet, "M", 15, 4, 4, 4, "FOLDN", "IB", "VDD", "VDD"),

        # Output cascodes and the sinks under common-mode control
        pfet("M19", 2, 7, 1, "OUTP", "PCASCODE_BIAS", "FOLDP", "VDD"),
        pfet("M20", 2, 7, 1, "OUTN", "PCASCODE_BIAS", "FOLDN", "VDD"),
        nfet("M21", 3, 4, 1, "OUTP", "NCASCODE_BIAS", "SINKP", "VSS"),
        nfet("M22", 3, 4, 1, "OUTN", "NCASCODE_BIAS", "SINKN", "VSS"),
        *units(nfet, "M", 23, 4, 4, 0.5, "SINKP", "CMFB", "VSS", "VSS"),
        *units(nfet, "M", 27, 4, 4, 0.5, "SINKN", "CMFB", "VSS", "VSS"),

        # Reference diode and tail bias
        pfet("M31", 3.5, 4, 1, "IB", "IB", "VDD", "VDD"),
        pfet("M32", 5.5, 4, 1, "TAIL_BIAS", "IB", "VDD", "VDD"),
        nfet("M33", 4, 4, 1, "TAIL_BIAS", "TAIL_BIAS", "VSS", "VSS"),

        # Pmos cascode bias, two devices in series for a channel longer than the models cover
        pfet("M34", 12, 0.5, 1, "PCASCODE_MID", "PCASCODE_BIAS", "VDD", "VDD"),
        pfet("M35", 12, 0.5, 1, "PCASCODE_BIAS", "PCASCODE_BIAS", "PCASCODE_MID", "VDD"),
        nfet("M36", 4, 2, 1, "PCASCODE_BIAS", "TAIL_BIAS", "VSS", "VSS"),

        # Nmos cascode bias, whose low-Vt diode keeps the sinks and cascodes saturated at 0.7 V out
        pfet("M37", 15, 4, 1, "NCASCODE_BIAS", "IB", "VDD", "VDD"),
        nfet("M38", 3, 0.6, 1, "NCASCODE_BIAS", "NCASCODE_BIAS", "NCASCODE_LOW", "VSS"),
        nfet_lvt("M39", 2, 3, 1, "NCASCODE_LOW", "NCASCODE_LOW", "VSS", "VSS"),

        # Quarter-scale replica of one half, whose diode-connected sink unit sets CMREF
        pfet("M40", 4, 4, 1, "REPLICA_FOLD", "IB", "VDD", "VDD"),
        nfet("M41", 1, 5, 1, "REPLICA_FOLD", "INP", "REPLICA_TAIL", "VSS"),
        nfet("M42", 1, 5, 1, "REPLICA_FOLD", "INN", "REPLICA_TAIL", "VSS"),
        nfet("M43", 4, 4, 1, "REPLICA_TAIL", "TAIL_BIAS", "VSS", "VSS"),
        pfet("M44", 2, 1.75, 1, "CMREF", "PCASCODE_BIAS", "REPLICA_FOLD", "VDD"),
        nfet("M45", 3, 1, 1, "CMREF", "NCASCODE_BIAS", "REPLICA_SINK", "VSS"),
        nfet("M46", 4, 0.5, 1, "REPLICA_SINK", "CMREF", "VSS", "VSS"),
    ],
}

# Non-overlapping phases, each gate waiting for the delayed copy of the other phase
CELLS["clkgen"] = {
    "ports": [("ipin", "CLK"), ("opin", "P1"), ("opin", "P1B"), ("opin", "P1E"), ("opin", "P1EB"),
              ("opin", "P2"), ("opin", "P2B")] + SUPPLIES,
}


def phase_driver(prefix, source, middle, output, complement):
    """A phase and its complement for transmission gates, both driven from one logic node."""
    return [cell("clk_inv", f"{prefix}A", source, middle, "VDD", "VSS"),
            cell("clk_drv", f"{prefix}B", middle, output, "VDD", "VSS"),
            cell("clk_drv", f"{prefix}C", source, complement, "VDD", "VSS")]


CELLS["clkgen"]["devices"] = [
    cell("clk_inv", "XIN0", "CLK", "CKB", "VDD", "VSS"),
    cell("clk_inv", "XIN1", "CKB", "CK", "VDD", "VSS"),
    cell("clk_nor2", "XNOR1", "CKB", "P2LATE", "E1", "VDD", "VSS"),
    cell("clk_nor2", "XNOR2", "CK", "P1LATE", "E2", "VDD", "VSS"),
    *phase_driver("XE1", "E1", "E1B", "P1E", "P1EB"),
    cell("clk_dly", "XD1", "E1", "M1", "VDD", "VSS"),
    *phase_driver("XM1", "M1", "M1B", "P1", "P1B"),
    *phase_driver("XM2", "E2", "M2B", "P2", "P2B"),
    cell("clk_dly", "XF1", "P1", "P1LATE", "VDD", "VSS"),
    cell("clk_dly", "XF2", "P2", "P2LATE", "VDD", "VSS"),
]

# Converter
CELLS["cvc"] = {
    "ports": [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IBIAS"), ("ipin", "VREFP"), ("ipin", "VREFN"),
              ("ipin", "VCM"), ("ipin", "CLK"), ("iopin", "SENSE_P"), ("iopin", "SENSE_N"),
              ("iopin", "SENSE_MASS"), ("opin", "OUTP"), ("opin", "OUTN")],
}
FEEDBACK_UNIT = 7.6
REPLICA = 27.25
CMFB_UNIT = 5

# Wiring of one 7.6 um feedback unit, from the extracted caparray cell at tt: between its plates,
# from its top plate to every other net, and from its bottom plate to every other net. It stands
# in for the feedback pair's own extraction until the pair is drawn.
UNIT_WIRING = {"plates": 6.10, "top": 21.12, "bottom": 2.37}
def feedback_half(side, node, plate, output, tee):
    """Feedback capacitor of one input, its output-side plate's switches and its unity-gain T-switch."""
    return [
        # Feedback units, top plate on the input
        mim(f"CF{side}1", FEEDBACK_UNIT, node, plate),
        mim(f"CF{side}2", FEEDBACK_UNIT, node, plate),

        # Wiring of the two units, lumped as the extraction would write it
        capacitor(f"CW{side}1", f"{2 * UNIT_WIRING['plates']:.2f}f", node, plate),
        capacitor(f"CW{side}2", f"{2 * UNIT_WIRING['top']:.2f}f", node, "VSS"),
        capacitor(f"CW{side}3", f"{2 * UNIT_WIRING['bottom']:.2f}f", plate, "VSS"),

        # Output-side plate, on VCM in reset and on the output in amplification
        cell("tg", f"XP{side}1", plate, "VCM", "P1", "P1B", "VDD", "VSS"),
        cell("tg", f"XP{side}2", plate, output, "P2", "P2B", "VDD", "VSS"),

        # T-switch from the output, whose middle sits on VCM in amplification
        cell("tgs", f"XT{side}1", output, tee, "P1", "P1B", "VDD", "VSS"),
        cell("tgs", f"XT{side}2", tee, node, "P1E", "P1EB", "VDD", "VSS"),
        cell("tgs", f"XT{side}3", tee, "VCM", "P2", "P2B", "VDD", "VSS"),
    ]


def common_mode_half(side, output, near, far):
    """Cc from one output to CMFB, and its Cs, refreshed from VCM and CMREF in amplification.

    Cs leaves CMFB on the early phase, while its other plate still sits on the driven output, so
    that the charge of the later switch never reaches CMFB. Opened together, the two moved the
    output common mode by 12 mV at tt.
    """
    return [
        mim(f"CC{side}", CMFB_UNIT, "CMFB", output),
        mim(f"CS{side}", CMFB_UNIT, far, near),
        cell("tgs", f"XC{side}1", near, output, "P1", "P1B", "VDD", "VSS"),
        cell("tgs", f"XC{side}2", far, "CMFB", "P1E", "P1EB", "VDD", "VSS"),
        cell("tgs", f"XC{side}3", near, "VCM", "P2", "P2B", "VDD", "VSS"),
        cell("tgs", f"XC{side}4", far, "CMREF", "P2", "P2B", "VDD", "VSS"),
    ]


CELLS["cvc"]["devices"] = [
    # Phases and bias
    cell("clkgen", "XCLK", "CLK", "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "VDD", "VSS"),
    cell("bias", "XBIAS", "IBIAS", "IB", "VDD", "VSS"),

    # Amplifier, with the mass node on its non-inverting input
    cell("ota", "XOTA", "SENSE_MASS", "INR", "OUTP", "OUTN", "CMFB", "CMREF", "IB", "VDD", "VSS"),

    # Electrodes, driven in antiphase
    cell("tge", "XSP1", "SENSE_P", "VREFN", "P1", "P1B", "VDD", "VSS"),
    cell("tge", "XSP2", "SENSE_P", "VREFP", "P2", "P2B", "VDD", "VSS"),
    cell("tge", "XSN1", "SENSE_N", "VREFP", "P1", "P1B", "VDD", "VSS"),
    cell("tge", "XSN2", "SENSE_N", "VREFN", "P2", "P2B", "VDD", "VSS"),

    # Replica of the mass node
    mim("CR", REPLICA, "INR", "VSS"),

    # Feedback of the mass input from OUTN and of the replica input from OUTP
    *feedback_half("M", "SENSE_MASS", "PLM", "OUTN", "TM"),
    *feedback_half("R", "INR", "PLR", "OUTP", "TR"),

    # Common-mode feedback
    *common_mode_half("P", "OUTP", "SP1", "SP2"),
    *common_mode_half("N", "OUTN", "SN1", "SN2"),
]


def main(folder):
    def locate(name):
        if name.startswith("sky130_fd_pr/"):
            return KIT_SYMBOLS / name
        if name.startswith("devices/"):
            return XSCHEM_DEVICES / name
        return folder / name

    # Write every symbol first, since the schematics place them
    for name, parts in CELLS.items():
        path = folder / f"{name}.sym"
        path.write_text(symbol(parts["ports"]))
        print(f"schematics: wrote {path}", file=sys.stderr)
    for name, parts in CELLS.items():
        path = folder / f"{name}.sch"
        path.write_text(schematic(name, parts["ports"], parts["devices"], locate))
        print(f"schematics: wrote {path}", file=sys.stderr)
        assert ports_of(path) == [tuple(port) for port in parts["ports"]]


if __name__ == "__main__":
    main(Path(__file__).resolve().parent)
