"""Random mismatch hand calculation"""

import importlib.util
import math
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import PROJECT
from mismatch_cases import (ALTERNATING, MIRROR_ROW, PAIR_ROW, copy_kit_files, schematic_text, values_text,
                            write_values)

SPEC = importlib.util.spec_from_file_location("mismatch", PROJECT / "doc" / "mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)

SKY130_FILES = ("sky130A/libs.tech/combined/continuous/models_global.spice",
                "sky130A/libs.tech/combined/continuous/models_fet.spice")
SG13G2_FILES = ("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
                "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib")
READERS = {"sky130": mismatch.read_sky130, "sg13g2": mismatch.read_sg13g2}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


def plain_model(factor="1", threshold=4.0, gain=1.0, width_sigma=0.0, length_sigma=0.0):
    return mismatch.Model("test", threshold, gain, width_sigma, length_sigma, factor, [])


# Arithmetic

def test_pair_and_mirror_arithmetic():
    print("A_VT 4 mV um with a factor 1 + 1/w, A_beta 1 % um, on W = 4 um, L = 1 um, 2 fingers")
    model = plain_model("1+1/w")
    side = mismatch.Device("MA", 4.0, 1.0, 2)

    # sigma VT = 4 * 1.25 / 2 = 2.5 mV and sigma beta = 0.5 % a side, 0.5 mV of offset at gm/ID 10
    assert mismatch.side(model, side, False) == pytest.approx((2.5, 0.5))
    assert mismatch.pair_offset(model, [side, side], 10.0, False) == pytest.approx(1e3 * math.sqrt(13), rel=1e-9)

    # One finger of W = 2 um: 4 * 1.5 / sqrt(2), over sqrt(2) fingers, gives 3 mV a side
    assert mismatch.pair_offset(model, [side, side], 10.0, True) == pytest.approx(1e3 * math.sqrt(18.5), rel=1e-9)

    # Mirror of 2 and 4 fingers: 2.5 and 4 * 1.125 / sqrt(8) mV, 0.5 and 1 / sqrt(8) %, gm/ID 10
    output = mismatch.Device("MO", 8.0, 1.0, 4)
    expected = math.sqrt(2.5 ** 2 + (4.5 / math.sqrt(8)) ** 2 + 0.5 ** 2 + 1 / 8)
    assert mismatch.mirror_error(model, [side, output], 10.0, False) == pytest.approx(expected, rel=1e-9)


def test_swapped_width_and_length_change_the_figures():
    model = plain_model("1+1/w", width_sigma=0.01, length_sigma=0.002)
    wide, long = mismatch.Device("MA", 4.0, 1.0, 1), mismatch.Device("MA", 1.0, 4.0, 1)
    print(f"W 4 L 1: {mismatch.side(model, wide, False)}, W 1 L 4: {mismatch.side(model, long, False)}")
    assert mismatch.side(model, wide, False)[0] == pytest.approx(2.5)
    assert mismatch.side(model, long, False)[0] == pytest.approx(4.0)

    # 10 nm of width and 2 nm of length on beta: 0.25 % and 0.2 % against 1 % and 0.05 %
    assert mismatch.side(plain_model(gain=0.0, width_sigma=0.01, length_sigma=0.002), wide, False)[1] == \
        pytest.approx(math.hypot(0.25, 0.2))
    assert mismatch.side(plain_model(gain=0.0, width_sigma=0.01, length_sigma=0.002), long, False)[1] == \
        pytest.approx(math.hypot(1.0, 0.05))


@pytest.mark.parametrize("gm_id, accepted", [(39.9, True), (40.1, False), (0.0, False), (-5.0, False)])
def test_gm_id_limit(gm_id, accepted):
    print(f"pair at gm/ID {gm_id} per volt")
    side = mismatch.Device("MA", 4.0, 1.0, 1)
    if accepted:
        assert mismatch.pair_offset(plain_model(), [side, side], gm_id, False) > 0
    else:
        with pytest.raises(mismatch.MismatchError, match=f"pair gm/ID {gm_id:g} per volt is outside 0 to 40"):
            mismatch.pair_offset(plain_model(), [side, side], gm_id, False)


# Kit parameters

def test_sky130_pair_and_mirror_from_the_kit():
    print("reading nfet_01v8 from the kit and the SKY130 schematics")
    model = mismatch.read_sky130(pdk_root())
    assert model.threshold == pytest.approx(3.356)
    assert (model.gain, model.width_sigma, model.length_sigma) == (0.0, 0.0, 0.0)
    folder = PROJECT / "designs/primitives/sky130"
    pair = mismatch.read_devices(folder / "diffpair.sch", ("MA", "MB"), "sky130")
    mirror = mismatch.read_devices(folder / "mirror.sch", ("MR", "MO"), "sky130")
    assert [(device.width, device.length, device.fingers) for device in pair] == [(16, 0.5, 8)] * 2
    assert [(device.width, device.length, device.fingers) for device in mirror] == [(8, 1, 4), (16, 1, 8)]

    # Size factor (0.008*8/l + 0.992)(0.035*7/w + 0.965)(0.001*56/(w l) + 0.999) of the kit's delvto
    side = 3.356 * 1.12 * 0.9803125 * 1.006 / math.sqrt(16 * 0.5)
    offset = mismatch.pair_offset(model, pair, 20.33, False)
    print(f"pair: {offset:.1f} uV")
    assert offset == pytest.approx(math.sqrt(2) * side * 1e3, rel=1e-6)
    assert round(offset) == 1853

    # Each finger an instance of W = 2 um
    finger = 3.356 * 1.12 * 1.0875 * 1.055 / math.sqrt(2 * 0.5) / math.sqrt(8)
    assert mismatch.pair_offset(model, pair, 20.33, True) == pytest.approx(math.sqrt(2) * finger * 1e3, rel=1e-6)

    reference = 3.356 * 1.056 * 0.995625 * 1.006 / math.sqrt(8 * 1)
    output = 3.356 * 1.056 * 0.9803125 * 1.0025 / math.sqrt(16 * 1)
    error = mismatch.mirror_error(model, mirror, 15.59, False)
    print(f"mirror: {error:.3f} %")
    assert error == pytest.approx(15.59 * math.hypot(reference, output) * 0.1, rel=1e-6)
    assert round(error, 2) == 2.38


def test_sg13g2_side_from_the_kit():
    print("reading sg13_lv_nmos from the kit")
    model = mismatch.read_sg13g2(pdk_root())
    assert (model.threshold, model.gain) == pytest.approx((3.9, 0.5))
    assert (model.width_sigma, model.length_sigma) == pytest.approx((0.004, 0.002))

    # 3.9 mV um and 0.5 % um over 32 um2, 4 nm over 16 um of width, 2 nm over 2 um of length
    side = mismatch.Device("MA", 16.0, 2.0, 8)
    gain = math.sqrt((0.5 / math.sqrt(32)) ** 2 + (100 * 0.004 / 16) ** 2 + (100 * 0.002 / 2) ** 2)
    assert mismatch.side(model, side, False) == pytest.approx((3.9 / math.sqrt(32), gain), rel=1e-9)
    swapped = mismatch.side(model, mismatch.Device("MA", 2.0, 16.0, 1), False)[1]
    print(f"sigma beta {gain:.4f} % on W 16 L 2, {swapped:.4f} % on W 2 L 16")
    assert swapped == pytest.approx(math.sqrt((0.5 / math.sqrt(32)) ** 2 + 0.2 ** 2 + 0.0125 ** 2), rel=1e-9)

    offset = mismatch.pair_offset(model, [side, side], 17.0, False)
    assert offset == pytest.approx(1e3 * math.sqrt(2) * math.hypot(3.9 / math.sqrt(32), gain * 10 / 17), rel=1e-9)


@pytest.mark.parametrize("kit", sorted(READERS))
def test_missing_model_file_fails(tmp_path, kit):
    print(f"reading {kit} from an empty kit folder")
    with pytest.raises(mismatch.MismatchError, match="is not found"):
        READERS[kit](tmp_path)


def test_sky130_missing_slope_fails(tmp_path):
    def edit(name, text):
        return text.replace("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 =", "+ sw_mm_vth0_other =")

    print("reading nfet_01v8 without its threshold slope")
    root = copy_kit_files(pdk_root(), tmp_path, SKY130_FILES, edit)
    with pytest.raises(mismatch.MismatchError, match="parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8 is not found"):
        mismatch.read_sky130(root)


def test_sky130_oxide_term_fails(tmp_path):
    def edit(name, text):
        return text.replace("* + deltox", "+ deltox") if name == "models_fet.spice" else text

    print("reading nfet_01v8 with its oxide mismatch term switched on")
    root = copy_kit_files(pdk_root(), tmp_path, SKY130_FILES, edit)
    with pytest.raises(mismatch.MismatchError, match="random terms"):
        mismatch.read_sky130(root)


def test_sg13g2_doubled_threshold_term_fails(tmp_path):
    def edit(name, text):
        return text.replace("delvto_mm/sqrt(m*l*w*1e12)", "delvto_mm/sqrt(m*l*w*1e12)*2")

    print("reading sg13_lv_nmos with a threshold term of another form")
    root = copy_kit_files(pdk_root(), tmp_path, SG13G2_FILES, edit)
    with pytest.raises(mismatch.MismatchError, match="random terms"):
        mismatch.read_sg13g2(root)


# Schematic sizes

@pytest.mark.parametrize("devices, message", [
    (["name=MA L=0.5 W=16 nf=8 mult=1 model=nfet_01v8"], "has no MB"),
    (["name=MA L=0.5 W=16 nf=8 mult=2 model=nfet_01v8", "name=MB L=0.5 W=16 nf=8 mult=1 model=nfet_01v8"],
     "MA has multiplier 2"),
    (["name=MA L=0.5 W=16 nf=8 mult=1 model=pfet_01v8", "name=MB L=0.5 W=16 nf=8 mult=1 model=nfet_01v8"],
     "MA is model pfet_01v8"),
    (["name=MA L=0.5 W=1x6 nf=8 mult=1 model=nfet_01v8", "name=MB L=0.5 W=16 nf=8 mult=1 model=nfet_01v8"],
     "'1x6' is not a number"),
], ids=["missing_side", "multiplier", "other_model", "garbled_width"])
def test_bad_schematic_fails(tmp_path, devices, message):
    path = tmp_path / "diffpair.sch"
    path.write_text(schematic_text(devices))
    print(f"reading a pair schematic that must fail with {message!r}")
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_devices(path, ("MA", "MB"), "sky130")


def test_sg13g2_sizes_in_meters(tmp_path):
    path = tmp_path / "mirror.sch"
    path.write_text(schematic_text(["name=MR l=2u w=8u ng=4 m=1 model=sg13_lv_nmos",
                                    "name=MO l=2e-6 w=16e-6 ng=8 m=1 model=sg13_lv_nmos"]))
    devices = mismatch.read_devices(path, ("MR", "MO"), "sg13g2")
    assert [(device.width, device.length, device.fingers) for device in devices] == \
        [pytest.approx((8, 2, 4)), pytest.approx((16, 2, 8))]


# Sample figures

def test_samples_are_read_in_order(tmp_path):
    path = write_values(tmp_path)
    assert mismatch.read_samples(path, PAIR_ROW, "uV", 30) == ALTERNATING
    assert mismatch.read_samples(path, MIRROR_ROW, "%", 30) == ALTERNATING


@pytest.mark.parametrize("options, count, message", [
    (dict(garble=(PAIR_ROW, 7, "1.2.3")), 30, r"sample 7: '1\.2\.3' is not a number"),
    (dict(garble=(PAIR_ROW, 7, "nan")), 30, "sample 7: 'nan' is not a finite number"),
    (dict(skip=[(PAIR_ROW, 12)]), 30, r"lacks samples \[12\]"),
    (dict(pair_unit="mV"), 30, "is in 'mV', not 'uV'"),
    (dict(), 29, r"has samples \[30\] beyond 1 to 29"),
    (dict(), 31, r"lacks samples \[31\]"),
], ids=["garbled", "nan", "missing", "unit", "one_too_many", "one_too_few"])
def test_bad_samples_fail(tmp_path, options, count, message):
    path = write_values(tmp_path, **options)
    print(f"reading {count} samples that must fail with {message!r}")
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_samples(path, PAIR_ROW, "uV", count)


def test_repeated_sample_fails(tmp_path):
    path = tmp_path / "values.csv"
    text = values_text()
    path.write_text(text + f"{PAIR_ROW},tt sample 3,0.5,uV,schematic\n")
    with pytest.raises(mismatch.MismatchError, match="tt sample 3 appears twice"):
        mismatch.read_samples(path, PAIR_ROW, "uV", 30)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="values file .* is not found"):
        mismatch.read_samples(tmp_path / "values.csv", PAIR_ROW, "uV", 30)


def test_sigma_and_mean_beside_the_hand_figures(tmp_path, capsys):
    path = write_values(tmp_path)
    figures = mismatch.main(["--kit", "sky130", "--pair-gm-id", "20.33", "--mirror-gm-id", "15.59",
                             "--values", str(path)])
    print(capsys.readouterr().out)
    hand, sigma, mean = figures["pair"]
    assert round(hand) == 1853
    assert sigma == pytest.approx(math.sqrt(30 / 29))
    assert mean == pytest.approx(0.0)
    assert figures["mirror"][1:] == pytest.approx((math.sqrt(30 / 29), 0.0))


# Sample configurations

@pytest.mark.parametrize("kit", sorted(READERS))
def test_sample_configuration(kit):
    path = PROJECT / "doc" / "mismatch" / f"{kit}.toml"
    print(f"reading {path.relative_to(PROJECT)} beside the {kit} primitives limits")
    config = tomllib.loads(path.read_text())
    limits = tomllib.loads((PROJECT / "signoff" / f"primitives_{kit}.limits.toml").read_text())
    assert "include" not in config
    assert config["corner"] == limits["corner"]

    # Check the rows are records of 30 samples each, with a line a sample
    rows = {row["name"]: row for row in config["spec"]}
    assert rows[PAIR_ROW]["figure"] == "pair_dc.offset_uv"
    assert rows[MIRROR_ROW]["figure"] == "mirror_dc.ratio_error_pct"
    for row in rows.values():
        assert (row["samples"], row["stretch"], "statistic" in row) == (30, True, False)

    decks = {bench["name"]: bench["deck"] for bench in config["bench"]}
    assert decks == {name: f"benches/{kit}/{name}.sp" for name in ("pair_dc", "mirror_dc", "mirror_op")}

    # Let signoff read it
    result = subprocess.run(["signoff", "validate", str(path.relative_to(PROJECT))], cwd=PROJECT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
