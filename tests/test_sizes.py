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

LISTS = {listing.kit: listing for listing in map(size_cases.load, size_cases.LISTS)}

# Cases that still fail sign-off, each with its reason, by kit; they stay in as expected failures
MISSES = {"sky130": {}, "sg13g2": {}}


@dataclass
class Signed:
    kit: str
    root: Path
    items: dict


def sign_off(root, kit_name):
    """Every drawn case of one kit built under root and run through signoff's DRC and LVS, then extracted."""
    require_tools(kit_name)
    listing = LISTS[kit_name]
    print(f"drawing {len(listing.drawn)} {kit_name} size cases", flush=True)
    size_cases.build_all(root, kit_name, listing.drawn)
    config = size_cases.write_configuration(root, kit_name, [size_cases.cell_name(case) for case in listing.drawn])

    print(f"signing off {len(listing.drawn)} {kit_name} size cases for drc and lvs", flush=True)
    run = subprocess.run(["signoff", "run", str(config.relative_to(root)), "--only", "drc,lvs"],
                         cwd=root, capture_output=True, text=True, timeout=1800)
    print(run.stdout[-3000:], flush=True)
    report = root / f"build/signoff/{config.stem}/report.json"
    assert report.is_file(), f"signoff wrote no report:\n{run.stdout}\n{run.stderr}"
    checks = json.loads(report.read_text())["checks"]
    items = {}
    for check in ("drc", "lvs"):
        assert check in checks, f"the report has no {check} check"
        for item in checks[check]["items"]:
            items[f"{check}:{item['name']}"] = item

    print(f"extracting the {kit_name} size cases for the size check", flush=True)
    run = subprocess.run(["signoff", "extract", str(config.relative_to(root)), "--to", f"build/{kit_name}/extracted"],
                         cwd=root, capture_output=True, text=True, timeout=1800)
    assert run.returncode == 0, f"signoff extract failed:\n{run.stdout}\n{run.stderr}"
    return Signed(kit_name, root, items)


class Runs:
    """Each kit's sign-off, run once a session on the first test that asks for it; a failure is kept too."""

    def __init__(self, factory):
        self.factory = factory
        self.done = {}

    def __call__(self, kit_name):
        if kit_name not in self.done:
            try:
                self.done[kit_name] = sign_off(self.factory.mktemp(f"sizes_{kit_name}"), kit_name)
            except Exception as error:
                self.done[kit_name] = error
        outcome = self.done[kit_name]
        if isinstance(outcome, Exception):
            raise AssertionError(f"{kit_name} size cases were not signed off: {outcome}")
        return outcome


@pytest.fixture(scope="session")
def signed(tmp_path_factory):
    return Runs(tmp_path_factory)


def test_every_case_is_listed_once():
    assert set(LISTS) == set(kits.KITS) == set(MISSES)
    for kit_name, listing in LISTS.items():
        names = [case["name"] for case in listing.cases]
        print(f"{kit_name}: {len(listing.drawn)} drawn and {len(listing.refused)} refused cases")
        assert len(names) == len(set(names))
        assert listing.drawn and listing.refused
        assert set(MISSES[kit_name]) <= set(names)


@pytest.mark.parametrize("text, words", [
    ("kit = 'sky130'\n[[case]]\nname = 'a'\nprimitive = 'pair'\n", "lacks"),
    ("kit = 'sky130'\n[[case]]\nname = 'a'\nprimitive = 'ring'\nunits = [2, 2]\n", "primitive"),
    ("kit = 'sky130'\n[[case]]\nname = 'a'\nprimitive = 'pair'\nunits = [2, 2]\nwidth = 2\n", "unknown"),
    ("kit = 'sky130'\n" + "[[case]]\nname = 'a'\nprimitive = 'pair'\nunits = [2, 2]\n" * 2, "twice"),
    ("kit = 'sky130'\n[[case]\nname = 'a'\n", "sizes.toml"),
    ("kit = 'sky130'\n", "no [[case]]"),
    ("[[case]]\nname = 'a'\nprimitive = 'pair'\nunits = [2, 2]\n", "kit is None"),
    ("kit = 'nokit'\n[[case]]\nname = 'a'\nprimitive = 'pair'\nunits = [2, 2]\n", "kit is 'nokit'"),
    ("kit = 'sky130'\nkits = 'sg13g2'\n[[case]]\nname = 'a'\nprimitive = 'pair'\nunits = [2, 2]\n", "unknown keys"),
    ("kit = 'sg13g2'\n[[case]]\nname = 'a'\nprimitive = 'array'\nunits = [2, 2]\n", "pair, mirror on sg13g2"),
    ("kit = 'sg13g2'\n[[case]]\nname = 'a'\nprimitive = 'pair'\nunits = [2, 2]\nisolated = 'yes'\n",
     "isolated = 'yes', not true or false"),
], ids=["missing", "primitive", "unknown", "twice", "garbled", "empty", "no_kit", "wrong_kit", "unknown_key",
        "sg13g2_array", "isolated_word"])
def test_bad_case_list_is_refused(tmp_path, text, words):
    print(f"reading a size list that should fail with '{words}'")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(size_cases.CaseError, match=words.replace("[", r"\[")):
        size_cases.load(path)


def params(kit_names, pick, with_misses=False):
    """One parameter for each case of the named kits that pick(listing) gives, with listed misses marked."""
    found = []
    for kit_name in kit_names:
        for case in pick(LISTS[kit_name]):
            reason = MISSES[kit_name].get(case["name"]) if with_misses else None
            marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")] if reason else []
            found.append(pytest.param(kit_name, case, id=f"{kit_name}-{case['name']}", marks=marks))
    return found


@pytest.mark.parametrize("kit_name, case", params(LISTS, lambda listing: listing.refused))
def test_refused_before_the_generator(no_generator, tmp_path, kit_name, case):
    print(f"drawing {case['name']} on {kit_name} with its generator unreachable; expecting '{case['refused']}'")
    with pytest.raises((PatternError, kits.DeviceSizeError)) as caught:
        size_cases.build(tmp_path, case, no_generator(kit_name))
    print(f"refused: {caught.value}")
    assert case["refused"] in str(caught.value)
    assert not (tmp_path / "build" / "devices").exists()
    assert not list(tmp_path.rglob("*.gds"))


DRAWN = params(LISTS, lambda listing: listing.drawn, with_misses=True)


@pytest.mark.parametrize("kit_name, case", DRAWN)
@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_drawn_case_is_clean(signed, kit_name, case, check):
    cell = size_cases.cell_name(case)
    run = signed(kit_name)
    mine = {name: item for name, item in run.items.items()
            if name == f"{check}:{cell}" or name.startswith(f"{check}:{cell}/")}
    print(f"{check} of {cell} on {kit_name}: " + "; ".join(f"{name} {item['status']}" for name, item in mine.items()))
    assert mine, f"signoff judged no {check} item of {cell}"
    failed = {name: item["text"] for name, item in mine.items() if item["status"] != "pass"}
    assert not failed, failed


@pytest.mark.parametrize("kit_name, case", DRAWN)
def test_drawn_sizes_equal_the_schematic(signed, kit_name, case):
    cell = size_cases.cell_name(case)
    run = signed(kit_name)
    result = sizes.compare(size_cases.folder_of(run.root, kit_name) / "netlist" / f"{cell}.spice",
                           run.root / "build" / kit_name / "extracted" / f"{cell}.spice", cell)
    print(result.line)
    assert result.passed, result.line
