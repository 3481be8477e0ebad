"""Shared test fixtures"""

import csv
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from wiscap import kits

PROJECT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Let tests import the case scripts by name
sys.path.insert(0, str(CASES))
# Tools that each kit's build runs
TOOLS = {"sky130": ("magic", "xschem"), "sg13g2": ("klayout", "xschem")}


@dataclass
class Build:
    root: Path
    stderr: str
    kit: str = "sky130"

    def gds(self, cell, kit=None):
        return self.root / "build" / (kit or self.kit) / "gds" / f"{cell}.gds"


def require_tools(kit="sky130"):
    missing = [tool for tool in TOOLS[kit] if shutil.which(tool) is None]
    assert not missing, f"tools not on PATH: {', '.join(missing)}"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


def recorded(path, row):
    """One row's value at tt from the values.csv that signoff sim leaves, whatever test conditions it ran at."""
    with open(path, newline="") as table:
        found = [entry for entry in csv.DictReader(table)
                 if entry["row"] == row and entry["where"].split()[0] == "tt"]
    assert len(found) == 1, f"{path}: {len(found)} values of {row} at tt"
    assert found[0]["netlist"] == "schematic", f"{path}: {row} comes from the {found[0]['netlist']}"
    value = float(found[0]["value"])
    assert math.isfinite(value), f"{path}: {row} is {found[0]['value']}"
    return value


def signoff_sim(config, bench, out, rows, *options):
    """Run one bench of a configuration at tt on the schematic netlists.

    Returns the exit status, the output with the bench's own run logs, and the rows it recorded.
    """
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", str(Path(config).relative_to(PROJECT)) if Path(config).is_absolute() else str(config),
               bench, "--schematic", "--corner", "tt", "--out", str(out.relative_to(PROJECT)), *options]
    print(f"running {bench} into {out.relative_to(PROJECT)}", flush=True)
    run = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True, timeout=600)
    values = {}
    if run.returncode == 0:
        values = {row: recorded(out / "spec" / "values.csv", row) for row in rows}
        print(f"{out.parent.name}: {values}", flush=True)
    logs = "".join(log.read_text(errors="replace") for log in sorted((out / "spec" / bench).glob("*/run.log")))
    return run.returncode, run.stdout + run.stderr + logs, values


def copy_designs(root):
    root.mkdir(parents=True, exist_ok=True)
    shutil.copytree(PROJECT / "designs", root / "designs")
    return root


def run_cli(*arguments, root):
    return subprocess.run(
        [sys.executable, "-m", "wiscap.cli", *arguments, "--root", str(root)],
        cwd=PROJECT, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)


def build_primitives(root, kit="sky130"):
    require_tools(kit)
    run = run_cli("build", "primitives", "--kit", kit, root=root)
    assert run.returncode == 0, f"build in {root} failed:\n{run.stderr}"
    return Build(root, run.stderr, kit)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    # Build into a copy, since build() writes under ROOT/build and others use the real one
    root = copy_designs(tmp_path_factory.mktemp("built"))
    print(f"building primitives into {root}")
    return build_primitives(root)


def extract(root, *cells, kit="sky130"):
    """Extract cells of the primitives (all of them when none is named) with signoff in a copy of the project."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    shutil.copytree(PROJECT / "signoff", root / "signoff", dirs_exist_ok=True)
    print(f"extracting {', '.join(cells) or 'every cell'} on {kit} in {root}")
    extraction = subprocess.run(["signoff", "extract", f"signoff/primitives_{kit}.toml", *cells,
                                 "--to", f"build/{kit}/extracted"],
                                cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    assert extraction.returncode == 0, f"signoff extract failed:\n{extraction.stdout}{extraction.stderr}"
    return extraction


@pytest.fixture(scope="session")
def extracted(built):
    """The built primitives, every cell extracted by signoff in their own copy of the project."""
    extract(built.root)
    return built


@pytest.fixture(scope="session")
def built_sg13g2(tmp_path_factory):
    # Build into a copy, as for built
    root = copy_designs(tmp_path_factory.mktemp("built_sg13g2"))
    print(f"building primitives on sg13g2 into {root}")
    return build_primitives(root, "sg13g2")


@pytest.fixture(scope="session")
def extracted_sg13g2(built_sg13g2):
    """The SG13G2 primitives built and extracted by signoff in their own copy of the project."""
    extract(built_sg13g2.root, kit="sg13g2")
    return built_sg13g2


@pytest.fixture
def no_generator(tmp_path, monkeypatch):
    """A kit by name with an empty PATH, so that its generator (Magic or KLayout) cannot run, and a fresh build folder."""
    empty = tmp_path / "empty_path"
    empty.mkdir(exist_ok=True)
    monkeypatch.setenv("PATH", str(empty))
    return lambda name: kits.get(name, tmp_path / "build")


@pytest.fixture
def no_magic(no_generator):
    """The SKY130 kit with an empty PATH, so that Magic cannot run, and a fresh build folder."""
    return no_generator("sky130")


@pytest.fixture
def no_klayout(no_generator):
    """The SG13G2 kit with an empty PATH, so that KLayout cannot run, and a fresh build folder."""
    return no_generator("sg13g2")
