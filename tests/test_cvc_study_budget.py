"""Budget benches of the converter study on stand-ins"""

import math
import re
from string import Template

import pytest

from conftest import CASES, PROJECT, signoff_sim

CONFIG = "doc/cvc_sky130/budget.toml"
BENCHES = PROJECT / "benches" / "sky130"
EMPTY_OTA = ".subckt ota INP INN OUTP OUTN CMFB CMREF IB VDD VSS\n.ends\n"
BRANCHES = Template((CASES / "budget_branches_standin.spice").read_text())
INJECTION = Template((CASES / "budget_injection_standin.spice").read_text())
NOISE = Template((CASES / "budget_noise_standin.spice").read_text())

# The benches' excitation and the test conditions of the study's rows at tt
VEX = float(re.search(r"^\.param vex = (\S+)$", (BENCHES / "transfer.sp").read_text(), re.M).group(1))
VDD = 1.8
VCM = 0.9
FS = 100e3
CSENSOR = 0.5e-12
CSTRAY = 0.5e-12
KELVIN = 27 + 273.15
BOLTZMANN = 1.380649e-23

# The noise bench's own load and feedback
CF = 252e-15
CNODE = 1.54e-12
CLOAD = 0.5e-12
CC = 53e-15


def folder(name, cvc, ota=EMPTY_OTA):
    """Write a stand-in's netlists into a folder of their own, and return it."""
    path = PROJECT / "build" / "cases" / "cvc_study_budget" / name
    path.mkdir(parents=True, exist_ok=True)
    (path / "cvc.spice").write_text(cvc)
    (path / "ota.spice").write_text(ota)
    return path


def simulate(bench, netlists, rows):
    """Run one bench at tt without mismatch samples; return the exit status, the output and the rows."""
    return signoff_sim(CONFIG, bench, netlists / bench, rows, "--samples", "0",
                       "-D", f"netlists={netlists.relative_to(PROJECT)}")


def test_decks_keep_the_transfer_bench_parameters():
    # The excitation, the levels and the bias must stay those of transfer.sp
    expected = dict(re.findall(r"^\.param (\w+) = (\S+)$", (BENCHES / "transfer.sp").read_text(), re.M))
    for deck in ("branches.sp", "injection.sp", "noise_estimate.sp"):
        found = dict(re.findall(r"^\.param (\w+) = (\S+)$", (BENCHES / deck).read_text(), re.M))
        shared = {name: found[name] for name in expected if name in found}
        print(f"{deck}: {shared}")
        assert {"vex", "vcm", "ibias"} <= set(shared), f"{deck} lacks a parameter of transfer.sp"
        assert shared == {name: expected[name] for name in shared}


# Resistors behind each branch's devices, and the currents that they give at the supply of tt
RESISTORS = {"tail": 4e6, "output": 6e6, "ota_bias": 9e6, "replica": 12e6, "bias_cell": 3.6e6,
             "clock": 171e6, "vcm_load": 9e6}
BY_HAND = {
    "branch_tail": 2 * VDD / RESISTORS["tail"],
    "branch_output": 2 * VDD / RESISTORS["output"],
    "branch_folding": 2 * VDD / RESISTORS["tail"] + 2 * VDD / RESISTORS["output"],
    "branch_ota_bias": 3 * VDD / RESISTORS["ota_bias"],
    "branch_replica": VDD / RESISTORS["replica"],
    "branch_bias_cell": VDD / RESISTORS["bias_cell"],
    "branch_clock": 19 * VDD / RESISTORS["clock"],
    # Each electrode of csensor and cstray is charged by VEX from VREFP once a period
    "branch_vrefp": 2 * (CSENSOR + CSTRAY) * VEX * FS,
    "branch_vrefn": 2 * (CSENSOR + CSTRAY) * VEX * FS,
    "branch_vcm": VCM / RESISTORS["vcm_load"],
    "branch_ibias": 0.5e-6,
}
FROM_VDD = ["branch_folding", "branch_ota_bias", "branch_replica", "branch_bias_cell", "branch_clock"]
SUM = sum(BY_HAND[row] for row in FROM_VDD)


def branches(name, extra=0.0, shift=0.0):
    return folder(name, BRANCHES.substitute(RESISTORS, extra=extra, shift=shift))


def test_branches_by_hand():
    rows = list(BY_HAND) + ["branch_leakage", "branch_sum", "branch_vdd", "branch_split_error"]
    status, output, values = simulate("branches", branches("resistors"), rows)
    assert status == 0, output
    for row, current in BY_HAND.items():
        print(f"{row}: {values[row]:.5f} uA, by hand {current * 1e6:.5f} uA")
        assert values[row] == pytest.approx(current * 1e6, rel=1e-3)
    assert abs(values["branch_leakage"]) < 1e-3
    assert values["branch_sum"] == pytest.approx(SUM * 1e6, rel=1e-3)
    assert values["branch_vdd"] == pytest.approx(SUM * 1e6, rel=1e-3)
    assert abs(values["branch_split_error"]) < 0.01


def extra_for(share):
    """The unlisted current from VDD that leaves the given share of VDD's current in no branch."""
    return share * SUM / (1 - share)


@pytest.mark.parametrize("share", [0.0205, -0.0205])
def test_split_just_past_two_percent_fails(share):
    status, output, _ = simulate("branches", branches(f"split_{share}", extra=extra_for(share)), [])
    assert status != 0
    assert "uA from VDD" in output
    expected = "is in no branch" if share > 0 else "is counted twice"
    assert expected in output


@pytest.mark.parametrize("share", [0.0195, -0.0195])
def test_split_just_within_two_percent_passes(share):
    status, output, values = simulate("branches", branches(f"split_{share}", extra=extra_for(share)),
                                      ["branch_split_error", "branch_vdd"])
    assert status == 0, output
    print(f"unlisted share {share * 100} %: split error {values['branch_split_error']:.4f} %")
    assert values["branch_split_error"] == pytest.approx(share * 100, rel=0.01)
    assert values["branch_vdd"] == pytest.approx((SUM + extra_for(share)) * 1e6, rel=1e-3)


@pytest.mark.parametrize("shift", [0.0101, -0.0101])
def test_branches_with_output_common_mode_off_by_more_than_10_mv_fail(shift):
    status, output, _ = simulate("branches", branches(f"shift_{shift}", shift=shift), [])
    assert status != 0
    assert "more than 10 mV from VCM" in output


@pytest.mark.parametrize("shift", [0.0099, -0.0099])
def test_branches_with_output_common_mode_within_10_mv_pass(shift):
    status, output, _ = simulate("branches", branches(f"shift_{shift}", shift=shift), ["branch_sum"])
    assert status == 0, output


STEPS = {"step_mass": 0.05, "step_replica": 0.03, "delay": 6e-9, "offset": 0.0}
STEP_CAPACITOR = 10e-15


def injection(name, **values):
    return folder(name, INJECTION.substitute({**STEPS, **values}))


@pytest.mark.parametrize("mass, replica", [(0.05, 0.03), (0.03, 0.05)])
def test_injected_charge_of_a_capacitor_step(mass, replica):
    rows = ["injection_mass", "injection_replica", "injection_difference", "injection_offset",
            "injection_mass_cap", "injection_replica_cap"]
    status, output, values = simulate("injection", injection(f"steps_{mass}_{replica}", step_mass=mass,
                                                             step_replica=replica), rows)
    assert status == 0, output

    # Each step puts C V on its input, and the difference reads as (Qmass - Qreplica) / (2 VEX)
    charge_mass = STEP_CAPACITOR * mass * 1e15
    charge_replica = STEP_CAPACITOR * replica * 1e15
    print(f"charges {values['injection_mass']:.4f} and {values['injection_replica']:.4f} fC, "
          f"by hand {charge_mass:.4f} and {charge_replica:.4f} fC")
    assert values["injection_mass"] == pytest.approx(charge_mass, rel=0.01)
    assert values["injection_replica"] == pytest.approx(charge_replica, rel=0.01)
    assert values["injection_difference"] == pytest.approx(charge_mass - charge_replica, rel=0.02)
    assert values["injection_offset"] == pytest.approx((charge_mass - charge_replica) / (2 * VEX), rel=0.02)

    # Both inputs float on three sensor capacitors or the replica, CF and the step's capacitor
    mass_cap = (3 * CSENSOR + 240e-15 + STEP_CAPACITOR) * 1e12
    replica_cap = (1.5e-12 + 240e-15 + STEP_CAPACITOR) * 1e12
    assert values["injection_mass_cap"] == pytest.approx(mass_cap, rel=0.01)
    assert values["injection_replica_cap"] == pytest.approx(replica_cap, rel=0.01)


# The test charge needs 2 ns between 0.3 ns after P1E reaches a tenth of VDD and 1 ns before P1
# falls to nine tenths. The stand-in's edges take 1 ns, so a delay of 4.1 ns is just enough.
def test_injection_with_too_short_a_window_fails():
    status, output, _ = simulate("injection", injection("delay_short", delay=4.05e-9), [])
    assert status != 0
    assert "too soon for the test charge" in output


def test_injection_with_a_window_just_long_enough_passes():
    status, output, values = simulate("injection", injection("delay_long", delay=4.15e-9), ["injection_mass"])
    assert status == 0, output
    assert values["injection_mass"] == pytest.approx(STEP_CAPACITOR * 0.05 * 1e15, rel=0.01)


@pytest.mark.parametrize("offset", [0.051, -0.051])
def test_injection_with_inputs_off_vcm_fails(offset):
    status, output, _ = simulate("injection", injection(f"offset_{offset}", offset=offset), [])
    assert status != 0
    assert "more than 50 mV from VCM" in output


@pytest.mark.parametrize("offset", [0.049, -0.049])
def test_injection_with_inputs_near_vcm_passes(offset):
    status, output, _ = simulate("injection", injection(f"offset_{offset}", offset=offset), ["injection_mass"])
    assert status == 0, output


RESISTANCE = 100e3


def noise(name, resistance=RESISTANCE, shift=0.0):
    return folder(name, BRANCHES.substitute(RESISTORS, extra=0, shift=0),
                  NOISE.substitute(resistance=resistance, shift=shift))


def test_noise_of_resistors_against_kt_over_c():
    rows = ["noise_estimate", "noise_estimate_ktc", "noise_estimate_ota_sample", "noise_estimate_ota",
            "noise_estimate_output"]
    status, output, values = simulate("noise_estimate", noise("resistors"), rows)
    assert status == 0, output

    # Each output's resistor works into its load, Cc and CF in series with the input node, so the
    # difference of the two outputs holds 2 kT / C, less the part below the high-pass
    capacitance = CLOAD + CC + CF * CNODE / (CF + CNODE)
    corner = 1 / (2 * math.pi * RESISTANCE * capacitance)
    high_pass = 1 / (2 * math.pi * (0.5 / FS) * math.exp(0.5772157))
    kept = 1 - 2 / math.pi * math.atan(high_pass / corner)
    sample = math.sqrt(2 * BOLTZMANN * KELVIN / capacitance * kept) * 1e3
    ktc = math.sqrt(2 * BOLTZMANN * KELVIN / CF) * 1e3
    total = math.sqrt(ktc ** 2 + 2 * sample ** 2)
    referred = total / (2 * VEX / CF * 1e-12)
    print(f"one sample {values['noise_estimate_ota_sample']:.5f} mV, by hand {sample:.5f} mV; "
          f"kT/C {values['noise_estimate_ktc']:.5f} mV, by hand {ktc:.5f} mV; "
          f"estimate {values['noise_estimate']:.5f} fF, by hand {referred:.5f} fF")
    assert values["noise_estimate_ota_sample"] == pytest.approx(sample, rel=0.05)
    assert values["noise_estimate_ota"] == pytest.approx(math.sqrt(2) * sample, rel=0.05)
    assert values["noise_estimate_ktc"] == pytest.approx(ktc, rel=0.05)
    assert values["noise_estimate_output"] == pytest.approx(total, rel=0.05)
    assert values["noise_estimate"] == pytest.approx(referred, rel=0.05)


@pytest.mark.parametrize("shift", [0.0101, -0.0101])
def test_noise_with_output_common_mode_off_by_more_than_10_mv_fails(shift):
    status, output, _ = simulate("noise_estimate", noise(f"shift_{shift}", shift=shift), [])
    assert status != 0
    assert "more than 10 mV" in output


@pytest.mark.parametrize("shift", [0.0099, -0.0099])
def test_noise_with_output_common_mode_within_10_mv_passes(shift):
    status, output, _ = simulate("noise_estimate", noise(f"shift_{shift}", shift=shift), ["noise_estimate"])
    assert status == 0, output


def standin(bench, name):
    """The bench's own stand-in, which passes as written."""
    return {"branches": branches, "injection": injection, "noise_estimate": noise}[bench](name)


@pytest.mark.parametrize("bench, cell", [("branches", "cvc"), ("injection", "cvc"), ("noise_estimate", "ota")])
def test_missing_netlist_fails(bench, cell):
    netlists = standin(bench, f"missing_{bench}")
    (netlists / f"{cell}.spice").unlink()
    status, output, _ = simulate(bench, netlists, [])
    assert status != 0


@pytest.mark.parametrize("bench, cell", [("branches", "cvc"), ("injection", "cvc"), ("noise_estimate", "ota")])
def test_garbled_netlist_fails(bench, cell):
    netlists = standin(bench, f"garbled_{bench}")
    text = (netlists / f"{cell}.spice").read_text()
    (netlists / f"{cell}.spice").write_text(text.replace(".ends", "", 1).replace(" VSS ", " VSS } ", 3))
    status, output, _ = simulate(bench, netlists, [])
    assert status != 0


def test_branches_without_a_listed_device_fails():
    netlists = branches("no_replica")
    text = (netlists / "cvc.spice").read_text()
    (netlists / "cvc.spice").write_text(text.replace("XM40 ", "XM41 "))
    status, output, _ = simulate("branches", netlists, [])
    assert status != 0
