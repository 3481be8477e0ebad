"""Planted layout bugs that LVS passes"""

import shutil
import subprocess
import sys

import pytest

from conftest import PROJECT, extract, require_tools

# Each planted bug of the MIM array, with the line that each check must print for the array and the
# checks that must pass it
CASES = {
    "floating_end_dummies": {
        "nets": "nets: FAIL cell caparray: 2 nets that the schematic does not name, which is floating metal: ",
        "dummies": "dummies: FAIL cell caparray: set array: 20 dummy units drawn on DUM against 22 in the intent (fewer)",
        "sizes": "X14: its top is on net net_n4_73_5_5_m3, which has no name in the schematic",
    },
    "short_tracks": {
        "nets": "nets: FAIL cell caparray: 5 nets that the schematic does not name, which is floating metal: ",
    },
    "missing_dummy_column": {
        "dummies": "dummies: FAIL cell caparray: set array: 19 dummy units drawn on DUM against 22 in the intent (fewer)",
        "sizes": "22 units in the schematic, 19 drawn: 3 units of W 7600 nm and L 7600 nm not drawn",
    },
}
CHECKS = ("nets", "dummies", "sizes")


@pytest.fixture(scope="module", params=sorted(CASES))
def planted(request, tmp_path_factory):
    """A copy of the project with one bug planted, built and extracted on SKY130."""
    name = request.param
    root = tmp_path_factory.mktemp(name)
    for folder in ("wiscap", "designs"):
        shutil.copytree(PROJECT / folder, root / folder)
    patch = PROJECT / "tests" / "faults" / f"{name}.patch"
    print(f"applying {patch.name} to a copy in {root}")
    subprocess.run(["git", "apply", str(patch)], cwd=root, check=True)
    require_tools()
    print(f"building the primitives with {name}")
    run = subprocess.run([sys.executable, "-m", "wiscap.cli", "build", "primitives", "--kit", "sky130"],
                         cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    assert run.returncode == 0, run.stderr
    extract(root)
    return name, root


def layout_check(root, check):
    run = subprocess.run([sys.executable, "-m", "wiscap.cli", "check", "primitives", "--kit", "sky130",
                          "--only", check], cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                         timeout=600)
    print(run.stderr)
    return run


@pytest.mark.parametrize("check", CHECKS)
def test_planted_bug(planted, check):
    name, root = planted
    expected = CASES[name].get(check)
    print(f"running the {check} check on the primitives built with {name}")
    run = layout_check(root, check)
    if expected is None:
        assert run.returncode == 0, f"{check} failed on {name}, which it is not meant to judge"
        return
    assert run.returncode == 1
    assert expected in run.stderr
    assert f"{check}: 4 of 5 cells passed" in run.stderr
