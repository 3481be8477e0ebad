"""Primitives at every size they accept"""

import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

import size_cases
from conftest import require_tools
from wiscap import kits
from wiscap.checks import sizes
from wiscap.primitives import PatternError

CASES = size_cases.load()
DRAWN = [case for case in CASES if "refused" not in case]
REFUSED = [case for case in CASES if "refused" in case]

# Cases that still fail sign-off, each with its reason; they stay in as expected failures
MISSES = {}


@dataclass
class Signed:
    root: Path
    items: dict


@pytest.fixture(scope="session")
def signed(tmp_path_factory):
    """Every drawn case built in a fresh folder and run through signoff's DRC and LVS."""
    require_tools()
    root = tmp_path_factory.mktemp("sizes")
    kit = kits.get("sky130", root / "build")
    for case in DRAWN:
        print(f"drawing {case['name']}", flush=True)
        size_cases.build(root, case, kit)
    config = size_cases.write_configuration(root, [size_cases.cell_name(case) for case in DRAWN])

    print(f"signing off {len(DRAWN)} size cases for drc and lvs", flush=True)
    run = subprocess.run(["signoff", "run", str(config.relative_to(root)), "--only", "drc,lvs"],
                         cwd=root, capture_output=True, text=True, timeout=1800)
    print(run.stdout[-3000:], flush=True)
    report = root / "build/signoff/sizes_sky130/report.json"
    assert report.is_file(), f"signoff wrote no report:\n{run.stdout}\n{run.stderr}"
    checks = json.loads(report.read_text())["checks"]
    items = {}
    for check in ("drc", "lvs"):
        assert check in checks, f"the report has no {check} check"
        for item in checks[check]["items"]:
            items[f"{check}:{item['name']}"] = item

    print("extracting the size cases for the size check", flush=True)
    run = subprocess.run(["signoff", "extract", str(config.relative_to(root)), "--to", "build/sky130/extracted"],
                         cwd=root, capture_output=True, text=True, timeout=1800)
    assert run.returncode == 0, f"signoff extract failed:\n{run.stdout}\n{run.stderr}"
    return Signed(root, items)


def case_id(case):
    return case["name"]


def test_every_case_is_listed_once():
    names = [case["name"] for case in CASES]
    print(f"{len(DRAWN)} drawn and {len(REFUSED)} refused cases")
    assert len(names) == len(set(names))
    assert DRAWN and REFUSED
    assert set(MISSES) <= set(names)


@pytest.mark.parametrize("text, words", [
    ("[[case]]\nname = 'a'\nprimitive = 'pair'\n", "lacks"),
    ("[[case]]\nname = 'a'\nprimitive = 'ring'\nunits = [2, 2]\n", "primitive"),
    ("[[case]]\nname = 'a'\nprimitive = 'pair'\nunits = [2, 2]\nwidth = 2\n", "unknown"),
    ("[[case]]\nname = 'a'\nprimitive = 'pair'\nunits = [2, 2]\n" * 2, "twice"),
    ("[[case]\nname = 'a'\n", "sizes.toml"),
    ("", "no [[case]]"),
], ids=["missing", "primitive", "unknown", "twice", "garbled", "empty"])
def test_bad_case_list_is_refused(tmp_path, text, words):
    print(f"reading a size list that should fail with '{words}'")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(size_cases.CaseError, match=words.replace("[", r"\[")):
        size_cases.load(path)


@pytest.mark.parametrize("case", REFUSED, ids=case_id)
def test_refused_before_magic(no_magic, tmp_path, case):
    print(f"drawing {case['name']} with magic unreachable; expecting '{case['refused']}'")
    with pytest.raises((PatternError, kits.DeviceSizeError)) as caught:
        size_cases.build(tmp_path, case, no_magic)
    print(f"refused: {caught.value}")
    assert case["refused"] in str(caught.value)
    assert not (tmp_path / "build" / "devices").exists()
    assert not list(tmp_path.rglob("*.gds"))


def mark(case):
    reason = MISSES.get(case["name"])
    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")] if reason else []
    return pytest.param(case, id=case["name"], marks=marks)


@pytest.mark.parametrize("case", [mark(case) for case in DRAWN])
@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_drawn_case_is_clean(signed, case, check):
    cell = size_cases.cell_name(case)
    mine = {name: item for name, item in signed.items.items()
            if name == f"{check}:{cell}" or name.startswith(f"{check}:{cell}/")}
    print(f"{check} of {cell}: " + "; ".join(f"{name} {item['status']}" for name, item in mine.items()))
    assert mine, f"signoff judged no {check} item of {cell}"
    failed = {name: item["text"] for name, item in mine.items() if item["status"] != "pass"}
    assert not failed, failed


@pytest.mark.parametrize("case", [mark(case) for case in DRAWN])
def test_drawn_sizes_equal_the_schematic(signed, case):
    cell = size_cases.cell_name(case)
    result = sizes.compare(signed.root / size_cases.FOLDER / "netlist" / f"{cell}.spice",
                           signed.root / "build" / "sky130" / "extracted" / f"{cell}.spice", cell)
    print(result.line)
    assert result.passed, result.line
