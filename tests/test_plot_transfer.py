"""Transfer picture from the bench's printed table"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

PROJECT = Path(__file__).resolve().parents[1]
SCRIPT = PROJECT / "doc" / "plot_transfer.py"
spec = importlib.util.spec_from_file_location("plot_transfer", SCRIPT)
plot_transfer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_transfer)

CHANGE = np.linspace(-40, 40, 9)


def bench_log(path, change, vout, tail_rows=3):
    """A run log with the table as ngspice prints it from the constant plot, past rows holding the scale alone."""
    rows = ["Index   time            change_ff       vout_mv         ", "-" * 80]
    rows += [f"{index}\t{index * 1e-10:.10e}\t{a:.10e}\t{b:.10e}\t" for index, (a, b) in enumerate(zip(change, vout))]
    rows += [f"{index}\t{index * 1e-8:.10e}\t\t\t\t\t" for index in range(len(change), len(change) + tail_rows)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\nsensitivity_mv_per_ff = 9.88\n" + "\n".join(rows) + "\n\nNote: Simulation executed\n")
    return path


def corner_folder(root, corners):
    for name, vout in corners.items():
        bench_log(root / "spec" / "transfer" / f"{name}_cload_5e-13_fs_100000" / "run.log", CHANGE, vout)
    return root


def test_compression_by_hand(tmp_path):
    # A converter that compresses as x (1 - k x^2) deviates by k x (1 - x^2) at full scale 1
    k = 0.001
    x = CHANGE / 40
    vout = 400 * x * (1 - k * x ** 2)
    print("reading a compressing transfer of 9 points")
    change, read = plot_transfer.read_points(bench_log(tmp_path / "run.log", CHANGE, vout))
    assert np.allclose(change, CHANGE) and np.allclose(read, vout)
    worst = np.abs(plot_transfer.deviation(change, read)).max()
    span = 2 * 400 * (1 - k)
    hand = 400 * k * max(abs(point * (1 - point ** 2)) for point in x) / span * 100
    assert worst == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_bend_either_way(tmp_path, sign):
    # An even bend of either sign gives the same largest deviation
    vout = 10 * CHANGE + sign * 0.02 * (CHANGE / 40) ** 2
    print(f"reading an even bend of sign {sign}")
    change, read = plot_transfer.read_points(bench_log(tmp_path / "run.log", CHANGE, vout))
    assert np.abs(plot_transfer.deviation(change, read)).max() == pytest.approx(0.02 / 800 * 100, rel=1e-4)


def test_picture_of_every_corner(tmp_path):
    folder = corner_folder(tmp_path / "sim", {"tt": 10 * CHANGE, "ss_hot": 9 * CHANGE + 0.01 * (CHANGE / 40) ** 3})
    target = tmp_path / "transfer.svg"
    print("drawing two corners")
    run = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(target)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    picture = target.read_text()
    assert picture.startswith("<svg") and "ss_hot" in picture and "tt" in picture
    assert "ss_hot: 9 points" in run.stdout


BROKEN = {
    "no_table": "sensitivity_mv_per_ff = 9.88\n",
    "garbled_row": ("Index   time            change_ff       vout_mv\n" + "-" * 80 + "\n"
                    "0\t0.0\t-4.0e+01\t-3.9e+02\n1\t1e-10\t-3.0e+01\tnan-ish\n2\t2e-10\t0\t0\n"),
    "not_finite": ("Index   time            change_ff       vout_mv\n" + "-" * 80 + "\n"
                   "0\t0.0\t-40\t-400\n1\t1e-10\t0\tnan\n2\t2e-10\t40\t400\n"),
    "too_few": "Index   time            change_ff       vout_mv\n" + "-" * 80 + "\n0\t0.0\t-40\t-400\n1\t1e-10\t40\t400\n",
    "not_rising": ("Index   time            change_ff       vout_mv\n" + "-" * 80 + "\n"
                   "0\t0.0\t-40\t-400\n1\t1e-10\t40\t400\n2\t2e-10\t0\t0\n"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_log_fails(tmp_path, case):
    log = tmp_path / "run.log"
    log.write_text(BROKEN[case])
    print(f"reading a broken log: {case}")
    with pytest.raises(plot_transfer.TransferError):
        plot_transfer.read_points(log)


def test_missing_log_and_folder_fail(tmp_path):
    print("reading a missing log and an empty folder")
    with pytest.raises(plot_transfer.TransferError, match="no such bench log"):
        plot_transfer.read_points(tmp_path / "absent.log")
    target = tmp_path / "transfer.svg"
    target.write_text("old picture")
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "empty"), str(target)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "no spec/transfer" in run.stderr
    assert target.read_text() == "old picture"


def test_corners_on_other_points_fail(tmp_path):
    folder = corner_folder(tmp_path / "sim", {"tt": 10 * CHANGE})
    bench_log(folder / "spec" / "transfer" / "ss_hot_cload_5e-13" / "run.log", CHANGE * 0.5, 10 * CHANGE)
    print("drawing corners run on different points")
    with pytest.raises(plot_transfer.TransferError, match="differ"):
        plot_transfer.plot(folder, tmp_path / "transfer.svg")
