"""Self-cascoded NMOS mirror study: copy gain spread and sink stack over the corners and crossings."""

# Run it from the project's root with PDK_ROOT set and PDK=ihp-sg13g2:
#   .venv/bin/python benches/studies/composite_grid.py --jobs 6 > composite_grid.txt
# One lone mirror of each form (a bottom stack under a top device, both gates on the input node) runs at
# each current of kernel 1's range at tt, ss_hot, ff_cold and both crossings, with its copy's output at
# that condition's V(S) from the engine operating point of the record before the change (Engine operating
# point, Results). Each current runs twice, at I and at 1.01 I, and the copy's small-signal gain is the
# change of its current over 0.01 I. One folder and one ngspice process a condition and form, one thread.

import argparse
import itertools
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from topkern.kernels_run import COUNTS, spiceinit  # noqa: E402
from topkern.post import saturation_voltage  # noqa: E402
from topkern.process import load_kit  # noqa: E402

# Condition: process, temperature in C, V(S) in V
CONDITIONS = {"tt": ("tt", 27, 0.315), "ss_hot": ("ss", 85, 0.359), "ff_cold": ("ff", -20, 0.272),
              "ss_cold_low": ("ss", -20, 0.264), "ff_hot_low": ("ff", 85, 0.290)}
CURRENTS_NA = {"n1": (40, 64, 97, 107), "n3": (9, 16, 22)}
SPARE_MV = 50.0

# Bottom unit width, unit length, units in series; top width and length
GRID = {"wb": (0.45, 0.6, 0.8, 1.2, 2.4), "lb": (10,), "nb": (1, 2, 4),
        "wt": (1.2, 2.4, 4.8, 9.6), "lt": (1, 2, 4, 8)}


class StudyError(RuntimeError):
    """A run that did not give its figures."""


def stack(prefix, drain, gate, source, width, length, count):
    nets = [source] + [f"{prefix}_m{index}" for index in range(1, count)] + [drain]
    return [f"x{prefix}{index} {nets[index + 1]} {gate} {nets[index]} 0 sg13_lv_nmos w={width}u l={length}u ng=1"
            for index in range(count)]


def mirror(tag, current_na, output_v, form):
    """Diode and copy of one form at one input current, the copy's output held at output_v."""
    top = f"sg13_lv_nmos w={form['wt']}u l={form['lt']}u ng=1"
    lines = [f"i{tag} 0 in{tag} {current_na}n", f"xt{tag} in{tag} in{tag} x{tag} 0 {top}"]
    lines += stack(f"b{tag}", f"x{tag}", f"in{tag}", "0", form["wb"], form["lb"], form["nb"])
    lines += [f"v{tag} o{tag} 0 {output_v}", f"xc{tag} o{tag} in{tag} y{tag} 0 {top}"]
    lines += stack(f"c{tag}", f"y{tag}", f"in{tag}", "0", form["wb"], form["lb"], form["nb"])
    return lines


def deck(form, condition, models):
    process, temp, vs = CONDITIONS[condition]
    currents = sorted({current for values in CURRENTS_NA.values() for current in values})
    lines = [f"* self-cascoded mirror {json.dumps(form)} at {condition}",
             f".lib {models / 'cornerMOSlv.lib'} mos_{process}", f".temp {temp}", COUNTS]
    for current in currents:
        lines += mirror(f"{current}a", current, vs, form) + mirror(f"{current}b", current * 1.01, vs, form)
    lines += [".control", "set numdgt=12", "op"]
    for current in currents:
        lines += [f"let g{current} = (i(v{current}b) - i(v{current}a)) / ({current}e-9 * 0.01)",
                  f"let y{current} = v(y{current}a)", f"let n{current} = v(in{current}a)",
                  f"print g{current} y{current} n{current}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), currents


def run(job):
    """Gain, copy V_DS and input node of one form at one condition, by current."""
    form, condition, folder, models = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    text, currents = deck(form, condition, models)
    (folder / "mirror.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "mirror.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {done.returncode}")
    values = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"([gyn])(\d+) = (\S+)", line.strip())
        if match:
            values[match.group(1), int(match.group(2))] = float(match.group(3))
    found = {}
    for current in currents:
        keys = [(kind, current) for kind in "gyn"]
        if any(key not in values or not math.isfinite(values[key]) for key in keys):
            raise StudyError(f"{folder}: no figures at {current} nA; see mirror.out")
        # Take the sink's current as the copy's; i(v) is negative for it
        found[current] = (-values["g", current], values["y", current], values["n", current])
    return condition, found


def judge(form, results):
    """Worst gain spread against tt, worst stack margin and highest input node at ss, -20 C, for each range."""
    judged = {}
    for group, currents in CURRENTS_NA.items():
        spread = margin = ceiling = None
        for current in currents:
            base = results["tt"][current][0]
            for condition, (_, temp, vs) in CONDITIONS.items():
                gain, vds, node = results[condition][current]
                move = abs(gain / base - 1) * 100
                vsat = saturation_voltage(current * 1e-9, form["wt"], form["lt"], temp)
                room = (vs - vds - vsat) * 1000
                spread = move if spread is None else max(spread, move)
                margin = room if margin is None else min(margin, room)
                if condition == "ss_cold_low":
                    ceiling = node if ceiling is None else max(ceiling, node)
        judged[group] = {"spread_pct": round(spread, 3), "margin_mv": round(margin, 1), "node_v": round(ceiling, 3)}
    return judged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/composite_grid")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    models = load_kit().models
    forms = [dict(zip(GRID, values)) for values in itertools.product(*GRID.values())]
    print(f"composite grid: {len(forms)} forms at {len(CONDITIONS)} conditions", file=sys.stderr, flush=True)
    jobs = [(form, condition, Path(args.out) / f"form{index}" / condition, models)
            for index, form in enumerate(forms) for condition in CONDITIONS]
    results = {}
    with ProcessPoolExecutor(args.jobs) as pool:
        for (form, condition, folder, _), (_, found) in zip(jobs, pool.map(run, jobs)):
            results.setdefault(folder.parent.name, (form, {}))[1][condition] = found
    for index, (name, (form, found)) in enumerate(sorted(results.items(), key=lambda item: int(item[0][4:]))):
        print(json.dumps(form), json.dumps(judge(form, found)), flush=True)
        if (index + 1) % 50 == 0:
            print(f"composite grid: {index + 1} of {len(forms)} forms judged", file=sys.stderr, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
