"""Pair layout cases through extraction"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")


def pair_limit():
    limits = tomllib.loads((ROOT / "signoff/primitives_sky130.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "pair_offset")
    return row["min"], row["max"]


def parse_offsets(text):
    """Read offset_uv of each corner from what signoff sim prints; a missing corner fails."""
    offsets = {}
    for line in text.splitlines():
        match = re.match(r"pair_dc (\w+): .*\boffset_uv=([-+0-9.eE]+)", line)
        if match:
            offsets[match.group(1)] = float(match.group(2))
    missing = [corner for corner in CORNERS if corner not in offsets]
    if missing:
        raise AssertionError(f"no offset_uv for {missing} in:\n{text}")
    return offsets


def run_case(case, schematic="build/sky130/netlist/diffpair.spice"):
    print(f"building the primitives and the {case} case", flush=True)
    subprocess.run([sys.executable, "-m", "wiscap.cli", "build", "primitives", "--kit", "sky130"],
                   cwd=ROOT, check=True)
    subprocess.run([sys.executable, "tests/cases/pair_cases.py", ".", case], cwd=ROOT, check=True)
    print(f"extracting {case} and running pair_dc at every corner", flush=True)
    run = subprocess.run(
        ["signoff", "sim", "tests/cases/pair_case.toml", "pair_dc", "-D", f"case={case}",
         "-D", f"schematic={schematic}", "--out", f"build/cases/{case}/sim"],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    offsets = parse_offsets(run.stdout)
    print(f"{case}: offset_uv {offsets}", flush=True)
    return offsets


def outside(offsets):
    low, high = pair_limit()
    return all(not low <= value <= high for value in offsets.values())


def test_parse_offsets_needs_every_corner():
    text = "pair_dc tt: offset_v=1e-06, offset_uv=1.0\npair_dc ss_hot: offset_uv=2\n"
    with pytest.raises(AssertionError, match="ff_cold"):
        parse_offsets(text)


def test_outside_on_both_sides_of_the_row():
    low, high = pair_limit()
    print(f"pair_offset row: {low} to {high} uV", flush=True)
    assert outside({"tt": high + 0.01})
    assert outside({"tt": low - 0.01})
    assert not outside({"tt": high - 0.01})
    assert not outside({"tt": high + 1, "ss_hot": 0.0})


def test_end_strips_move_the_offset_past_the_row():
    assert outside(run_case("end_strips", "tests/cases/pair_abba.spice"))


@pytest.mark.xfail(strict=True, reason="listed miss: the common-centroid order cancels the linear drop "
                                      "along a one-sided source strap, so the offset stays near 2 uV")
def test_one_sided_strap_moves_the_offset_past_the_row():
    assert outside(run_case("one_sided_strap"))
