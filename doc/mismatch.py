# Random mismatch of the pair and the mirror
# Run from the project folder, for example:
#   python doc/mismatch.py --kit sky130 --pair-gm-id 20.31 --mirror-gm-id 15.59 --per-finger \
#       --values build/mismatch/sky130/extracted/spec/values.csv

import argparse
import ast
import csv
import math
import operator
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 30
GM_ID_LIMIT = 40.0

# Matched devices of each cell, as the schematics name them
CELLS = {
    "pair": ("diffpair", ("MA", "MB")),
    "mirror": ("mirror", ("MR", "MO")),
}
ROWS = {"pair": "pair_offset_random", "mirror": "mirror_error_random"}
UNITS = {"pair": "uV", "mirror": "%"}


class MismatchError(Exception):
    pass


@dataclass
class Device:
    name: str
    width: float
    length: float
    fingers: int


@dataclass
class Model:
    """Random variation of one instance, as the kit's model draws it"""
    # Threshold in mV um, gain in % um, width and length in um
    device: str
    threshold: float
    gain: float
    width_sigma: float
    length_sigma: float
    factor: str
    sources: list

    def threshold_sigma(self, width, length):
        return self.threshold * geometry(self.factor, width, length) / math.sqrt(width * length)

    def gain_sigma(self, width, length):
        return math.hypot(self.gain / math.sqrt(width * length),
                          100 * self.width_sigma / width, 100 * self.length_sigma / length)


# Expression of the kit's size factor
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def geometry(expression, width, length):
    names = {"w": width, "l": length}

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise MismatchError(f"size factor {expression!r}: cannot evaluate {ast.dump(node)}")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise MismatchError(f"size factor {expression!r} does not parse: {error}") from None
    return value(tree)


# Kit model files

def read_text(path):
    if not path.is_file():
        raise MismatchError(f"model file {path} is not found")
    return path.read_text(errors="replace")


def parameter(text, name, path):
    match = re.search(rf"^\s*(?:\.param)?\s*\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise MismatchError(f"{path}: parameter {name} is not found")
    return float(match.group(1))


def subcircuit(text, name, path):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MismatchError(f"{path}: subcircuit {name} is not found")
    lines = [line for line in match.group(0).splitlines() if not line.lstrip().startswith("*")]
    return "\n".join(lines)


def read_sky130(pdk_root):
    folder = pdk_root / "sky130A/libs.tech/combined/continuous"
    device = "sky130_fd_pr__nfet_01v8"
    slope_name = f"sw_mm_vth0_{device}"
    global_path, fet_path = folder / "models_global.spice", folder / "models_fet.spice"
    slope = parameter(read_text(global_path), slope_name, global_path)
    body = subcircuit(read_text(fet_path), device, fet_path)

    # Take the threshold term as the only random one
    terms = [line.strip() for line in body.splitlines() if "AGAUSS" in line.upper()]
    expected = f"{slope_name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if len(terms) != 1 or expected not in terms[0].replace(" ", "") or "swx_vth" not in terms[0]:
        raise MismatchError(f"{fet_path}: {device} has random terms {terms}, where the calculation takes only "
                            f"swx_vth with {expected}")

    # Read the size factor that scales swx_vth into delvto
    match = re.search(r"delvto\s*=\s*\{\s*swx_vth\s*\*(.*)\}", body)
    if not match:
        raise MismatchError(f"{fet_path}: {device} has no delvto = {{swx_vth*...}}")
    factor = match.group(1).strip()
    geometry(factor, 1.0, 1.0)
    return Model(device="nfet_01v8", threshold=slope * 1e3, gain=0.0, width_sigma=0.0, length_sigma=0.0,
                 factor=factor,
                 sources=[f"{global_path} ({slope_name})", f"{fet_path} (swx_vth and delvto of {device})"])


def read_sg13g2(pdk_root):
    folder = pdk_root / "ihp-sg13g2/libs.tech/ngspice/models"
    device = "sg13_lv_nmos"
    values_path, model_path = folder / "sg13g2_moslv_mismatch.lib", folder / "sg13g2_moslv_mod_mismatch.lib"
    text = read_text(values_path)
    names = {key: f"sg13g2_lv_nmos_{key}_mm" for key in ("delvto", "factuo", "dw", "dl")}
    values = {key: parameter(text, name, values_path) for key, name in names.items()}
    body = subcircuit(read_text(model_path), device, model_path)

    # Every random term must be one of the four that the calculation takes
    switch = "(mm_ok!=1?0:1)"
    expected = {
        ("w", f"w,{names['dw']},{switch}"),
        ("l", f"l,{names['dl']},{switch}"),
        ("delvto", f"0,{names['delvto']}/sqrt(m*l*w*1e12),{switch}"),
        ("factuo", f"1,{names['factuo']}/sqrt(m*l*w*1e12),{switch}"),
    }
    found = {(key, arguments.replace(" ", ""))
             for key, arguments in re.findall(r"(\w+)\s*=\s*'agauss\((.*?)\)'", body, re.IGNORECASE)}
    other = [line.strip() for line in body.splitlines()
             if "agauss" in line.lower() and not re.search(r"\w+\s*=\s*'agauss\(", line, re.IGNORECASE)]
    if found != expected or other:
        raise MismatchError(f"{model_path}: {device} has random terms {sorted(found)} {other}, "
                            f"where the calculation takes {sorted(expected)}")

    # Turn meters into um
    return Model(device=device, threshold=values["delvto"] * 1e3, gain=values["factuo"] * 100,
                 width_sigma=values["dw"] * 1e6, length_sigma=values["dl"] * 1e6, factor="1",
                 sources=[f"{values_path} ({', '.join(names.values())})",
                          f"{model_path} (w, l, delvto and factuo of {device})"])


# Per kit: model reader, schematic folder, finger key and the unit of a plain size
KITS = {
    "sky130": (read_sky130, "designs/primitives/sky130", "nf", 1.0),
    "sg13g2": (read_sg13g2, "designs/primitives/sg13g2", "ng", 1e6),
}
MODELS = {"sky130": "nfet_01v8", "sg13g2": "sg13_lv_nmos"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# Schematic sizes

def number(text, scale, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    try:
        value = float(match.group(1))
    except (AttributeError, ValueError):
        raise MismatchError(f"{where}: {text!r} is not a number") from None
    return value * SUFFIXES.get(match.group(2), 1.0) * scale


def read_devices(path, names, kit):
    _, _, finger_key, scale = KITS[kit]
    if not path.is_file():
        raise MismatchError(f"schematic {path} is not found")
    devices = {}
    for line in path.read_text().splitlines():
        match = re.match(r"C \{[^}]*\}.*\{(.*)\}\s*$", line)
        if not match:
            continue
        words = dict(word.split("=", 1) for word in match.group(1).split() if "=" in word)
        words = {key.lower(): value for key, value in words.items()}
        name = words.get("name")
        if name not in names:
            continue
        where = f"{path}: {name}"
        if words.get("model") != MODELS[kit]:
            raise MismatchError(f"{where} is model {words.get('model')}, not {MODELS[kit]}")
        multiplier = words.get("mult", words.get("m", "1"))
        if number(multiplier, 1.0, where) != 1:
            raise MismatchError(f"{where} has multiplier {multiplier}; repeat the instance instead")
        devices[name] = Device(name, number(words["w"], scale, where), number(words["l"], scale, where),
                               int(number(words.get(finger_key, "1"), 1.0, where)))
    missing = [name for name in names if name not in devices]
    if missing:
        raise MismatchError(f"schematic {path} has no {', '.join(missing)}")
    return [devices[name] for name in names]


# Hand calculation

def check_gm_id(name, value):
    # gm/ID stays below 1/UT (38.7 per volt at 27 C) even in weak inversion, so more is a unit slip
    if not 0 < value < GM_ID_LIMIT:
        raise MismatchError(f"{name} {value:g} per volt is outside 0 to {GM_ID_LIMIT:g} per volt")


def side(model, device, per_finger):
    """Threshold sigma (mV) and gain sigma (%) of one matched device"""
    count = device.fingers if per_finger else 1
    width = device.width / count
    threshold = model.threshold_sigma(width, device.length) / math.sqrt(count)
    gain = model.gain_sigma(width, device.length) / math.sqrt(count)
    return threshold, gain


def pair_offset(model, devices, gm_id, per_finger):
    """Input offset sigma of the pair (uV), gm_id in 1/V"""
    check_gm_id("pair gm/ID", gm_id)
    sides = [side(model, device, per_finger) for device in devices]
    threshold = math.hypot(*(sigma for sigma, _ in sides))
    gain = math.hypot(*(sigma for _, sigma in sides))
    return 1e3 * math.hypot(threshold, gain * 1e3 / 100 / gm_id)


def mirror_error(model, devices, gm_id, per_finger):
    """Ratio error sigma of the mirror (%), gm_id in 1/V"""
    check_gm_id("mirror gm/ID", gm_id)
    sides = [side(model, device, per_finger) for device in devices]
    threshold = math.hypot(*(sigma for sigma, _ in sides))
    gain = math.hypot(*(sigma for _, sigma in sides))
    return math.hypot(gm_id * threshold * 1e-3 * 100, gain)


# Sample figures

def read_samples(path, row, unit, count):
    """Every sample of one row of values.csv, in order"""
    if not path.is_file():
        raise MismatchError(f"values file {path} is not found")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise MismatchError(f"{path}: header {reader.fieldnames} lacks {sorted(needed)}")
        entries = [entry for entry in reader if entry["row"] == row]
    samples = {}
    for entry in entries:
        match = re.fullmatch(r"\w+ sample (\d+)", entry["where"] or "")
        if not match:
            continue
        index = int(match.group(1))
        where = f"{path}: {row} {entry['where']}"
        if entry["unit"] != unit:
            raise MismatchError(f"{where} is in {entry['unit']!r}, not {unit!r}")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise MismatchError(f"{where}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise MismatchError(f"{where}: {entry['value']!r} is not a finite number")
        if index in samples:
            raise MismatchError(f"{where} appears twice")
        samples[index] = value
    missing = [index for index in range(1, count + 1) if index not in samples]
    extra = sorted(index for index in samples if not 1 <= index <= count)
    if missing or extra:
        raise MismatchError(f"{path}: row {row} lacks samples {missing} and has samples {extra} "
                            f"beyond 1 to {count}")
    return [samples[index] for index in range(1, count + 1)]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Pelgrom hand figures of the pair and the mirror, "
                                                 "beside the sigma of signoff's mismatch samples")
    parser.add_argument("--kit", choices=sorted(KITS), required=True)
    parser.add_argument("--pair-gm-id", type=float, required=True, help="gm/ID of one pair side, 1/V")
    parser.add_argument("--mirror-gm-id", type=float, required=True, help="gm/ID of the mirror's reference, 1/V")
    parser.add_argument("--per-finger", action="store_true",
                        help="one instance a finger, as in an extracted netlist")
    parser.add_argument("--schematics", type=Path, help="folder of diffpair.sch and mirror.sch")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--values", type=Path, help="spec/values.csv of a signoff sim run with samples")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--pair-row", default=ROWS["pair"])
    parser.add_argument("--mirror-row", default=ROWS["mirror"])
    options = parser.parse_args(arguments)

    # Check the inputs before reading anything
    for name in ("pair_gm_id", "mirror_gm_id"):
        check_gm_id(f"--{name.replace('_', '-')}", getattr(options, name))
    if options.pdk_root is None:
        raise MismatchError("PDK_ROOT is not set and --pdk-root is not given")
    reader, folder, _, _ = KITS[options.kit]
    schematics = options.schematics or ROOT / folder

    # Read the kit's mismatch parameters
    print(f"mismatch: reading the {options.kit} model files", flush=True)
    model = reader(options.pdk_root)
    for source in model.sources:
        print(f"mismatch:   {source}")
    print(f"mismatch: {model.device}, A_VT {model.threshold:.3f} mV um a device "
          f"({model.threshold * math.sqrt(2):.3f} mV um for two), A_beta {model.gain:.3f} % um a device, "
          f"sigma W {model.width_sigma * 1e3:.1f} nm, sigma L {model.length_sigma * 1e3:.1f} nm, "
          f"size factor on A_VT {model.factor}")

    # Compute the hand figures
    shape = "one instance a finger" if options.per_finger else "one instance a device"
    hand = {}
    for key, gm_id, figure in (("pair", options.pair_gm_id, pair_offset),
                               ("mirror", options.mirror_gm_id, mirror_error)):
        cell, names = CELLS[key]
        devices = read_devices(schematics / f"{cell}.sch", names, options.kit)
        for device in devices:
            threshold, gain = side(model, device, options.per_finger)
            print(f"mismatch: {cell} {device.name} W {device.width:g} um L {device.length:g} um "
                  f"nf {device.fingers} ({shape}): sigma VT {threshold:.4f} mV, sigma beta {gain:.4f} %")
        hand[key] = figure(model, devices, gm_id, options.per_finger)
        print(f"mismatch: {key} at gm/ID {gm_id:g} per volt: hand sigma {hand[key]:.4g} {UNITS[key]}")

    if options.values is None:
        return hand

    # Read the samples and set them beside the hand figures
    print(f"mismatch: reading {options.samples} samples a row from {options.values}", flush=True)
    print(f"{'cell':8} {'hand':>10} {'sigma':>10} {'mean':>10} {'sigma/hand':>10}  unit")
    figures = {}
    for key, row in (("pair", options.pair_row), ("mirror", options.mirror_row)):
        samples = read_samples(options.values, row, UNITS[key], options.samples)
        sigma, mean = statistics.stdev(samples), statistics.fmean(samples)
        figures[key] = (hand[key], sigma, mean)
        print(f"{key:8} {hand[key]:10.4g} {sigma:10.4g} {mean:10.4g} {sigma / hand[key]:10.3f}  {UNITS[key]}")
    return figures


if __name__ == "__main__":
    try:
        main()
    except MismatchError as error:
        sys.exit(f"mismatch: {error}")
