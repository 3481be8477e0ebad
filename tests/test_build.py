"""Command-line builds"""

import shutil
import subprocess
import sys

from conftest import PROJECT, build_primitives, copy_designs, require_tools, run_cli

CELLS = {"sky130": ("diffpair", "mirror", "ring_nwell", "ring_dnw", "caparray"),
         "sg13g2": ("diffpair", "mirror", "ring_nwell", "ring_nbl")}


def snapshot(root):
    return {path.relative_to(root).as_posix(): path.read_bytes()
            for path in sorted((root / "build").rglob("*.gds"))}


def gds_bytes(build, kit="sky130"):
    return {cell: build.gds(cell).read_bytes() for cell in CELLS[kit]}


def cached_devices(root):
    return {path: path.stat().st_mtime_ns for path in (root / "build" / "devices").rglob("*.gds")}


def test_fresh_builds_are_identical(built, tmp_path):
    print("building primitives again into a fresh root")
    second = build_primitives(copy_designs(tmp_path / "second"))
    first = gds_bytes(built)
    assert all(first.values())
    assert gds_bytes(second) == first


def test_warm_cache_build_is_identical(tmp_path):
    print("building primitives twice in one root")
    root = copy_designs(tmp_path / "root")
    cold = gds_bytes(build_primitives(root))
    devices = {path: path.stat().st_mtime_ns for path in (root / "build" / "devices").glob("*.gds")}
    assert devices, "the first build left no cached devices"

    # Rebuild over the warm cache, which must be reused, not redrawn
    warm = gds_bytes(build_primitives(root))
    assert warm == cold
    assert {path: path.stat().st_mtime_ns for path in (root / "build" / "devices").glob("*.gds")} == devices


def test_unknown_kit_exits_nonzero(tmp_path):
    print("building primitives on kit nokit")
    root = copy_designs(tmp_path / "root")
    run = run_cli("build", "primitives", "--kit", "nokit", root=root)
    assert run.returncode != 0
    assert "nokit" in run.stderr and "sky130" in run.stderr
    assert "Traceback" not in run.stderr
    assert snapshot(root) == {}


def test_unknown_design_exits_nonzero(tmp_path):
    print("building design nodesign")
    root = copy_designs(tmp_path / "root")
    run = run_cli("build", "nodesign", "--kit", "sky130", root=root)
    assert run.returncode != 0
    assert "nodesign" in run.stderr
    assert "Traceback" not in run.stderr
    assert snapshot(root) == {}


def test_progress_on_stderr(built):
    print("checking the build's progress lines")
    lines = built.stderr.splitlines()
    for cell in CELLS["sky130"]:
        for step in (f"netlisting primitives/sky130/{cell}.sch", f"drawing {cell} on sky130",
                     f"wrote build/sky130/gds/{cell}.gds"):
            assert f"wiscap: {step}" in lines, f"no progress line for '{step}' in:\n{built.stderr}"


# SG13G2

def test_sg13g2_builds_are_identical(built_sg13g2, tmp_path):
    print("building the SG13G2 primitives again into a fresh root")
    root = copy_designs(tmp_path / "second")
    first = gds_bytes(built_sg13g2, "sg13g2")
    assert all(first.values())
    assert gds_bytes(build_primitives(root, "sg13g2"), "sg13g2") == first

    # Rebuild over the warm cache, which must be reused, not redrawn
    print("building them a third time over the second root's cache")
    devices = cached_devices(root)
    assert devices, "the SG13G2 build left no cached devices"
    assert gds_bytes(build_primitives(root, "sg13g2"), "sg13g2") == first
    assert cached_devices(root) == devices


def test_sg13g2_progress_on_stderr(built_sg13g2):
    print("checking the SG13G2 build's progress lines")
    lines = built_sg13g2.stderr.splitlines()
    for cell in CELLS["sg13g2"]:
        for step in (f"netlisting primitives/sg13g2/{cell}.sch", f"drawing {cell} on sg13g2",
                     f"wrote build/sg13g2/gds/{cell}.gds"):
            assert f"wiscap: {step}" in lines, f"no progress line for '{step}' in:\n{built_sg13g2.stderr}"


def test_sg13g2_checks_pass(extracted_sg13g2):
    root = extracted_sg13g2.root
    print(f"running every layout check on the SG13G2 primitives built and extracted in {root}")
    run = run_cli("check", "primitives", "--kit", "sg13g2", root=root)
    print(run.stderr)
    assert run.returncode == 0
    lines = run.stderr.splitlines()
    for line in ("guardring: PASS ring substrate of diffpair (substrate, VSS)",
                 "guardring: PASS ring substrate of mirror (substrate, VSS)",
                 "guardring: PASS ring nwell of ring_nwell (nwell, VDD)",
                 "guardring: PASS ring substrate of ring_nwell (substrate, VSS)",
                 "guardring: PASS ring pwell_tap of ring_nbl (substrate, VPW)",
                 "guardring: PASS ring isolation of ring_nbl (isolation, VDD)",
                 "guardring: PASS ring substrate of ring_nbl (substrate, VSS)",
                 "guardring: 7 of 7 rings passed",
                 "centroid: PASS set pair of diffpair (A, B within 0.0 nm)",
                 "centroid: PASS set mirror of mirror (A, B within 0.0 nm)",
                 "centroid: PASS set mirror of ring_nwell (A, B within 0.0 nm)",
                 "centroid: PASS set pair of ring_nbl (A, B within 0.0 nm)",
                 "centroid: 4 of 4 sets passed",
                 "sizes: PASS cell diffpair: 4 devices in 18 fingers, every W and L as in the schematic to the nm",
                 "sizes: PASS cell mirror: 4 devices in 14 fingers, every W and L as in the schematic to the nm",
                 "sizes: PASS cell ring_nwell: 4 devices in 14 fingers, every W and L as in the schematic to the nm",
                 "sizes: PASS cell ring_nbl: 4 devices in 18 fingers, every W and L as in the schematic to the nm",
                 "sizes: 4 of 4 cells passed",
                 "nets: PASS cell ring_nbl: 8 nets, each named in the schematic",
                 "nets: 4 of 4 cells passed",
                 "dummies: PASS cell ring_nbl: set pair has 2 dummy fingers on VPW, as the intent gives",
                 "dummies: 4 of 4 cells passed",
                 "wiscap: primitives on sg13g2: passed guardring, centroid, balance, sizes, nets, dummies"):
        assert line in lines, f"no line '{line}'"
    for cell in ("diffpair", "ring_nbl"):
        assert any(line.startswith(f"balance: PASS set drains of {cell} (worst ") for line in lines)
    assert any(line.startswith("balance: 2 of 2 sets passed") for line in lines)


def test_sg13g2_open_ring_fault_is_found(tmp_path):
    # The patch is a deliberate test bug, so it goes only into a copy of the project
    root = tmp_path / "project"
    root.mkdir()
    for folder in ("wiscap", "designs"):
        shutil.copytree(PROJECT / folder, root / folder)
    patch = PROJECT / "tests" / "faults" / "open_guard_ring.patch"
    print(f"applying {patch.name} to a copy in {root}")
    subprocess.run(["git", "apply", str(patch)], cwd=root, check=True)

    # Run the copy's own patched package, which python -m finds first in its working folder
    require_tools("sg13g2")
    print("building the SG13G2 primitives with the opened ring")
    build = subprocess.run([sys.executable, "-m", "wiscap.cli", "build", "primitives", "--kit", "sg13g2"],
                           cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    assert build.returncode == 0, build.stderr
    print("running the guard-ring check on them")
    check = subprocess.run([sys.executable, "-m", "wiscap.cli", "check", "primitives", "--kit", "sg13g2",
                            "--only", "guardring"],
                           cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    print(check.stderr)
    assert check.returncode == 1
    rings = [line for line in check.stderr.splitlines() if line.startswith("guardring: FAIL ring ")]
    for cell in CELLS["sg13g2"]:
        assert any(line.startswith(f"guardring: FAIL ring substrate of {cell} (substrate, VSS): ") and "is open" in line
                   for line in rings), cell
    assert len(rings) == 7 and all("is open" in line for line in rings)
    assert "guardring: 0 of 7 rings passed" in check.stderr


def test_wiring_capacitor_is_not_drawn(tmp_path, monkeypatch):
    from wiscap import cli, netlist

    # Give a drawn design a schematic that holds a capacitor with a value and no model
    design = tmp_path / "designs" / "wired"
    (design / "sky130").mkdir(parents=True)
    (design / "layout.py").write_text('CELLS = ("wired",)\n\ndef draw(kit, cell, circuit, layout):\n'
                                      '    raise AssertionError("drawn")\n')
    (design / "sky130" / "wired.sch").write_text("v {}\n")
    spice = tmp_path / "wired.spice"
    spice.write_text(".subckt wired D G VSS\nXM1 D G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1\n"
                     "CW1 D VSS 12.2f m=1\n.ends\n")
    monkeypatch.setattr(netlist, "write", lambda schematic, kit, out: spice)
    print("building a drawn cell whose schematic holds a wiring capacitor")
    assert cli.main(["build", "wired", "--kit", "sky130", "--root", str(tmp_path)]) == 1
    assert not (tmp_path / "build" / "sky130" / "gds").exists()
