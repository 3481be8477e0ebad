"""Wiring-balance check"""

import shutil
import subprocess
import sys
from decimal import Decimal

import pytest

from conftest import CASES, PROJECT
from wiscap.checks import balance
from wiscap.checks.balance import BalanceSet
from wiscap.cli import kit_cells, load_design

import balance_plate  # noqa: E402

CELL = "pair_case"
DESIGN = "balance_case"
PORTS = ("INP", "INN", "DP", "DN", "TAIL", "VSS")
PARTNERS = (("DP", "DN"), ("INP", "INN"))
LIMIT = 0.1

# Couplings in fF, alike on both sides, close to those of the extracted pair
SYMMETRIC = (
    ("DP", "TAIL", "3.1"), ("DN", "TAIL", "3.1"),
    ("DP", "INP", "1.8"), ("DN", "INN", "1.8"),
    ("DP", "INN", "0.15"), ("DN", "INP", "0.15"),
    ("DP", "VSS", "0.19"), ("DN", "VSS", "0.19"),
    ("DP", "DN", "0.37"), ("INP", "INN", "0.93"),
    ("INP", "VSS", "2.7"), ("INN", "VSS", "2.7"),
    ("INP", "TAIL", "0.79"), ("INN", "TAIL", "0.79"),
    ("TAIL", "VSS", "1.46"),
)

# Plate extraction against a hand calculation
VACUUM_PERMITTIVITY_AF_PER_UM = 8.8541878128   # 8.8541878128e-12 F/m
# sky130A/libs.tech/magic/sky130A.tech, extract section, "height allm1 1.3761 0.36" (bottom, thickness in um)
MET1_BOTTOM_UM, MET1_THICKNESS_UM = 1.3761, 0.36
# sky130A/libs.tech/magic/sky130A.tech, extract section, "height allm2 2.0061 0.36"
MET2_BOTTOM_UM = 2.0061
# The kit's files hold no permittivity, so take silicon dioxide's
OXIDE_PERMITTIVITY = 3.9
# The kit's perimeter term, "defaultsideoverlap allm2 metal2 allm1 metal1 67.05" (aF/um) in sky130A.tech, counts
# only where one plate reaches past the other, and these plates are the same size
PERIMETER_AF = 0.0
HAND_TOLERANCE = 0.10
# sky130A.tech, "defaultoverlap allm2 metal2 allm1 metal1 133.86" (aF/um2), the figure that Magic applies
KIT_AREA_AF_PER_UM2 = 133.86
KIT_TOLERANCE = 0.01


def spice(couplings, cell=CELL, ports=PORTS, extra=()):
    lines = [f"* {cell}, written by the balance tests", f".subckt {cell} {' '.join(ports)}"]
    for number, (first, second, femtofarads) in enumerate(couplings):
        lines.append(f"Cw{number} {first} {second} {femtofarads}f")
    lines += extra
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def replaced(couplings, changes):
    """Couplings with some values changed; changes maps (first, second) to fF."""
    return tuple((first, second, changes.get((first, second), value)) for first, second, value in couplings)


def run(tmp_path, text, limit=LIMIT, partners=PARTNERS):
    path = tmp_path / f"{CELL}.spice"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    [result] = balance.check(path, [BalanceSet(CELL, "drains", partners, limit)])
    print(result.line)
    return result


def intent_text(partners='[["DP", "DN"], ["INP", "INN"]]', limit=LIMIT, cell=CELL, name="drains"):
    return f'[[balance]]\ncell = "{cell}"\nname = "{name}"\npartners = {partners}\nlimit_ff = {limit}\n'


def write_design(root, intent, netlist=None):
    folder = root / "designs" / DESIGN
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "intent.toml").write_text(intent)
    path = root / "build" / "sky130" / "extracted" / f"{CELL}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice(SYMMETRIC) if netlist is None else netlist)
    return path


def design_check(root, capsys, cells=None, kit="sky130", design=DESIGN):
    passed = balance.check_design(root, design, kit, cells)
    stderr = capsys.readouterr().err
    print(stderr)
    return passed, stderr


# Balance

def test_symmetric_pair_passes(tmp_path):
    print("checking a pair whose every coupling is alike on both sides")
    result = run(tmp_path, spice(SYMMETRIC))
    assert result.passed, result.message
    assert result.worst.difference == 0
    assert result.line.startswith("PASS set drains of pair_case (worst 0 fF, ")


@pytest.mark.parametrize("side, net", [("DP", "VSS"), ("DN", "VSS"), ("DP", "CLK"), ("DN", "CLK")])
def test_one_sided_strap_fails(tmp_path, side, net):
    print(f"adding a 0.2 fF strap from {side} to {net} on one side only")
    result = run(tmp_path, spice(SYMMETRIC + ((side, net, "0.2"),)))
    assert not result.passed
    pair = result.pairs[0]
    assert (pair.net, pair.difference) == (net, Decimal("0.2"))
    assert f"DP/DN to {net}: " in result.message
    assert "against a limit of 0.1 fF" in result.message


@pytest.mark.parametrize("tail, vss, net, values", [
    (("3.4", "3.1"), ("0.19", "0.29"), "TAIL", ("3.4", "3.1")),
    (("3.1", "3.4"), ("0.29", "0.19"), "TAIL", ("3.1", "3.4")),
    (("3.1", "3.2"), ("0.59", "0.19"), "VSS", ("0.59", "0.19")),
    (("3.2", "3.1"), ("0.19", "0.59"), "VSS", ("0.19", "0.59")),
], ids=["tail_first_bigger", "tail_second_bigger", "vss_first_bigger", "vss_second_bigger"])
def test_worst_difference_either_side(tmp_path, tail, vss, net, values):
    print(f"DP/DN to TAIL {tail[0]}/{tail[1]} fF and to VSS {vss[0]}/{vss[1]} fF; the worst should be {net}")
    couplings = replaced(SYMMETRIC, {("DP", "TAIL"): tail[0], ("DN", "TAIL"): tail[1],
                                     ("DP", "VSS"): vss[0], ("DN", "VSS"): vss[1]})
    result = run(tmp_path, spice(couplings), limit=0.05)
    assert not result.passed
    pair = result.pairs[0]
    assert pair.net == net
    assert (pair.first_value, pair.second_value) == tuple(Decimal(value) for value in values)
    assert f"C(DP, {net}) = {values[0]} fF but C(DN, {net}) = {values[1]} fF" in result.message
    assert result.message.count("DP/DN to ") == 1


@pytest.mark.parametrize("tail, passes", [("3.1999", True), ("3.2", True), ("3.2001", False)])
def test_limit_edge(tmp_path, tail, passes):
    print(f"DP/DN to TAIL 3.1/{tail} fF against a limit of 0.1 fF")
    result = run(tmp_path, spice(replaced(SYMMETRIC, {("DN", "TAIL"): tail})))
    assert result.passed is passes, result.message
    if not passes:
        assert "0.1001 fF apart against a limit of 0.1 fF" in result.message


def test_partner_nets_are_mirrored(tmp_path):
    print("joining DN's big gate coupling to INP instead of INN, so that each net alone still sees both gates")
    couplings = replaced(SYMMETRIC, {("DN", "INN"): "0.15", ("DN", "INP"): "1.8"})
    result = run(tmp_path, spice(couplings))
    assert not result.passed
    assert "DP/DN to INN/INP: C(DP, INN) = 0.15 fF but C(DN, INP) = 1.8 fF" in result.message


def test_coupling_between_partners_is_skipped(tmp_path):
    print("raising C(DP, DN), which each side sees alike")
    result = run(tmp_path, spice(replaced(SYMMETRIC, {("DP", "DN"): "9"})), limit=0)
    assert result.passed, result.message


# Partners missing

@pytest.mark.parametrize("net, ports, words", [
    ("DN", PORTS, "DN has no capacitance to any other net in the netlist of pair_case"),
    ("DN", tuple(port for port in PORTS if port != "DN"), "DN is not in the netlist of pair_case"),
    ("INN", tuple(port for port in PORTS if port != "INN"), "INN is not in the netlist of pair_case"),
])
def test_missing_partner_fails(tmp_path, net, ports, words):
    print(f"dropping every capacitor of {net}{'' if net in ports else ' and its port'}")
    couplings = tuple(coupling for coupling in SYMMETRIC if net not in coupling[:2])
    result = run(tmp_path, spice(couplings, ports=ports))
    assert not result.passed
    assert words in result.message


def test_partner_only_on_a_device_fails(tmp_path):
    print("leaving DN on a transistor but on no capacitor")
    couplings = tuple(coupling for coupling in SYMMETRIC if "DN" not in coupling[:2])
    device = "X0 DN__label2xt0 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5"
    result = run(tmp_path, spice(couplings, ports=("INP", "INN", "DP", "TAIL", "VSS"), extra=[device]))
    assert "DN has no capacitance to any other net" in result.message


# Netlists that stop the check

def test_missing_netlist_fails(tmp_path):
    print("checking a netlist that was never extracted")
    path = tmp_path / f"{CELL}.spice"
    [result] = balance.check(path, [BalanceSet(CELL, "drains", PARTNERS, LIMIT)])
    print(result.line)
    assert not result.passed
    assert f"{path} is missing: run `make extract`" in result.message


GOOD = spice(SYMMETRIC)


@pytest.mark.parametrize("text, words", [
    (GOOD.replace(".ends", "L1 DP DN 1n\n.ends"), "unknown element L1"),
    (GOOD.replace(".ends", ".param c=1f\n.ends"), "unknown element .param"),
    (GOOD.replace("0.19f", "0.19xf", 1), "cannot read the value of capacitor"),
    (GOOD.replace("0.19f", "abc", 1), "cannot read the value of capacitor"),
    (GOOD.replace("0.19f", "nan", 1), "cannot read the value of capacitor"),
    (GOOD.replace("0.19f", "0.19f m=2", 1), "cannot read the value of capacitor"),
    (GOOD.replace(" 0.19f", "", 1), "cannot read Cw6 DP VSS"),
    (GOOD.replace("Cw0 DP TAIL 3.1f", "Cw0 DP"), "cannot read Cw0 DP"),
    (GOOD.replace(".ends pair_case\n", ""), "ends before .ends of pair_case"),
    (GOOD.replace(".subckt pair_case", ".subckt other_cell"), "is not the one flat .subckt pair_case"),
    (GOOD + GOOD, "is not the one flat .subckt pair_case"),
    (GOOD + "Cw99 DP VSS 1f\n", "stands outside .subckt pair_case"),
    ("+ DP VSS 1f\n" + GOOD, "continues nothing"),
    ("", "holds no .subckt pair_case"),
    ("* only a comment\n", "holds no .subckt pair_case"),
    (bytes(range(256)) * 4, "is not a text netlist"),
], ids=["inductor", "param", "suffix", "word", "nan", "multiplier", "no_value", "short", "truncated", "other_cell",
        "two_subckts", "outside", "continuation", "empty", "comment", "binary"])
def test_garbled_netlist_fails(tmp_path, text, words):
    print(f"checking a netlist that should fail with '{words}'")
    result = run(tmp_path, text)
    assert not result.passed
    assert words in result.message


# Reading

@pytest.mark.parametrize("word, farads", [
    ("9.17225e-17", "9.17225e-17"), ("1.2f", "1.2e-15"), ("3e-15", "3e-15"), ("3E-15", "3e-15"),
    ("0.0027p", "2.7e-15"), ("190a", "1.9e-16"), ("1M", "1e-3"), ("1meg", "1e6"), ("1MEG", "1e6"),
    (".5n", "5e-10"), ("+2u", "2e-6"), ("1e3k", "1e6"),
])
def test_values(word, farads):
    print(f"reading {word} as {farads}")
    assert balance.value(word) == Decimal(farads)


@pytest.mark.parametrize("word", ["1.2ff", "f", "1e", "1.2.3", "inf", "nan", "1,5f", "0x10", "1 f"])
def test_unreadable_values(word):
    print(f"reading {word!r}, which is no SPICE number")
    assert balance.value(word) is None


def test_pieces_are_summed_into_nets():
    path = CASES / "balance_pieces.spice"
    print(f"reading {path.name}, where DN and INN come in pieces")
    netlist = balance.read_netlist(path, "balance_pieces")
    assert netlist.capacitance("DN", "TAIL") == Decimal("3e-15")
    assert netlist.capacitance("DN", "INN") == Decimal("1.8e-15")
    assert netlist.capacitance("INN", "VSS") == Decimal("2.7e-15")
    assert netlist.capacitance("DN", "DN") == 0 and "DN" not in netlist.neighbours("DN")
    assert netlist.nets == set(PORTS)

    print("checking it with a limit of 0 fF")
    [result] = balance.check(path, [BalanceSet("balance_pieces", "drains", PARTNERS, 0)])
    print(result.line)
    assert result.passed, result.message


# Intent

def test_passing_design(tmp_path, capsys):
    print("checking a design whose pair is balanced")
    write_design(tmp_path, intent_text())
    passed, stderr = design_check(tmp_path, capsys, [CELL])
    assert passed
    assert "balance: PASS set drains of pair_case (worst 0 fF, " in stderr
    assert "balance: 1 of 1 sets passed" in stderr


def test_failing_design(tmp_path, capsys):
    print("checking a design whose DN has a one-sided strap to VSS")
    write_design(tmp_path, intent_text(), spice(SYMMETRIC + (("DN", "VSS", "0.5"),)))
    passed, stderr = design_check(tmp_path, capsys, [CELL])
    assert not passed
    assert ("balance: FAIL set drains of pair_case: DP/DN to VSS: C(DP, VSS) = 0.19 fF but C(DN, VSS) = 0.69 fF, "
            "0.5 fF apart against a limit of 0.1 fF") in stderr


def test_cell_without_balance_is_not_a_failure(tmp_path, capsys):
    print("checking a design with one more cell that declares no [[balance]]")
    write_design(tmp_path, intent_text())
    passed, stderr = design_check(tmp_path, capsys, [CELL, "ring_cell"])
    assert passed
    assert "balance: ring_cell: nothing to compare, since intent.toml declares no [[balance]] for it" in stderr
    assert "balance: 1 of 1 sets passed; no [[balance]] for ring_cell" in stderr


RINGS_ONLY = '[[ring]]\ncell = "mirror_cell"\nname = "substrate"\nkind = "substrate"\nnet = "VSS"\nprotects = "gates"\n'


@pytest.mark.parametrize("cells", [["mirror_cell"], ["mirror_cell", "ring_cell"], None], ids=["one", "two", "unnamed"])
def test_design_without_balance_passes(tmp_path, capsys, cells):
    print(f"checking a design of cells {cells} whose intent has no [[balance]] at all, as a mirror's has none")
    write_design(tmp_path, RINGS_ONLY)
    passed, stderr = design_check(tmp_path, capsys, cells)
    assert passed
    assert "FAIL" not in stderr
    for cell in cells or []:
        assert f"balance: {cell}: nothing to compare, since intent.toml declares no [[balance]] for it" in stderr
    if cells is None:
        assert "nothing to compare, since " in stderr and "declares no [[balance]]" in stderr
    assert "balance: 0 of 0 sets passed" in stderr


@pytest.mark.parametrize("text, words", [
    (None, "no intent file"),
    ("[[ring]\ncell = ", "not valid TOML"),
    ("balance = 3\n" + RINGS_ONLY, "declares no [[balance]]"),
    ("balance = []\n" + RINGS_ONLY, "declares no [[balance]]"),
    (RINGS_ONLY.encode() + b"\xff\xfe", "not valid TOML"),
], ids=["missing", "garbled", "not_tables", "empty_array", "binary"])
def test_design_without_balance_still_needs_its_intent(tmp_path, capsys, text, words):
    print(f"checking a design of cells with no [[balance]] whose intent should fail with '{words}'")
    write_design(tmp_path, "")
    intent = tmp_path / "designs" / DESIGN / "intent.toml"
    if text is None:
        intent.unlink()
    elif isinstance(text, bytes):
        intent.write_bytes(text)
    else:
        intent.write_text(text)
    passed, stderr = design_check(tmp_path, capsys, ["mirror_cell"])
    assert not passed
    assert words in stderr
    assert "nothing to compare" not in stderr


def test_nothing_to_check_fails(tmp_path, capsys):
    print("checking a design whose only set belongs to a cell that it does not draw")
    write_design(tmp_path, intent_text())
    passed, stderr = design_check(tmp_path, capsys, ["ring_cell"])
    assert not passed
    assert "declares [[balance]] for cell pair_case, which balance_case does not draw" in stderr


def test_missing_netlist_in_design_fails(tmp_path, capsys):
    print("checking a design that was never extracted")
    write_design(tmp_path, intent_text()).unlink()
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert "run `make extract`" in stderr


def test_missing_intent_fails(tmp_path, capsys):
    print("checking a design with no intent file")
    write_design(tmp_path, "")
    (tmp_path / "designs" / DESIGN / "intent.toml").unlink()
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert "no intent file" in stderr


@pytest.mark.parametrize("text, words", [
    ("[[balance]\ncell = ", "not valid TOML"),
    ("balance = 3\n", "declares no [[balance]]"),
    (intent_text().replace("limit_ff = 0.1\n", ""), "has no limit_ff"),
    (intent_text() + "limit = 0.1\n", "unknown keys limit"),
    (intent_text(limit=-0.1), "limit_ff is -0.1, and a limit on a difference cannot be negative"),
    (intent_text(limit='"0.1"'), "limit_ff must be a number of fF"),
    (intent_text(limit="nan"), "limit_ff must be a number of fF"),
    (intent_text(limit="true"), "limit_ff must be a number of fF"),
    (intent_text(partners='[["DP", "DN"], ["DP", "INN"]]'), "DP stands in more than one pair"),
    (intent_text(partners='[["DP", "DP"]]'), "DP is paired with itself"),
    (intent_text(partners='[["DP", "DN", "INP"]]'), "is not a pair of net names"),
    (intent_text(partners='["DP", "DN"]'), "partners must be a list of pairs of nets"),
    (intent_text(partners="[]"), "names no partners"),
    (intent_text() + intent_text(), "is declared twice"),
    (intent_text().replace('"drains"', '""'), "name must be a word in quotes"),
], ids=["toml", "not_table", "no_limit", "extra_key", "negative", "string_limit", "nan_limit",
        "bool_limit", "two_pairs", "itself", "three", "flat", "empty", "twice", "no_name"])
def test_garbled_intent_fails(tmp_path, capsys, text, words):
    print(f"checking an intent that should fail with '{words}'")
    write_design(tmp_path, text)
    passed, stderr = design_check(tmp_path, capsys)
    assert not passed
    assert words in stderr
    assert "balance: FAIL" in stderr


def test_unknown_kit_fails(tmp_path, capsys):
    print("checking a design on kit nokit")
    write_design(tmp_path, intent_text())
    passed, stderr = design_check(tmp_path, capsys, kit="nokit")
    assert not passed
    assert "nokit" in stderr


def test_sets_of_several_cells_at_once_are_refused(tmp_path):
    print("handing check() sets of two cells")
    with pytest.raises(balance.IntentError, match="several cells"):
        balance.check(tmp_path / "x.spice", [BalanceSet(cell, "drains", PARTNERS, LIMIT) for cell in ("a", "b")])


# Extracted cells

def test_extracted_primitives_pass(extracted, capsys):
    print(f"checking every [[balance]] of the primitives extracted in {extracted.root}")
    cells = kit_cells(load_design(extracted.root, "primitives"), "sky130")
    passed, stderr = design_check(extracted.root, capsys, cells, design="primitives")

    # Record what the pair gives
    netlist = balance.read_netlist(extracted.root / "build" / "sky130" / "extracted" / "diffpair.spice", "diffpair")
    partner = balance.partner_map(PARTNERS)
    for first, second in PARTNERS:
        for pair in balance.comparisons(netlist, first, second, partner):
            print(f"diffpair: C({first}, {pair.net}) = {balance.figure(pair.first_value)} fF, "
                  f"C({second}, {pair.mirrored}) = {balance.figure(pair.second_value)} fF, "
                  f"{balance.figure(pair.difference)} fF apart")
    assert passed
    assert "balance: PASS set drains of diffpair (worst " in stderr
    assert "balance: PASS set partners of caparray (worst " in stderr


def test_extracted_mirror_is_not_a_pair(extracted):
    path = extracted.root / "build" / "sky130" / "extracted" / "mirror.spice"
    print("checking the mirror's IN and OUT as if they were partners, to record why its intent names none")
    [result] = balance.check(path, [BalanceSet("mirror", "in_out", (("IN", "OUT"),), LIMIT)])
    print(result.line)
    netlist = balance.read_netlist(path, "mirror")
    for net in ("IN", "OUT"):
        print(f"mirror: C({net}, VSS) = {balance.figure(netlist.capacitance(net, 'VSS') / balance.FEMTO)} fF")
    assert result.pairs and result.worst.net == "VSS"
    assert not result.passed


@pytest.mark.xfail(strict=True, reason="listed miss: the check sums coupling capacitance only, and a source bar "
                                       "narrowed and fed from one end changes resistance, not coupling")
def test_resistive_one_sided_strap_fails(extracted):
    root = extracted.root
    print("drawing the pair with its source bar narrowed and fed from its left end only")
    subprocess.run([sys.executable, str(CASES / "primitive_cases.py"), str(root), "one_sided_strap"],
                   cwd=PROJECT, check=True, stdin=subprocess.DEVNULL, timeout=600)
    (root / "tests" / "cases").mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "primitive_case.toml", root / "tests" / "cases")

    print("extracting it")
    folder = "build/cases/one_sided_strap"
    command = ["signoff", "extract", "tests/cases/primitive_case.toml", "diffpair", "-D", "case=one_sided_strap",
               "--to", f"{folder}/extracted", "--out", f"{folder}/signoff"]
    extraction = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=600)
    assert extraction.returncode == 0, f"signoff extract failed:\n{extraction.stdout}{extraction.stderr}"

    sets = [entry for entry in balance.read_intent(root / "designs" / "primitives" / "intent.toml")
            if entry.cell == "diffpair"]
    results = balance.check(root / folder / "extracted" / "diffpair.spice", sets)
    for result in results:
        print(result.line)
    assert not all(result.passed for result in results)


# Hand calculation

def test_plate_coupling_matches_hand_calculation(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    print(f"drawing a {balance_plate.SIDE_UM} um met2 plate over a met1 plate in {tmp_path}")
    config = balance_plate.main(tmp_path)
    extraction = subprocess.run(["signoff", "extract", str(config.relative_to(tmp_path)), balance_plate.CELL,
                                 "--to", "build/sky130/extracted"],
                                cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    print(extraction.stdout + extraction.stderr)
    assert extraction.returncode == 0, "signoff extract failed on the plate"
    path = tmp_path / "build" / "sky130" / "extracted" / f"{balance_plate.CELL}.spice"
    print(path.read_text())

    # Work out eps0 * eps_r * area / d
    netlist = balance.read_netlist(path, balance_plate.CELL)
    extracted = float(netlist.capacitance("A", "B") / balance.FEMTO)
    area = balance_plate.SIDE_UM ** 2
    gap = MET2_BOTTOM_UM - (MET1_BOTTOM_UM + MET1_THICKNESS_UM)
    hand = (VACUUM_PERMITTIVITY_AF_PER_UM * OXIDE_PERMITTIVITY * area / gap + PERIMETER_AF) / 1000
    ratio = extracted / hand
    print(f"plate: gap {gap:.4f} um, area {area:.0f} um2, hand {hand:.3f} fF, extracted {extracted:.3f} fF, "
          f"ratio {ratio:.3f}")
    assert abs(ratio - 1) <= HAND_TOLERANCE

    # Compare with the kit's own area figure
    kit = KIT_AREA_AF_PER_UM2 * area / 1000
    print(f"plate: kit's area figure gives {kit:.3f} fF")
    assert abs(extracted / kit - 1) <= KIT_TOLERANCE
