"""Primitive cases through the DC benches"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
CONFIG = "tests/cases/primitive_case.toml"


def limit(row):
    limits = tomllib.loads((ROOT / "signoff/primitives_sky130.limits.toml").read_text())
    spec = next(spec for spec in limits["spec"] if spec["name"] == row)
    return spec["min"], spec["max"]


def parse(text, bench, figure, corners=CORNERS):
    """Read one figure of each corner from what signoff sim prints; a missing corner fails."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"{bench} (\w+): .*\b{figure}=([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise AssertionError(f"no {figure} for {missing} in:\n{text}")
    return values


def build_primitives():
    print("building the primitives", flush=True)
    subprocess.run([sys.executable, "-m", "wiscap.cli", "build", "primitives", "--kit", "sky130"],
                   cwd=ROOT, check=True)


def simulate(case, bench, figure, netlists="build/sky130/netlist", schematic=False):
    command = ["signoff", "sim", CONFIG, bench, "-D", f"case={case}", "-D", f"netlists={netlists}",
               "--out", f"build/cases/{case}/sim"]
    corners = CORNERS
    if schematic:
        command += ["--schematic", "--corner", "tt"]
        corners = ("tt",)
    print(f"running {bench} on {case}", flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    values = parse(run.stdout, bench, figure, corners)
    print(f"{case}: {figure} {values}", flush=True)
    return values


def layout_case(case, netlists="build/sky130/netlist"):
    build_primitives()
    subprocess.run([sys.executable, "tests/cases/primitive_cases.py", ".", case], cwd=ROOT, check=True)
    return simulate(case, "pair_dc", "offset_uv", netlists)


def widened(cell, device, factor):
    """Write the built netlist of cell with one device's W scaled, and return its folder."""
    folder = ROOT / "build" / "cases" / f"{cell}_{device}_{factor}"
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "build/sky130/netlist" / f"{cell}.spice").read_text()
    lines = []
    for line in text.splitlines():
        if line.upper().startswith(device + " "):
            width = float(re.search(r"\bW=([0-9.eE+-]+)", line).group(1))
            line = re.sub(r"\bW=[0-9.eE+-]+", f"W={width * factor:.6g}", line)
        lines.append(line)
    (folder / f"{cell}.spice").write_text("\n".join(lines) + "\n")
    return folder.relative_to(ROOT)


def outside(values, row):
    low, high = limit(row)
    return all(not low <= value <= high for value in values.values())


def test_parse_needs_every_corner():
    text = "pair_dc tt: offset_v=1e-06, offset_uv=1.0\npair_dc ss_hot: offset_uv=2\n"
    with pytest.raises(AssertionError, match="ff_cold"):
        parse(text, "pair_dc", "offset_uv")


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(AssertionError, match="tt"):
        parse("pair_dc tt: offset_uv=nan-ish\n", "pair_dc", "offset_uv", ("tt",))


def test_outside_on_both_sides_of_the_row():
    low, high = limit("pair_offset")
    print(f"pair_offset row: {low} to {high} uV", flush=True)
    assert outside({"tt": high + 0.01}, "pair_offset")
    assert outside({"tt": low - 0.01}, "pair_offset")
    assert not outside({"tt": high - 0.01}, "pair_offset")
    assert not outside({"tt": high + 1, "ss_hot": 0.0}, "pair_offset")


def test_pair_bench_sense_follows_the_wider_side():
    build_primitives()
    wide_a = simulate("wide_a", "pair_dc", "offset_uv", widened("diffpair", "XMA", 1.001), True)["tt"]
    wide_b = simulate("wide_b", "pair_dc", "offset_uv", widened("diffpair", "XMB", 1.001), True)["tt"]
    # A side 0.1 % wider needs less gate drive, so the offset goes negative
    assert wide_a < -10 and wide_b > 10
    assert abs(wide_a + wide_b) < 0.05 * abs(wide_a)


def test_mirror_bench_sense_follows_the_wider_output():
    build_primitives()
    wide = simulate("wide_out", "mirror_dc", "ratio_error_pct", widened("mirror", "XMO", 1.01), True)["tt"]
    narrow = simulate("narrow_out", "mirror_dc", "ratio_error_pct", widened("mirror", "XMO", 0.99), True)["tt"]
    # A 1 % wider output carries close to 1 % more current
    assert 0.7 < wide < 1.1 and -1.1 < narrow < -0.7


def test_end_strips_move_the_offset_past_the_row():
    assert outside(layout_case("end_strips", "tests/cases/abba"), "pair_offset")


@pytest.mark.xfail(strict=True, reason="listed miss: the common-centroid order cancels the linear drop "
                                      "along a one-sided source strap, so the offset stays near 2 uV")
def test_one_sided_strap_moves_the_offset_past_the_row():
    assert outside(layout_case("one_sided_strap"), "pair_offset")
