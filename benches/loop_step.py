"""Servo loop step cross-check."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from topkern import loop_run
from topkern.kernel_bench import CALIBRATION, read_calibration
from topkern.kernels_run import row_deck, run, spiceinit, start_for, transient
from topkern.post import PostError

# Reference pin and current of each line
PINS = {"vr": "ir", "v1": "i1", "v2": "i2", "v3": "i3"}
REFERENCES = {"vr": "ir_ref_na", "v1": "i1_ref_na", "v2": "i2_ref_na", "v3": "i3_ref_na"}
STEP_SHARE = 0.01
AGREEMENT = 0.30

# Peaking below this counts as none, and the damping is then taken as 1
NO_PEAKING_DB = 0.01


def damping_from_peaking(peak_db):
    """Damping of the second-order low pass that peaks by peak_db; 1 where it does not peak."""
    if peak_db < NO_PEAKING_DB:
        return 1.0
    gain = 10.0 ** (peak_db / 20.0)
    return math.sqrt((1.0 - math.sqrt(1.0 - 1.0 / gain ** 2)) / 2.0)


def natural_hz(corner_hz, damping):
    inner = 1.0 - 2.0 * damping ** 2
    return corner_hz / math.sqrt(inner + math.sqrt(inner ** 2 + 1.0))


def second_order_step(times, damping, natural):
    """Unit step response of w^2 / (s^2 + 2 z w s + w^2), natural in Hz."""
    omega = 2.0 * math.pi * natural
    times = np.asarray(times, dtype=float)
    if damping < 1.0:
        damped = omega * math.sqrt(1.0 - damping ** 2)
        return 1.0 - np.exp(-damping * omega * times) * (
            np.cos(damped * times) + damping * omega / damped * np.sin(damped * times))
    if damping == 1.0:
        return 1.0 - np.exp(-omega * times) * (1.0 + omega * times)
    root = math.sqrt(damping ** 2 - 1.0)
    fast, slow = omega * (damping + root), omega * (damping - root)
    return 1.0 + (slow * np.exp(-fast * times) - fast * np.exp(-slow * times)) / (fast - slow)


def crossing(times, normal, level):
    index = int(np.argmax(normal >= level))
    if normal[index] < level:
        raise PostError(f"the step never reaches {level:.0%} of its final value")
    if index == 0:
        return float(times[0])
    share = (level - normal[index - 1]) / (normal[index] - normal[index - 1])
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def step_figures(times, values, step_at):
    """Overshoot (a share of the step) and 10%-90% rise time in s of one step from a settled start."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    before = times < step_at
    after = times >= step_at
    if before.sum() < 2 or after.sum() < 10:
        raise PostError("the transient holds too few points before or after the step")
    initial = float(np.mean(values[before]))
    tail = times >= times[-1] - 0.1 * (times[-1] - step_at)
    final = float(np.mean(values[tail]))
    change = final - initial
    if change == 0.0:
        raise PostError("the step does not move the line")
    if np.ptp(values[tail]) > 0.02 * abs(change):
        raise PostError("the line still moves by more than 2% of the step in the last tenth of the run")
    normal = (values[after] - initial) / change
    relative = times[after] - step_at
    overshoot = max(float(np.max(normal)) - 1.0, 0.0)
    return overshoot, crossing(relative, normal, 0.9) - crossing(relative, normal, 0.1)


def prediction(peak_db, corner_hz):
    """Damping, overshoot and 10%-90% rise time in s that the ac figures give through a second order."""
    damping = damping_from_peaking(peak_db)
    natural = natural_hz(corner_hz, damping)
    overshoot = math.exp(-math.pi * damping / math.sqrt(1.0 - damping ** 2)) if damping < 1.0 else 0.0
    times = np.linspace(0.0, 20.0 / natural, 200001)
    response = second_order_step(times, damping, natural)
    rise = crossing(times, response, 0.9) - crossing(times, response, 0.1)
    return damping, overshoot, rise


def agree(measured, predicted, share=AGREEMENT):
    return abs(measured - predicted) <= share * abs(predicted)


def read_trace(path):
    """Times and values of a wrdata file of one real vector."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} was not written by the transient")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PostError(f"{path} cannot be read: {error}") from None
    if table.shape[1] != 2 or len(table) < 20 or not np.all(np.isfinite(table)):
        raise PostError(f"{path} is not a trace of one vector with at least 20 finite points")
    return table[:, 0], table[:, 1]


def step_deck(header, netlist, entry, starts, line, tag, step_us, stop_us, max_step_us):
    """The loop deck with the line's small-signal source stepped by STEP_SHARE of its reference."""
    source = loop_run.LINES[line]
    amount = STEP_SHARE * entry[REFERENCES[line]]
    lines = starts + [".control", loop_run.NO_OPTRAN,
                      *transient(f"tran {max_step_us:g}u {stop_us:g}u 0 {max_step_us:g}u"),
                      f"wrdata step_{tag}_{line}.txt v(xdut.{line})", ".endc"]
    text = row_deck(header, netlist, entry, lines, loop_run.DECK)
    old = f"{source} {PINS[line]} 0 dc 0 ac 0"
    if old not in text:
        raise PostError(f"{loop_run.DECK} has no line {old!r} to step")
    pwl = f"pwl(0 0 {step_us:g}u 0 {step_us + 0.01:g}u {amount:.6g}n)"
    return text.replace(old, f"{old} {pwl}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of one run of the loop bench (header.spice, cells.spice)")
    parser.add_argument("--line", default="v2", choices=list(loop_run.LINES))
    parser.add_argument("--kernel", default="k1")
    parser.add_argument("--step-us", type=float, default=10.0)
    parser.add_argument("--stop-us", type=float, default=60.0)
    parser.add_argument("--max-step-us", type=float, default=0.02)
    arguments = parser.parse_args(argv)
    folder, tag, line = arguments.run.resolve(), arguments.kernel, arguments.line
    try:
        entry = read_calibration(CALIBRATION, [tag])[tag]
        header, netlist = folder / "header.spice", folder / "cells.spice"

        # Read the ac figures of the run
        peak_db, corner_hz = loop_run.peaking(*loop_run.read_response(folder / f"loop_{tag}_{line}.txt"))
        damping, overshoot, rise = prediction(peak_db, corner_hz)
        print(f"loop_step: {line}, {tag}: {peak_db:.3f} dB, -3 dB at {corner_hz / 1e3:.2f} kHz, damping "
              f"{damping:.3f}; predicted overshoot {100 * overshoot:.2f}%, rise {rise * 1e6:.3f} us", flush=True)

        # Step the reference by 1% from the row's DC state
        spiceinit(folder)
        starts = start_for(tag, entry, folder, header, netlist, print)
        deck = folder / f"step_{tag}_{line}.sp"
        deck.write_text(step_deck(header, netlist, entry, starts, line, tag, arguments.step_us, arguments.stop_us,
                                  arguments.max_step_us))
        (folder / f"step_{tag}_{line}.txt").unlink(missing_ok=True)
        run(deck, folder, print, label="loop_step")
        times, values = read_trace(folder / f"step_{tag}_{line}.txt")
        measured_overshoot, measured_rise = step_figures(times, values, arguments.step_us * 1e-6)
    except PostError as error:
        print(f"loop_step: {error}", file=sys.stderr)
        return 1

    print(f"loop_step: measured overshoot {100 * measured_overshoot:.2f}%, rise {measured_rise * 1e6:.3f} us, "
          f"{len(times)} time points")
    checks = [("rise", measured_rise, rise)]
    if damping < 1.0:
        checks.insert(0, ("overshoot", measured_overshoot, overshoot))
    else:
        print("loop_step: no peaking, so only the rise time is compared")
    status = 0
    for name, measured, predicted in checks:
        verdict = "within" if agree(measured, predicted) else "outside"
        print(f"loop_step: {name} {verdict} {AGREEMENT:.0%} of the prediction "
              f"({measured / predicted - 1:+.1%})")
        status |= verdict == "outside"
    return int(status)


if __name__ == "__main__":
    sys.exit(main())
