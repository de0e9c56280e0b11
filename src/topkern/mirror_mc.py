"""Mirror pair against the mismatch model."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from topkern.devices import relative_sigma
from topkern.kernels_run import run, spiceinit
from topkern.post import PostError
from topkern.process import KitError, load_kit
from topkern.records import NUMBER

DECK = Path("benches/mirror_mc.sp")
CURRENT_NA = 64.0
TEMP_C = 27.0
DRAIN_V = 0.3
SAMPLES = 100
TOLERANCE = 0.15


@dataclass(frozen=True)
class Shape:
    """One mirror device: a unit of width w and length l with its fingers, repeated in series."""

    w: float
    l: float
    fingers: int
    series: int

    def __str__(self):
        stack = f" x {self.series} in series" if self.series > 1 else ""
        return f"{self.w:g}/{self.l:g} um, {self.fingers} finger{'s' if self.fingers > 1 else ''}{stack}"


# The record's N1 and N3 units, and a narrow stack of the same area at a lower W/L
SHAPES = {"record": Shape(0.6, 10.0, 2, 1), "stack": Shape(0.3, 10.0, 1, 8)}


def units(prefix, top, shape):
    """Instance lines of one device from its top drain to ground, every gate on the input node."""
    nets = [top] + [f"{prefix}{index}" for index in range(1, shape.series)] + ["0"]
    size = f"w={shape.w:g}u l={shape.l:g}u ng={shape.fingers}"
    return [f"x{prefix}{index} {nets[index]} in {nets[index + 1]} 0 sg13_lv_nmos {size}"
            for index in range(shape.series)]


def deck(shape, seed, kit, template=DECK):
    """The bench for one sample: the kit's tt mismatch models and a seed of its own."""
    try:
        text = Path(template).read_text()
    except FileNotFoundError:
        raise PostError(f"the mirror testbench {template} is missing") from None
    models = kit.models / "cornerMOSlv.lib"
    fills = {"models": f".lib {models} mos_tt_mismatch", "seed": str(seed), "temp": f"{TEMP_C:g}",
             "current": f"{CURRENT_NA:g}", "drain": f"{DRAIN_V:g}",
             "diode": "\n".join(units("d", "in", shape)), "copy": "\n".join(units("c", "out", shape))}
    for key, value in fills.items():
        if "{" + key + "}" not in text:
            raise PostError(f"the mirror testbench {template} has no {{{key}}} to fill")
        text = text.replace("{" + key + "}", value)
    return text


def read_copy(path):
    """Copy current in nA from one sample's ngspice output."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PostError(f"{path} is missing") from None
    found = re.findall(rf"^copy_na = ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        garbled = re.search(r"^copy_na = .*$", text, re.M)
        what = f"an unreadable line {garbled.group(0)!r}" if garbled else "no copy_na line"
        raise PostError(f"{path} has {what}" if len(found) == 0 else f"{path} has {len(found)} copy_na lines")
    return float(found[0])


def sample(folder, shape, seed, kit, report):
    """Run one sample in a folder of its own; its output lands in mirror.out there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / "mirror.sp"
    path.write_text(deck(shape, seed, kit))
    run(path, folder, report, label="mirror_mc")


def read_samples(folder, seeds):
    """Copy currents of every seed's run in nA; a missing or unreadable run fails."""
    return np.array([read_copy(Path(folder) / f"seed_{seed:03d}" / "mirror.out") for seed in seeds])


def copy_errors(copies_na, current_na=CURRENT_NA):
    return np.asarray(copies_na) / current_na - 1.0


def model_sigma(shape, kit, current_na=CURRENT_NA, temp_c=TEMP_C):
    """The model's static copy error of a diode and a copy of one shape: sqrt(2) times one device's."""
    return math.sqrt(2.0) * relative_sigma(kit, "nmos", shape.w, shape.l * shape.series, current_na, temp_c,
                                           series=shape.series)


def judge(simulated, model, tolerance=TOLERANCE):
    """Model against simulated sigma: the relative difference and whether it lies within the tolerance."""
    if not (simulated > 0 and math.isfinite(simulated)):
        raise PostError(f"the simulated sigma {simulated!r} is not a positive number")
    difference = model / simulated - 1.0
    return difference, abs(difference) <= tolerance


def worst(differences):
    """The shape whose model lies furthest from its simulation, and that difference."""
    if not differences:
        raise PostError("no shape was judged")
    name = max(differences, key=lambda key: abs(differences[key]))
    return name, differences[name]


def measure(out, shapes, samples, jobs, kit, report):
    """Run every shape's samples, one ngspice process a sample and one folder a run."""
    seeds = range(1, samples + 1)
    tasks = [(name, seed) for name in shapes for seed in seeds]
    report(f"mirror_mc: {len(tasks)} runs on {jobs} workers in {out}")

    def one(task):
        name, seed = task
        sample(Path(out) / name / f"seed_{seed:03d}", SHAPES[name], seed, kit, lambda text: None)

    # Read the outputs as --no-run does, once every run has finished
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, tasks))
    return {name: read_samples(Path(out) / name, seeds) for name in shapes}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m topkern.mirror_mc", description="mirror pairs on the kit's "
                                     "mismatch models against the mismatch model")
    parser.add_argument("--out", default="build/mirror_mc")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help="judge the runs already in --out")
    args = parser.parse_args(argv)
    if args.samples < 2 or args.jobs < 1:
        parser.error("--samples must be at least 2 and --jobs at least 1")

    def report(text):
        print(text, flush=True)

    try:
        kit = load_kit()
        if args.no_run:
            found = {name: read_samples(Path(args.out) / name, range(1, args.samples + 1)) for name in SHAPES}
        else:
            found = measure(args.out, list(SHAPES), args.samples, args.jobs, kit, report)
        differences, failed = {}, []
        for name, copies in found.items():
            errors = copy_errors(copies)
            simulated = float(np.std(errors, ddof=1))
            model = model_sigma(SHAPES[name], kit)
            differences[name], within = judge(simulated, model)
            report(f"mirror_mc {name} ({SHAPES[name]}) at {CURRENT_NA:g} nA, tt, {TEMP_C:g} C, copy at "
                   f"{DRAIN_V:g} V: {len(copies)} samples, copy error mean {100 * np.mean(errors):+.2f}%, sigma "
                   f"{100 * simulated:.3f}% in ngspice, {100 * model:.3f}% in the model "
                   f"({100 * differences[name]:+.1f}%)")
            print(f"{name}_sigma_pct = {100 * simulated:.4f}")
            print(f"{name}_model_pct = {100 * model:.4f}")
            if not within:
                failed.append(name)
        name, difference = worst(differences)
        print(f"model_difference_max_pct = {100 * difference:+.2f} ({name})")
    except (PostError, KitError, OSError, ValueError) as error:
        print(f"mirror_mc: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"mirror_mc: the model lies more than {100 * TOLERANCE:g}% from ngspice for {', '.join(failed)}",
              file=sys.stderr)
        return 1
    print(f"mirror_mc: the model lies within {100 * TOLERANCE:g}% of ngspice for every shape")
    return 0


if __name__ == "__main__":
    sys.exit(main())
