"""Transfer curve of the converter and its deviation from the end-point line"""
# Run from the project folder after the transfer bench, for example:
#   signoff sim doc/cvc_sky130/study.toml transfer --schematic --out build/study/transfer
#   python3 doc/plot_transfer.py build/study/transfer doc/cvc_sky130/transfer.svg

import re
import sys
from pathlib import Path

import numpy as np

ROW = re.compile(r"^\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
COLOURS = ["#1f4e9c", "#c0392b", "#27894a", "#8e44ad", "#d35400", "#2c3e50", "#7f8c8d", "#b7950b"]
WIDTH, HEIGHT, MARGIN = 760, 300, 70


class TransferError(ValueError):
    pass


def read_points(log):
    """The sensor change in fF and the output in mV that the transfer bench printed, in order."""
    log = Path(log)
    if not log.is_file():
        raise TransferError(f"{log}: no such bench log")
    lines = log.read_text(errors="replace").splitlines()
    heads = [index for index, line in enumerate(lines) if line.split()[1:4] == ["time", "change_ff", "vout_mv"]]
    if not heads:
        raise TransferError(f"{log}: no table of change_ff and vout_mv; was it written by benches/sky130/transfer.sp?")
    points = []
    for line in lines[heads[0] + 2:]:
        if not line.strip() or line.startswith("Index") or line.startswith("-"):
            continue
        words = line.split()
        if len(words) == 2 and words[0].isdigit():
            # Rows past the last point hold the scale alone
            continue
        match = ROW.match(line)
        if match is None:
            break
        try:
            points.append((float(match.group(2)), float(match.group(3))))
        except ValueError:
            raise TransferError(f"{log}: cannot read the row '{line.strip()}'") from None
    if len(points) < 3:
        raise TransferError(f"{log}: {len(points)} points, fewer than the three that a line and its deviation need")
    change, vout = np.array(points).T
    if not np.all(np.isfinite(vout)):
        raise TransferError(f"{log}: an output that is not a finite number")
    if np.any(np.diff(change) <= 0):
        raise TransferError(f"{log}: the sensor change does not rise from row to row")
    return change, vout


def deviation(change, vout):
    """Deviation from the line through the end points, as a share of the span in percent."""
    slope = (vout[-1] - vout[0]) / (change[-1] - change[0])
    line = vout[0] + slope * (change - change[0])
    span = abs(vout[-1] - vout[0])
    if span == 0:
        raise TransferError("the output does not move over the sensor change")
    return (vout - line) / span * 100


def corners(folder):
    """Each corner's run log of the transfer bench below a signoff sim output folder, by corner."""
    folder = Path(folder)
    logs = sorted((folder / "spec" / "transfer").glob("*/run.log"))
    if not logs:
        raise TransferError(f"{folder}: no spec/transfer/*/run.log; run signoff sim ... transfer --out {folder}")
    return {log.parent.name.split("_cload")[0]: log for log in logs}


def panel(x, curves, title, unit, top):
    """One plot of several curves as SVG elements, with its axes scaled to fit them all."""
    low = min(float(values.min()) for _, values in curves)
    high = max(float(values.max()) for _, values in curves)
    if high == low:
        low, high = low - 1, high + 1
    pad = (high - low) * 0.08
    low, high = low - pad, high + pad
    left, right = MARGIN, WIDTH - 20
    bottom = top + HEIGHT - 40

    def place(change, value):
        return (left + (change - x[0]) / (x[-1] - x[0]) * (right - left),
                bottom - (value - low) / (high - low) * (bottom - top - 20))

    parts = [f'<text x="{left}" y="{top + 10}" font-size="14">{title}</text>',
             f'<line x1="{left}" y1="{bottom}" x2="{right}" y2="{bottom}" stroke="black"/>',
             f'<line x1="{left}" y1="{top + 20}" x2="{left}" y2="{bottom}" stroke="black"/>']

    # Label the axes at their ends and at zero
    for value in (low + pad, 0.0, high - pad):
        if low <= value <= high:
            _, height = place(x[0], value)
            parts.append(f'<text x="{left - 6}" y="{height + 4}" font-size="11" text-anchor="end">{value:.3g}</text>')
            parts.append(f'<line x1="{left}" y1="{height}" x2="{right}" y2="{height}" stroke="#dddddd"/>')
    for change in (x[0], 0.0, x[-1]):
        where, _ = place(change, low)
        parts.append(f'<text x="{where}" y="{bottom + 16}" font-size="11" text-anchor="middle">{change:g} fF</text>')
    parts.append(f'<text x="14" y="{(top + bottom) / 2}" font-size="11" '
                 f'transform="rotate(-90 14 {(top + bottom) / 2})" text-anchor="middle">{unit}</text>')

    # Draw each corner's curve with its points
    for index, (name, values) in enumerate(curves):
        colour = COLOURS[index % len(COLOURS)]
        path = " L ".join(f"{place(a, b)[0]:.1f} {place(a, b)[1]:.1f}" for a, b in zip(x, values))
        parts.append(f'<path d="M {path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        for a, b in zip(x, values):
            where, height = place(a, b)
            parts.append(f'<circle cx="{where:.1f}" cy="{height:.1f}" r="2.5" fill="{colour}"/>')
        parts.append(f'<text x="{right - 150}" y="{top + 30 + 14 * index}" font-size="11" fill="{colour}">{name}</text>')
    return parts


def plot(folder, target):
    curves, deviations, scale = [], [], None
    for name, log in corners(folder).items():
        change, vout = read_points(log)
        if scale is not None and not np.allclose(change, scale):
            raise TransferError(f"{log}: its sensor changes differ from the other corners'")
        scale = change
        curves.append((name, vout))
        deviations.append((name, deviation(change, vout)))
        print(f"plot_transfer: {name}: {len(change)} points, largest deviation "
              f"{np.abs(deviations[-1][1]).max():.5f} % of the span", flush=True)
    body = panel(scale, curves, "Differential output against the sensor change", "mV", 10)
    body += panel(scale, deviations, "Deviation from the end-point line", "% of span", HEIGHT + 20)
    svg = (f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{2 * HEIGHT + 30}" '
           f'font-family="sans-serif">\n<!-- Generated by doc/plot_transfer.py from the transfer bench\'s run logs -->\n'
           f'<rect width="100%" height="100%" fill="white"/>\n' + "\n".join(body) + "\n</svg>\n")

    # Write through a temporary file, so that a failed run leaves the old picture whole
    target = Path(target)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(svg)
    partial.replace(target)
    print(f"plot_transfer: wrote {target}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_transfer.py SIGNOFF_SIM_FOLDER PICTURE.svg")
    try:
        plot(sys.argv[1], sys.argv[2])
    except TransferError as error:
        sys.exit(f"plot_transfer: error: {error}")
