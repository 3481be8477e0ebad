"""Converter netlist cases"""


def replace_line(text, start, old, new):
    """Replace a word in the one line of the netlist that begins with start."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [start]]
    if len(found) != 1:
        raise ValueError(f"the netlist holds {len(found)} lines of {start}")
    words = lines[found[0]].split()
    if old not in words:
        raise ValueError(f"{start} has no net {old}: {lines[found[0]]}")
    words[words.index(old)] = new
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def add_to_converter(text, line):
    """Add one element line at the end of the cvc subcircuit."""
    head, marker, tail = text.partition(".subckt cvc ")
    if not marker:
        raise ValueError("the netlist holds no cvc subcircuit")
    body, ends, rest = tail.partition("\n.ends")
    if not ends:
        raise ValueError("the cvc subcircuit has no .ends")
    return head + marker + body + "\n" + line + ends + rest


def input_offset(text, volts=5e-3):
    """A source in series with the amplifier's non-inverting input, as an input offset."""
    text = replace_line(text, "XOTA", "SENSE_MASS", "OTA_INP")
    return add_to_converter(text, f"VOFFSET OTA_INP SENSE_MASS {volts}")


def cleared_feedback(text):
    """CF shorted in reset, both plates on the input, instead of holding its output-side plate at VCM."""
    text = replace_line(text, "XPM1", "VCM", "SENSE_MASS")
    return replace_line(text, "XPR1", "VCM", "INR")
