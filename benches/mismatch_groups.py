"""Mismatch of kernel 1 by device group."""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from topkern import kernel
from topkern.kernel_bench import POINTS, T_TOLERANCE, read_calibration, read_sweep, tag_figures
from topkern.kernels_run import one_kernel, spiceinit
from topkern.post import PostError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mismatch.sp"
LIMITS = ROOT / "signoff" / "gabor_row.limits.toml"
CELLS = ("gabor_engine", "gabor_bias", "gabor_row16")
TAG = "k1"
TAPS = "taps.txt"

# Devices and replica chains of the model in each group
MODEL = {"all": None, "core": ["MR", "M1", "M2", "M3"], "out": ["PR", "PO"], "p1": ["P1", "P1C"],
         "n1": ["N1D", "N1L", "N1R"], "n1d": ["N1D"], "n1lr": ["N1L", "N1R"], "p2": ["P2", "P2L", "P2R"],
         "p3": ["P3", "P3C"], "n3": ["N3D", "N3SA", "N3SB"], "cascodes": [], "rest": [],
         "bias": ["IR", "I1", "I2", "I3"]}

# One core line's devices in gabor_bias (R, G1, G2 or G3), and a series unit's suffix
LINE = r"(?:R|G[123])"
UNIT = r"(?:S\d+)?"

# Device groups: cell and pattern of the instance names whose mismatch stays on
GROUPS = {
    "none": [],
    "all": [("gabor_engine", r".*"), ("gabor_bias", r".*")],
    "core": [("gabor_engine", r"M[R123]")],
    "out": [("gabor_engine", r"P[RO]")],
    "p1": [("gabor_engine", r"P1C?")],
    "n1": [("gabor_engine", r"N1[DLR](S\d+)?")],
    "n1d": [("gabor_engine", r"N1D(S\d+)?")],
    "n1lr": [("gabor_engine", r"N1[LR](S\d+)?")],
    "p2": [("gabor_engine", r"P2[LR]?")],
    "p3": [("gabor_engine", r"P3C?")],
    "n3": [("gabor_engine", r"N3(D|SA|SB)(S\d+)?")],
    "cascodes": [("gabor_engine", r".*K")],
    "rest": [("gabor_engine", r"NB|SW|PU|INV[NP]")],
    "bias": [("gabor_bias", r".*")],

    # Both servo forms
    "replicas": [("gabor_bias", rf"{LINE}((A\d+|D){UNIT}|K)")],
    "replica_mirrors": [("gabor_bias", rf"{LINE}[PC](\d+{UNIT}|K)")],
    "servo_gates": [("gabor_bias", rf"{LINE}[GZ]")],
    "references": [("gabor_bias", r"B.*|S.*|X\d+|Y\d+|CA|CF|NE|NS|PG|PH|MU|MT|MS")],

    # The mirror servo alone
    "servo_mirrors": [("gabor_bias", rf"{LINE}(N|NK|M|MK)")],
    "servo_copies": [("gabor_bias", rf"{LINE}I")],
    "servo_pullups": [("gabor_bias", rf"{LINE}JK?")],
}

# Group sets, and gabor_bias's own groups for each servo form with the device that marks it
ENGINE_GROUPS = ["core", "out", "p1", "n1", "n1d", "n1lr", "p2", "p3", "n3", "cascodes", "rest"]
FORMS = {
    "mirror": ("RNK", ["servo_mirrors", "servo_copies", "servo_pullups", "servo_gates", "replicas",
                       "replica_mirrors", "references"]),
    "diode": ("RD", ["replicas", "replica_mirrors", "servo_gates", "references"]),
}
SETS = ("engine-groups", "bias-groups")
DEFAULT = ["all", "bias", "bias-groups", "engine-groups"]


def report(text):
    print(text, file=sys.stderr, flush=True)


def devices(text, cell):
    """Instance names of the kit devices in one subcircuit."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise PostError(f"no subcircuit {cell}")
    return re.findall(r"^X(\S+)\s.*\bsg13_lv_[np]mos\b", body.group(0), re.M)


def read_cells(cells):
    texts = {}
    for cell in CELLS:
        path = Path(cells) / f"{cell}.spice"
        if not path.is_file():
            raise PostError(f"{path} is missing")
        texts[cell] = path.read_text()
    return texts


def servo_form(cells):
    """The servo form of gabor_bias, from the device that marks it."""
    path = Path(cells) / "gabor_bias.spice"
    names = devices(read_cells(cells)["gabor_bias"], "gabor_bias")
    found = [form for form, (marker, _) in FORMS.items() if marker in names]
    if len(found) != 1:
        markers = " or ".join(marker for marker, _ in FORMS.values())
        raise PostError(f"{path}: no single servo form (it should hold exactly one of {markers})")
    return found[0]


def bias_groups(cells):
    """gabor_bias's own groups for its servo form, once each of its devices is in exactly one of them."""
    path = Path(cells) / "gabor_bias.spice"
    names = devices(read_cells(cells)["gabor_bias"], "gabor_bias")
    form = servo_form(cells)
    counts = {name: 0 for name in names}
    for group in FORMS[form][1]:
        for _, pattern in GROUPS[group]:
            for name in names:
                if re.fullmatch(pattern, name):
                    counts[name] += 1
    outside = [name for name, count in counts.items() if count == 0]
    doubled = [name for name, count in counts.items() if count > 1]
    if outside or doubled:
        raise PostError(f"{path}: the {form} servo's groups leave out {', '.join(outside) or 'no device'} "
                        f"and count twice {', '.join(doubled) or 'no device'}")
    return FORMS[form][1]


def form_label(cells):
    """The servo form for the printed summary; cells of an older form are labelled, not refused."""
    try:
        return f"{servo_form(cells)} servo"
    except PostError:
        return "servo of no known form"


def expand(names, cells):
    """Group names with the sets written out, each once, in order."""
    found = []
    for name in names:
        if name == "engine-groups":
            found += ENGINE_GROUPS
        elif name == "bias-groups":
            found += bias_groups(cells)
        else:
            found.append(name)
    return list(dict.fromkeys(found))


def netlist(cells, group):
    """The three cells in one file, with mismatch off (mm_ok=0) on every device outside the group."""
    texts = read_cells(cells)
    kept = set()
    for cell, pattern in GROUPS[group]:
        found = [(cell, name) for name in devices(texts[cell], cell) if re.fullmatch(pattern, name)]
        if not found:
            raise PostError(f"group {group} matches no device of {cell}")
        kept.update(found)

    # Mark each device line of the two leaf cells
    for cell in CELLS[:2]:
        lines = []
        for line in texts[cell].splitlines():
            match = re.match(r"^X(\S+)\s.*\bsg13_lv_[np]mos\b", line)
            if match and (cell, match.group(1)) not in kept:
                line += " mm_ok=0"
            lines.append(line)
        texts[cell] = "\n".join(lines)
    return "\n".join(texts[cell] for cell in CELLS) + "\n", sorted(kept)


def read_corner(name, limits=LIMITS):
    """One corner of the specification: process, supply, temperature, passives and parameters."""
    path = Path(limits)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path}: {error}") from None
    corners = {entry.get("name"): entry for entry in table.get("corner", [])}
    if name not in corners:
        raise PostError(f"{path} has no corner {name} (it has {', '.join(map(str, corners)) or 'none'})")
    entry = corners[name]
    missing = [key for key in ("process", "vdd", "temp") if key not in entry]
    if missing:
        raise PostError(f"{path}: corner {name} has no {', '.join(missing)}")
    if entry["process"] not in ("tt", "ss", "ff"):
        raise PostError(f"{path}: corner {name} has process {entry['process']}, not tt, ss or ff")
    for part in ("res", "cap", "hbt"):
        entry.setdefault(part, "typ")
        if entry[part] not in ("typ", "bcs", "wcs"):
            raise PostError(f"{path}: corner {name} has {part} {entry[part]}, not typ, bcs or wcs")
    return entry


def header(seed, corner):
    """The kit's mismatch sections of one corner, as sign-off writes them for a sample, with one seed."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}_mismatch", "MOShv": f"mos_{process}_mismatch",
                "RES": f"res_{corner['res']}_mismatch", "CAP": f"cap_{corner['cap']}_mismatch",
                "HBT": f"hbt_{corner['hbt']}_mismatch", "DIO": f"dio_{process}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def write_taps(path, taps):
    lines = [f"tap{TAG}_{pixel:02d} = {value:.9e}" for pixel, value in enumerate(taps)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_taps(path):
    """The 16 taps of one run, one line each; a missing, garbled or doubled line fails."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    taps = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"tap{TAG}_(\d\d) = (\S+)", line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value) or int(match.group(1)) >= kernel.PIXELS:
            raise PostError(f"{path}:{number}: cannot read {line.strip()!r}")
        pixel = int(match.group(1))
        if pixel in taps:
            raise PostError(f"{path}:{number}: tap {pixel} is written twice")
        taps[pixel] = value
    missing = [str(pixel) for pixel in range(kernel.PIXELS) if pixel not in taps]
    if missing:
        raise PostError(f"{path} has no line for tap {', '.join(missing)}")
    return [taps[pixel] for pixel in range(kernel.PIXELS)]


def sweep_taps(path, entry):
    """Taps of kernel 1 from a run's sweep, which must hold each point that the taps use once."""
    path = Path(path)
    sweep = read_sweep(path)
    for t in POINTS:
        count = int(np.sum(np.abs(sweep[:, 0] - t) <= T_TOLERANCE))
        if count > 1:
            raise PostError(f"{path} holds {count} points at t = {t:g}")
    return [float(value) for value in tag_figures(TAG, sweep, entry, path.name)["taps"]]


def one_run(out, cells, entry, corner, group, seed, simulate=True):
    """Taps of kernel 1 for one group and one seed; reuses a finished run of the same netlist and header."""
    folder = Path(out).resolve() / group / f"seed{seed}"
    result = folder / TAPS
    text, _ = netlist(cells, group)
    models = header(seed, corner)
    same = all((folder / name).is_file() and (folder / name).read_text() == wanted
               for name, wanted in (("cells.spice", text), ("header.spice", models)))
    if same and result.is_file():
        return read_taps(result)
    if not simulate:
        raise PostError(f"{result} is missing or was run on other cells or models")

    # Run afresh in an emptied folder
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (result, folder / f"kernels_{TAG}.txt"):
        stale.unlink(missing_ok=True)
    (folder / "cells.spice").write_text(text)
    (folder / "header.spice").write_text(models)
    spiceinit(folder)
    one_kernel(TAG, entry, folder, folder / "header.spice", folder / "cells.spice", lambda line: None, deck=DECK)
    write_taps(result, sweep_taps(folder / f"kernels_{TAG}.txt", entry))
    return read_taps(result)


def run_all(out, cells, entry, corner, groups, seeds, jobs, simulate=True):
    """Taps of every group and seed, jobs at once, each ngspice on one thread."""
    work = [(group, seed) for group in groups for seed in seeds[group]]
    taps = {group: {} for group in groups}
    failed = []

    def task(item):
        group, seed = item
        try:
            return group, seed, one_run(out, cells, entry, corner, group, seed, simulate), None
        except (PostError, OSError) as error:
            return group, seed, None, str(error)

    with ThreadPoolExecutor(jobs) as pool:
        for done, (group, seed, found, error) in enumerate(pool.map(task, work), 1):
            if error:
                failed.append((group, seed))
                report(f"mismatch_groups: {corner['name']}: {done}/{len(work)} {group} seed {seed} failed: {error}")
                continue
            taps[group][seed] = np.array(found)
            report(f"mismatch_groups: {corner['name']}: {done}/{len(work)} {group} seed {seed}: "
                   f"{kernel.snr_db(taps[group][seed], ideal(entry)):.2f} dB")
    return taps, failed


def ideal(entry):
    return kernel.ideal_kernel(kernel.coefficients(entry["lambda"], entry["omega"], entry["c"]))


def mean_and_error(values):
    """Mean and its standard error; a single value has no standard error."""
    error = float(np.std(values, ddof=1) / np.sqrt(len(values))) if len(values) > 1 else None
    return float(np.mean(values)), error


def summary(taps, entry):
    """Mean error energy of each group against the mismatch-free run and against the ideal, over sum ideal^2."""
    if not taps.get("none"):
        raise PostError("the mismatch-free run (group none) is missing, so no group can be judged")
    target = ideal(entry)
    signal = float(np.sum(target ** 2))
    nominal = next(iter(taps["none"].values()))
    rows = {}
    for group, runs in taps.items():
        if not runs:
            continue
        found = np.array(list(runs.values()))
        against_nominal = np.sum((found - nominal) ** 2, axis=1) / signal
        against_ideal = np.sum((found - target) ** 2, axis=1) / signal
        row = {"samples": len(found)}
        row["nominal"], row["nominal_error"] = mean_and_error(against_nominal)
        row["ideal"], row["ideal_error"] = mean_and_error(against_ideal)
        row["median_snr_db"] = float(np.median(-10.0 * np.log10(against_ideal)))
        rows[group] = row
    return rows


def model_energy(record, calibration, temp_c):
    """The model's mean error energy over sum ideal^2 for each group, for a sizing record or the first rule."""
    import tempfile

    from topkern import mismatch, sizing
    from topkern.process import load_kit

    with tempfile.TemporaryDirectory() as folder:
        path = sizing.write_first(Path(folder) / "engine.toml") if record == "first" else record
        sizes = kernel.engine_sizes(path)
    net = mismatch.kernel1_network(calibration)
    found = mismatch.budget(net, sizes, load_kit(), temp_c)
    terms = {**found.devices, **found.chains}
    energy = {group: sum(terms[name] for name in (names if names is not None else terms)) / found.signal
              for group, names in MODEL.items()}

    # Add the servos to gabor_bias and the row; their terms share the chains' names, so they are summed apart
    servos = sum(found.servos.values()) / found.signal
    energy["bias"] += servos
    energy["all"] += servos + found.systematic / found.signal
    return energy


def table(rows):
    """The summary as text, a line a group."""

    def shown(value, width, digits=5):
        return f"{'-':>{width}s}" if value is None else f"{value:{width}.{digits}f}"

    lines = [f"{'group':16s} {'samples':>7s} {'E/S none':>9s} {'error':>8s} {'E/S ideal':>9s} {'error':>8s} "
             f"{'model':>8s} {'median dB':>9s}"]
    for group, row in rows.items():
        lines.append(f"{group:16s} {row['samples']:7d} {shown(row['nominal'], 9)} {shown(row['nominal_error'], 8)} "
                     f"{shown(row['ideal'], 9)} {shown(row['ideal_error'], 8)} {shown(row.get('model'), 8)} "
                     f"{shown(row['median_snr_db'], 9, 2)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner of the limits file: tt, ss_hot or ff_cold")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file that holds the corners")
    parser.add_argument("--cells", default="cells", help="folder of gabor_engine, gabor_bias and gabor_row16")
    parser.add_argument("--calibration", default="design/calibration.toml")
    parser.add_argument("--out", default="build/mismatch_groups", help="folder of the runs; each corner has its own")
    parser.add_argument("--seeds", type=int, default=30, help="seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help="summarise the finished runs only")
    parser.add_argument("--record", default="design/engine.toml",
                        help="sizing record for the model's figures, or first for the first sizing rule")
    parser.add_argument("groups", nargs="*", default=DEFAULT,
                        help=f"groups or the sets {' and '.join(SETS)}; default {' '.join(DEFAULT)}")
    args = parser.parse_args(argv)
    unknown = [group for group in args.groups if group not in GROUPS and group not in SETS]
    if unknown:
        parser.error(f"unknown groups {', '.join(unknown)}; known: {', '.join([*GROUPS, *SETS])}")
    if args.seeds < 1 or args.jobs < 1:
        parser.error("--seeds and --jobs must be 1 or more")
    os.environ.setdefault("PDK", "ihp-sg13g2")

    # Check the corner and every group's netlist before any simulation
    try:
        corner = read_corner(args.corner, args.limits)
        corner["name"] = args.corner
        entry = read_calibration(args.calibration, (TAG,))[TAG]
        groups = expand(["none", *args.groups], args.cells)
        report(f"mismatch_groups: {args.corner}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
               f"res {corner['res']}, cap {corner['cap']}; gabor_bias has the {form_label(args.cells)}")
        for group in groups:
            _, kept = netlist(args.cells, group)
            report(f"mismatch_groups: {group}: mismatch on {len(kept)} devices")
    except PostError as error:
        print(f"mismatch_groups: {error}", file=sys.stderr)
        return 2

    # Run the mismatch-free row first, since every group is judged against it
    out = Path(args.out) / args.corner
    seeds = {group: ([1] if group == "none" else range(1, args.seeds + 1)) for group in groups}
    taps, failed = {}, []
    for group in groups:
        found, missed = run_all(out, args.cells, entry, corner, [group], seeds, args.jobs, not args.no_run)
        taps.update(found)
        failed += missed

    # Summarise against the model at the corner's temperature
    try:
        rows = summary(taps, entry)
    except PostError as error:
        print(f"mismatch_groups: {args.corner}: {error}", file=sys.stderr)
        return 1
    model = model_energy(args.record, args.calibration, float(corner["temp"]))
    for group, row in rows.items():
        row["model"] = model.get(group)
    result = {"corner": args.corner, "servo": form_label(args.cells), "cells": args.cells,
              "seeds": args.seeds, "failed": [f"{group} seed {seed}" for group, seed in failed], "groups": rows}
    (out / "summary.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"corner {args.corner}, {form_label(args.cells)}, seeds 1 to {args.seeds}")
    print(table(rows))
    report(f"mismatch_groups: {args.corner}: summary in {out / 'summary.json'}")
    if failed:
        report(f"mismatch_groups: {args.corner}: {len(failed)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
