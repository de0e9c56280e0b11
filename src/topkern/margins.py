"""Mirror headroom over the kernels."""

import argparse
import math
import re
import sys
from pathlib import Path

from topkern.benches import CALIBRATED
from topkern.post import MIRROR_HEADING, MirrorRow
from topkern.records import NUMBER, PostError

DEVICES = "engine_op_devices.txt"
KERNELS = tuple(range(1, len(CALIBRATED) + 1))
DESCRIPTION = "headroom margin of each NMOS mirror at the kernel of its smallest current"


def number(text, path, line_number, what):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise PostError(f"{path}:{line_number}: {what} {text!r} is not a number")
    return float(text)


def read_run(path):
    """Kernel, corner and mirror rows of one engine_op run's device table."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = path.read_text().splitlines()
    facts = {}
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("kernel", "corner"):
            facts[fields[0]] = (fields[1], line_number)
    for key in ("kernel", "corner"):
        if key not in facts:
            raise PostError(f"{path} gives no {key}")
    text, line_number = facts["kernel"]
    if not re.fullmatch(r"\d+", text):
        raise PostError(f"{path}:{line_number}: kernel {text!r} is not a whole number")
    kernel = int(text)
    corner = facts["corner"][0]
    if corner == "-":
        raise PostError(f"{path} was written outside signoff, so its corner is unknown")

    # Read the mirror section up to its blank line
    if MIRROR_HEADING not in lines:
        raise PostError(f"{path} has no mirror section ({MIRROR_HEADING!r})")
    start = lines.index(MIRROR_HEADING) + 1
    rows = []
    for line_number, line in enumerate(lines[start:], start + 1):
        fields = line.split()
        if not fields:
            break
        if len(fields) != 7:
            raise PostError(f"{path}:{line_number}: cannot read {line.strip()!r}")
        diode, cascode, net, margin, difference, current, vsat = fields
        rows.append(MirrorRow(
            diode, None if cascode == "-" else cascode, net,
            None if margin == "-" else number(margin, path, line_number, "margin"),
            number(difference, path, line_number, "V_DS difference"),
            number(current, path, line_number, "diode current"),
            None if vsat == "-" else number(vsat, path, line_number, "saturation voltage")))
    if not rows:
        raise PostError(f"{path}: the mirror section is empty")
    return kernel, corner, rows


def smallest_current(runs):
    """Each mirror's row at the kernel where its diode current is smallest; runs maps a kernel to its rows."""
    if not runs:
        raise PostError("no runs to pick from")
    by_kernel = {kernel: {row.diode: row for row in rows} for kernel, rows in runs.items()}
    names = None
    for kernel, rows in sorted(by_kernel.items()):
        if names is None:
            names, first = list(rows), kernel
        elif set(rows) != set(names):
            raise PostError(f"kernel {kernel} has the mirrors {sorted(rows)}, kernel {first} has {sorted(names)}")
    picks = {}
    for name in names:
        kernel = min(by_kernel, key=lambda index: (by_kernel[index][name].diode_na, index))
        picks[name] = (kernel, by_kernel[kernel][name])
    return picks


def worst(picks):
    """Smallest margin and largest V_DS difference over the picked rows, each with its mirror and kernel."""
    judged = [(name, kernel, row) for name, (kernel, row) in picks.items() if row.margin_mv is not None]
    if not judged:
        raise PostError("no mirror has a diode-side cascode, so the headroom margin has no value")
    low = min(judged, key=lambda item: (item[2].margin_mv, item[0]))
    wide = min(((name, kernel, row) for name, (kernel, row) in picks.items()),
               key=lambda item: (-item[2].vds_difference_mv, item[0]))
    return {"nmos_margin_min_mv": (low[2].margin_mv, low[0], low[1]),
            "nmos_vds_diff_max_mv": (wide[2].vds_difference_mv, wide[0], wide[1])}


def gather(folders):
    """Runs under the folders by corner and kernel; every corner must hold each of kernels 1 to 4 once."""
    corners = {}
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise PostError(f"{folder} is not a folder")
        found = sorted(folder.rglob(DEVICES))
        if not found:
            raise PostError(f"{folder} holds no {DEVICES}")
        for path in found:
            kernel, corner, rows = read_run(path)
            if kernel not in KERNELS:
                raise PostError(f"{path} is a run of kernel {kernel}, not one of {KERNELS[0]} to {KERNELS[-1]}")
            runs = corners.setdefault(corner, {})
            if kernel in runs:
                raise PostError(f"corner {corner} has two runs of kernel {kernel}, the second in {path}")
            runs[kernel] = rows
    for corner, runs in corners.items():
        missing = [kernel for kernel in KERNELS if kernel not in runs]
        if missing:
            raise PostError(f"corner {corner} has no run of kernel {', '.join(map(str, missing))}")
    return corners


def arguments(parser):
    parser.add_argument("folders", nargs="+", help="folders holding the engine_op runs of kernels 1 to 4")


def run(args):
    try:
        results = {}
        for corner, runs in gather(args.folders).items():
            picks = smallest_current(runs)
            results[corner] = (picks, worst(picks))
    except (PostError, OSError) as error:
        print(f"topkern margins: {error}", file=sys.stderr)
        return 1

    # Print each mirror at its smallest current, then the worst per corner
    for corner, (picks, figures) in results.items():
        for name, (kernel, row) in picks.items():
            margin = "none" if row.margin_mv is None else f"{row.margin_mv:.2f} mV"
            print(f"margins {corner}: {name} at kernel {kernel} ({row.diode_na:.4g} nA): margin {margin}, "
                  f"V_DS difference {row.vds_difference_mv:.2f} mV")
        for figure, (value, name, kernel) in figures.items():
            print(f"margins {corner}: {figure} = {value:.2f} ({name}, kernel {kernel})")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m topkern.margins", description=DESCRIPTION)
    arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
