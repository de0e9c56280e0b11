"""Servo loop testbench runner."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from topkern import kernel
from topkern.kernel_bench import (CALIBRATION, OFF_NA, TAGS, calibrated_tags, model_outputs, network,
                                  read_calibration)
from topkern.kernels_run import (NO_OPTRAN, BenchInputError, SimulationError, parse_nodes, row_deck, row_nets, run,
                                 run_bench, settled, spiceinit, start_for)
from topkern.post import PostError

DECK = Path("benches/loop.sp")

# Core lines and the small-signal source on each one's reference pin
LINES = {"vr": "iacr", "v1": "iac1", "v2": "iac2", "v3": "iac3"}

# 20 points a decade from 100 Hz, three decades below the slowest line's -3 dB point of either servo
SWEEP = "ac dec 20 100 10meg"
LEAST_POINTS = 21

# The first two points must agree this closely for the first to stand as the low-frequency value
FLAT_DB = 0.1
HALF_POWER_DB = 10.0 * math.log10(0.5)

# Above this factor between an output and the model at the background the row has left its state,
# as the kernels_state row judges it
STATE_FACTOR_MAX = 2.0

# Corners of make loop: the specification's three and both crossings
CONFIG = Path("signoff/crossings.toml")
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot_low", "ss_cold_low")
OUT = Path("build/loop")

OP_VECTORS = " ".join(f"i(vo{n})" for n in range(kernel.PIXELS)) + " " + " ".join(f"v(xdut.{line})" for line in LINES)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUN = re.compile(r"^loop: (\w+) at (\w+)$")


def kernel_tag(text, calibration=CALIBRATION):
    """The kernel of a run from sign-off's numeric kernel parameter: 1 to 4 are k1 to k4, 5 the plus-sign
    case k1p; kernel 1 when none is set."""
    if not text:
        return "k1"
    tags = calibrated_tags(calibration)
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not number.is_integer() or not 1 <= number <= len(TAGS) or TAGS[int(number) - 1] not in tags:
        raise BenchInputError(f"kernel {text!r} is not one of the calibrated kernels 1 to {len(tags)} "
                              f"({', '.join(tags)})")
    return TAGS[int(number) - 1]


def line_nets(netlist):
    """Refuse a flat extracted row that does not name every core line."""
    nets = row_nets(netlist)
    if nets is None:
        return
    missing = [line for line in LINES if line not in nets]
    if missing:
        raise PostError(f"{netlist}: the extracted gabor_row16 has no net {', '.join(missing)}")


def control(tag):
    """ngspice lines: the operating point, then one ac sweep from each reference pin in turn."""
    lines = [".control", NO_OPTRAN, "op", f"print {OP_VECTORS} > loop_{tag}_op.txt"]
    for line, source in LINES.items():
        lines += [f"alter @{source}[acmag] = 1", SWEEP, f"wrdata loop_{tag}_{line}.txt v(xdut.{line})",
                  f"alter @{source}[acmag] = 0"]
    return lines + [".endc"]


def output_files(folder, tag):
    return [Path(folder) / f"loop_{tag}_{name}.txt" for name in ("op", *LINES)]


def simulate(tag, entry, folder, header, netlist, starts, report, name=None):
    deck = Path(folder) / f"{name or 'loop_' + tag}.sp"
    deck.write_text(row_deck(header, netlist, entry, starts + control(tag), DECK))
    for path in output_files(folder, tag):
        path.unlink(missing_ok=True)
    run(deck, folder, report, label="loop")


def one_kernel(tag, entry, folder, header, netlist, report):
    starts = start_for(tag, entry, folder, header, netlist, report)
    try:
        simulate(tag, entry, folder, header, netlist, starts, report)
    except SimulationError as error:
        report(f"loop: {tag}: {error}; settling the row for 400 us from the same start")
        starts = settled(tag, entry, folder, header, netlist, starts, report, DECK)
        simulate(tag, entry, folder, header, netlist, starts, report, name=f"loop_{tag}_settled")


def read_response(path):
    """Frequencies in Hz and the complex response of one wrdata file of a complex vector."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} was not written by the ac sweep")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise PostError(f"{path}:{number}: {len(fields)} numbers where 3 (frequency, real, imaginary) "
                            "were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path}:{number}: {line.strip()!r} is not three numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}:{number}: {line.strip()!r} holds a number that is not finite")
        rows.append(values)
    if len(rows) < LEAST_POINTS:
        raise PostError(f"{path} holds {len(rows)} points, fewer than the {LEAST_POINTS} of one decade")
    table = np.array(rows)
    frequencies = table[:, 0]
    if frequencies[0] <= 0.0 or np.any(np.diff(frequencies) <= 0.0):
        raise PostError(f"{path}: the frequencies are not positive and rising")
    return frequencies, table[:, 1] + 1j * table[:, 2]


def peaking(frequencies, response, source="the response"):
    """Peaking in dB above the low-frequency value and the -3 dB frequency in Hz of one response.

    The peak is placed by a parabola through the largest point and its neighbours in dB against
    log frequency, because 20 points a decade would miss a sharp peak by more than 0.05 dB.
    """
    magnitude = np.abs(np.asarray(response))
    frequencies = np.asarray(frequencies, dtype=float)
    if magnitude[0] <= 0.0:
        raise PostError(f"{source} is zero at {frequencies[0]:g} Hz, so it has no low-frequency value")
    gain = 20.0 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    if abs(gain[1]) > FLAT_DB:
        raise PostError(f"{source} moves by {gain[1]:.3g} dB between its first two points, so "
                        f"{frequencies[0]:g} Hz is not a low-frequency value")

    # Place the peak
    top = int(np.argmax(gain))
    peak = gain[top]
    if 0 < top < len(gain) - 1:
        x = np.log10(frequencies[top - 1:top + 2])
        a, b, c = np.polyfit(x, gain[top - 1:top + 2], 2)
        if a < 0.0:
            peak = max(peak, c - b * b / (4.0 * a))

    # Interpolate the first fall through -3 dB in log frequency
    below = np.nonzero(gain < HALF_POWER_DB)[0]
    if len(below) == 0:
        raise PostError(f"{source} stays within 3 dB of its low-frequency value up to {frequencies[-1]:g} Hz")
    index = below[0]
    high, low = gain[index - 1], gain[index]
    share = (high - HALF_POWER_DB) / (high - low)
    corner = 10.0 ** (np.log10(frequencies[index - 1]) + share * np.log10(frequencies[index] / frequencies[index - 1]))
    return max(float(peak), 0.0), float(corner)


def background_state(path, entry, tag):
    """Largest factor between an output and the model at the background; above STATE_FACTOR_MAX it fails."""
    values = parse_nodes(path)
    _, inverse = network(entry, tag)
    model = model_outputs(inverse, entry["ib_ref_na"])[1.0]
    worst = 1.0
    for n, expected in enumerate(model):
        name = f"i(vo{n})"
        if name not in values:
            raise PostError(f"{path} has no {name}")
        ratio = max(values[name] * 1e9, OFF_NA) / expected
        worst = max(worst, ratio, 1.0 / ratio)
    if worst > STATE_FACTOR_MAX:
        raise PostError(f"{path}: an output of {tag} sits a factor {worst:.3g} from the model at the background, "
                        f"beyond {STATE_FACTOR_MAX:g}, so the row has left its intended state")
    return worst


def worst_line(figures, tag):
    """Name and peaking of the line that peaks most; the first in LINES order on a tie."""
    found = [(figures[f"peaking_{tag}_{line}_db"], line) for line in LINES]
    value, line = max(found, key=lambda pair: pair[0])
    return line, value


def figures_of(folder, tag, entry):
    """Each line's peaking and -3 dB frequency, and peaking_db_max, the worst line's."""
    op, *responses = output_files(folder, tag)
    background_state(op, entry, tag)
    figures = {}
    for line, path in zip(LINES, responses):
        value, corner = peaking(*read_response(path), source=str(path))
        figures[f"peaking_{tag}_{line}_db"] = value
        figures[f"f3db_{tag}_{line}_khz"] = corner * 1e-3
    figures["peaking_db_max"] = worst_line(figures, tag)[1]
    return figures


def loop_bench(folder, header, netlist, report):
    tag = kernel_tag(os.environ.get("SIGNOFF_KERNEL"))
    entry = read_calibration(CALIBRATION, [tag])[tag]
    line_nets(netlist)
    spiceinit(folder)
    report(f"loop: {tag} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
    one_kernel(tag, entry, folder, header, netlist, report)
    figures = figures_of(folder, tag, entry)
    line, value = worst_line(figures, tag)
    print(f"loop: worst line {line}, {value:.3f} dB", flush=True)
    return figures


# Corner table of make loop


def read_log(path):
    """Kernel, corner and figures of one run, from the command log that sign-off keeps in its folder."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing, so its run left no figures")
    figures, runs = {}, []
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PostError(f"{path}: cannot read {line.strip()!r}") from None
        match = RUN.match(line.strip())
        if match:
            runs.append(match.groups())
    if len(runs) != 1:
        raise PostError(f"{path} names {len(runs)} runs where one line 'loop: KERNEL at CORNER' was expected")
    tag, corner = runs[0]
    wanted = [f"{kind}_{tag}_{line}_{unit}" for line in LINES for kind, unit in (("peaking", "db"), ("f3db", "khz"))]
    missing = [name for name in wanted + ["peaking_db_max"] if name not in figures]
    if missing:
        raise PostError(f"{path} ({tag} at {corner}) lacks {', '.join(missing)}")
    return tag, corner, figures


def table(results):
    """Rows of the corner table: corner, kernel, each line's peaking and -3 dB frequency, the worst line."""
    heading = f"{'corner':12s} {'kernel':6s} " + " ".join(f"{line + ' dB':>7s} {line + ' kHz':>8s}" for line in LINES)
    rows = [heading + "  worst"]
    for corner, tag in results:
        figures = results[corner, tag]
        cells = " ".join(f"{figures[f'peaking_{tag}_{line}_db']:7.2f} {figures[f'f3db_{tag}_{line}_khz']:8.1f}"
                         for line in LINES)
        line, value = worst_line(figures, tag)
        rows.append(f"{corner:12s} {tag:6s} {cells}  {line} {value:.2f}")
    return rows


def corners(schematic=False, out=OUT, corner_names=CORNERS, jobs=2):
    """Run the bench through signoff sim at every corner and kernel and print the table; the exit status."""
    tags = calibrated_tags(CALIBRATION)
    netlist = "schematic" if schematic else "extracted"
    folder = Path(out) / netlist
    command = ["signoff", "sim", str(CONFIG), "loop", "-j", str(jobs), "--corner", ",".join(corner_names),
               "--at", "kernel=" + ",".join(str(TAGS.index(tag) + 1) for tag in tags), "--out", str(folder)]
    command += ["--schematic"] if schematic else []
    print(f"loop: {netlist} row, corners {', '.join(corner_names)}, kernels {', '.join(tags)}", flush=True)
    print(f"loop: {' '.join(command)}", flush=True)
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        print("loop: signoff is not on PATH")
        return 1
    for line in process.stdout:
        print(f"  {line.rstrip()}", flush=True)
    status = 0
    if process.wait() != 0:
        print(f"loop: signoff sim exited with {process.returncode}")
        status = 1

    # Read every run's figures
    results = {}
    for path in sorted((folder / "spec" / "loop").glob("*/command.log")):
        try:
            tag, corner, figures = read_log(path)
        except PostError as error:
            print(f"loop: {error}")
            status = 1
            continue
        results[corner, tag] = figures
    missing = [f"{tag} at {corner}" for corner in corner_names for tag in tags if (corner, tag) not in results]
    if missing:
        print(f"loop: no figures for {', '.join(missing)}")
        status = 1
    ordered = {(corner, tag): results[corner, tag] for corner in corner_names for tag in tags
               if (corner, tag) in results}
    print("\n".join(table(ordered)))
    if ordered:
        (corner, tag), worst = max(ordered.items(), key=lambda item: item[1]["peaking_db_max"])
        print(f"loop: largest peaking {worst['peaking_db_max']:.2f} dB at {corner}, {tag}, line "
              f"{worst_line(worst, tag)[0]}; {len(ordered)} of {len(corner_names) * len(tags)} runs read")
    return status


def main(argv=None, report=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return run_bench("loop_run", loop_bench, report)
    parser = argparse.ArgumentParser(prog="topkern.loop_run")
    commands = parser.add_subparsers(dest="command", required=True)
    table_command = commands.add_parser("corners", help="every corner and kernel through signoff sim")
    table_command.add_argument("--schematic", action="store_true")
    table_command.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    return corners(arguments.schematic, arguments.out)


if __name__ == "__main__":
    sys.exit(main())
