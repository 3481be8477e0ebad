"""Kit lookup and device size checks"""

import klayout.db as db
import pytest

from wiscap import kits

MODEL = "nfet_01v8"


def test_unknown_kit_names_itself_and_known_kits():
    print("looking up kit nokit")
    with pytest.raises(kits.UnknownKit) as caught:
        kits.get("nokit")
    message = str(caught.value)
    assert "nokit" in message
    for known in kits.KITS:
        assert known in message


def test_known_kit_loads():
    print("looking up kit sky130")
    kit = kits.get("sky130")
    assert kit.name == "sky130"
    assert kit.transistors[MODEL] == {"polarity": "n", "wmin": 0.42, "lmin": 0.15, "wmax": 30.0, "lmax": 20.0,
                                      "paired_contacts": 0.26}


def test_relative_build_folder_is_resolved(tmp_path, monkeypatch):
    # Magic runs in a folder of its own, where a relative cache path would point nowhere
    print("looking up kit sky130 with a relative build folder")
    monkeypatch.chdir(tmp_path)
    kit = kits.get("sky130", "build")
    assert kit.device_dir == tmp_path / "build" / "devices"


@pytest.mark.parametrize("width, length, fingers, words", [
    (0.415 * 2, 0.5, 2, "finger width"),
    (0.42, 0.145, 1, "L = 0.145"),
    (2.0, 0.5, 2.5, "nf"),
    (0.843, 0.5, 1, "use finger width W/nf = 0.84 or 0.85 um"),
    (0.845 * 2, 0.5, 2, "use finger width W/nf = 0.84 or 0.85 um"),
    (2.0, 0.415, 1, "use L = 0.41 or 0.42 um"),
    (2.0, 0.5, 0, "nf"),
    (30.01 * 2, 0.5, 2, "split the device into more fingers"),
    (2.0, 20.01, 1, "above the 20 um"),
], ids=["narrow", "short", "nf_fraction", "off_step", "odd_5nm", "odd_5nm_length", "nf_zero", "wide", "long"])
def test_bad_size_fails_before_magic(no_magic, tmp_path, width, length, fingers, words):
    print(f"drawing {MODEL} W={width:g} L={length:g} nf={fingers} with magic unreachable")
    layout = db.Layout()
    with pytest.raises(kits.DeviceSizeError) as caught:
        no_magic.transistor(layout, MODEL, width, length, fingers)
    assert not isinstance(caught.value, kits.GeneratorError)
    assert words in str(caught.value)
    assert not (tmp_path / "build" / "devices").exists()
    assert layout.cells() == 0


def test_good_size_reaches_magic(no_magic, tmp_path):
    # Prove the PATH trick hides magic, so the size cases above really stop first
    print(f"drawing a valid {MODEL} with magic unreachable")
    with pytest.raises(kits.GeneratorError, match="magic"):
        no_magic.transistor(db.Layout(), MODEL, 0.42 * 2, 0.15, 2)
    assert not (tmp_path / "build" / "devices").exists()


@pytest.mark.parametrize("width, length, fingers", [
    (0.42, 0.15, 1),
    (0.42 * 2, 0.15, 2),
    (0.42 * 3, 0.15, 3),
    (0.42 * 8, 0.15, 8),
    (1.0, 0.15, 2.0),
    (30.0 * 2, 20.0, 2),
])
def test_minimum_size_passes(width, length, fingers):
    print(f"checking {MODEL} W={width:g} L={length:g} nf={fingers} at the limit")
    kits.get("sky130").check_transistor(MODEL, width, length, fingers)


def test_unknown_model_is_a_size_error():
    print("checking a model the kit does not list")
    with pytest.raises(kits.DeviceSizeError, match="nomodel"):
        kits.get("sky130").check_transistor("nomodel", 1.0, 0.5, 1)
