"""Primitive cases through the DC benches"""

import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from wiscap import netlist

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")


@dataclass(frozen=True)
class Kit:
    name: str
    config: str
    limits: str
    xschemrc: str

    @property
    def netlists(self):
        return f"build/{self.name}/netlist"


# The kit's xschemrc is all that netlist.write needs of a kit
KITS = {
    "sky130": Kit("sky130", "tests/cases/primitive_case.toml", "signoff/primitives_sky130.limits.toml",
                  "sky130A/libs.tech/xschem/xschemrc"),
    "sg13g2": Kit("sg13g2", "tests/cases/primitive_case_sg13g2.toml", "signoff/primitives_sg13g2.limits.toml",
                  "ihp-sg13g2/libs.tech/xschem/xschemrc"),
}


def limit(row, kit=KITS["sky130"]):
    limits = tomllib.loads((ROOT / kit.limits).read_text())
    spec = next(spec for spec in limits["spec"] if spec["name"] == row)
    return spec["min"], spec["max"]


def figures(path, row, corners=CORNERS, source="layout"):
    """Read one row's value at each corner from the values.csv that signoff sim leaves; a missing corner fails."""
    values = {}
    with open(path, newline="") as table:
        for entry in csv.DictReader(table):
            if entry["row"] != row:
                continue
            if entry["netlist"] != source:
                raise AssertionError(f"{path}: {row} at {entry['where']} comes from the {entry['netlist']}, "
                                     f"not the {source}")
            try:
                value = float(entry["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise AssertionError(f"{path}: {row} at {entry['where']} is '{entry['value']}', not a number")
            values[entry["where"]] = value
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise AssertionError(f"{path}: no {row} for {missing}")
    return values


def build_primitives():
    print("building the primitives", flush=True)
    subprocess.run([sys.executable, "-m", "wiscap.cli", "build", "primitives", "--kit", "sky130"],
                   cwd=ROOT, check=True)


def netlist_schematics(kit):
    for cell in ("diffpair", "mirror"):
        print(f"netlisting the {kit.name} {cell}", flush=True)
        netlist.write(ROOT / "designs/primitives" / kit.name / f"{cell}.sch", kit, ROOT / kit.netlists)


def simulate(case, bench, rows, netlists, schematic=False, kit=KITS["sky130"]):
    """Run one bench of a case and return the named rows, each by corner."""
    out = f"build/cases/{kit.name}/{case}/sim"
    command = ["signoff", "sim", kit.config, bench, "-D", f"case={case}", "-D", f"netlists={netlists}",
               "--out", out]
    corners = CORNERS
    if schematic:
        command += ["--schematic", "--corner", "tt"]
        corners = ("tt",)
    print(f"running {bench} on {kit.name} {case}", flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    source = "schematic" if schematic else "layout"
    values = {row: figures(ROOT / out / "spec/values.csv", row, corners, source) for row in rows}
    print(f"{kit.name} {case}: {values}", flush=True)
    return values


def layout_case(case, netlists="build/sky130/netlist"):
    build_primitives()
    subprocess.run([sys.executable, "tests/cases/primitive_cases.py", ".", case], cwd=ROOT, check=True)
    return simulate(case, "pair_dc", ["pair_offset"], netlists)["pair_offset"]


def widened(kit, cell, device, factor):
    """Write the kit's netlist of cell with one device's width scaled, and return its folder."""
    folder = ROOT / "build" / "cases" / kit.name / f"{cell}_{device}_{factor}"
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / kit.netlists / f"{cell}.spice").read_text()
    lines, found = [], 0
    for line in text.splitlines():
        # Match the schematic's name after the element letter, X on SKY130 and M on SG13G2
        if line[1:].upper().startswith(device + " "):
            width = re.search(r"\bW=([0-9.eE+-]+)([a-z]*)", line, re.IGNORECASE)
            line = line[:width.start(1)] + f"{float(width.group(1)) * factor:.6g}" + line[width.end(1):]
            found += 1
        lines.append(line)
    assert found == 1, f"{kit.netlists}/{cell}.spice holds {found} lines of {device}"
    (folder / f"{cell}.spice").write_text("\n".join(lines) + "\n")
    return folder.relative_to(ROOT)


def outside(values, row):
    low, high = limit(row)
    return all(not low <= value <= high for value in values.values())


def test_figures_need_every_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npair_offset,tt,1.0,uV,layout\npair_offset,ss_hot,2,uV,layout\n")
    print("reading a values.csv that lacks ff_cold")
    with pytest.raises(AssertionError, match="ff_cold"):
        figures(path, "pair_offset")


@pytest.mark.parametrize("value", ["nan-ish", "nan", ""])
def test_figures_refuse_a_garbled_value(tmp_path, value):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\npair_offset,tt,{value},uV,schematic\n")
    print(f"reading a values.csv whose value is '{value}'")
    with pytest.raises(AssertionError, match="tt"):
        figures(path, "pair_offset", ("tt",), "schematic")


def test_figures_refuse_the_other_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npair_offset,tt,1.0,uV,schematic\n")
    print("reading a schematic figure where the layout's was asked for")
    with pytest.raises(AssertionError, match="schematic"):
        figures(path, "pair_offset", ("tt",), "layout")


def test_outside_on_both_sides_of_the_row():
    low, high = limit("pair_offset")
    print(f"pair_offset row: {low} to {high} uV", flush=True)
    assert outside({"tt": high + 0.01}, "pair_offset")
    assert outside({"tt": low - 0.01}, "pair_offset")
    assert not outside({"tt": high - 0.01}, "pair_offset")
    assert not outside({"tt": high + 1, "ss_hot": 0.0}, "pair_offset")


@pytest.mark.parametrize("kit", KITS.values(), ids=KITS.keys())
def test_pair_bench_sense_follows_the_wider_side(kit):
    netlist_schematics(kit)
    rows = ("pair_offset", "pair_gm_id")
    wide_a = simulate("wide_a", "pair_dc", rows, widened(kit, "diffpair", "MA", 1.001), True, kit)
    wide_b = simulate("wide_b", "pair_dc", rows, widened(kit, "diffpair", "MB", 1.001), True, kit)
    offset_a, offset_b = wide_a["pair_offset"]["tt"], wide_b["pair_offset"]["tt"]

    # A side 0.1 % wider needs less gate drive, so the offset goes negative
    assert offset_a < -10 and offset_b > 10
    assert abs(offset_a + offset_b) < 0.05 * abs(offset_a)

    # The shift is the width step over the pair's own gm/ID
    for offset, run in ((offset_a, wide_a), (offset_b, wide_b)):
        expected = 0.001 / run["pair_gm_id"]["tt"] * 1e6
        print(f"{kit.name}: shift {abs(offset):.2f} uV, 0.001 / (gm/ID) {expected:.2f} uV", flush=True)
        assert abs(abs(offset) - expected) < 0.2 * expected


@pytest.mark.parametrize("kit", KITS.values(), ids=KITS.keys())
def test_mirror_bench_sense_follows_the_wider_output(kit):
    netlist_schematics(kit)
    wide = simulate("wide_out", "mirror_dc", ["mirror_error"], widened(kit, "mirror", "MO", 1.01), True, kit)
    narrow = simulate("narrow_out", "mirror_dc", ["mirror_error"], widened(kit, "mirror", "MO", 0.99), True, kit)
    wide, narrow = wide["mirror_error"]["tt"], narrow["mirror_error"]["tt"]

    # A 1 % wider output carries about 1 % more current. SG13G2's 2 um fingers conduct as if narrower
    # than drawn, so there the current moves by about 1.14 %.
    assert 0.7 < wide < 1.25 and -1.25 < narrow < -0.7


def test_end_strips_move_the_offset_past_the_row():
    assert outside(layout_case("end_strips", "tests/cases/abba"), "pair_offset")


@pytest.mark.xfail(strict=True, reason="listed miss: the common-centroid order cancels the linear drop "
                                      "along a one-sided source strap, so the offset stays near 2 uV")
def test_one_sided_strap_moves_the_offset_past_the_row():
    assert outside(layout_case("one_sided_strap"), "pair_offset")
