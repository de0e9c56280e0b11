"""Step testbench runner."""

import sys
from pathlib import Path

import numpy as np

from topkern import kernel
from topkern.kernel_bench import CALIBRATION, point, read_calibration, read_columns
from topkern.kernels_run import (NO_OPTRAN, SimulationError, row_deck, run, run_bench, settled, spiceinit,
                                 start_for, transient)
from topkern.post import PostError
from topkern.settling import SettlingError, settling_time

DECK = Path("benches/step.sp")
TAGS = ("k1", "k2", "k3", "k4")

# Steps 0.1 us long at 10 us and 260 us, each followed by 250 us: five times the specification's 50 us
STEP_AT_US = 10.0
RISE_US = 0.1
AFTER_US = 250.0

# Time step and its largest value, so that a run writes at least AFTER_US / MAX_STEP_US points
PRINT_STEP_US = 1.0
MAX_STEP_US = 1.0

# Levels of the sweep control: 1 is the background, 2 the impulse into pixel 8, 3 the uniform 15 nA
# input; the transient steps to the impulse, then every other pixel to 15 nA
STEPS = {"impulse": (1.0, 2.0), "uniform": (2.0, 3.0)}

VECTORS = "v(t) " + " ".join(f"i(vo{n})" for n in range(kernel.PIXELS)) + " i(vsup)"


# Converge the DC states and the transient's own start tightly: with ngspice's default tolerances the
# transient began up to 54 pA from the DC state at kernel 4, whose step moves the outputs by only 4 nA
TOLERANCES = "option reltol=1e-5 vntol=1e-9 abstol=1e-15"


def step_times_us():
    """Start of each step of the transient, in us."""
    return {name: STEP_AT_US + index * AFTER_US for index, name in enumerate(STEPS)}


def control(tag):
    """ngspice lines: the DC sweep of the three inputs, then one transient through both steps."""
    points = ["0 1"]
    for name, (low, high) in STEPS.items():
        start = step_times_us()[name]
        points.append(f"{start}u {low:g} {start + RISE_US}u {high:g}")
    stop = STEP_AT_US + len(STEPS) * AFTER_US
    return [".control", NO_OPTRAN, TOLERANCES, "dc vt 1 3 1", f"wrdata step_{tag}_dc.txt {VECTORS}",
            f"alter @vt[pwl] = [ {' '.join(points)} ]",
            *transient(f"tran {PRINT_STEP_US}u {stop}u 0 {MAX_STEP_US}u"),
            f"wrdata step_{tag}_tran.txt {VECTORS}", ".endc"]


def simulate(tag, entry, folder, header, netlist, starts, report, name=None):
    deck = Path(folder) / f"{name or 'step_' + tag}.sp"
    deck.write_text(row_deck(header, netlist, entry, starts + control(tag), DECK))
    for suffix in ("dc", "tran"):
        (Path(folder) / f"step_{tag}_{suffix}.txt").unlink(missing_ok=True)
    run(deck, folder, report)


def one_kernel(tag, entry, folder, header, netlist, report):
    starts = start_for(tag, entry, folder, header, netlist, report)
    try:
        simulate(tag, entry, folder, header, netlist, starts, report)
    except SimulationError as error:
        report(f"step: {tag}: {error}; settling the row for 400 us from the same start")
        starts = settled(tag, entry, folder, header, netlist, starts, report, DECK)
        simulate(tag, entry, folder, header, netlist, starts, report, name=f"step_{tag}_settled")


def step_settling_us(times, outputs, initial, final, step_at_us=STEP_AT_US, end_us=None):
    """1% settling in us after one step of a transient.

    times in s, outputs one row a time point; initial and final are the DC outputs before and after
    the step, which is judged from step_at_us to end_us. The transient must sit at the DC state before
    the step, or it began elsewhere.
    """
    times = np.asarray(times, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    change = np.asarray(final, dtype=float) - np.asarray(initial, dtype=float)
    end = np.inf if end_us is None else end_us * 1e-6
    before = (times < step_at_us * 1e-6) & (times >= step_at_us * 1e-6 - AFTER_US * 1e-6 * 0.1)
    if not before.any():
        raise SettlingError(f"the transient holds no point before the step at {step_at_us:g} us")
    scale = np.max(np.abs(change))
    if scale == 0.0 or not np.isfinite(scale):
        raise SettlingError("the step moves no output, so the settling band is empty")
    start_off = np.max(np.abs(outputs[before] - initial))
    if start_off > 0.01 * scale:
        raise SettlingError(f"the transient sits {start_off * 1e9:.3g} nA from the DC state before the step at "
                            f"{step_at_us:g} us, more than 1% of the step's largest change ({scale * 1e9:.3g} nA)")
    after = (times >= step_at_us * 1e-6) & (times <= end)
    relative = times[after] - step_at_us * 1e-6
    return settling_time(relative, outputs[after] - initial, change) * 1e6


def kernel_figures(folder, tag):
    folder = Path(folder)
    dc_path = folder / f"step_{tag}_dc.txt"
    _, dc = read_columns(dc_path)
    path = folder / f"step_{tag}_tran.txt"
    times, rows = read_columns(path)
    outputs = rows[:, 1:1 + kernel.PIXELS]
    figures = {}
    for name, (low, high) in STEPS.items():
        initial = point(dc, low, dc_path)[1:1 + kernel.PIXELS]
        final = point(dc, high, dc_path)[1:1 + kernel.PIXELS]
        start = step_times_us()[name]
        try:
            figures[f"settle_{tag}_{name}_us"] = step_settling_us(times, outputs, initial, final, start,
                                                                  start + AFTER_US)
        except SettlingError as error:
            raise PostError(f"{path}: {name} step: {error}") from None
    return figures


def figures_of(folder, tags=TAGS):
    """Every kernel's settling times, settle1_us of kernel 1 and the worst of all, settle_max_us."""
    figures = {}
    for tag in tags:
        figures.update(kernel_figures(folder, tag))
    figures["settle1_us"] = max(value for name, value in figures.items() if name.startswith("settle_k1_"))
    figures["settle_max_us"] = max(figures.values())
    return figures


def step_bench(folder, header, netlist, report):
    tables = read_calibration(CALIBRATION, TAGS)
    spiceinit(folder)
    for tag, entry in tables.items():
        report(f"step: {tag}")
        one_kernel(tag, entry, folder, header, netlist, report)
    return figures_of(folder)


def main(argv=None, report=None):
    return run_bench("step_run", step_bench, report)


if __name__ == "__main__":
    sys.exit(main())
