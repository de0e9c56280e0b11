"""Mismatch of kernel 1 by device group."""

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from topkern import kernel
from topkern.kernel_bench import read_calibration, read_sweep, tag_figures
from topkern.kernels_run import one_kernel, spiceinit
from topkern.post import PostError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mismatch.sp"
CELLS = ("gabor_engine", "gabor_bias", "gabor_row16")
TAG = "k1"

# Devices and replica chains of the model in each group
MODEL = {"all": None, "core": ["MR", "M1", "M2", "M3"], "out": ["PR", "PO"], "p1": ["P1", "P1C"],
         "n1": ["N1D", "N1L", "N1R"], "n1d": ["N1D"], "n1lr": ["N1L", "N1R"], "p2": ["P2", "P2L", "P2R"],
         "p3": ["P3", "P3C"], "n3": ["N3D", "N3SA", "N3SB"], "cascodes": [], "rest": [],
         "bias": ["IR", "I1", "I2", "I3"]}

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
}


def report(text):
    print(text, file=sys.stderr, flush=True)


def devices(text, cell):
    """Instance names of the kit devices in one subcircuit."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise PostError(f"no subcircuit {cell}")
    return re.findall(r"^X(\S+)\s.*\bsg13_lv_[np]mos\b", body.group(0), re.M)


def netlist(cells, group):
    """The three cells in one file, with mismatch off (mm_ok=0) on every device outside the group."""
    texts = {}
    for cell in CELLS:
        path = Path(cells) / f"{cell}.spice"
        if not path.is_file():
            raise PostError(f"{path} is missing")
        texts[cell] = path.read_text()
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


def header(seed, temp=27.0, vdd=1.2):
    """The kit's tt mismatch sections, as sign-off writes them for a sample, with one seed."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = {"MOSlv": "mos_tt_mismatch", "MOShv": "mos_tt_mismatch", "RES": "res_typ_mismatch",
                "CAP": "cap_typ_mismatch", "HBT": "hbt_typ_mismatch", "DIO": "dio_tt"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed}", f".temp {temp}",
              f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def one_run(out, cells, entry, group, seed, simulate=True):
    """Taps of kernel 1 for one group and one seed; reuses a finished run."""
    folder = Path(out).resolve() / group / f"seed{seed}"
    result = folder / "taps.json"
    if result.is_file():
        return json.loads(result.read_text())
    if not simulate:
        raise PostError("not run")
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = netlist(cells, group)
    (folder / "cells.spice").write_text(text)
    (folder / "header.spice").write_text(header(seed))
    spiceinit(folder)
    one_kernel(TAG, entry, folder, folder / "header.spice", folder / "cells.spice", lambda line: None, deck=DECK)
    path = folder / f"kernels_{TAG}.txt"
    found = tag_figures(TAG, read_sweep(path), entry, path.name)
    taps = [float(value) for value in found["taps"]]
    result.write_text(json.dumps(taps))
    return taps


def run_all(out, cells, entry, groups, seeds, jobs, simulate=True):
    """Taps of every group and seed, jobs at once, each ngspice on one thread."""
    work = [(group, seed) for group in groups for seed in seeds]
    taps = {group: {} for group in groups}
    done = 0

    def task(item):
        group, seed = item
        try:
            return group, seed, one_run(out, cells, entry, group, seed, simulate), None
        except (PostError, OSError) as error:
            return group, seed, None, str(error)

    with ThreadPoolExecutor(jobs) as pool:
        for group, seed, found, error in pool.map(task, work):
            done += 1
            if error:
                report(f"mismatch_groups: {group} seed {seed} failed: {error}")
                continue
            taps[group][seed] = np.array(found)
            report(f"mismatch_groups: {done}/{len(work)} {group} seed {seed}: "
                   f"{kernel.snr_db(taps[group][seed], ideal(entry)):.2f} dB")
    return taps


def ideal(entry):
    return kernel.ideal_kernel(kernel.coefficients(entry["lambda"], entry["omega"], entry["c"]))


def summary(taps, entry):
    """Mean error energy of each group against the ideal and against the group-free run, over sum ideal^2."""
    target = ideal(entry)
    signal = float(np.sum(target ** 2))
    nominal = next(iter(taps["none"].values())) if taps.get("none") else None
    rows = {}
    for group, runs in taps.items():
        if not runs:
            continue
        found = np.array(list(runs.values()))
        against_ideal = np.sum((found - target) ** 2, axis=1) / signal
        row = {"samples": len(found), "ideal": float(np.mean(against_ideal)),
               "median_snr_db": float(np.median(-10.0 * np.log10(against_ideal)))}
        row["standard_error"] = float(np.std(against_ideal, ddof=1) / np.sqrt(len(found))) if len(found) > 1 else 0.0
        if nominal is not None:
            row["nominal"] = float(np.mean(np.sum((found - nominal) ** 2, axis=1)) / signal)
        rows[group] = row
    return rows


def model_energy(record, calibration, temp_c=27.0):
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
    energy["all"] += found.systematic / found.signal
    return energy


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells", help="folder of gabor_engine, gabor_bias and gabor_row16")
    parser.add_argument("--calibration", default="design/calibration.toml")
    parser.add_argument("--out", default="build/mismatch_groups")
    parser.add_argument("--seeds", type=int, default=24, help="seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--no-run", action="store_true", help="summarise the finished runs only")
    parser.add_argument("--record", default="design/engine.toml",
                        help="sizing record for the model's figures, or first for the first sizing rule")
    parser.add_argument("groups", nargs="*", default=list(GROUPS))
    args = parser.parse_args(argv)
    unknown = [group for group in args.groups if group not in GROUPS]
    if unknown:
        parser.error(f"unknown groups {', '.join(unknown)}; known: {', '.join(GROUPS)}")
    if args.seeds < 1 or args.jobs < 1:
        parser.error("--seeds and --jobs must be 1 or more")
    os.environ.setdefault("PDK", "ihp-sg13g2")

    # Check every group's netlist before any simulation
    try:
        entry = read_calibration(args.calibration, (TAG,))[TAG]
        for group in args.groups:
            _, kept = netlist(args.cells, group)
            report(f"mismatch_groups: {group}: mismatch on {len(kept)} devices")
    except PostError as error:
        print(f"mismatch_groups: {error}", file=sys.stderr)
        return 2

    # The group-free run is the reference of every group
    groups = list(dict.fromkeys(["none"] + args.groups))
    seeds = {group: ([1] if group == "none" else range(1, args.seeds + 1)) for group in groups}
    taps = {}
    for group in groups:
        taps.update(run_all(args.out, args.cells, entry, [group], seeds[group], args.jobs, not args.no_run))
    rows = summary(taps, entry)
    model = model_energy(args.record, args.calibration)
    for group, row in rows.items():
        row["model"] = model.get(group)
    (Path(args.out) / "summary.json").write_text(json.dumps(rows, indent=1))

    # Print each group against the model, with the standard error of the measured mean
    print(f"{'group':10s} {'samples':>7s} {'E/S ideal':>10s} {'E/S nominal':>11s} {'error':>8s} {'model':>8s} "
          f"{'median dB':>9s}")
    for group, row in rows.items():
        shown = "-" if row["model"] is None else f"{row['model']:.5f}"
        print(f"{group:10s} {row['samples']:7d} {row['ideal']:10.5f} {row.get('nominal', float('nan')):11.5f} "
              f"{row['standard_error']:8.5f} {shown:>8s} {row['median_snr_db']:9.2f}")
    failed = sum(len(seeds[group]) - len(taps[group]) for group in groups)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
