"""Mirror headroom over the kernels."""

import argparse
import math
import re
import sys
from pathlib import Path

from topkern.benches import CALIBRATED
from topkern.post import COPY_HEADING, MIRROR_HEADING, CopyRow, MirrorRow
from topkern.records import NUMBER, PostError

DEVICES = "engine_op_devices.txt"
KERNELS = tuple(range(1, len(CALIBRATED) + 1))
DESCRIPTION = ("headroom margin of each NMOS mirror at the kernel of its smallest current, and the spread of "
               "each copy's gain over the corners against its tt value")

# The corner that the calibration runs at, against which every copy's gain is judged
REFERENCE_CORNER = "tt"
GAIN_SPREAD_MAX_PCT = 0.3


def number(text, path, line_number, what):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise PostError(f"{path}:{line_number}: {what} {text!r} is not a number")
    return float(text)


def section(path, lines, heading, width, what):
    """Line numbers and fields of one section of a device table, from its heading up to its blank line."""
    if heading not in lines:
        raise PostError(f"{path} has no {what} section ({heading!r})")
    start = lines.index(heading) + 1
    found = []
    for line_number, line in enumerate(lines[start:], start + 1):
        fields = line.split()
        if not fields:
            break
        if len(fields) != width:
            raise PostError(f"{path}:{line_number}: cannot read {line.strip()!r}")
        found.append((line_number, fields))
    if not found:
        raise PostError(f"{path}: the {what} section is empty")
    return found


def read_copies(path, lines):
    """Copy rows of one device table's copy section."""
    rows = []
    for line_number, (copy, mirror, top, gain, margin, output, vds, vsat) in section(path, lines, COPY_HEADING, 8,
                                                                                     "copy"):
        rows.append(CopyRow(copy, mirror, top, None if gain == "-" else number(gain, path, line_number, "gain"),
                            number(margin, path, line_number, "stack margin"),
                            number(output, path, line_number, "output voltage"),
                            number(vds, path, line_number, "V_DS"),
                            number(vsat, path, line_number, "saturation voltage")))
    return rows


def read_run(path, copies=False):
    """Kernel, corner and mirror rows of one engine_op run's device table, and its copy rows where asked."""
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
    rows = []
    for line_number, (diode, cascode, net, margin, difference, current, vsat) in section(path, lines, MIRROR_HEADING,
                                                                                         7, "mirror"):
        rows.append(MirrorRow(
            diode, None if cascode == "-" else cascode, net,
            None if margin == "-" else number(margin, path, line_number, "margin"),
            number(difference, path, line_number, "V_DS difference"),
            number(current, path, line_number, "diode current"),
            None if vsat == "-" else number(vsat, path, line_number, "saturation voltage")))
    if copies:
        return kernel, corner, rows, read_copies(path, lines)
    return kernel, corner, rows


def gain_spread(gains, reference=REFERENCE_CORNER, corners=None):
    """Largest move of a copy's gain from its value at the reference corner, in percent, and that corner.

    gains maps each corner to the copy's gain; every corner of corners, and the reference, must be there.
    """
    wanted = set(corners or gains) | {reference}
    missing = sorted(wanted - set(gains))
    if missing:
        raise PostError(f"no gain at {', '.join(missing)}")
    base = gains[reference]
    if not math.isfinite(base) or base == 0:
        raise PostError(f"the gain at {reference} is {base}, so the spread has no value")
    moves = [(abs(gains[corner] / base - 1) * 100, corner) for corner in sorted(wanted) if corner != reference]
    if not moves:
        raise PostError(f"no corner besides {reference} to judge the gain against")
    return max(moves, key=lambda item: (item[0], item[1]))


def spreads(copy_runs, corners=None):
    """Each kernel's copies with the spread of their gains over the corners, and the worst copy of each kernel.

    copy_runs maps a corner to a kernel to that run's copy rows.
    """
    by_kernel = {}
    for corner, runs in copy_runs.items():
        for kernel, rows in runs.items():
            for row in rows:
                if row.gain is not None:
                    by_kernel.setdefault(kernel, {}).setdefault(row.copy, {})[corner] = row.gain
    if not by_kernel:
        raise PostError("no copy gains to judge")
    found = {}
    for kernel, copies in sorted(by_kernel.items()):
        table = {}
        for copy, gains in copies.items():
            try:
                table[copy] = gain_spread(gains, corners=corners or list(copy_runs))
            except PostError as error:
                raise PostError(f"kernel {kernel}, {copy}: {error}") from None
        worst_copy = min(table, key=lambda name: (-table[name][0], name))
        found[kernel] = (table, worst_copy)
    return found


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


def gather(folders, copies=None):
    """Runs under the folders by corner and kernel; every corner must hold each of kernels 1 to 4 once.

    Where copies is a dict, it is filled with each corner's copy rows by kernel.
    """
    corners = {}
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise PostError(f"{folder} is not a folder")
        found = sorted(folder.rglob(DEVICES))
        if not found:
            raise PostError(f"{folder} holds no {DEVICES}")
        for path in found:
            if copies is None:
                kernel, corner, rows = read_run(path)
            else:
                kernel, corner, rows, copy_rows = read_run(path, copies=True)
                copies.setdefault(corner, {})[kernel] = copy_rows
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
    parser.add_argument("--corners", help="comma-separated corners that must all be present, tt among them")


def run(args):
    try:
        results = {}
        copy_runs = {}
        for corner, runs in gather(args.folders, copies=copy_runs).items():
            picks = smallest_current(runs)
            results[corner] = (picks, worst(picks))
        corners = args.corners.split(",") if args.corners else None
        if corners:
            missing = [corner for corner in corners if corner not in copy_runs]
            if missing:
                raise PostError(f"no runs at {', '.join(missing)}")
        gains = spreads(copy_runs, corners)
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

    # Each copy's gain spread over the corners against tt, kernel by kernel
    for kernel, (table, worst_copy) in gains.items():
        for copy, (spread, corner) in table.items():
            print(f"margins kernel {kernel}: {copy} gain spread {spread:.3f}% (farthest at {corner})")
        spread, corner = table[worst_copy]
        verdict = "within" if spread <= GAIN_SPREAD_MAX_PCT else "beyond"
        print(f"margins kernel {kernel}: copy_gain_spread_max_pct = {spread:.3f} ({worst_copy} at {corner}), "
              f"{verdict} {GAIN_SPREAD_MAX_PCT:g}%")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m topkern.margins", description=DESCRIPTION)
    arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
