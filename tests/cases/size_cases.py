"""Size cases of the primitives"""

import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from wiscap import kits, netlist
from wiscap.cli import write_gds
from wiscap.primitives import guardring
from wiscap.primitives.caparray import CapArray
from wiscap.primitives.diffpair import DiffPair
from wiscap.primitives.mirror import Mirror

from design_folder import configuration

HERE = Path(__file__).resolve().parent
LISTS = (HERE / "sizes.toml", HERE / "sizes_sg13g2.toml")
FOLDER = Path("build") / "sizes"
KEYS = {"name", "primitive", "units"}
OPTIONAL = {"model", "finger", "length", "dummies", "isolated", "unit", "refused"}


@dataclass(frozen=True)
class Form:
    """How the cases of one kit are written and what they may draw."""
    model: str
    primitives: tuple
    line: str

    def device(self, name, nets, model, width, length, fingers):
        return self.line.format(name=name, nets=" ".join(nets), model=model, width=size(width),
                                length=size(length), fingers=fingers)


# The SG13G2 cases draw no MIM array, which wiscap does not draw on that kit yet
FORMS = {
    "sky130": Form("nfet_01v8", ("pair", "mirror", "array"),
                   "X{name} {nets} sky130_fd_pr__{model} L={length} W={width} nf={fingers} m=1"),
    "sg13g2": Form("sg13_lv_nmos", ("pair", "mirror"),
                   "M{name} {nets} {model} w={width}u l={length}u ng={fingers} m=1"),
}


class CaseError(ValueError):
    pass


@dataclass
class CaseList:
    kit: str
    cases: list
    path: Path

    @property
    def drawn(self):
        return [case for case in self.cases if "refused" not in case]

    @property
    def refused(self):
        return [case for case in self.cases if "refused" in case]


def load(path):
    """The kit and cases of a size list, each case checked for its keys."""
    try:
        text = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: {error}") from None
    kit = text.get("kit")
    if kit not in FORMS:
        raise CaseError(f"{path}: kit is {kit!r}, not one of {', '.join(FORMS)}")
    unknown_keys = set(text) - {"kit", "case"}
    if unknown_keys:
        raise CaseError(f"{path}: unknown keys {sorted(unknown_keys)} beside kit and [[case]]")
    cases = text.get("case")
    if not cases:
        raise CaseError(f"{path}: no [[case]]")
    form = FORMS[kit]
    names = set()
    for number, case in enumerate(cases, 1):
        missing = KEYS - set(case)
        unknown = set(case) - KEYS - OPTIONAL
        if missing or unknown or case["primitive"] not in form.primitives:
            raise CaseError(f"{path}: case {number} lacks {sorted(missing)} or has unknown {sorted(unknown)} "
                            f"or a primitive other than {', '.join(form.primitives)} on {kit}")
        if not isinstance(case.get("isolated", False), bool):
            raise CaseError(f"{path}: case {case['name']} has isolated = {case['isolated']!r}, not true or false")
        if case["name"] in names:
            raise CaseError(f"{path}: case {case['name']} stands twice")
        names.add(case["name"])
    return CaseList(kit, cases, Path(path))


def cell_name(case):
    return f"size_{case['name']}"


def folder_of(root, kit):
    return Path(root) / FOLDER / kit


def size(value):
    return f"{round(value, 6):g}"


def is_pmos(kit, model):
    return kit.transistors[model]["polarity"] == "p"


def row_netlist(kit, case):
    """Ports and device lines of a pair or mirror with one dummy pair for each row end."""
    form = FORMS[kit.name]
    model = case.get("model", form.model)
    finger, length = case["finger"], case["length"]
    pmos = is_pmos(kit, model)
    body = "VDD" if pmos else ("VPW" if case.get("isolated") else "VSS")
    source = "VDD" if pmos else "VSS"

    def device(name, drain, gate, source_net, units):
        fingers = 2 * units
        return form.device(name, (drain, gate, source_net, body), model, finger * fingers, length, fingers)

    if case["primitive"] == "pair":
        first, second = case["units"]
        tail = "TAIL"
        matched = [device("MA", "DP", "INP", tail, first), device("MB", "DN", "INN", tail, second)]
        ports = ["INP", "INN", "DP", "DN", "TAIL"]
    else:
        tail = source
        reference, *outputs = case["units"]
        matched = [device("MR", "IN", "IN", tail, reference)]
        matched += [device(f"MO{index}", f"OUT{index}", "IN", tail, units) for index, units in enumerate(outputs, 1)]
        ports = ["IN"] + [f"OUT{index}" for index in range(1, len(outputs) + 1)]
    ports += sorted({body, "VDD", "VSS"} if pmos or case.get("isolated") else {body, "VSS"})

    dummies = [form.device(f"D{index + 1}", (tail, body, tail, body), model, finger, length, 1)
               for index in range(2 * case.get("dummies", 1))]
    half = len(dummies) // 2
    return ports, dummies[:half] + matched + dummies[half:]


def array_netlist(case):
    width, length = case["unit"]
    groups = dict(zip(("CA", "CB", "CC", "CD"), case["units"]))
    lines = []
    for net, count in groups.items():
        lines += [f"X{net}{index} {net} BOT sky130_fd_pr__cap_mim_m3_1 W={size(width)} L={size(length)} m=1"
                  for index in range(1, count + 1)]
    ring = 2 * (sum(groups.values()) + 2) + 2
    lines += [f"XD{index} DUM DUM sky130_fd_pr__cap_mim_m3_1 W={size(width)} L={size(length)} m=1"
              for index in range(1, ring + 1)]
    return list(groups) + ["BOT", "DUM", "VSS"], lines


def write_netlist(kit, case, folder):
    ports, lines = array_netlist(case) if case["primitive"] == "array" else row_netlist(kit, case)
    cell = cell_name(case)
    path = Path(folder) / "netlist" / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* {cell}, written by tests/cases/size_cases.py", f".subckt {cell} {' '.join(ports)}"]
    path.write_text("\n".join(text + lines + [".ends"]) + "\n")
    return path


def draw(kit, case, circuit, layout):
    """Draw one case as the demonstration cells draw their primitive, rings included."""
    cell = cell_name(case)
    if case["primitive"] == "array":
        groups = dict(zip(("CA", "CB", "CC", "CD"), case["units"]))
        block = CapArray(kit, circuit, cell, groups, bottom="BOT", dummy="DUM").build(layout)
        guardring.surround(block, kit, "substrate", "VSS")
        return block

    # Take devices by their schematic names, which both kits' netlists give
    dummies = [device.instance for device in circuit.devices.values() if device.instance.startswith("D")]
    if case["primitive"] == "pair":
        block = DiffPair(kit, circuit, cell, pair=("MA", "MB"), dummies=dummies).build(layout)
    else:
        outputs = sorted(device.instance for device in circuit.devices.values() if device.instance.startswith("MO"))
        block = Mirror(kit, circuit, cell, reference="MR", outputs=outputs, dummies=dummies).build(layout)
    if case.get("isolated"):
        guardring.surround(block, kit, "isolation", "VDD")
    if case.get("isolated") or is_pmos(kit, case.get("model", FORMS[kit.name].model)):
        guardring.surround(block, kit, "substrate", "VSS")
    return block


def build(root, case, kit):
    """Write one case's netlist and layout under root; the layout only if the library draws it."""
    folder = folder_of(root, kit.name)
    path = write_netlist(kit, case, folder)
    circuit = netlist.read_cell(path, cell_name(case))
    layout = db.Layout()
    layout.dbu = kit.dbu
    block = draw(kit, case, circuit, layout)
    target = folder / "gds" / f"{cell_name(case)}.gds"
    write_gds(layout, block.cell, target)
    return target


def _build_one(root, kit_name, case):
    build(root, case, kits.get(kit_name, Path(root) / "build"))
    return case["name"]


def build_all(root, kit_name, cases):
    """Build the cases of one kit in parallel over the cores this process may use, and report each one drawn."""
    workers = max(1, min(len(cases), len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_build_one, root, kit_name, case) for case in cases]
        for future in futures:
            print(f"size_cases: drew {future.result()} on {kit_name}", file=sys.stderr, flush=True)


def write_configuration(root, kit_name, cells):
    path = Path(root) / FOLDER / f"sizes_{kit_name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    folder = (FOLDER / kit_name).as_posix()
    path.write_text(configuration(f"Size cases of the primitives on {kit_name}, written by tests/cases/size_cases.py",
                                  cells, f"{folder}/gds/{{cell}}.gds", f"{folder}/netlist/{{cell}}.spice", kit_name))
    return path


def main(root, arguments):
    """Draw the cases of one list (the SKY130 list unless --kit names another) and write its configuration."""
    root = Path(root).resolve()
    kit_name = "sky130"
    if arguments[:1] == ["--kit"] and len(arguments) > 1:
        kit_name, arguments = arguments[1], arguments[2:]
    listing = next((load(path) for path in LISTS if load(path).kit == kit_name), None)
    if listing is None:
        raise SystemExit(f"size_cases: no size list for kit '{kit_name}'")
    cases = [case for case in listing.drawn if not arguments or case["name"] in arguments]
    build_all(root, kit_name, cases)
    path = write_configuration(root, kit_name, [cell_name(case) for case in cases])
    print(f"size_cases: wrote {path}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
