"""Converter leakage benches on stand-ins"""

import math
import re
from string import Template

import pytest

from conftest import CASES, PROJECT, signoff_sim

SWITCH_STANDIN = Template((CASES / "leakage_switch_standin.spice").read_text())
CONVERTER_STANDIN = Template((CASES / "leakage_cvc_standin.spice").read_text())
EMPTY_OTA = ".subckt ota INP INN OUTP OUTN CMFB CMREF IB VDD VSS\n.ends\n"
FOLDER = PROJECT / "build" / "cases" / "leakage"


def deck_param(deck, name):
    return float(re.search(rf"^\.param {name} = (\S+)$", (PROJECT / deck).read_text(), re.M).group(1))


# The benches' levels and the stand-ins' own values
VEX = deck_param("benches/sky130/transfer.sp", "vex")
SWITCH_VEX = deck_param("benches/sky130/switch_off.sp", "vex")
SWING = deck_param("benches/sky130/switch_off.sp", "swing")
INPUT_STEP = deck_param("benches/sky130/switch_off.sp", "input_step")
CF = 240e-15
CNODE = 1.5e-12
PHASE = 5e-6
RESISTANCES = {"tg": 1e12, "tgs": 2e12, "tge": 4e12}
CONVERTER = {"gain": 1e3, "leak": 0, "replica_leak": 0, "shift": 0}


def run_bench(config, bench, folder, rows, options=()):
    """Point a copy of a study configuration at the stand-in netlists in folder and run one bench at tt."""
    copy = folder / config.name
    copy.write_text(config.read_text().replace("build/sky130/netlist", str(folder.relative_to(PROJECT))))
    return signoff_sim(copy, bench, folder / "sim", rows, *options)


# Switches held off
SWITCH_ROWS = ["leak_tee_input", "leak_tee_output", "leak_plate", "leak_cmfb_output", "leak_cmfb_gate",
               "leak_electrode"]


def switch_folder(name, text):
    folder = FOLDER / f"switches_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cvc.spice").write_text(text)
    return folder


def run_switches(name, text, rows=SWITCH_ROWS, options=()):
    folder = switch_folder(name, text)
    return run_bench(PROJECT / "doc/cvc_sky130/switches.toml", "switch_off", folder, rows, options)


def worst(high, low):
    return low if abs(low) > abs(high) else high


@pytest.mark.parametrize("offset", [0.05e-12, -0.05e-12])
def test_switch_leakage_by_hand(offset):
    text = SWITCH_STANDIN.substitute({**RESISTANCES, "offset": offset})
    status, output, values = run_switches(f"offset_{offset}", text)
    assert status == 0, output

    # Each terminal carries the step across its resistor plus its own offset, in pA
    def side(cell, step):
        return (step / RESISTANCES[cell] + offset) * 1e12

    expected = {
        "leak_tee_input": worst(side("tgs", INPUT_STEP), side("tgs", -INPUT_STEP)),
        "leak_tee_output": worst(side("tgs", SWING), side("tgs", -SWING)),
        "leak_plate": worst(side("tg", SWING), side("tg", -SWING)),
        "leak_cmfb_output": worst(side("tgs", SWING), side("tgs", -SWING)),
        "leak_cmfb_gate": offset * 1e12,
        "leak_electrode": worst(side("tge", SWITCH_VEX), side("tge", -SWITCH_VEX)),
    }
    print(f"offset {offset * 1e12} pA: by hand {expected}")
    for row, value in expected.items():
        assert values[row] == pytest.approx(value, rel=1e-3), row

    # A positive offset makes the high side the worst, a negative one the low side
    assert math.copysign(1, values["leak_plate"]) == math.copysign(1, offset)


def test_feedback_node_against_another_reference():
    text = SWITCH_STANDIN.substitute({**RESISTANCES, "offset": 0})
    status, output, values = run_switches("cmref", text, ["leak_cmfb_gate"], ["--at", "cmref=0.62"])
    assert status == 0, output

    # CMFB at 0.6 V faces Cs on 0.62 V through the tgs resistor, so current enters the node
    assert values["leak_cmfb_gate"] == pytest.approx(-0.02 / RESISTANCES["tgs"] * 1e12, rel=1e-3)


def test_switch_bench_without_netlist_fails():
    folder = switch_folder("missing", "")
    (folder / "cvc.spice").unlink()
    status, output, _ = run_bench(PROJECT / "doc/cvc_sky130/switches.toml", "switch_off", folder, [])
    assert status != 0


def test_switch_bench_with_garbled_netlist_fails():
    text = SWITCH_STANDIN.substitute({**RESISTANCES, "offset": 0}).replace("v(A, B) /", "v(A, B /")
    status, output, _ = run_switches("garbled", text)
    assert status != 0


def test_switch_bench_without_a_cell_fails():
    text = SWITCH_STANDIN.substitute({**RESISTANCES, "offset": 0}).replace(".subckt tge", ".subckt tge_other")
    status, output, _ = run_switches("no_tge", text)
    assert status != 0


# Drift over the amplification phase
DRIFT_ROWS = ["drift", "drift_output", "drift_input", "drift_sensitivity"]


def converter_folder(name, **values):
    folder = FOLDER / f"drift_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cvc.spice").write_text(CONVERTER_STANDIN.substitute({**CONVERTER, **values}))
    (folder / "ota.spice").write_text(EMPTY_OTA)
    return folder


def run_drift(folder, rows=DRIFT_ROWS):
    return run_bench(PROJECT / "doc/cvc_sky130/drift.toml", "drift", folder, rows)


def test_drift_bench_keeps_the_transfer_levels():
    def levels(deck):
        return [line for line in (PROJECT / deck).read_text().splitlines()
                if line.startswith((".param", ".csparam", ".ic"))]

    assert levels("benches/sky130/drift.sp") == levels("benches/sky130/transfer.sp")


@pytest.mark.parametrize("leak", [100e-12, -100e-12])
def test_drift_of_an_input_leak_by_hand(leak):
    gain = CONVERTER["gain"]
    status, output, values = run_drift(converter_folder(f"leak_{leak}", leak=leak))
    assert status == 0, output

    # The leak's charge over the phase lands on CF, less the part that the finite gain leaves on the inputs
    effective = CF + (CNODE + CF) / gain
    drift = leak * PHASE / effective
    print(f"leak {leak * 1e12} pA: drift {values['drift_output']:.5f} mV, by hand {drift * 1e3:.5f} mV")
    assert values["drift_output"] == pytest.approx(drift * 1e3, rel=0.02)
    assert values["drift"] == pytest.approx(leak * PHASE / (2 * VEX) * 1e15, rel=0.02)
    assert values["drift_input"] == pytest.approx(drift / gain * 1e3, rel=0.02)
    assert values["drift_sensitivity"] == pytest.approx(2 * VEX / effective * 1e-12, rel=1e-3)


def test_drift_of_a_replica_leak_is_negative():
    leak = 100e-12
    status, output, values = run_drift(converter_folder("replica", replica_leak=leak))
    assert status == 0, output
    assert values["drift"] == pytest.approx(-leak * PHASE / (2 * VEX) * 1e15, rel=0.02)


def test_drift_without_leak_is_zero():
    status, output, values = run_drift(converter_folder("none"))
    assert status == 0, output
    assert abs(values["drift"]) < 1e-4


@pytest.mark.parametrize("shift", [0.0101, -0.0101])
def test_output_common_mode_off_by_more_than_10_mv_fails(shift):
    status, output, _ = run_drift(converter_folder(f"shift_{shift}", shift=shift))
    assert status != 0
    assert "more than 10 mV from VCM" in output


@pytest.mark.parametrize("shift", [0.0099, -0.0099])
def test_output_common_mode_within_10_mv_passes(shift):
    status, output, values = run_drift(converter_folder(f"shift_{shift}", shift=shift), ["drift"])
    assert status == 0, output
    assert abs(values["drift"]) < 1e-4


def test_drift_bench_without_netlist_fails():
    folder = converter_folder("missing")
    (folder / "cvc.spice").unlink()
    status, output, _ = run_drift(folder)
    assert status != 0


def test_drift_bench_with_garbled_netlist_fails():
    folder = converter_folder("garbled")
    text = (folder / "cvc.spice").read_text()
    (folder / "cvc.spice").write_text(text[:text.index("Eop")] + "Eop AOUTP VCM SENSE_MASS INR {0.5 *\n")
    status, output, _ = run_drift(folder)
    assert status != 0


def test_drift_bench_without_inner_nets_fails():
    folder = converter_folder("no_inner_nets")
    (folder / "cvc.spice").write_text((folder / "cvc.spice").read_text().replace("CMREF", "CMREF_OTHER"))
    status, output, _ = run_drift(folder)
    assert status != 0
