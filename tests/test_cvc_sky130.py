"""SKY130 converter schematic against hand calculations"""

import csv
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import PROJECT, require_tools
from cvc_variants import cleared_feedback, input_offset
from test_cvc_benches import simulate
from wiscap import kits, netlist

SCHEMATICS = PROJECT / "designs" / "cvc" / "sky130"
BENCH = (PROJECT / "benches" / "sky130" / "transfer.sp").read_text()
VEX = float(re.search(r"^\.param vex = (\S+)$", BENCH, re.M).group(1))
FEEDBACK_UNIT = 7.6
# Wiring of two feedback units on the extracted caparray cell at tt, between the plates and from
# the top plate to every other net
WIRING = 2 * 6.10e-15
CNODE = 1.5e-12 + 2 * 21.12e-15


@pytest.fixture(scope="module")
def netlists():
    """The converter and the OTA netlisted from their schematics into a folder of their own."""
    require_tools()
    folder = PROJECT / "build" / "cases" / "cvc_sky130" / "schematic"
    shutil.rmtree(folder, ignore_errors=True)
    kit = kits.get("sky130", PROJECT / "build")
    for cell in ("cvc", "ota"):
        print(f"netlisting {cell}.sch", flush=True)
        netlist.write(SCHEMATICS / f"{cell}.sch", kit, folder)
    return folder


def variant(netlists, name, change):
    """A copy of the netlists with the converter changed."""
    folder = netlists.parent / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(netlists, folder)
    (folder / "cvc.spice").write_text(change((netlists / "cvc.spice").read_text()))
    return folder


def mim_unit(side, corner="nom"):
    """A cap_mim_m3_1 unit from the kit's area capacitance and drawn-width offset at one passive corner."""
    values = (Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.tech/combined/continuous/parameters_cap_{corner}.spice").read_text()
    number = r"\{(-?[0-9.]+(?:e[+-]?[0-9]+)?)\+corner_factor\*(-?[0-9.]+(?:e[+-]?[0-9]+)?)"
    area = sum(float(part) for part in re.search(r"sw_cap_mim_ca = " + number, values).groups())
    offset = sum(float(part) for part in re.search(r"sw_cap_mim_dw = " + number, values).groups()) * 1e6
    return area * (side + offset) ** 2


def test_sensitivity_is_the_charge_over_cf(netlists):
    status, output, values = simulate("transfer", netlists, ["sensitivity", "nonlinearity", "static_gain"])
    assert status == 0, output

    # Two units a side, each 2 fF/um2 over its side grown by the kit's 0.15 um, and their wiring
    feedback = 2 * mim_unit(FEEDBACK_UNIT) + WIRING
    expected = 2 * VEX / feedback * 1e-12
    print(f"sensitivity {values['sensitivity']:.4f} mV/fF, 2 VEX / CF {expected:.4f} mV/fF with CF {feedback * 1e15:.2f} fF")
    assert values["sensitivity"] == pytest.approx(expected, rel=0.02)


def test_sensitivity_at_the_high_passive_corner_by_hand(netlists):
    # Run ss_hot, where CF and the replica are both 11.5 % up, with 0.1 pF more on the mass node
    out = netlists.parent / "transfer_ss_hot"
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", "tests/cases/cvc_case.toml", "transfer", "--schematic", "--corner", "ss_hot",
               "--at", "cstray=6e-13", "-D", f"netlists={netlists.relative_to(PROJECT)}",
               "--out", str(out.relative_to(PROJECT))]
    print("running transfer at ss_hot with cstray 0.6 pF", flush=True)
    run = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    with open(out / "spec" / "values.csv", newline="") as table:
        found = [float(entry["value"]) for entry in csv.DictReader(table) if entry["row"] == "sensitivity"]
    assert len(found) == 1

    # The inputs share the full-scale step, so the mass node (Cm) and the replica (Cr) weigh the charge:
    # VOUT = 2 dC VEX / CF x 2 / (1 + (Cm + CF) / (Cr + CF)), with the same wiring and OTA input on both
    feedback = 2 * mim_unit(FEEDBACK_UNIT, "high") + WIRING
    replica = mim_unit(27.25, "high")
    shared = 2 * 21.12e-15 + 0.224e-12
    mass = 2 * 0.5e-12 + 0.6e-12 + shared
    expected = 2 * VEX / feedback * 1e-12 * 2 / (1 + (mass + feedback) / (replica + shared + feedback))
    print(f"sensitivity {found[0]:.4f} mV/fF, by hand {expected:.4f} mV/fF with CF {feedback * 1e15:.2f} fF "
          f"and the replica at {replica * 1e12:.4f} pF")
    assert found[0] == pytest.approx(expected, rel=0.01)


def test_static_gain_matches_the_ota_bench(netlists):
    _, output, transfer = simulate("transfer", netlists, ["static_gain"])
    status, output, ota = simulate("ota_ac", netlists, ["ota_gain"])
    assert status == 0, output

    # The settled transient's input and output steps give the gain that 1/(A beta) needs
    print(f"transient {transfer['static_gain']:.2f} dB, ota_ac {ota['ota_gain']:.2f} dB")
    assert abs(transfer["static_gain"] - ota["ota_gain"]) < 3


def test_loop_time_constant_by_hand(netlists):
    _, _, ota = simulate("ota_ac", netlists, ["ota_unity_gain"])
    status, output, settling = simulate("settling", netlists, ["time_constant", "settling"])
    assert status == 0, output

    # tau = 1 / (2 pi GBW beta), with beta = CF / (CF + Cnode), leaving out the amplifier's input
    feedback = 2 * mim_unit(FEEDBACK_UNIT) + WIRING
    beta = feedback / (feedback + CNODE)
    expected = 1 / (2 * math.pi * ota["ota_unity_gain"] * 1e6 * beta) * 1e6
    print(f"time constant {settling['time_constant']:.4f} us, by hand {expected:.4f} us at beta {beta:.4f}")
    assert settling["time_constant"] == pytest.approx(expected, rel=0.15)


# Branch currents by design at tt, in uA
BRANCHES = {
    "folding sources": 3.40, "tail bias": 0.30, "pmos cascode bias": 0.13, "nmos cascode bias": 0.105,
    "replica": 0.43, "reference diode IB": 0.50, "clock generator": 0.12, "IBIAS": 0.50,
    # Two electrodes of csensor plus cstray, charged by VEX each period from VREFP and discharged into VREFN
    "VREFP": 2 * 1e-12 * VEX * 1e5 * 1e6, "VREFN": 2 * 1e-12 * VEX * 1e5 * 1e6,
}


def test_supply_current_is_the_sum_of_branches(netlists):
    status, output, values = simulate("power", netlists, ["supply_current"])
    assert status == 0, output
    expected = sum(BRANCHES.values())
    print(f"supply current {values['supply_current']:.3f} uA, sum of branches {expected:.3f} uA")
    assert values["supply_current"] == pytest.approx(expected, rel=0.05)


def test_input_offset_is_stored_on_cf(netlists):
    # A 5 mV input offset leaves only itself over the gain at the output
    stored = variant(netlists, "input_offset", input_offset)
    status, output, offset = simulate("transfer", stored, ["zero_output", "sensitivity"])
    assert status == 0, output
    print(f"5 mV input offset: {offset['zero_output']:.4f} fF at zero change")
    assert abs(offset["zero_output"]) < 0.05

    # Clearing CF in reset instead leaves the whole offset, 5 mV over the sensitivity
    cleared = variant(netlists, "cleared_feedback", lambda text: cleared_feedback(input_offset(text)))
    status, output, values = simulate("transfer", cleared, ["zero_output", "sensitivity"])
    assert status == 0, output
    expected = 5.0 / values["sensitivity"]
    print(f"5 mV input offset with CF cleared: {values['zero_output']:.4f} fF, by hand {expected:.4f} fF")
    assert abs(values["zero_output"]) == pytest.approx(expected, rel=0.2)


@pytest.mark.parametrize("change", [lambda text: input_offset(text.replace("XOTA ", "XOTHER ")),
                                    lambda text: cleared_feedback(text.replace("\nXPR1 ", "\nXPR9 ")),
                                    lambda text: input_offset(text.replace(".subckt cvc ", ".subckt other "))])
def test_a_case_without_its_device_is_refused(netlists, change):
    with pytest.raises(ValueError):
        change((netlists / "cvc.spice").read_text())
