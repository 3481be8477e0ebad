"""SG13G2 kit: device sizes, drawing and cache"""

import filecmp
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from wiscap import kits
from wiscap.cli import write_gds

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def require_klayout():
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


def shapes_for_row(cell, kit):
    """Active, gates, S/D strips and gate pads of a drawn device, found as the row finds them."""

    def boxes(role):
        index = cell.layout().find_layer(*kit.layers[role])
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return region, [polygon.bbox() for polygon in region.each()]

    active_region, active = boxes("active")
    _, gates = boxes("poly")
    _, metal = boxes("metal1")
    assert len(active) == 1 and active_region.is_box(), f"Activ is {active_region}, not one box"
    diffusion = active[0]
    strips = [box for box in metal if box.bottom >= diffusion.bottom and box.top <= diffusion.top
              and box.height() > box.width()]
    top = [box for box in metal if box.bottom > diffusion.top]
    bottom = [box for box in metal if box.top < diffusion.bottom]
    return gates, strips, top, bottom


def test_kit_loads():
    print("looking up kit sg13g2")
    kit = kits.get("sg13g2")
    assert kit.name == "sg13g2" and kit.dbu == 0.001
    assert kit.xschemrc == "ihp-sg13g2/libs.tech/xschem/xschemrc"
    assert kit.transistors[NMOS]["polarity"] == "n" and kit.transistors[PMOS]["polarity"] == "p"
    for limits in kit.transistors.values():
        assert set(limits) == {"polarity", "wmin", "lmin", "wmax", "lmax", "paired_contacts", "fingers_max", "wmin_reason"}
    assert kit.pin_layers["metal1"] == (8, 2) and kit.text_layers["metal1"] == (8, 25)
    assert "local" not in kit.layers and "nplus" not in kit.layers


@pytest.mark.parametrize("width, length, fingers, words", [
    (0.56 * 2, 0.5, 2, "finger width W/ng = 0.56 um is below the 0.565 um"),
    (2.0, 0.12, 1, "L = 0.12 um is below the kit's minimum of 0.13 um"),
    (2.0, 0.5, 2.5, "ng"),
    (2.0, 0.5, 0, "ng"),
    (0.6 * 101, 0.5, 101, "ng = 101 is above"),
    (0.603, 0.5, 1, "use finger width W/ng = 0.600 or 0.605 um"),
    (0.6025 * 4, 0.5, 4, "use finger width W/ng = 0.600 or 0.605 um"),
    (2.0, 0.135, 1, "use L = 0.13 or 0.14 um"),
    (2.0, 0.501, 1, "use L = 0.50 or 0.51 um"),
    (10.005 * 2, 0.5, 2, "split the device into more fingers"),
    (2.0, 10.01, 1, "above the 10 um"),
], ids=["narrow", "short", "ng_fraction", "ng_zero", "ng_many", "off_step", "off_step_fingers", "odd_5nm_length",
        "off_step_length", "wide", "long"])
def test_bad_size_fails_before_klayout(no_klayout, tmp_path, width, length, fingers, words):
    print(f"drawing {NMOS} W={width:g} L={length:g} ng={fingers} with klayout unreachable")
    layout = db.Layout()
    with pytest.raises(kits.DeviceSizeError) as caught:
        no_klayout.transistor(layout, NMOS, width, length, fingers)
    assert words in str(caught.value)
    assert not (tmp_path / "build" / "devices").exists()
    assert layout.cells() == 0


def test_unknown_model_is_refused(no_klayout):
    print("drawing a model the kit does not list")
    with pytest.raises(kits.DeviceSizeError) as caught:
        no_klayout.transistor(db.Layout(), "nomodel", 2.0, 0.5, 1)
    message = str(caught.value)
    assert "nomodel" in message and NMOS in message and PMOS in message


def test_good_size_reaches_klayout(no_klayout, tmp_path):
    # Prove the PATH trick hides klayout, so the size cases above really stop first
    print(f"drawing a valid {NMOS} with klayout unreachable")
    with pytest.raises(kits.GeneratorError, match="klayout"):
        no_klayout.transistor(db.Layout(), NMOS, 0.565 * 2, 0.13, 2)


def test_missing_kit_folder_is_named(tmp_path, monkeypatch):
    require_klayout()
    print("drawing with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT")
    kit = kits.get("sg13g2", tmp_path / "build")
    with pytest.raises(kits.GeneratorError, match="PDK_ROOT"):
        kit.transistor(db.Layout(), NMOS, 2.0, 0.5, 1)


def test_failed_run_shows_klayout_output(tmp_path, monkeypatch):
    # A kit folder with a technology file but no PCell library lets KLayout start and fail
    require_klayout()
    print("drawing from a kit folder without the SG13_dev library")
    technology = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    technology.mkdir(parents=True)
    (technology / "sg13g2.lyt").write_text("<technology><name>sg13g2</name></technology>\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    kit = kits.get("sg13g2", tmp_path / "build")
    with pytest.raises(kits.GeneratorError) as caught:
        kit.transistor(db.Layout(), NMOS, 2.0, 0.5, 1)
    print(caught.value)
    assert "SG13_dev" in str(caught.value)
    assert list((tmp_path / "build" / "devices").iterdir()) == []


@pytest.mark.parametrize("width, length, fingers", [
    (0.565, 0.13, 1),
    (0.565 * 3, 0.13, 3),
    (10.0 * 2, 10.0, 2),
    (0.605 * 100, 0.14, 100),
])
def test_limit_sizes_pass(width, length, fingers):
    print(f"checking {NMOS} W={width:g} L={length:g} ng={fingers} at the limits")
    kits.get("sg13g2").check_transistor(NMOS, width, length, fingers)


@pytest.mark.parametrize("model, width, length, fingers", [
    (NMOS, 16.0, 0.5, 8),
    (NMOS, 20.0, 1.0, 10),
    (PMOS, 0.565 * 3, 0.13, 3),
], ids=["nmos_8", "nmos_10", "pmos_narrowest"])
def test_drawn_device_has_the_shapes_a_row_reads(tmp_path, model, width, length, fingers):
    require_klayout()
    print(f"drawing {model} W={width:g} L={length:g} ng={fingers}")
    kit = kits.get("sg13g2", tmp_path / "build")
    layout = db.Layout()
    cell = kit.transistor(layout, model, width, length, fingers)
    gates, strips, top, bottom = shapes_for_row(cell, kit)
    print(f"found {len(gates)} gates, {len(strips)} strips, {len(top)}/{len(bottom)} gate pads")
    assert (len(gates), len(strips), len(top), len(bottom)) == (fingers, fingers + 1, fingers, fingers)


def test_two_build_folders_give_the_same_gds(tmp_path):
    require_klayout()
    written = []
    for name in ("first", "second"):
        print(f"drawing {NMOS} into the {name} build folder")
        kit = kits.get("sg13g2", tmp_path / name / "build")
        layout = db.Layout()
        layout.dbu = kit.dbu
        cell = kit.transistor(layout, NMOS, 16.0, 0.5, 8)
        path = tmp_path / name / "device.gds"
        write_gds(layout, cell, path)
        written.append((path, kit.device_dir / f"{cell.name}.gds"))
    print("comparing the written cells and the cached drawings")
    assert filecmp.cmp(written[0][0], written[1][0], shallow=False)
    assert filecmp.cmp(written[0][1], written[1][1], shallow=False)


def test_cache_is_reused(tmp_path, monkeypatch):
    require_klayout()
    print(f"drawing {NMOS} once with klayout")
    kit = kits.get("sg13g2", tmp_path / "build")
    first_layout = db.Layout()
    first = kit.transistor(first_layout, NMOS, 4.0, 0.5, 2)
    print("drawing it again with klayout unreachable")
    empty = tmp_path / "empty_path"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    layout = db.Layout()
    again = kit.transistor(layout, NMOS, 4.0, 0.5, 2)
    assert again.name == first.name
    assert again.bbox() == first.bbox()
    assert kit.transistor(layout, NMOS, 4.0, 0.5, 2).cell_index() == again.cell_index()
    assert layout.cells() == 1


def test_each_klayout_run_has_its_own_temporary_folder(tmp_path, monkeypatch):
    # The kit's PCell library writes fixed file names into the temporary folder, so runs at once must not share it
    require_klayout()
    from wiscap.kits import sg13g2
    real_run = sg13g2.subprocess.run
    folders = []

    def recording_run(*arguments, **options):
        folder = Path(options["env"]["TMPDIR"])
        assert folder.is_dir() and kit.device_dir in folder.parents, f"TMPDIR {folder} is not a run folder"
        folders.append(folder)
        return real_run(*arguments, **options)

    monkeypatch.setattr(sg13g2.subprocess, "run", recording_run)
    kit = kits.get("sg13g2", tmp_path / "build")
    print("drawing two devices and recording each run's TMPDIR")
    kit.transistor(db.Layout(), NMOS, 2.0, 0.5, 2)
    kit.transistor(db.Layout(), PMOS, 2.0, 0.5, 2)
    print(f"TMPDIR of the runs: {', '.join(map(str, folders))}")
    assert len(folders) == 2 and folders[0] != folders[1]


def test_draws_at_once_all_succeed(tmp_path):
    require_klayout()
    kit = kits.get("sg13g2", tmp_path / "build")
    sizes = [(NMOS, 2 * (1.0 + 0.005 * index), 0.5, 2) for index in range(4)]

    def draw(size):
        layout = db.Layout()
        return kit.transistor(layout, *size).name

    print(f"drawing {len(sizes)} devices at once")
    with ThreadPoolExecutor(max_workers=len(sizes)) as pool:
        cells = list(pool.map(draw, sizes))
    assert len(set(cells)) == len(sizes)
    assert sorted(path.stem for path in kit.device_dir.glob("*.gds")) == sorted(cells)
