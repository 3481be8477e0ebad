"""Clock-phase bench on a converter whose phases are delayed copies of CLK"""

from string import Template

import pytest

from conftest import CASES, PROJECT
from test_cvc_benches import EMPTY_OTA, simulate

STANDIN = Template((CASES / "clock_standin.spice").read_text())
# P1 and P1B off 8 and 8.5 ns after CLK falls, P1E 4 ns, P2 on after 15 ns and off 2 ns after CLK rises
DELAYS = {"reset": 8, "reset_complement": 8.5, "early": 4, "amplify_first": 2, "amplify_last": 15}
ROWS = ["reset_to_amplify", "amplify_to_reset", "nonoverlap", "early_lead"]


def standin(name, **delays):
    folder = PROJECT / "build" / "cases" / "cvc_clock" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cvc.spice").write_text(STANDIN.substitute({**DELAYS, **delays}))
    (folder / "ota.spice").write_text(EMPTY_OTA)
    return folder


def test_gaps_by_hand():
    status, output, values = simulate("clock_phases", standin("by_hand"), ROWS)
    assert status == 0, output

    # A switch is off once both its gates have crossed: P1B's 8.5 ns, not P1's 8 ns
    assert values["reset_to_amplify"] == pytest.approx(15 - 8.5, abs=0.05)
    assert values["amplify_to_reset"] == pytest.approx(4 - 2, abs=0.05)
    assert values["early_lead"] == pytest.approx(8.5 - 4, abs=0.05)
    assert values["nonoverlap"] == pytest.approx(2, abs=0.05)


def test_shorter_gap_is_taken_either_way():
    # With P2 on 10 ns after the fall, the reset-to-amplify gap of 1.5 ns is the shorter
    status, output, values = simulate("clock_phases", standin("swapped", amplify_last=10), ROWS)
    assert status == 0, output
    assert values["amplify_to_reset"] == pytest.approx(2, abs=0.05)
    assert values["nonoverlap"] == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("name, delays, words", [
    ("overlap", {"amplify_first": 4.1}, "overlap"),
    ("late_early_phase", {"early": 8.6}, "early phase opens"),
])
def test_bad_phases_fail(name, delays, words):
    # P2 still on 0.1 ns after P1E turns on, or P1E opening 0.1 ns after P1B
    status, output, _ = simulate("clock_phases", standin(name, **delays), [])
    assert status != 0
    assert words in output


def test_a_converter_without_its_phase_nets_fails():
    folder = standin("no_early_phase")
    (folder / "cvc.spice").write_text((folder / "cvc.spice").read_text().replace("P1E ", "P1X "))
    status, _, _ = simulate("clock_phases", folder, [])
    assert status != 0
