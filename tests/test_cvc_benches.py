"""Converter benches on an ideal stand-in"""

import math
import re
import shutil
from string import Template

import pytest

from conftest import CASES, PROJECT, signoff_sim

CONFIG = "tests/cases/cvc_case.toml"
STANDIN = Template((CASES / "cvc_standin.spice").read_text())
EMPTY_OTA = ".subckt ota INP INN OUTP OUTN CMFB CMREF IB VDD VSS\n.ends\n"

# The benches' excitation, the specification's test conditions and the stand-in's own values
VEX = float(re.search(r"^\.param vex = (\S+)$", (PROJECT / "benches/sky130/transfer.sp").read_text(), re.M).group(1))
CF = 240e-15
CNODE = 1.5e-12
DCMAX = 40e-15
HALF_PERIOD = 5e-6
FULL_SCALE = 2 * DCMAX * VEX / CF
IDEAL = {"gain": 1e5, "odd": 0, "even": 0, "full": FULL_SCALE, "shift": 0, "lag": 0.3e-6, "reference": 0}


def standin(name, **values):
    """Write the stand-in converter with some of its values changed, and return its folder."""
    folder = PROJECT / "build" / "cases" / "cvc_benches" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cvc.spice").write_text(STANDIN.substitute({**IDEAL, **values}))
    (folder / "ota.spice").write_text(EMPTY_OTA)
    return folder


def simulate(bench, folder, rows):
    """Run one bench at tt on the stand-in; return the exit status, the output and the rows it recorded."""
    return signoff_sim(CONFIG, bench, folder / bench, rows, "-D", f"netlists={folder.relative_to(PROJECT)}")


def test_sensitivity_is_the_charge_over_cf():
    status, output, values = simulate("transfer", standin("ideal"),
                                      ["sensitivity", "nonlinearity", "input_cm_excursion", "zero_output"])
    assert status == 0, output

    # Compare with 2 dC VEX / CF in mV/fF
    expected = 2 * VEX / CF * 1e-12
    assert values["sensitivity"] == pytest.approx(expected, rel=1e-3)
    assert values["nonlinearity"] < 1e-3
    assert abs(values["zero_output"]) < 1e-3

    # The mass node's charge moves both inputs by dC VEX / (Cnode + CF) at full scale
    excursion = DCMAX * VEX / (CNODE + CF) * 1e3
    assert values["input_cm_excursion"] == pytest.approx(excursion, rel=0.03)


@pytest.mark.parametrize("odd", [0.005305, -0.005305])
def test_nonlinearity_of_an_odd_bend(odd):
    # x (1 - k x^2) on a full scale of 1 is farthest from the end-point line at 0.5, by 0.375 k of a span of 2 (1 - k)
    status, output, values = simulate("transfer", standin(f"odd_{odd}", odd=odd), ["sensitivity", "nonlinearity"])
    assert status == 0, output
    expected = 0.375 * abs(odd) / (2 * (1 - odd)) * 100
    print(f"odd term {odd}: nonlinearity {values['nonlinearity']:.5f} %, by hand {expected:.5f} %")
    assert values["nonlinearity"] == pytest.approx(expected, rel=0.01)
    assert values["sensitivity"] == pytest.approx(2 * VEX / CF * 1e-12 * (1 - odd), rel=1e-3)


@pytest.mark.parametrize("even", [0.002, -0.002])
def test_nonlinearity_of_an_even_bend(even):
    # x + c x^2 on a full scale of 1 is farthest from the end-point line at zero, by c of a span of 2
    status, output, values = simulate("transfer", standin(f"even_{even}", even=even),
                                      ["nonlinearity", "zero_output"])
    assert status == 0, output
    assert values["nonlinearity"] == pytest.approx(50 * abs(even), rel=0.01)
    assert values["zero_output"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("bench", ["transfer", "power", "settling"])
@pytest.mark.parametrize("shift", [0.0101, -0.0101])
def test_output_common_mode_off_by_more_than_10_mv_fails(bench, shift):
    status, output, _ = simulate(bench, standin(f"shift_{shift}", shift=shift), [])
    assert status != 0
    assert "more than 10 mV from VCM" in output


@pytest.mark.parametrize("bench, row", [("transfer", "sensitivity"), ("power", "supply_current"),
                                        ("settling", "settling")])
@pytest.mark.parametrize("shift", [0.0099, -0.0099])
def test_output_common_mode_within_10_mv_passes(bench, row, shift):
    status, output, values = simulate(bench, standin(f"shift_{shift}", shift=shift), [row])
    assert status == 0, output
    assert math.isfinite(values[row])


# Two electrodes of 1 pF are charged by VEX each period from VREFP and discharged into VREFN
ELECTRODES = 2 * (0.5e-12 + 0.5e-12) * VEX / (2 * HALF_PERIOD)


def test_supply_current_by_hand():
    status, output, values = simulate("power", standin("ideal"), ["supply_current"])
    assert status == 0, output

    # Add the stand-in's 3 uA, the 0.5 uA bias and both references
    expected = (3e-6 + 0.5e-6 + 2 * ELECTRODES) * 1e6
    print(f"supply current {values['supply_current']:.4f} uA, by hand {expected:.4f} uA")
    assert values["supply_current"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("reference", [1e-6, -1e-6])
def test_reference_current_counts_by_magnitude(reference):
    # VREFP draws what VREFN returns, and then the reverse; a signed sum would drop both
    _, _, base = simulate("power", standin("ideal"), ["supply_current"])
    status, output, values = simulate("power", standin(f"reference_{reference}", reference=reference),
                                      ["supply_current"])
    assert status == 0, output
    # Each reference then carries the electrodes' current and the stand-in's own, by magnitude
    added = 2 * (abs(ELECTRODES + reference) - ELECTRODES) * 1e6
    print(f"reference {reference * 1e6} uA: supply current up by {values['supply_current'] - base['supply_current']:.4f} uA, "
          f"by hand {added:.4f} uA")
    assert values["supply_current"] - base["supply_current"] == pytest.approx(added, rel=0.02)


@pytest.mark.parametrize("lag", [0.6565e-6, 0.4e-6])
def test_settling_of_a_lagged_output(lag):
    status, output, values = simulate("settling", standin(f"lag_{lag}", lag=lag), ["settling", "time_constant"])
    assert status == 0, output

    # A first-order lag leaves exp(-t / tau) of the step at the sample, 10 ns before the phase ends
    expected = math.exp(-(HALF_PERIOD - 10e-9) / lag) * 100
    print(f"lag {lag * 1e6} us: settling error {values['settling']:.3g} %, by hand {expected:.3g} %")
    assert values["settling"] == pytest.approx(expected, rel=0.05)
    assert values["time_constant"] == pytest.approx(lag * 1e6, rel=0.02)


@pytest.mark.parametrize("bench", ["transfer", "power", "settling"])
def test_converter_without_its_inner_nets_fails(bench):
    folder = standin("no_inner_nets")
    text = (folder / "cvc.spice").read_text().replace("CMREF", "CMREF_OTHER")
    (folder / "cvc.spice").write_text(text)
    status, output, _ = simulate(bench, folder, [])
    assert status != 0


def test_missing_netlist_fails():
    folder = standin("missing")
    (folder / "cvc.spice").unlink()
    status, output, _ = simulate("transfer", folder, [])
    assert status != 0


OTA_STANDIN = Template((CASES / "ota_standin.spice").read_text())
TWO_POLES = {"dc_gain": 1e4, "first_pole": 100, "second_pole": 2e6, "shift": 0, "fold_margin": 0.1,
             "sink_margin": 0.1}


def ota_standin(name, **values):
    """Write the two-pole stand-in amplifier with some of its values changed, and return its folder."""
    folder = PROJECT / "build" / "cases" / "cvc_benches" / f"ota_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota.spice").write_text(OTA_STANDIN.substitute({**TWO_POLES, **values}))
    (folder / "cvc.spice").write_text(STANDIN.substitute(IDEAL))
    return folder


def two_pole_response(dc_gain, first_pole, second_pole):
    """Unity-gain frequency and phase margin of A0 / ((1 + j f / p1) (1 + j f / p2)), by bisection."""
    low, high = first_pole, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / math.hypot(1, middle / first_pole) / math.hypot(1, middle / second_pole)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole))
    return low, 180 - phase


@pytest.mark.parametrize("second_pole", [2e6, 0.5e6])
def test_ota_gain_and_phase_margin_by_hand(second_pole):
    folder = ota_standin(f"pole_{second_pole}", second_pole=second_pole)
    status, output, values = simulate("ota_ac", folder, ["ota_gain", "ota_phase_margin", "ota_unity_gain"])
    assert status == 0, output
    unity, margin = two_pole_response(1e4, 100, second_pole)
    print(f"second pole {second_pole / 1e6} MHz: {values}, by hand {unity / 1e6:.4f} MHz and {margin:.2f} degrees")
    assert values["ota_gain"] == pytest.approx(80, abs=0.05)
    assert values["ota_unity_gain"] == pytest.approx(unity / 1e6, rel=0.01)
    assert values["ota_phase_margin"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("shift", [0.0101, -0.0101])
def test_ota_output_common_mode_off_by_more_than_10_mv_fails(shift):
    status, output, _ = simulate("ota_ac", ota_standin(f"shift_{shift}", shift=shift), [])
    assert status != 0
    assert "more than 10 mV" in output


@pytest.mark.parametrize("shift", [0.0099, -0.0099])
def test_ota_output_common_mode_within_10_mv_passes(shift):
    status, output, values = simulate("ota_ac", ota_standin(f"shift_{shift}", shift=shift), ["ota_gain"])
    assert status == 0, output


@pytest.mark.parametrize("margins", [{"fold_margin": -0.001}, {"sink_margin": -0.001},
                                     {"fold_margin": -0.001, "sink_margin": 0.2},
                                     {"fold_margin": 0.2, "sink_margin": -0.001}])
def test_ota_device_out_of_saturation_fails(margins):
    name = "_".join(f"{key}_{value}" for key, value in margins.items())
    status, output, _ = simulate("ota_ac", ota_standin(name, **margins), [])
    assert status != 0
    assert "out of saturation" in output


def test_ota_devices_just_in_saturation_pass():
    status, output, values = simulate("ota_ac", ota_standin("saturated", fold_margin=0.001, sink_margin=0.001),
                                      ["ota_gain"])
    assert status == 0, output


def test_ota_without_its_inner_nets_fails():
    folder = ota_standin("no_inner_nets")
    (folder / "ota.spice").write_text((folder / "ota.spice").read_text().replace("SINKN", "SINK_OTHER"))
    status, output, _ = simulate("ota_ac", folder, [])
    assert status != 0


def test_switch_on_resistance_by_hand():
    folder = PROJECT / "build" / "cases" / "cvc_benches" / "switches"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "switch_standin.spice", folder / "cvc.spice")

    # Point a copy of the study's configuration at the stand-in
    config = folder / "switches.toml"
    text = (PROJECT / "doc/cvc_sky130/switches.toml").read_text()
    config.write_text(text.replace('netlists = "build/sky130/netlist"', f'netlists = "{folder.relative_to(PROJECT)}"'))
    status, output, values = signoff_sim(config, "switch_on", folder / "sim",
                                         ["tg_swing", "tgs_swing", "tg_vcm", "tgs_cmfb", "tge_vrefn", "tge_vrefp"])
    assert status == 0, output

    # The worst over 0.7 to 1.1 V is each peak, whether it lies low or high in the range
    assert values["tg_swing"] == pytest.approx(10, rel=0.01)
    assert values["tgs_swing"] == pytest.approx(30, rel=0.01)
    assert values["tg_vcm"] == pytest.approx(2, rel=0.01)
    assert values["tgs_cmfb"] == pytest.approx(17, rel=0.01)
    assert values["tge_vrefn"] == pytest.approx(1 + 2 * 0.3, rel=0.01)
    assert values["tge_vrefp"] == pytest.approx(1 + 2 * (0.3 + VEX), rel=0.01)
