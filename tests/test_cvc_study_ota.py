"""OTA study benches on a stand-in amplifier"""

import math
from string import Template

import numpy
import pytest

from conftest import CASES, PROJECT, signoff_sim

STUDY = PROJECT / "doc/cvc_sky130/ota_study.toml"
STANDIN = Template((CASES / "ota_study_standin.spice").read_text())
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def flicker_coefficient(corner, resistance, current):
    """KF of a resistor R carrying I whose noise R^2 KF I^2 / f equals its 4 k T R at the corner."""
    return corner * 4 * BOLTZMANN * KELVIN * resistance / (resistance ** 2 * current ** 2)


# A stand-in without a flicker corner would have no noise figure, so the neutral one has one at 10 kHz
NEUTRAL = {"gain": 1e4, "even": 0, "cubic": 0, "fall": 0, "gain_low": 0, "gain_high": 2,
           "tail_edge": -1, "input_edge": 3, "upper_edge": 1, "lower_edge": 1, "shift": 0,
           "noise_current": 1e-5, "noise_resistance": 1e5, "flicker": flicker_coefficient(1e4, 1e5, 1e-5)}

# The swing bench's feedback factor, its full scale and the supply at tt
BETA = 252e-15 / (252e-15 + 1.54e-12)
FULL_SCALE = 0.4
SUPPLY = 1.8
LEVEL_64DB = 10 ** (-64 / 20)


def standin(name, **values):
    """Write the stand-in with some of its values changed and a study configuration that reads it."""
    folder = PROJECT / "build" / "cases" / "ota_study" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota.spice").write_text(STANDIN.substitute({**NEUTRAL, **values}))
    netlist = f"{folder.relative_to(PROJECT)}/{{cell}}.spice"
    text = STUDY.read_text().replace("build/sky130/netlist/{cell}.spice", netlist)
    assert netlist in text, "the study configuration no longer reads build/sky130/netlist"
    (folder / "ota_study.toml").write_text(text)
    return folder


def simulate(bench, folder, rows, config=None):
    """Run one bench at tt; return the exit status, the output with the bench's log and the rows it recorded."""
    return signoff_sim(config or folder / "ota_study.toml", bench, folder / bench, rows)


def input_error(output, gain, even, cubic):
    """The stand-in's differential input as a function of its differential output."""
    return output / gain + even * output ** 2 + cubic * output ** 3


def slope(output, gain, even, cubic):
    return 1 / gain + 2 * even * output + 3 * cubic * output ** 2


def first_64db_swing(gain, even, cubic):
    """Single-ended swing at which the gain of either side first falls to 64 dB."""
    roots = numpy.roots([3 * cubic, 2 * abs(even), 1 / gain - LEVEL_64DB])
    return min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0) / 2


def predicted_nonlinearity(gain, even, cubic):
    """Largest deviation of the input error over beta from its end-point line, in % of the span."""
    output = numpy.linspace(-FULL_SCALE, FULL_SCALE, 200001)
    error = input_error(output, gain, even, cubic)
    line = error[0] + (error[-1] - error[0]) * (output - output[0]) / (2 * FULL_SCALE)
    return numpy.max(numpy.abs(error - line)) / BETA / (2 * FULL_SCALE) * 100


SWING_ROWS = ["gain_cm", "gain_swing", "swing_64db", "predicted_nonlinearity", "saturation_swing"]


@pytest.mark.parametrize("cubic", [1.1e-3, 3e-4])
def test_gain_and_nonlinearity_of_a_cubic_input(cubic):
    status, output, values = simulate("ota_swing", standin(f"cubic_{cubic}", cubic=cubic), SWING_ROWS)
    assert status == 0, output

    # x^3 against its end-point line over plus and minus a peaks at a / sqrt(3), by 2 a^3 / (3 sqrt(3))
    deviation = cubic * 2 * FULL_SCALE ** 3 / (3 * math.sqrt(3))
    expected = deviation / BETA / (2 * FULL_SCALE) * 100
    print(f"cubic {cubic}: predicted nonlinearity {values['predicted_nonlinearity']:.5f} %, by hand {expected:.5f} %")
    assert values["predicted_nonlinearity"] == pytest.approx(expected, rel=0.01)
    assert values["gain_cm"] == pytest.approx(80, abs=0.01)
    least = -20 * math.log10(slope(FULL_SCALE, 1e4, 0, cubic))
    assert values["gain_swing"] == pytest.approx(least, abs=0.02)
    assert values["swing_64db"] == pytest.approx(min(first_64db_swing(1e4, 0, cubic), 0.25), abs=1e-3)
    assert values["saturation_swing"] == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("even", [2e-4, -2e-4])
def test_least_gain_is_on_the_side_that_compresses_more(even):
    status, output, values = simulate("ota_swing", standin(f"even_{even}", cubic=1.1e-3, even=even), SWING_ROWS)
    assert status == 0, output

    # 1/A + 2 e x + 3 c x^2 is largest at the end where e x is positive
    least = -20 * math.log10(slope(math.copysign(FULL_SCALE, even), 1e4, even, 1.1e-3))
    other = -20 * math.log10(slope(-math.copysign(FULL_SCALE, even), 1e4, even, 1.1e-3))
    expected = predicted_nonlinearity(1e4, even, 1.1e-3)
    print(f"even {even}: {values}, by hand {least:.3f} dB (other end {other:.3f} dB) and {expected:.5f} %")
    assert values["gain_swing"] == pytest.approx(least, abs=0.02)
    assert values["swing_64db"] == pytest.approx(first_64db_swing(1e4, even, 1.1e-3), abs=1e-3)
    assert values["predicted_nonlinearity"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("gain_db, swing", [(63.9, 0), (64.1, 0.25)])
def test_gain_just_past_64_db_at_zero_output(gain_db, swing):
    # A flat gain below 64 dB has no swing at all, and one above it holds to the sweep's end
    status, output, values = simulate("ota_swing", standin(f"flat_{gain_db}", gain=10 ** (gain_db / 20)),
                                      ["gain_cm", "swing_64db"])
    assert status == 0, output
    assert values["gain_cm"] == pytest.approx(gain_db, abs=0.01)
    assert values["swing_64db"] == pytest.approx(swing, abs=1e-3)


@pytest.mark.parametrize("upper, lower, device", [(0.15, 0.2, "xm19"), (0.2, 0.15, "xm21")])
def test_first_device_out_of_saturation(upper, lower, device):
    status, output, values = simulate("ota_swing", standin(f"saturation_{upper}_{lower}", upper_edge=upper,
                                                           lower_edge=lower), ["saturation_swing"])
    assert status == 0, output
    assert values["saturation_swing"] == pytest.approx(0.15, abs=1e-3)
    assert f"first device out of saturation: {device}." in output


ICMR_ROWS = ["icmr_low", "icmr_high", "icmr_margin_low", "icmr_margin_high"]


@pytest.mark.parametrize("values, low, high", [
    ({"tail_edge": 0.6, "input_edge": 1.3}, 0.6, 1.3),
    ({"gain_low": 0.7, "gain_high": 1.2, "fall": 100}, 0.67, 1.23),
    ({"tail_edge": 0.65, "gain_low": 0.7, "fall": 100, "input_edge": 1.22, "gain_high": 1.2}, 0.67, 1.22),
    ({"tail_edge": 0.69, "gain_low": 0.7, "fall": 100, "input_edge": 1.24, "gain_high": 1.2}, 0.69, 1.23),
    ({}, 0, SUPPLY),
])
def test_input_range_ends(values, low, high):
    name = "icmr_" + "_".join(f"{key}_{value}" for key, value in values.items())
    status, output, found = simulate("ota_icmr", standin(name, **values), ICMR_ROWS)
    assert status == 0, output

    # A device leaves saturation at its edge, and a gain falling by 100 dB/V loses 3 dB 30 mV past its edge
    print(f"{values}: {found}, by hand {low} V and {high} V")
    assert found["icmr_low"] == pytest.approx(low, abs=1e-3)
    assert found["icmr_high"] == pytest.approx(high, abs=1e-3)
    assert found["icmr_margin_low"] == pytest.approx((0.9 - found["icmr_low"]) * 1e3, abs=1e-6)
    assert found["icmr_margin_high"] == pytest.approx((found["icmr_high"] - 0.9) * 1e3, abs=1e-6)


@pytest.mark.parametrize("flicker_corner", [1e4, 1e3])
def test_noise_of_a_resistor_by_hand(flicker_corner):
    # A resistor R carrying I adds 4 k T R and R^2 KF I^2 / f at the input, equal at fc = R KF I^2 / (4 k T)
    resistance, current = 2e5, 2e-6
    thermal = 4 * BOLTZMANN * KELVIN * resistance
    folder = standin(f"noise_{flicker_corner}", noise_resistance=resistance, noise_current=current,
                     flicker=flicker_coefficient(flicker_corner, resistance, current))
    status, output, values = simulate("ota_noise", folder, ["input_noise_10khz", "input_noise_1mhz", "flicker_corner"])
    assert status == 0, output

    # The floor is the density at 10 MHz, where the flicker noise still adds fc / 10 MHz
    density = {frequency: math.sqrt(thermal * (1 + flicker_corner / frequency)) * 1e9 for frequency in (1e4, 1e6)}
    corner = flicker_corner / (1 + 2 * flicker_corner / 1e7) / 1e3
    print(f"corner {flicker_corner} Hz: {values}, by hand {density} nV/rtHz and {corner:.4f} kHz")
    assert values["input_noise_10khz"] == pytest.approx(density[1e4], rel=0.005)
    assert values["input_noise_1mhz"] == pytest.approx(density[1e6], rel=0.005)
    assert values["flicker_corner"] == pytest.approx(corner, rel=0.01)


@pytest.mark.parametrize("bench", ["ota_swing", "ota_icmr", "ota_noise"])
@pytest.mark.parametrize("shift", [0.0101, -0.0101])
def test_output_common_mode_off_by_more_than_10_mv_fails(bench, shift):
    status, output, _ = simulate(bench, standin(f"shift_{shift}", shift=shift), [])
    assert status != 0
    assert "more than 10 mV" in output


@pytest.mark.parametrize("bench, row", [("ota_swing", "gain_cm"), ("ota_icmr", "icmr_low"),
                                        ("ota_noise", "input_noise_1mhz")])
@pytest.mark.parametrize("shift", [0.0099, -0.0099])
def test_output_common_mode_within_10_mv_passes(bench, row, shift):
    status, output, values = simulate(bench, standin(f"shift_{shift}", shift=shift), [row])
    assert status == 0, output
    assert math.isfinite(values[row])


def test_device_out_of_saturation_at_the_outputs_level_fails():
    status, output, _ = simulate("ota_icmr", standin("saturated_at_vcm", tail_edge=0.95), [])
    assert status != 0
    assert "out of saturation" in output


@pytest.mark.parametrize("bench", ["ota_swing", "ota_icmr", "ota_noise"])
def test_missing_netlist_fails(bench):
    folder = standin("missing")
    (folder / "ota.spice").unlink()
    status, output, _ = simulate(bench, folder, [])
    assert status != 0
    assert "no file" in output


@pytest.mark.parametrize("bench", ["ota_swing", "ota_icmr", "ota_noise"])
def test_garbled_netlist_fails(bench):
    folder = standin("garbled")
    text = (folder / "ota.spice").read_text()
    (folder / "ota.spice").write_text(text[:len(text) // 2])
    status, output, _ = simulate(bench, folder, [])
    assert status != 0
    assert "no .ends" in output


@pytest.mark.parametrize("bench", ["ota_swing", "ota_icmr"])
def test_amplifier_without_a_read_device_fails(bench):
    folder = standin("no_xm19")
    (folder / "ota.spice").write_text((folder / "ota.spice").read_text().replace("XM19 ", "XM99 "))
    status, output, _ = simulate(bench, folder, [])
    assert status != 0
    assert "xm19" in output.lower()


def test_gain_at_zero_output_matches_the_ac_bench():
    netlist = PROJECT / "build/sky130/netlist/ota.spice"
    assert netlist.exists(), f"{netlist} is missing; run make build KITS=sky130"
    folder = PROJECT / "build" / "cases" / "ota_study" / "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    status, output, swing = simulate("ota_swing", folder, ["gain_cm"], config=STUDY)
    assert status == 0, output
    status, output, ac = simulate("ota_ac", folder, ["ota_gain"], config=PROJECT / "doc/cvc_sky130/study.toml")
    assert status == 0, output
    print(f"gain at zero output {swing['gain_cm']:.3f} dB, AC bench {ac['ota_gain']:.3f} dB")
    assert swing["gain_cm"] == pytest.approx(ac["ota_gain"], abs=1)
