"""Layout checks"""

import tomllib
from pathlib import Path

import klayout.db as db

from wiscap import kits

GDS_HEADER = b"\x00\x06\x00\x02"


class IntentError(ValueError):
    pass


class LayoutError(RuntimeError):
    pass


class Outcome:
    """What a check found for one intent entry, which subclasses give as subject."""

    @property
    def passed(self):
        return not self.reasons

    @property
    def message(self):
        if self.passed:
            return f"{self.subject.label} passed"
        return f"{self.subject.label}: {'; '.join(self.reasons)}"


def load_cell(path, cell, numbers, flatten=True):
    """One top cell of a GDS file, flattened unless told not to, holding only the given layers."""
    # Reject what is not GDS
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise LayoutError(f"{path} is not a GDS file")

    # Map only the needed layers, so that marker and text layers never load
    layer_map = db.LayerMap()
    for index, number in enumerate(sorted(set(numbers))):
        info = db.LayerInfo(*number)
        layer_map.map(info, index, info)
    options = db.LoadLayoutOptions()
    options.set_layer_map(layer_map, False)
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read as GDS: {error}") from None

    # Flatten the top cell
    tops = [top.name for top in layout.top_cells()]
    if cell not in tops:
        raise LayoutError(f"{path} has no top cell {cell} (its top cells: {', '.join(tops) or 'none'})")
    top = layout.cell(cell)
    if flatten:
        top.flatten(-1, True)
    return layout, top


def intent_entries(path, table, keys, optional=(), may_be_absent=False):
    """Entries of one table array of an intent file, each with where it stands, checked for their keys.

    With may_be_absent set, a file without the table gives no entries; otherwise it fails.
    """
    path = Path(path)
    if not path.is_file():
        raise IntentError(f"{path}: no intent file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise IntentError(f"{path}: not valid TOML: {error}") from None
    entries = data.get(table)
    if entries is None and may_be_absent:
        return []
    if not isinstance(entries, list) or not entries:
        raise IntentError(f"{path}: declares no [[{table}]]")

    # Check each entry's keys
    allowed = tuple(keys) + tuple(optional)
    checked = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: [[{table}]] number {number}"
        if not isinstance(entry, dict):
            raise IntentError(f"{where} is not a table")
        missing = [key for key in keys if key not in entry]
        if missing:
            raise IntentError(f"{where} has no {', '.join(missing)}")
        unknown = sorted(set(entry) - set(allowed))
        if unknown:
            raise IntentError(f"{where} has unknown keys {', '.join(unknown)} (keys are {', '.join(allowed)})")
        checked.append((where, entry))
    return checked


def other_kits(root, design, kit_name):
    """Cells that the design draws on other kits and not on this one, with those kits' names."""
    script = Path(root) / "designs" / design / "layout.py"
    if not script.is_file():
        return {}
    from wiscap.cli import load_design
    cells = load_design(Path(root), design).CELLS
    if not isinstance(cells, dict):
        return {}
    here = set(cells.get(kit_name, ()))
    elsewhere = {}
    for kit, drawn in cells.items():
        for cell in drawn:
            if kit != kit_name and cell not in here:
                elsewhere.setdefault(cell, []).append(kit)
    return elsewhere


def check_cells(root, design, kit_name, cells, table, noun, read_intent, judge, report, required=False):
    """Run one check over every entry of designs/DESIGN/intent.toml; True only when all pass.

    judge(kit, root, cell, entries) returns the results of one cell. With required set, each cell
    that the design draws must have an entry; otherwise such a cell passes with a line saying that
    there was nothing to compare. An entry for a cell that the design does not draw fails.
    """
    root = Path(root)
    intent = root / "designs" / design / "intent.toml"
    try:
        kit = kits.get(kit_name, root / "build")
        entries = read_intent(intent)
    except (kits.UnknownKit, IntentError) as error:
        report(f"FAIL {error}")
        return False

    # Group entries by cell
    by_cell = {}
    for entry in entries:
        by_cell.setdefault(entry.cell, []).append(entry)
    passed = True
    without = []
    if cells is not None:
        elsewhere = other_kits(root, design, kit_name)
        for cell in sorted(set(by_cell) - set(cells)):
            if cell in elsewhere:
                report(f"{cell} is not drawn on {kit_name}, so its [[{table}]] entries wait for it "
                       f"(drawn on {', '.join(elsewhere[cell])})")
                continue
            report(f"FAIL {intent}: declares [[{table}]] for cell {cell}, which {design} does not draw")
            passed = False
        for cell in cells:
            if cell in by_cell:
                continue
            if required:
                report(f"FAIL {intent}: declares no [[{table}]] for cell {cell}")
                passed = False
            else:
                report(f"{cell}: nothing to compare, since {intent.name} declares no [[{table}]] for it")
                without.append(cell)
    elif not by_cell:
        report(f"nothing to compare, since {intent} declares no [[{table}]]")

    # Check each cell
    results = []
    for cell, cell_entries in by_cell.items():
        if cells is not None and cell not in cells:
            continue
        for result in judge(kit, root, cell, cell_entries):
            report(result.line)
            results.append(result)
    passes = sum(result.passed for result in results)
    note = f"; no [[{table}]] for {', '.join(without)}" if without else ""
    report(f"{passes} of {len(results)} {noun} passed{note}")
    return passed and passes == len(results) and (bool(results) or not by_cell)
