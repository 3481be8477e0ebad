"""The user guide's own cell"""

import json
import shutil
import subprocess

from conftest import CASES, PROJECT, require_tools, run_cli

EXAMPLE = CASES / "own_cell"
GUIDE = PROJECT / "doc" / "own_cell.md"
CONFIG = "signoff/smallpair_sky130.toml"


def test_guide_shows_every_file():
    guide = GUIDE.read_text()
    for path in sorted(EXAMPLE.rglob("*")):
        if path.is_file():
            print(f"looking for {path.relative_to(EXAMPLE)} in {GUIDE.name}")
            assert path.read_text() in guide, f"{GUIDE.name} does not show {path.relative_to(EXAMPLE)} as it stands"


def test_own_cell_passes_drc_and_lvs(tmp_path):
    require_tools()
    assert shutil.which("signoff"), "signoff is not on PATH"
    root = tmp_path / "project"
    shutil.copytree(EXAMPLE, root)

    print(f"building smallpair in {root}")
    build = run_cli("build", "smallpair", "--kit", "sky130", root=root)
    print(build.stderr)
    assert build.returncode == 0, "wiscap build failed"
    assert (root / "build" / "sky130" / "gds" / "smallpair.gds").is_file()

    print(f"running signoff's DRC and LVS on {CONFIG}")
    run = subprocess.run(["signoff", "run", CONFIG, "--only", "drc,lvs"], cwd=root, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=600)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, "signoff run failed"
    lines = run.stdout.splitlines()
    assert any(line.startswith("PASS  drc") for line in lines)
    assert any(line.startswith("PASS  lvs") for line in lines)

    # Read the verdict where the guide says that signoff leaves it
    report = json.loads((root / "build" / "signoff" / "smallpair_sky130" / "report.json").read_text())
    assert report["verdict"] == "PARTIAL"
    assert {name: report["checks"][name]["status"] for name in ("drc", "lvs")} == {"drc": "pass", "lvs": "pass"}
