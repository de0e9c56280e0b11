"""Core line power-up settling."""

import argparse
import importlib.util
import sys
import time
from pathlib import Path

import numpy as np

from topkern import loop_run
from topkern.kernel_bench import CALIBRATION, read_calibration
from topkern.kernels_run import parse_nodes, row_nets
from topkern.post import PostError

HERE = Path(__file__).resolve().parent
BAND = 0.01


def load_corner_study():
    spec = importlib.util.spec_from_file_location("corner_study", HERE / "corner_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def final_values(run, tag="k1"):
    """Each core line's DC value in V from a loop bench run on the schematic row."""
    run = Path(run)
    netlist = run / "cells.spice"
    if not netlist.is_file():
        raise PostError(f"{netlist} is missing; give the folder of one loop bench run")
    if row_nets(netlist) is not None:
        raise PostError(f"{netlist} is an extracted row, but the power-up runs the schematic cells; "
                        "give a run made with --schematic")
    values = parse_nodes(run / f"loop_{tag}_op.txt")
    finals = {}
    for line in loop_run.LINES:
        name = f"v(xdut.{line})"
        if name not in values:
            raise PostError(f"{run / f'loop_{tag}_op.txt'} has no {name}")
        finals[line] = values[name]
    return finals


def settling_us(times_us, trace, final, band=BAND):
    """Time in us after which the trace stays within band of final's excursion from zero.

    The moment is interpolated between the last point outside the band and the next one; a trace
    that ends outside the band has not settled and is refused.
    """
    times_us, trace = np.asarray(times_us, dtype=float), np.asarray(trace, dtype=float)
    if final == 0.0:
        raise PostError("the final value is zero, so the band is empty")
    limit = band * abs(final)
    error = np.abs(trace - final)
    outside = np.nonzero(error > limit)[0]
    if len(outside) == 0:
        return float(times_us[0])
    last = outside[-1]
    if last == len(trace) - 1:
        raise PostError(f"the line ends {error[-1] * 1e3:.3g} mV from its DC value, outside the band of "
                        f"{limit * 1e3:.3g} mV")
    share = (error[last] - limit) / (error[last] - error[last + 1])
    return float(times_us[last] + share * (times_us[last + 1] - times_us[last]))


def powerup_deck(study, header, entry, stop_us, steps, ramp_us, method):
    """The corner study's power-up deck with the given integration method."""
    setup = study.powerup_setup(header, entry, stop_us, steps, ramp_us)
    setup.insert(setup.index(".control"), f".options method={method}")
    return study.POWERUP.read_text().replace("{setup}", "\n".join(setup))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of one loop bench run on the schematic row at the corner")
    parser.add_argument("folder", type=Path, help="folder for the power-up deck and its raw file")
    parser.add_argument("--stop-us", type=float, default=800.0)
    parser.add_argument("--steps", type=int, default=4000)
    parser.add_argument("--ramp-us", type=float, default=10.0)
    parser.add_argument("--method", choices=("trap", "gear"), default="trap",
                        help="integration method; gear where trap cuts its step below ngspice's least")
    arguments = parser.parse_args(argv)
    study = load_corner_study()
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    try:
        finals = final_values(arguments.run)
        header = arguments.run / "header.spice"
        if not header.is_file():
            raise PostError(f"{header} is missing")
    except PostError as error:
        print(f"loop_powerup: {error}", file=sys.stderr)
        return 1
    entry = read_calibration(CALIBRATION, ["k1"])["k1"]

    # Write and run the deck as the corner study does
    deck = folder / "powerup.sp"
    deck.write_text(powerup_deck(study, header, entry, arguments.stop_us, arguments.steps, arguments.ramp_us,
                                 arguments.method))
    points = study.powerup_points(arguments.steps)
    print(f"loop_powerup: {arguments.stop_us:g} us, step at most {arguments.stop_us / arguments.steps:g} us, "
          f"at most {points} time points, {arguments.method}", flush=True)
    started = time.monotonic()
    study.ngspice(deck, points=points)
    print(f"loop_powerup: done in {time.monotonic() - started:.0f} s", flush=True)

    # Each line against its DC value
    names, values = study.read_raw(folder / "powerup.raw")
    times = values[:, 0] * 1e6
    if times[-1] < arguments.stop_us * (1 - 1e-6):
        print(f"loop_powerup: the run stopped at {times[-1]:.1f} us, short of {arguments.stop_us:g} us",
              file=sys.stderr)
        return 1
    column = {name.lower(): index for index, name in enumerate(names)}
    status = 0
    print(f"{'line':6s} {'dc_mv':>9s} {'end_mv':>9s} {'settled_us':>11s}")
    for line, final in finals.items():
        trace = values[:, column[f"v(xdut.{line})"]]
        try:
            moment = f"{settling_us(times, trace, final):11.1f}"
        except PostError as error:
            moment = f"{'never':>11s}  {error}"
            status = 1
        print(f"{line:6s} {final * 1e3:9.2f} {trace[-1] * 1e3:9.2f} {moment}")
    print(f"time_points {len(times)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
