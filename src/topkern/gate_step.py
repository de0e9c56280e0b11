"""Gate-line step of the engine's NMOS mirrors."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from topkern.cells import engine
from topkern.kernel_bench import read_columns
from topkern.post import PostError, read_values
from topkern.settling import SettlingError, settling_time

# Gate lines in the order benches/gate_step.sp writes them, and the bench's step time
LINES = ("n1", "n3")
STEP_AT_US = 20.0
BEFORE_US = 2.0


def gate_lines(record=engine.RECORD):
    """Each NMOS mirror's gate net, checked against the nets the bench loads and writes."""
    cell = engine.describe(record)
    nets = tuple(cell.device(diode).g for diode, _, _, _ in engine.NMOS_MIRRORS)
    if nets != LINES:
        raise PostError(f"the NMOS mirrors' gate lines are {', '.join(nets)}, but benches/gate_step.sp "
                        f"loads and writes {', '.join(LINES)}")
    return nets


def read_dc(path):
    """The gate lines' DC voltages from a print of v(xdut.<line>) values."""
    values = read_values(path)
    found = []
    for line in LINES:
        key = f"v(xdut.{line})"
        if key not in values:
            raise PostError(f"{path} has no value of {key}")
        found.append(values[key])
    return np.array(found)


def read_transient(path):
    """Times and gate-line voltages from a wrdata file of t and one voltage a line."""
    times, values = read_columns(path, columns=2 * len(LINES))
    if len(times) < 2:
        raise PostError(f"{path} holds fewer than two time points")
    return times, values


def overshoot_pct(times, values, initial, final, step_at_us=STEP_AT_US):
    """Largest excursion past the final value in the step's direction, in percent of the step; 0 without one."""
    change = final - initial
    if change == 0.0 or not math.isfinite(change):
        raise PostError("the step does not move the line, so its overshoot has no value")
    after = np.asarray(times) >= step_at_us * 1e-6
    beyond = (np.asarray(values)[after] - final) / change
    return max(0.0, float(np.max(beyond)) * 100.0)


def line_figures(times, values, initial, final, step_at_us=STEP_AT_US):
    """Step in mV, overshoot in percent and 1% settling in us of one gate line."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    change = final - initial
    if change == 0.0 or not math.isfinite(change):
        raise PostError("the step does not move the line, so its settling has no value")
    before = (times < step_at_us * 1e-6) & (times >= (step_at_us - BEFORE_US) * 1e-6)
    if not before.any():
        raise PostError(f"the transient holds no point in the {BEFORE_US:g} us before the step")
    start_off = float(np.max(np.abs(values[before] - initial)))
    if start_off > 0.01 * abs(change):
        raise PostError(f"the line sits {start_off * 1e3:.3g} mV from its DC value before the step, "
                        f"more than 1% of the step ({change * 1e3:.3g} mV)")
    after = times >= step_at_us * 1e-6
    try:
        settle = settling_time(times[after] - step_at_us * 1e-6, (values[after] - initial)[:, None],
                               np.array([change]))
    except SettlingError as error:
        raise PostError(str(error)) from None
    return {"step_mv": change * 1e3, "overshoot_pct": overshoot_pct(times, values, initial, final, step_at_us),
            "settle_us": settle * 1e6}


def worst(figures, what):
    """The largest of one figure over the lines."""
    return max(figures[f"{line}_{what}"] for line in LINES)


def gate_step(folder, record=engine.RECORD):
    folder = Path(folder)
    gate_lines(record)
    before = read_dc(folder / "gate_step_before.txt")
    after = read_dc(folder / "gate_step_after.txt")
    times, values = read_transient(folder / "gate_step_tran.txt")
    figures = {}
    for index, line in enumerate(LINES):
        try:
            for name, value in line_figures(times, values[:, index], before[index], after[index]).items():
                figures[f"{line}_{name}"] = value
        except PostError as error:
            raise PostError(f"gate line {line}: {error}") from None
    figures["overshoot_max_pct"] = worst(figures, "overshoot_pct")
    figures["settle_max_us"] = worst(figures, "settle_us")
    return figures


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("topkern.gate_step: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = gate_step(folder)
    except (PostError, OSError) as error:
        print(f"topkern.gate_step: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
