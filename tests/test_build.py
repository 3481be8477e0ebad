"""Command-line builds"""

from conftest import build_primitives, copy_designs, run_cli

CELLS = ("diffpair", "mirror")


def snapshot(root):
    return {path.relative_to(root).as_posix(): path.read_bytes()
            for path in sorted((root / "build").rglob("*.gds"))}


def gds_bytes(build):
    return {cell: build.gds(cell).read_bytes() for cell in CELLS}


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
    for cell in CELLS:
        for step in (f"netlisting primitives/sky130/{cell}.sch", f"drawing {cell} on sky130",
                     f"wrote build/sky130/gds/{cell}.gds"):
            assert f"wiscap: {step}" in lines, f"no progress line for '{step}' in:\n{built.stderr}"
