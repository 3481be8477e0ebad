"""Size cases of the primitives"""

import sys
import tomllib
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
CASES = HERE / "sizes.toml"
FOLDER = Path("build") / "sizes"
KEYS = {"name", "primitive", "units"}
OPTIONAL = {"model", "finger", "length", "dummies", "isolated", "unit", "refused"}
PRIMITIVES = ("pair", "mirror", "array")

class CaseError(ValueError):
    pass


def load(path=CASES):
    """The cases of a size list, each checked for its keys."""
    try:
        cases = tomllib.loads(Path(path).read_text()).get("case")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: {error}") from None
    if not cases:
        raise CaseError(f"{path}: no [[case]]")
    names = set()
    for number, case in enumerate(cases, 1):
        missing = KEYS - set(case)
        unknown = set(case) - KEYS - OPTIONAL
        if missing or unknown or case["primitive"] not in PRIMITIVES:
            raise CaseError(f"{path}: case {number} lacks {sorted(missing)} or has unknown {sorted(unknown)} "
                            f"or a primitive other than {', '.join(PRIMITIVES)}")
        if case["name"] in names:
            raise CaseError(f"{path}: case {case['name']} stands twice")
        names.add(case["name"])
    return cases


def cell_name(case):
    return f"size_{case['name']}"


def size(value):
    return f"{round(value, 6):g}"


def row_netlist(case):
    """Ports and device lines of a pair or mirror with one dummy pair for each row end."""
    model = case.get("model", "nfet_01v8")
    finger, length = case["finger"], case["length"]
    pmos = model.startswith("pfet")
    body = "VDD" if pmos else ("VPW" if case.get("isolated") else "VSS")
    source = "VDD" if pmos else "VSS"

    def device(name, drain, gate, source_net, units):
        fingers = 2 * units
        return (f"X{name} {drain} {gate} {source_net} {body} sky130_fd_pr__{model} "
                f"L={size(length)} W={size(finger * fingers)} nf={fingers} m=1")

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

    dummies = []
    for index in range(2 * case.get("dummies", 1)):
        dummies.append(f"XD{index + 1} {tail} {body} {tail} {body} sky130_fd_pr__{model} "
                       f"L={size(length)} W={size(finger)} nf=1 m=1")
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


def write_netlist(case, folder):
    ports, lines = array_netlist(case) if case["primitive"] == "array" else row_netlist(case)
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

    dummies = [name for name in circuit.devices if name.startswith("XD")]
    if case["primitive"] == "pair":
        block = DiffPair(kit, circuit, cell, pair=("XMA", "XMB"), dummies=dummies).build(layout)
    else:
        outputs = sorted(name for name in circuit.devices if name.startswith("XMO"))
        block = Mirror(kit, circuit, cell, reference="XMR", outputs=outputs, dummies=dummies).build(layout)
    if case.get("isolated"):
        guardring.surround(block, kit, "isolation", "VDD")
    if case.get("isolated") or case.get("model", "").startswith("pfet"):
        guardring.surround(block, kit, "substrate", "VSS")
    return block


def build(root, case, kit):
    """Write one case's netlist and layout under root; the layout only if the library draws it."""
    folder = Path(root) / FOLDER
    path = write_netlist(case, folder)
    circuit = netlist.read_cell(path, cell_name(case))
    layout = db.Layout()
    layout.dbu = kit.dbu
    block = draw(kit, case, circuit, layout)
    target = folder / "gds" / f"{cell_name(case)}.gds"
    write_gds(layout, block.cell, target)
    return target


def write_configuration(root, cells):
    path = Path(root) / FOLDER / "sizes_sky130.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    folder = FOLDER.as_posix()
    path.write_text(configuration("Size cases of the primitives, written by tests/cases/size_cases.py", cells,
                                  f"{folder}/gds/{{cell}}.gds", f"{folder}/netlist/{{cell}}.spice"))
    return path


def main(root, names):
    root = Path(root).resolve()
    kit = kits.get("sky130", root / "build")
    cases = [case for case in load() if "refused" not in case and (not names or case["name"] in names)]
    for case in cases:
        print(f"size_cases: drawing {case['name']}", file=sys.stderr, flush=True)
        build(root, case, kit)
    path = write_configuration(root, [cell_name(case) for case in cases])
    print(f"size_cases: wrote {path}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
