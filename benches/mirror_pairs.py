"""Static and incremental copy ratio of mismatched mirror pairs."""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from topkern import kernels_run
from topkern.devices import relative_sigma, thermal_voltage_mv
from topkern.kernels_run import COUNTS, SimulationError, spiceinit
from topkern.post import PostError
from topkern.process import load_kit


def report(text):
    print(text, file=sys.stderr, flush=True)


def ngspice(deck):
    """Run one deck in its folder, which is removed afterwards, so a failure quotes the end of the log."""
    try:
        return kernels_run.run(deck, deck.parent, report, label="mirror_pairs")
    except SimulationError as error:
        raise SystemExit(f"mirror_pairs: {error}\n{deck.with_suffix('.out').read_text()[-2000:]}") from None
    except PostError as error:
        raise SystemExit(f"mirror_pairs: {error}") from None


def deck(kind, width, length, fingers, current_na, pairs, seed, temp_c):
    """Pairs of a diode and its copy, the copy's drain held at the diode's own voltage, as behind a cascode."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    model = f"sg13_lv_{kind}"
    size = f"w={width}u l={length}u ng={fingers}"
    lines = [f"* {pairs} {model} pairs {width}/{length} um at {current_na} nA",
             f".lib {folder}/cornerMOSlv.lib mos_tt_mismatch",
             f".option seed={seed}", f".temp {temp_c}", COUNTS, "vdd vdd 0 1.2"]
    for pair in range(pairs):
        if kind == "nmos":
            lines += [f"i{pair} vdd g{pair} {current_na}n", f"xd{pair} g{pair} g{pair} 0 0 {model} {size}",
                      f"e{pair} h{pair} 0 g{pair} 0 1", f"v{pair} h{pair} c{pair} 0",
                      f"xc{pair} c{pair} g{pair} 0 0 {model} {size}"]
        else:
            lines += [f"i{pair} g{pair} 0 {current_na}n", f"xd{pair} g{pair} g{pair} vdd vdd {model} {size}",
                      f"e{pair} h{pair} 0 g{pair} 0 1", f"v{pair} c{pair} h{pair} 0",
                      f"xc{pair} c{pair} g{pair} vdd vdd {model} {size}"]
    currents = " ".join(f"i(v{pair})" for pair in range(pairs))
    lines += [".control", "op", f"wrdata copies.txt {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def copies(kind, width, length, fingers, current_na, pairs, seed, temp_c):
    """Copy current of every pair in nA; one seed gives the same draw at every input current."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "pairs.sp").write_text(deck(kind, width, length, fingers, current_na, pairs, seed, temp_c))
        spiceinit(folder)
        ngspice(folder / "pairs.sp")
        path = folder / "copies.txt"
        if not path.is_file():
            raise SystemExit("mirror_pairs: ngspice wrote no copy currents")
        words = path.read_text().split()
    values = np.array([float(word) for word in words[1::2]])
    if len(values) != pairs:
        raise SystemExit(f"mirror_pairs: {len(values)} copy currents where {pairs} were expected")
    return np.abs(values) * 1e9


def slope_deck(kind, width, length, fingers, current, temp_c):
    """One diode-connected device on the nominal tt models, swept 1% either side of the current."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    model = f"sg13_lv_{kind}"
    source, terminals = ("vdd g", "g g 0 0") if kind == "nmos" else ("g 0", "g g vdd vdd")
    lines = [f"* gm/ID of {model} {width}/{length} um", f".lib {folder}/cornerMOSlv.lib mos_tt",
             f".temp {temp_c}", COUNTS, "vdd vdd 0 1.2", f"i1 {source} {current}n",
             f"x1 {terminals} {model} w={width}u l={length}u ng={fingers}", ".control",
             f"dc i1 {current * 0.99}n {current * 1.01}n {current * 0.02}n",
             "wrdata gate.txt v(g)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slope(kind, width, length, fingers, currents_na, temp_c):
    """gm/ID of one diode-connected device on the nominal tt models at each current, in 1/V."""
    found = {}
    with tempfile.TemporaryDirectory() as folder_name:
        work = Path(folder_name)
        spiceinit(work)
        for current in currents_na:
            (work / "slope.sp").write_text(slope_deck(kind, width, length, fingers, current, temp_c))
            (work / "gate.txt").unlink(missing_ok=True)
            ngspice(work / "slope.sp")
            if not (work / "gate.txt").is_file():
                raise SystemExit("mirror_pairs: ngspice wrote no gate voltages")
            rows = np.loadtxt(work / "gate.txt", ndmin=2)
            if rows.shape[0] != 2:
                raise SystemExit(f"mirror_pairs: {rows.shape[0]} points where 2 were expected")
            found[current] = abs(math.log(1.01 / 0.99) / (rows[1, 1] - rows[0, 1]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("nmos", "pmos"))
    parser.add_argument("width", type=float, help="total W in um")
    parser.add_argument("length", type=float, help="L in um")
    parser.add_argument("current", type=float, help="input current in nA")
    parser.add_argument("--fingers", type=int, default=2)
    parser.add_argument("--pairs", type=int, default=200)
    parser.add_argument("--step", type=float, default=0.05, help="relative step of the input current")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--slope", action="store_true",
                        help="print gm/ID of one diode and the specific current it implies instead")
    args = parser.parse_args(argv)
    if min(args.width, args.length, args.current, args.step) <= 0 or args.pairs < 2:
        parser.error("W, L, current and step must be positive and pairs at least 2")

    if args.slope:
        return print_slope(args)
    report(f"mirror_pairs: {args.pairs} {args.kind} pairs {args.width}/{args.length} um at {args.current} nA")
    low, high = (copies(args.kind, args.width, args.length, args.fingers, args.current * scale, args.pairs,
                        args.seed, args.temp) for scale in (1.0, 1.0 + args.step))
    static = low / args.current - 1.0
    incremental = (high - low) / (args.current * args.step) - 1.0

    # Compare with the model's pair sigmas, sqrt(2) times one device's
    kit = load_kit()
    model = {kind: math.sqrt(2.0) * relative_sigma(kit, args.kind, args.width, args.length, args.current,
                                                   args.temp, incremental=kind == "incremental")
             for kind in ("static", "incremental")}
    print(f"static copy ratio sigma {100 * np.std(static, ddof=1):.3f}% (mean {100 * np.mean(static):+.3f}%), "
          f"model {100 * model['static']:.3f}%")
    print(f"incremental copy gain sigma {100 * np.std(incremental, ddof=1):.3f}% "
          f"(mean {100 * np.mean(incremental):+.3f}%), model {100 * model['incremental']:.3f}%")
    return 0


def print_slope(args):
    """gm/ID against its weak-inversion value at 2 nA, and I_spec per square from 2 / (1 + sqrt(1 + 4 IC))."""
    report(f"mirror_pairs: gm/ID of a {args.kind} diode {args.width}/{args.length} um")
    currents = [2.0, 15.0, 30.0, 60.0]
    found = slope(args.kind, args.width, args.length, args.fingers, currents, args.temp)
    weak = found[2.0]
    print(f"gm/ID at 2 nA {weak:.2f} 1/V (n = {1e3 / (weak * thermal_voltage_mv(args.temp)):.3f})")
    for current in currents[1:]:
        ratio = found[current] / weak
        root = 2.0 / ratio - 1.0
        ic = (root * root - 1.0) / 4.0
        print(f"{current:g} nA: gm/ID {found[current]:.2f} 1/V, {ratio:.3f} of the value at 2 nA, IC {ic:.3f}, "
              f"I_spec {current / ic / (args.width / args.length):.0f} nA per square")
    return 0


if __name__ == "__main__":
    sys.exit(main())
