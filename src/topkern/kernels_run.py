"""Kernels testbench runner."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from topkern import kernel
from topkern.kernel_bench import CALIBRATION, calibrated_tags, read_calibration
from topkern.kernel_bench import kernels as kernel_figures
from topkern.post import PostError, parse_values
from topkern.process import load_kit

DECK = Path("benches/kernels.sp")
PILOT = Path("benches/kernels_pilot.sp")
SCHEMATICS = Path("cells")
SWEEP = "dc vt 1 3 0.5"

# Count limits of every run: Newton iterations of an operating point and of each sweep point (ngspice's
# defaults, written out), and accepted time points of one transient, more than ten times what a settled
# row takes; ngspice's own gmin and source stepping are bounded by their counts too
ITERATIONS = {"itl1": 100, "itl2": 50}
COUNTS = ".options " + " ".join(f"{name}={value}" for name, value in ITERATIONS.items())
TIME_POINTS = 20000

# Newton, gmin stepping and source stepping from the start values, each within ngspice's iteration and
# step counts, and no transient fallback (optran's step 0 turns it off): that fallback ran for many
# minutes on a row without a DC state near the start values
NO_OPTRAN = "optran 1 1 1 0 1u 0"

# Settling runs, tried in turn, for a row that fails from the model's start values: 400 us from the start
# values in steps of at most 0.5 us or 1 us with the trapezoidal rule, then 0.5 us with Gear's rule and
# 10 Gohm from every node to ground. Where a latching row drives its summing nodes towards the supply
# (the plus-sign case of the m1_missized fault at tt and ff_cold) the trapezoidal runs' time step
# collapses, and Gear's rule with the shunts carried both through. A shunt draws about 0.1 nA at the
# supply and only shapes the start values, because the sweep that follows runs without it.
SETTLES = (("trap", None, "tran 0.5u 400u uic"), ("trap", None, "tran 1u 400u uic"),
           ("gear", 1e10, "tran 0.5u 400u uic"))

# Failures that ngspice reports when a count limit runs out
ITERATION_FAILURES = re.compile(r"iteration limit reached|stepping failed", re.I)
TIME_STEP_FAILURE = re.compile(r"timestep too small", re.I)

# Weak-inversion slope of the core at tt, n U_T, for the summing nodes' start values
SLOPE_VOLTS = 1.3 * 0.02585


def spiceinit(folder):
    """Load the kit's compact models and keep ngspice on one thread."""
    kit = load_kit()
    osdi = kit.root / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                   "mosvar.osdi")]
    lines.append("set num_threads=1")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


class SimulationError(PostError):
    """ngspice ran and failed, for instance without convergence."""


def transient(command, points=TIME_POINTS):
    """Control lines of one transient that ngspice stops after a count of accepted time points."""
    return [f"stop after {points}", command]


def run(deck, folder, report, label="kernels"):
    report(f"{label}: ngspice {deck.name}")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise PostError("ngspice is not on PATH") from None
    log = deck.with_suffix(".out")
    output = done.stdout + done.stderr
    log.write_text(output)

    # Name the count limit that ended the run
    stopped = re.search(r"condition met: stop\s+after\s+(\d+)", output)
    if stopped:
        raise SimulationError(f"ngspice stopped {deck} at the limit of {stopped.group(1)} time points of one "
                              f"transient (TIME_POINTS); see {log}")
    if done.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        limits = ""
        if ITERATION_FAILURES.search(output):
            limits = " within the iteration limits " + ", ".join(f"{k}={v}" for k, v in ITERATIONS.items())
        elif TIME_STEP_FAILURE.search(output):
            limits = " with its time step cut below ngspice's least"
        raise SimulationError(f"ngspice failed on {deck}{limits}; see {log}")
    return done.stdout


def parameters(entry):
    return (f".param ir_ref={entry['ir_ref_na']}n i1_ref={entry['i1_ref_na']}n i2_ref={entry['i2_ref_na']}n\n"
            f"+ i3_ref={entry['i3_ref_na']}n ib_ref={entry['ib_ref_na']}n neg3_on={entry['neg3']}\n")


def pilot_load(entry):
    """Summing-node load of a lone engine at the model's centre IPE: input and the neighbours' net pull."""
    coef = kernel.coefficients(entry["lambda"], entry["omega"], entry["c"])
    inverse = np.linalg.inv(kernel.truncated_matrix(coef))
    ipe = inverse @ np.full(kernel.PIXELS, kernel.BACKGROUND_NA + entry["ib_ref_na"])
    g1, g2 = entry["i1_ref_na"] / entry["ir_ref_na"], entry["i2_ref_na"] / entry["ir_ref_na"]
    centre = ipe[kernel.CENTRE]
    # Leave Ib out, because the engine's own NB sinks it from the summing node
    return kernel.BACKGROUND_NA + 2.0 * (g1 - g2) * centre, ipe, centre


def row_nets(netlist):
    """Net names of a flat, extracted gabor_row16, or None for a row of placed subcircuits."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+gabor_row16\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise PostError(f"{netlist} holds no gabor_row16 subcircuit")
    body = match.group(1)
    if re.search(r"^x\S*\s.*\bgabor_engine\s*$", body, re.I | re.M):
        return None
    return {word.lower() for word in body.split()}


def pilot_cells(netlist):
    """Include lines of the engine and bias subcircuits for the pilot run."""
    text = Path(netlist).read_text()
    if re.search(r"^\.subckt\s+gabor_engine\b", text, re.I | re.M) and \
            re.search(r"^\.subckt\s+gabor_bias\b", text, re.I | re.M):
        return f".include {netlist}"
    found = []
    for name in ("gabor_engine", "gabor_bias"):
        path = SCHEMATICS / f"{name}.spice"
        if not path.is_file():
            raise PostError(f"the pilot run needs {path}, which is missing")
        found.append(f".include {path.resolve()}")
    return "\n".join(found)


def start_values(nodes, ipe, centre, flat=None):
    """Start values of the row from the lone engine's operating point.

    flat is the set of net names of an extracted row, where the net n of instance xe0 is xe0_n;
    a net that extraction did not name gets no start value there.
    """
    inner = set()
    guesses = []

    def guess(instance, net, value):
        if flat is None:
            guesses.append(f"v(xdut.{instance}.{net})={value:.5f}")
        elif f"{instance}_{net}" in flat:
            guesses.append(f"v(xdut.{instance}_{net})={value:.5f}")

    for name, value in nodes.items():
        match = re.fullmatch(r"xe\.([a-z0-9_]+)", name)
        if match:
            inner.add(match.group(1))
            for n in range(kernel.PIXELS):
                guess(f"xe{n}", match.group(1), value)
        match = re.fullmatch(r"xb\.([a-z0-9_]+)", name)
        if match:
            guess("xb", match.group(1), value)
    for net in ("vr", "v1", "v2", "v3", "vb", "vc", "vcp", "vs"):
        if net in nodes and (flat is None or net in flat):
            guesses.append(f"v(xdut.{net})={nodes[net]:.5f}")

    # Start the reference pins where the lone bias puts them; from 0 V Newton found no state in the
    # extracted row at ss_hot and every run fell back to gmin stepping, seven times slower
    for net in ("ir", "i1", "i2", "i3", "ib"):
        if net in nodes:
            guesses.append(f"v({net})={nodes[net]:.5f}")
    if "s" not in nodes or not inner:
        raise PostError("the lone engine's operating point lacks the summing node or the engine's nets")

    # Move each summing node by the slope of the core for its own IPE
    for n in range(kernel.PIXELS):
        guesses.append(f"v(s{n})={nodes['s'] - SLOPE_VOLTS * np.log(ipe[n] / centre):.5f}")
    return [".nodeset " + " ".join(guesses[i:i + 6]) for i in range(0, len(guesses), 6)]


def one_kernel(tag, entry, folder, header, netlist, report, deck=DECK):
    folder = Path(folder)
    starts = start_for(tag, entry, folder, header, netlist, report)

    # Sweep the row from that start; settle it in time first where Newton finds no state there
    (folder / f"kernels_{tag}.txt").unlink(missing_ok=True)
    try:
        sweep(tag, entry, folder, header, netlist, starts, report, deck=deck)
    except SimulationError as error:
        report(f"kernels: {tag}: {error}; settling the row for 400 us from the same start")
        starts = settled(tag, entry, folder, header, netlist, starts, report, deck)
        (folder / f"kernels_{tag}.txt").unlink(missing_ok=True)
        sweep(tag, entry, folder, header, netlist, starts, report, name=f"row_{tag}_settled", deck=deck)


def start_for(tag, entry, folder, header, netlist, report):
    """Start values of the row from a lone engine's operating point (the pilot run)."""
    folder = Path(folder)
    load, ipe, centre = pilot_load(entry)

    # Solve one engine with the bias block at the row's background; an extracted row holds only the
    # row, so the pilot, which only gives start values, takes the schematic cells
    cells = pilot_cells(netlist)
    text = PILOT.read_text().replace("{header}", str(nominal_header(header, folder)))
    text = text.replace(".include {netlist}", cells)
    text = text.replace("{parameters}", parameters(entry) + f".param iin={load:.5f}n\n{COUNTS}\n")
    text = text.replace("{nodes}", f"pilot_{tag}.txt")
    pilot = folder / f"pilot_{tag}.sp"
    pilot.write_text(text)
    run(pilot, folder, report)
    nodes = parse_nodes(folder / f"pilot_{tag}.txt")
    return start_values(nodes, ipe, centre, row_nets(netlist))


def nominal_header(header, folder):
    """The header with the kit's nominal model sections in place of its mismatch sections, for the pilot.

    A pilot with mismatch copies one engine's draw into all 16 pixels and one bias draw that the row
    does not have; from those start values Newton failed on about half of the tt samples.
    """
    header = Path(header)
    if not header.is_file():
        raise PostError(f"the header {header} is missing")
    path = Path(folder) / "pilot_header.spice"
    path.write_text(re.sub(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch[ \t]*$", r"\1", header.read_text()))
    return path


def row_deck(header, netlist, entry, lines, deck=DECK):
    """The row deck with the models, the cells, one kernel's currents and the given lines."""
    deck = Path(deck)
    if not deck.is_file():
        raise PostError(f"{deck} is missing")
    text = own_includes(deck.read_text(), deck)
    if "{kernel}" not in text:
        raise PostError(f"{deck} has no {{kernel}} line for the runner to fill")
    return text.replace("{kernel}", f".include {header}\n.include {netlist}\n{COUNTS}\n" + parameters(entry)
                        + "\n".join(lines))


def own_includes(text, deck):
    """The deck with its includes of files beside it made absolute, since it runs in another folder."""

    def absolute(match):
        path = deck.parent / match.group(2)
        if not path.is_file():
            raise PostError(f"{deck} includes {match.group(2)}, which is missing")
        return match.group(1) + str(path.resolve())

    return re.sub(r"(?im)^(\.include\s+)([^\s{/][^\s{]*)\s*$", absolute, text)


def sweep(tag, entry, folder, header, netlist, starts, report, name=None, deck=DECK):
    """One DC sweep of the row from start values, written to kernels_TAG.txt."""
    vectors = "v(t) " + " ".join(f"i(vo{n})" for n in range(kernel.PIXELS)) + " i(vsup)"
    control = starts + [".control", NO_OPTRAN, SWEEP, f"wrdata kernels_{tag}.txt {vectors}", ".endc"]
    path = Path(folder) / f"{name or 'row_' + tag}.sp"
    path.write_text(row_deck(header, netlist, entry, control, deck))
    run(path, folder, report)
    if not (Path(folder) / f"kernels_{tag}.txt").is_file():
        raise PostError(f"the row sweep of {tag} wrote no kernels_{tag}.txt")


def settled(tag, entry, folder, header, netlist, starts, report, deck=DECK):
    """Start values from the end of the first settling run that reaches 400 us."""
    for attempt, command in enumerate(SETTLES, 1):
        try:
            return settle(tag, entry, folder, header, netlist, starts, report, command, attempt, deck)
        except SimulationError as error:
            report(f"kernels: {tag}: settling run {attempt} failed: {error}")
            failure = error
    raise failure


def settle(tag, entry, folder, header, netlist, starts, report, command=SETTLES[0], attempt=1, deck=DECK):
    """Run the row in time from the start values at the background and return its end state as start values."""
    method, shunt, tran = command
    if method not in ("trap", "gear"):
        raise PostError(f"settling run {attempt} names the integration method {method!r}, not trap or gear")
    options = f".options method={method}" + (f" rshunt={shunt:g}" if shunt else "")
    initial = [line.replace(".nodeset", ".ic", 1) for line in starts] + [options]
    name = f"settle_{tag}_{attempt}"
    control = initial + [".control", *transient(tran), "set filetype=ascii", f"write {name}.raw", ".endc"]
    path = Path(folder) / f"{name}.sp"
    path.write_text(row_deck(header, netlist, entry, control, deck))
    run(path, folder, report)
    state = last_point(Path(folder) / f"{name}.raw")
    guesses = [f"v({node})={value:.6f}" for node, value in state.items() if node != "t"]
    return [".nodeset " + " ".join(guesses[i:i + 6]) for i in range(0, len(guesses), 6)]


def last_point(path):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    if not path.is_file():
        raise PostError(f"{path} was not written by the settling run")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise PostError(f"{path} is not an ngspice ASCII raw file") from None
    variables = [line.split() for line in lines[start:start + count]]
    if len(variables) != count or any(len(v) < 3 for v in variables):
        raise PostError(f"{path}: the list of {count} variables is cut short")
    words = " ".join(lines[values_at:]).split()
    points = len(words) // (count + 1)
    if points < 1 or len(words) != points * (count + 1):
        raise PostError(f"{path}: the values do not fill whole points of {count} variables")
    last = words[(points - 1) * (count + 1) + 1:points * (count + 1)]
    state = {}
    for (_, name, kind, *_), word in zip(variables, last):
        if kind != "voltage":
            continue
        try:
            value = float(word)
        except ValueError:
            raise PostError(f"{path}: cannot read {word!r} as the value of {name}") from None
        state[re.sub(r"^v\((.*)\)$", r"\1", name)] = value
    if not state:
        raise PostError(f"{path} holds no node voltages")
    return state


def parse_nodes(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} was not written by the pilot run")
    text = "\n".join(line for line in path.read_text().splitlines() if " = " in line and "#" not in line)
    return parse_values(text, path)


class BenchInputError(PostError):
    """An input of a command bench that is refused before any simulation."""


def run_bench(tool, body, report=None):
    """Run a command bench in sign-off's folder and print its figures; the exit status of the command.

    body(folder, header, netlist, report) returns the figures. It exits with 2 when sign-off's variables
    are missing or body refuses an input before simulating, and with 1 when a simulation or a file fails.
    """
    report = report or (lambda text: print(text, file=sys.stderr, flush=True))
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print(f"topkern.{tool}: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        figures = body(folder, header, netlist, report)
    except BenchInputError as error:
        print(f"topkern.{tool}: {error}", file=sys.stderr)
        return 2
    except (PostError, OSError, ValueError) as error:
        print(f"topkern.{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def kernels_bench(folder, header, netlist, report):
    tables = read_calibration(CALIBRATION, calibrated_tags(CALIBRATION))
    spiceinit(folder)
    for tag, entry in tables.items():
        one_kernel(tag, entry, folder, header, netlist, report)
    return kernel_figures(folder, CALIBRATION, os.environ.get("SIGNOFF_SNR_FLOOR_DB"))


def main(argv=None, report=None):
    return run_bench("kernels_run", kernels_bench, report)


if __name__ == "__main__":
    sys.exit(main())
