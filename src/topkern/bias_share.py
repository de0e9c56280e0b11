"""Row-common share of gabor_bias."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from topkern import kernel
from topkern.cells import bias
from topkern.kernel_bench import read_calibration, read_columns, read_sweep, tag_figures
from topkern.kernels_run import (DECK, NO_OPTRAN, SWEEP, SimulationError, parse_nodes, row_deck, run, settled,
                                 spiceinit, start_for)
from topkern.process import KitError, load_kit, sigma_vt_mv
from topkern.records import PostError

KIT = "ihp-sg13g2"
CELLS = ("gabor_engine", "gabor_bias", "gabor_row16")
ALONE_DECK = Path("benches/bias_alone.sp")
LIMITS = Path("signoff/gabor_row.limits.toml")
CALIBRATION = Path("design/calibration.toml")
OUT = Path("build/bias_share")

# Row-wide quantities: the nets of gabor_row16 that gabor_bias drives, in the order of its ports
QUANTITIES = ("vr", "v1", "v2", "v3", "vb", "vc", "vcp", "vs")
CORE_LINES = ("vr", "v1", "v2", "v3")

# Every core replica sits on vs, so the core lines follow it almost exactly over the seeds. Each line's share
# is taken after the part that follows vs is removed, and vs's share carries that part
REFERENCE = "vs"
ALONE_PORTS = ("ir", "i1", "i2", "i3", "ib", *QUANTITIES, "vdd", "vss")

BOUND = 0.0010
JUDGED = "k1"
PLAN = (("tt", "k1"), ("ss_hot", "k1"), ("ff_cold", "k1"), ("tt", "k2"), ("tt", "k3"), ("tt", "k4"))
SEEDS = 200
JOBS = 2

# Tolerances of every run, as the step testbench's; at ngspice's defaults the solver's scatter between sweeps
# gives vs, which reaches no engine, a sensitivity as large as the common-mode term
TOLERANCES = ".options reltol=1e-5 vntol=1e-9 abstol=1e-15"

# Line step of the central difference; the sweeps at twice the step show how linear the row is there.
# The lines move by 11 mV together and by 0.3 mV on their own, so 1 mV keeps the solver's scatter small
STEP_V = 1e-3
STEPS = (1, 2)

# The core lines moved together, measured in a sweep of its own at this step: the separate columns cancel
# to about a hundredth of their size in that direction, so their 1% bends would swamp it
COMMON = "common"
COMMON_STEP_V = 5e-3

# Fixed loads must give the row's nominal lines within this
LOAD_AGREEMENT_V = 0.1e-3

# A seed whose line lies this far from the nominal one has left the intended state
STATE_WINDOW_V = 0.1

# The nominal row is held to the kernels testbench's state factor
STATE_FACTOR_MAX = 2.0

# Cross-check: shifted and predicted figures agree within this share of the prediction. The devices are
# screened at one shift and the chosen one is shifted by three of its own threshold sigmas
CROSS_AGREEMENT = 0.2
CROSS_SCREEN_V = 3e-3
CROSS_SIGMAS = 3.0

# Kit sections of each corner: library, section prefix and the corner key that names it
LIBRARIES = (("MOSlv", "mos", "process"), ("MOShv", "mos", "process"), ("RES", "res", "res"),
             ("CAP", "cap", "cap"), ("HBT", "hbt", "hbt"), ("DIO", "dio", "process"))
PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "bcs", "wcs")

SWEEP_VECTORS = "v(t) " + " ".join(f"i(vo{n})" for n in range(kernel.PIXELS)) + " i(vsup)"
LINE_VECTORS = " ".join([f"v(xdut.{q})" for q in QUANTITIES] + [f"i(v.xdut.vcut_{q})" for q in QUANTITIES])
LINE_PRINT = " ".join(f"v({q})" for q in QUANTITIES)


class ShareError(PostError):
    """A run, an input or a result of the share that is missing, garbled or refused."""


def report(text):
    print(text, file=sys.stderr, flush=True)


def read_corners(path=LIMITS):
    """Process, supply, temperature and passives of every corner of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise ShareError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ShareError(f"{path} cannot be read: {error}") from None
    if data.get("kit") != KIT:
        raise ShareError(f"{path} names the kit {data.get('kit')!r}; the share runs on {KIT} only")
    corners = {}
    for table in data.get("corner", []):
        name = table.get("name")
        if not isinstance(name, str):
            raise ShareError(f"{path}: a corner has no name")
        corner = {"name": name, "process": table.get("process"), "res": table.get("res", "typ"),
                  "cap": table.get("cap", "typ"), "hbt": table.get("hbt", "typ")}
        if corner["process"] not in PROCESSES:
            raise ShareError(f"{path}: corner {name} has the process {corner['process']!r}, not one of "
                             f"{', '.join(PROCESSES)}")
        for key in ("res", "cap", "hbt"):
            if corner[key] not in PASSIVES:
                raise ShareError(f"{path}: corner {name} has {key} = {corner[key]!r}, not one of {', '.join(PASSIVES)}")
        for key in ("vdd", "temp"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ShareError(f"{path}: corner {name} has {key} = {value!r}, not a number")
            corner[key] = float(value)
        corners[name] = corner
    if not corners:
        raise ShareError(f"{path} defines no corner")
    return corners


def header(corner, seed=None, models=None):
    """The kit's sections of a corner as sign-off writes them, with their mismatch sections for a seed."""
    if models is None:
        models = load_kit(KIT).models
    lines = [f"* {corner['name']}" + ("" if seed is None else f" seed {seed}")]
    for library, prefix, key in LIBRARIES:
        section = f"{prefix}_{corner[key]}"

        # Keep the diodes nominal, because the kit has no diode mismatch section
        if seed is not None and prefix != "dio":
            section += "_mismatch"
        lines.append(f".lib {models}/corner{library}.lib {section}")
    lines.append(f".include {models}/sg13g2_bondpad.lib")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def subcircuit(text, cell, source):
    """Start and end of one subcircuit in a netlist."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b.*$", text, re.I | re.M | re.S)
    if not match:
        raise ShareError(f"{source} holds no {cell} subcircuit")
    return match


def cut_row(text, source="the row netlist", quantities=QUANTITIES):
    """gabor_row16 with every line of gabor_bias joined to the engines through a 0 V source vcut_<line>.

    Returns the netlist and the number of engines on the far side of each cut.
    """
    body = subcircuit(text, "gabor_row16", source)
    lines = body.group(0).splitlines()
    placed = [index for index, line in enumerate(lines) if re.match(r"^x\S*\s.*\sgabor_bias\s*$", line, re.I)]
    if len(placed) != 1:
        raise ShareError(f"{source}: gabor_row16 places {len(placed)} gabor_bias instances, not one")
    index = placed[0]
    if index + 1 < len(lines) and lines[index + 1].startswith("+"):
        raise ShareError(f"{source}: the gabor_bias instance line is continued, which the cut does not read")
    words = lines[index].split()
    for quantity in quantities:
        if words[1:-1].count(quantity) != 1:
            raise ShareError(f"{source}: the gabor_bias instance of gabor_row16 does not drive {quantity} once")
    words = [words[0]] + [f"{net}_bias" if net in quantities else net for net in words[1:-1]] + [words[-1]]
    lines[index:index + 1] = [" ".join(words)] + [f"vcut_{q} {q} {q}_bias dc 0" for q in quantities]

    # Count the engines that each line reaches
    engines = [line.split()[1:-1] for line in lines if re.match(r"^x\S*\s.*\sgabor_engine\s*$", line, re.I)]
    loads = {quantity: sum(quantity in nets for nets in engines) for quantity in quantities}
    return text[:body.start()] + "\n".join(lines) + text[body.end():], loads


def bias_instance(text, source="the row netlist"):
    """Name of the gabor_bias instance that gabor_row16 places."""
    body = subcircuit(text, "gabor_row16", source).group(0)
    names = re.findall(r"^(x\S*)\s.*\sgabor_bias\s*$", body, re.I | re.M)
    if len(names) != 1:
        raise ShareError(f"{source}: gabor_row16 places {len(names)} gabor_bias instances, not one")
    return names[0].lower()


def read_cells(folder):
    """The three cells' netlists by name."""
    texts = {}
    for cell in CELLS:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise ShareError(f"{path} is missing")
        texts[cell] = path.read_text()
    return texts


def bias_ports(text, source):
    words = subcircuit(text, "gabor_bias", source).group(0).splitlines()[0].split()
    if tuple(words[2:]) != ALONE_PORTS:
        raise ShareError(f"{source}: gabor_bias has the ports {' '.join(words[2:])}, where {ALONE_PORTS} "
                         f"are expected by {ALONE_DECK}")


def commit():
    """The worktree's commit, marked when files differ from it."""
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return found.stdout.strip() + ("+changes" if changed.stdout.strip() else "")


def ideal(entry):
    return kernel.ideal_kernel(kernel.coefficients(entry["lambda"], entry["omega"], entry["c"]))


def sweep_name(quantity, multiple):
    return f"sweep_{quantity}_{'plus' if multiple > 0 else 'minus'}{abs(multiple)}.txt"


# Jacobian of the taps


def jacobian_run(folder, corner, tag, entry, texts, step=STEP_V, models=None, note=report, common_step=COMMON_STEP_V):
    """Nominal sweeps of the cut row: at rest, each line moved by plus and minus each multiple of the step, and
    the core lines moved together by each multiple of the common step."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text, loads = cut_row(texts["gabor_row16"])
    netlist = folder / "cells.spice"
    netlist.write_text(texts["gabor_engine"] + texts["gabor_bias"] + text)
    head = folder / "header.spice"
    head.write_text(header(corner, models=models))
    spiceinit(folder)
    for path in folder.glob("*.txt"):
        path.unlink()

    # List the sweeps, every source back at 0 V after its own
    control = [TOLERANCES, ".control", NO_OPTRAN, SWEEP, f"wrdata nominal.txt {SWEEP_VECTORS}",
               f"wrdata lines.txt {LINE_VECTORS}"]
    for quantity in QUANTITIES:
        for multiple in STEPS:
            for sign in (1, -1):
                control += [f"alter v.xdut.vcut_{quantity} dc = {sign * multiple * step:.6g}", SWEEP,
                            f"wrdata {sweep_name(quantity, sign * multiple)} {SWEEP_VECTORS}"]
        control.append(f"alter v.xdut.vcut_{quantity} dc = 0")
    for multiple in STEPS:
        for sign in (1, -1):
            control += [f"alter v.xdut.vcut_{q} dc = {sign * multiple * common_step:.6g}" for q in CORE_LINES]
            control += [SWEEP, f"wrdata {sweep_name(COMMON, sign * multiple)} {SWEEP_VECTORS}"]
    control += [f"alter v.xdut.vcut_{q} dc = 0" for q in CORE_LINES]
    control.append(".endc")

    # Start from the lone engine's values; settle the row in time where Newton finds no state there
    label = f"bias_share: {corner['name']} {tag}"
    starts = start_for(tag, entry, folder, head, netlist, note)
    deck = folder / "jacobian.sp"
    try:
        deck.write_text(row_deck(head, netlist, entry, starts + control, DECK))
        run(deck, folder, note, label=label)
    except SimulationError as error:
        note(f"{label}: {error}; settling the row for 400 us from the same start")
        starts = settled(tag, entry, folder, head, netlist, starts, note, DECK)
        deck.write_text(row_deck(head, netlist, entry, starts + control, DECK))
        run(deck, folder, note, label=label)
    (folder / "jacobian.json").write_text(json.dumps({"step_v": step, "common_step_v": common_step, "engines": loads}))
    return folder


def taps_of(path, tag, entry):
    figures = tag_figures(tag, read_sweep(path), entry, str(path))
    return np.asarray(figures["taps"], dtype=float), figures["state_factor"]


def background(path, vectors):
    """Each vector of a wrdata file at the background point t = 1."""
    scale, rows = read_columns(path, 2 * len(vectors))
    index = int(np.argmin(np.abs(scale - 1.0)))
    if abs(scale[index] - 1.0) > 1e-6:
        raise ShareError(f"{path} has no point at t = 1")
    return dict(zip(vectors, rows[index]))


def read_jacobian(folder, tag, entry):
    """Taps at rest, the Jacobian at each multiple of the step, and the lines and their loads at rest."""
    folder = Path(folder)
    record = read_json(folder / "jacobian.json")
    step, common_step, engines = record.get("step_v"), record.get("common_step_v"), record.get("engines")
    if not all(not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0.0
               for value in (step, common_step)) or not isinstance(engines, dict):
        raise ShareError(f"{folder / 'jacobian.json'} holds no steps and engine counts")
    missing = [q for q in QUANTITIES if q not in engines]
    if missing:
        raise ShareError(f"{folder / 'jacobian.json'} lacks {', '.join(missing)}")
    nominal, state = taps_of(folder / "nominal.txt", tag, entry)
    if state > STATE_FACTOR_MAX:
        raise ShareError(f"{folder / 'nominal.txt'}: the nominal row is {state:.2f} times off the model, beyond "
                         f"{STATE_FACTOR_MAX:g}, so it has left the intended state")
    jacobians, commons = {}, {}
    for multiple in STEPS:
        columns = []
        for quantity, size in [(q, step) for q in QUANTITIES] + [(COMMON, common_step)]:
            plus, _ = taps_of(folder / sweep_name(quantity, multiple), tag, entry)
            minus, _ = taps_of(folder / sweep_name(quantity, -multiple), tag, entry)
            columns.append((plus - minus) / (2.0 * multiple * size))
        separate = np.column_stack(columns[:-1])
        if multiple == STEPS[0]:
            summed = separate[:, [QUANTITIES.index(q) for q in CORE_LINES]].sum(axis=1)
        jacobians[multiple] = common_corrected(separate, columns[-1])
        commons[multiple] = columns[-1]
    values = background(folder / "lines.txt", LINE_VECTORS.split())
    lines = {q: values[f"v(xdut.{q})"] for q in QUANTITIES}

    # The cut source's current flows from the engines into gabor_bias, so the load is its negative
    loads = {q: -values[f"i(v.xdut.vcut_{q})"] for q in QUANTITIES}
    first, last = STEPS[0], STEPS[-1]
    return {"step": step, "common_step": common_step, "nominal": nominal, "state": state,
            "jacobian": jacobians[first], "check": jacobians[last], "common": commons[first],
            "common_check": commons[last], "summed": summed, "lines": lines, "loads": loads, "engines": engines,
            "common_bend": bend(commons[first], commons[last])}


def common_corrected(jacobian, common):
    """The Jacobian with the core lines' columns moved equally so that their sum is the measured common column.

    Moves of the lines against each other keep the separate columns' figures.
    """
    jacobian = np.array(jacobian, dtype=float)
    indices = [QUANTITIES.index(q) for q in CORE_LINES]
    correction = (np.asarray(common, dtype=float) - jacobian[:, indices].sum(axis=1)) / len(indices)
    jacobian[:, indices] += correction[:, None]
    return jacobian


def bend(first, second):
    """Change of a column between the two steps, against the column at the first."""
    size = float(np.linalg.norm(first))
    return float(np.linalg.norm(np.asarray(second) - first)) / size if size > 0.0 else math.inf


def linearity(jacobian, check):
    return {quantity: bend(jacobian[:, index], check[:, index]) for index, quantity in enumerate(QUANTITIES)}


# gabor_bias alone


def alone_deck(folder, name, head, cell, entry, loads, extra=(), control=()):
    """One operating point of gabor_bias with fixed loads; writes NAME.sp, and NAME.txt with the lines."""
    folder = Path(folder)
    fills = [".param " + " ".join(f"load_{q}={loads[q]:.6e}" for q in QUANTITIES), TOLERANCES, *extra,
             ".control", *control, "op", f"print {LINE_PRINT} > {name}.txt", f"print all > {name}_nodes.txt", ".endc"]
    deck = folder / f"{name}.sp"
    deck.write_text(row_deck(head, cell, entry, fills, ALONE_DECK))
    return deck


def read_lines(path):
    """Line voltages of one operating point ('v(vr) = ...'), every quantity present."""
    path = Path(path)
    if not path.is_file():
        raise ShareError(f"{path} was not written by the run")
    try:
        values = parse_nodes(path)
    except PostError as error:
        raise ShareError(str(error)) from None
    missing = [q for q in QUANTITIES if f"v({q})" not in values]
    if missing:
        raise ShareError(f"{path} lacks the line{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    return {q: values[f"v({q})"] for q in QUANTITIES}


def nodesets(path, instance="xdut"):
    """Start values of every node of the nominal operating point."""
    values = parse_nodes(path)
    guesses = [f"v({name})={value:.6f}" for name, value in values.items()
               if name in QUANTITIES or name.startswith(f"{instance}.")]
    return [".nodeset " + " ".join(guesses[i:i + 6]) for i in range(0, len(guesses), 6)]


def alone_nominal(folder, corner, entry, texts, loads, models=None, note=report):
    """gabor_bias alone with the row's loads at the corner's nominal models; its lines and start values."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bias_ports(texts["gabor_bias"], "gabor_bias")
    cell = folder / "gabor_bias.spice"
    cell.write_text(texts["gabor_bias"])
    head = folder / "header.spice"
    head.write_text(header(corner, models=models))
    spiceinit(folder)
    (folder / "nominal.txt").unlink(missing_ok=True)
    deck = alone_deck(folder, "nominal", head, cell, entry, loads)
    run(deck, folder, note, label=f"bias_share: {corner['name']} alone")
    return read_lines(folder / "nominal.txt"), nodesets(folder / "nominal_nodes.txt")


def alone_seed(folder, corner, seed, entry, loads, starts, models=None, note=None):
    """Lines of gabor_bias alone in one mismatch sample."""
    folder = Path(folder).resolve()
    head = folder / f"header_{seed}.spice"
    head.write_text(header(corner, seed, models))
    (folder / f"seed_{seed}.txt").unlink(missing_ok=True)
    deck = alone_deck(folder, f"seed_{seed}", head, folder / "gabor_bias.spice", entry, loads, starts)
    run(deck, folder, note or (lambda text: None), label=f"bias_share: {corner['name']} seed {seed}")
    return read_lines(folder / f"seed_{seed}.txt")


def load_check(alone, row, limit=LOAD_AGREEMENT_V):
    """Line of gabor_bias alone that differs most from the row's, refused beyond the limit."""
    far = {q: alone[q] - row[q] for q in QUANTITIES}
    line = max(far, key=lambda q: abs(far[q]))
    if abs(far[line]) > limit:
        raise ShareError(f"gabor_bias alone with fixed loads sets {line} {far[line] * 1e3:+.4f} mV from the row's, "
                         f"beyond {limit * 1e3:g} mV")
    return line, far[line]


def far_lines(lines, nominal, window=STATE_WINDOW_V):
    """Lines of a seed beyond the state window from the nominal ones."""
    return [q for q in QUANTITIES if abs(lines[q] - nominal[q]) > window]


def seed_lines(folder, corner, entry, loads, starts, nominal, seeds, jobs, models=None, note=report):
    """Lines of every seed, jobs at once; a seed that fails or leaves the intended state fails the set."""
    found, failures = {}, []

    def task(seed):
        try:
            return seed, alone_seed(folder, corner, seed, entry, loads, starts, models), None
        except (PostError, OSError) as error:
            return seed, None, str(error)

    with ThreadPoolExecutor(jobs) as pool:
        for done, (seed, lines, error) in enumerate(pool.map(task, seeds), 1):
            if error is None:
                far = far_lines(lines, nominal)
                if far:
                    error = (f"{', '.join(far)} more than {STATE_WINDOW_V * 1e3:g} mV from nominal, so gabor_bias "
                             f"has left the intended state")
            if error is not None:
                failures.append(f"seed {seed}: {error}")
                note(f"bias_share: {corner['name']} seed {seed} failed: {error}")
                continue
            found[seed] = lines
            if done % 20 == 0 or done == len(seeds):
                note(f"bias_share: {corner['name']}: {done}/{len(seeds)} seeds")
    if failures:
        raise ShareError(f"{len(failures)} of {len(seeds)} seeds at {corner['name']} failed; first: {failures[0]}")
    return found


# Arithmetic and verdict


def share(jacobian, covariance, ideal_taps):
    """trace(J^T J C) / sum h^2, and each quantity's own diagonal term."""
    jacobian = np.asarray(jacobian, dtype=float)
    covariance = np.asarray(covariance, dtype=float)
    if jacobian.ndim != 2 or covariance.shape != (jacobian.shape[1], jacobian.shape[1]):
        raise ShareError(f"a Jacobian of shape {jacobian.shape} and a covariance of shape {covariance.shape} "
                         f"do not go together")
    signal = float(np.sum(np.asarray(ideal_taps, dtype=float) ** 2))
    if not signal > 0.0:
        raise ShareError("the ideal kernel has no energy")
    gram = jacobian.T @ jacobian
    return float(np.trace(gram @ covariance)) / signal, np.diag(gram) * np.diag(covariance) / signal


def split_shares(jacobian, covariance, ideal_taps, reference=QUANTITIES.index(REFERENCE)):
    """Each quantity's share once the part of every line that follows the reference is taken out.

    Every line is split into its regression on the reference and a remainder of its own. Each quantity gets
    its remainder's variance times its sensitivity, and the reference gets the energy of the common move of
    all lines. Returns those shares, the part the remainders' correlations add (so that the shares and it sum
    to the total) and each line's regression on the reference.
    """
    jacobian = np.asarray(jacobian, dtype=float)
    covariance = np.asarray(covariance, dtype=float)
    total, _ = share(jacobian, covariance, ideal_taps)
    spread = covariance[reference, reference]
    if not spread > 0.0:
        raise ShareError(f"{QUANTITIES[reference]} does not vary over the seeds, so no line can be split on it")
    follows = covariance[:, reference] / spread
    own = covariance - np.outer(follows, follows) * spread
    gram = jacobian.T @ jacobian / float(np.sum(np.asarray(ideal_taps, dtype=float) ** 2))
    shares = np.diag(gram) * np.diag(own)
    shares[reference] = float(follows @ gram @ follows) * spread
    return shares, total - float(np.sum(shares)), follows


def dominant(shares):
    """Quantity of the largest share."""
    if not shares:
        raise ShareError("no quantity to rank")
    return max(shares, key=lambda q: shares[q])


def sample_energies(jacobian, samples, ideal_taps):
    """Each sample's energy about the samples' mean, scaled so that their mean is the share."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 2:
        raise ShareError(f"{count} sample{'s' if count != 1 else ''} cannot give a covariance")
    deviations = samples - samples.mean(axis=0)
    signal = float(np.sum(np.asarray(ideal_taps, dtype=float) ** 2))
    return np.sum((deviations @ np.asarray(jacobian, dtype=float).T) ** 2, axis=1) / signal * count / (count - 1)


def passes(total, bound=BOUND):
    """At most the bound passes."""
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total):
        raise ShareError(f"the share {total!r} is not a number")
    return total <= bound


def worst(totals):
    """Corner and value of the largest share."""
    if not totals:
        raise ShareError("no share to judge")
    name = max(totals, key=lambda corner: totals[corner])
    return name, totals[name]


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise ShareError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ShareError(f"{path} cannot be read: {error}") from None


def judge(path, bound=BOUND):
    """The share in one kernel's share.json, refused unless every quantity is there; and whether it passes."""
    data = read_json(path)
    try:
        quantities = data["quantities"]
        total = data["total"]
        missing = [q for q in QUANTITIES if not isinstance(quantities.get(q), dict) or "share" not in quantities[q]]
    except (KeyError, TypeError, AttributeError):
        raise ShareError(f"{path} holds no total and quantities") from None
    if missing:
        raise ShareError(f"{path} lacks the quantit{'ies' if len(missing) > 1 else 'y'} {', '.join(missing)}")
    try:
        return total, passes(total, bound)
    except ShareError as error:
        raise ShareError(f"{path}: {error}") from None


def figures(runs, seeds, entry):
    """The share of one kernel at one corner from its Jacobian run, its nominal lines alone and its seeds."""
    target = ideal(entry)
    jacobian = runs["jacobian"]
    order = sorted(seeds)
    samples = np.array([[seeds[seed][q] for q in QUANTITIES] for seed in order])
    covariance = np.cov(samples, rowvar=False, ddof=1)
    total, own = share(jacobian, covariance, target)
    split, remainder, follows = split_shares(jacobian, covariance, target)
    own_spread = np.diag(covariance) - follows ** 2 * covariance[QUANTITIES.index(REFERENCE), QUANTITIES.index(REFERENCE)]
    energies = sample_energies(jacobian, samples, target)
    signal = float(np.sum(target ** 2))
    offset = samples.mean(axis=0) - np.array([runs["alone"][q] for q in QUANTITIES])
    bends = linearity(jacobian, runs["check"])
    quantities = {}
    for index, q in enumerate(QUANTITIES):
        quantities[q] = {
            "engines": runs["engines"][q],
            "row_v": runs["lines"][q],
            "alone_v": runs["alone"][q],
            "load_a": runs["loads"][q],
            "variance_v2": float(covariance[index, index]),
            "sigma_mv": float(math.sqrt(covariance[index, index]) * 1e3),
            "mean_offset_mv": float(offset[index] * 1e3),
            "sensitivity_per_v2": float(np.sum(jacobian[:, index] ** 2) / signal),
            f"follows_{REFERENCE}": float(follows[index]),
            "own_sigma_mv": float(math.sqrt(max(own_spread[index], 0.0)) * 1e3),
            "share": float(split[index]),
            "uncorrelated_share": float(own[index]),
            "step_change": bends[q],
            "jacobian_per_v": [float(value) for value in jacobian[:, index]],
        }
    return {
        "total": total,
        "standard_error": float(np.std(energies, ddof=1) / math.sqrt(len(energies))),
        "correlation_share": remainder,
        "diagonal_sum": float(np.sum(own)),
        "dominant": dominant({q: float(split[index]) for index, q in enumerate(QUANTITIES)}),
        "floor_per_v2": max((float(np.sum(jacobian[:, index] ** 2) / signal) for index, q in enumerate(QUANTITIES)
                             if runs["engines"][q] == 0), default=None),
        "mean_share": float(np.sum((jacobian @ offset) ** 2) / signal),
        "samples": len(order),
        "first_seed": order[0],
        "last_seed": order[-1],
        "step_v": runs["step"],
        "common_step_v": runs["common_step"],
        "common_sensitivity_per_v2": float(np.sum(runs["common"] ** 2) / signal),
        "common_step_change": runs["common_bend"],
        "summed_sensitivity_per_v2": float(np.sum(runs["summed"] ** 2) / signal),
        "nominal_snr_db": kernel.snr_db(runs["nominal"], target),
        "state_factor": runs["state"],
        "quantities": quantities,
        "covariance_v2": covariance.tolist(),
        "nominal_taps": [float(value) for value in runs["nominal"]],
    }


# Runs


def measure(plan, corners, tables, texts, out, seeds, jobs, step=STEP_V, models=None, note=report):
    """Figures of each planned corner and kernel; a failed item is reported and left out."""
    results, failures = {}, {}

    # Jacobians of every item, jobs at once
    def jacobian_item(item):
        name, tag = item
        folder = Path(out) / name / tag / "jacobian"
        started = time.monotonic()
        try:
            jacobian_run(folder, corners[name], tag, tables[tag], texts, step, models, note)
            runs = read_jacobian(folder, tag, tables[tag])
            runs["wall_s"] = time.monotonic() - started
        except (PostError, OSError) as error:
            return item, None, str(error)
        note(f"bias_share: {name} {tag}: Jacobian done, nominal kernel "
             f"{kernel.snr_db(runs['nominal'], ideal(tables[tag])):.2f} dB")
        return item, runs, None

    with ThreadPoolExecutor(jobs) as pool:
        jacobians = list(pool.map(jacobian_item, plan))

    # Seeds of gabor_bias alone for each item, jobs at once within it
    for item, runs, error in jacobians:
        name, tag = item
        if error is not None:
            failures[item] = error
            note(f"bias_share: {name} {tag} failed: {error}")
            continue
        try:
            folder = Path(out) / name / tag / "alone"
            started = time.monotonic()
            alone, starts = alone_nominal(folder, corners[name], tables[tag], texts, runs["loads"], models, note)
            line, difference = load_check(alone, runs["lines"])
            note(f"bias_share: {name} {tag}: fixed loads against the row: {line} differs most, by "
                 f"{difference * 1e3:+.4f} mV")
            runs["alone"] = alone
            found = seed_lines(folder, corners[name], tables[tag], runs["loads"], starts, alone, seeds, jobs, models,
                               note)
            (folder / "seeds.json").write_text(json.dumps({str(seed): lines for seed, lines in found.items()}))
            results[item] = figures(runs, found, tables[tag])
            results[item]["wall_s"] = {"jacobian": runs["wall_s"], "seeds": time.monotonic() - started}
            note(f"bias_share: {name} {tag}: Jacobian {runs['wall_s']:.0f} s, gabor_bias alone and "
                 f"{len(seeds)} seeds {results[item]['wall_s']['seeds']:.0f} s")
        except (PostError, OSError) as error:
            failures[item] = str(error)
            note(f"bias_share: {name} {tag} failed: {error}")
    return results, failures


def write_results(results, out, bound=BOUND, run_commit=None):
    """One share.json for each corner and kernel, CORNER/KERNEL/share.json; returns their paths by item."""
    paths = {}
    for (name, tag), found in results.items():
        path = Path(out) / name / tag / "share.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        record = {"corner": name, "kernel": tag, "commit": run_commit or commit(), "bound": bound,
                  "judged": tag == JUDGED, "passes": passes(found["total"], bound) if tag == JUDGED else None, **found}
        path.write_text(json.dumps(record, indent=1))
        paths[(name, tag)] = path
    return paths


def table(results, bound=BOUND):
    """Lines of the printed table."""
    lines = [f"{'corner':8s} {'kernel':6s} {'quantity':8s} {'engines':>7s} {'sigma mV':>9s} {'own mV':>8s} "
             f"{'follows':>7s} {'1/V2':>10s} {'share':>10s} {'alone':>10s} {'2x step':>8s}"]
    for (name, tag), found in results.items():
        for q, row in found["quantities"].items():
            lines.append(f"{name:8s} {tag:6s} {q:8s} {row['engines']:7d} {row['sigma_mv']:9.4f} "
                         f"{row['own_sigma_mv']:8.4f} {row[f'follows_{REFERENCE}']:7.3f} "
                         f"{row['sensitivity_per_v2']:10.4g} {row['share']:10.3e} {row['uncorrelated_share']:10.3e} "
                         f"{100 * row['step_change']:7.2f}%")
        lines.append(f"{name:8s} {tag:6s} {'corr.':8s} {'':7s} {'':9s} {'':8s} {'':7s} {'':10s} "
                     f"{found['correlation_share']:10.3e}")
        verdict = ("reported" if tag != JUDGED else
                   f"{'PASS' if passes(found['total'], bound) else 'FAIL'} against {bound:g}")
        lines.append(f"{name:8s} {tag:6s} {'total':8s} {'':7s} {'':9s} {'':8s} {'':7s} {'':10s} {found['total']:10.3e} "
                     f"standard error {found['standard_error']:.2e}, {found['samples']} seeds, largest "
                     f"{found['dominant']}, {verdict}")
    return lines


def parse_plan(items, corners, tables):
    plan = []
    for item in items:
        name, _, tag = item.partition(":")
        if name not in corners:
            raise ShareError(f"the plan names the corner {name!r}, which the limits file lacks")
        if tag not in tables:
            raise ShareError(f"the plan names the kernel {tag!r}, which the calibration lacks")
        plan.append((name, tag))
    return plan


def run_command(args):
    try:
        corners = read_corners(args.limits)
        items = args.plan or [f"{name}:{tag}" for name, tag in PLAN]
        tags = tuple(dict.fromkeys(item.partition(":")[2] for item in items))
        tables = read_calibration(args.calibration, tags)
        plan = parse_plan(items, corners, tables)
        texts = read_cells(args.cells)
        cut_row(texts["gabor_row16"], str(Path(args.cells) / "gabor_row16.spice"))
        bias_ports(texts["gabor_bias"], str(Path(args.cells) / "gabor_bias.spice"))
        models = load_kit(KIT).models
    except (PostError, KitError, OSError) as error:
        print(f"bias_share: {error}", file=sys.stderr)
        return 2

    run_commit = commit()
    started = time.monotonic()
    seeds = list(range(1, args.seeds + 1))
    report(f"bias_share: commit {run_commit}, {len(plan)} items, seeds 1 to {args.seeds}, step "
           f"{args.step * 1e3:g} mV, {args.jobs} ngspice runs at once, into {args.out}")
    results, failures = measure(plan, corners, tables, texts, args.out, seeds, args.jobs, args.step, models)
    paths = write_results(results, args.out, BOUND, run_commit)
    for line in table(results):
        print(line)
    for path in paths.values():
        report(f"bias_share: wrote {path}")
    for (name, tag), found in results.items():
        print(f"wall time {name} {tag}: Jacobian {found['wall_s']['jacobian']:.0f} s, seeds "
              f"{found['wall_s']['seeds']:.0f} s")
    print(f"wall time of the run: {time.monotonic() - started:.0f} s")

    # Judge kernel 1 at every planned corner from the files just written
    totals, failed = {}, dict(failures)
    for name, tag in plan:
        if tag != JUDGED or (name, tag) in failures:
            continue
        total, ok = judge(paths[(name, tag)])
        totals[name] = total
        if not ok:
            failed[(name, tag)] = (f"share {total:.3e} above {BOUND:g}, largest quantity "
                                   f"{results[(name, tag)]['dominant']}")
    if totals:
        name, value = worst(totals)
        print(f"largest {JUDGED} share: {value:.3e} at {name} (bound {BOUND:g})")
    for (name, tag), reason in failed.items():
        print(f"bias_share: {name} {tag}: {reason}", file=sys.stderr)
    return 1 if failed else 0


# Cross-check


def servo_devices(text, line, source):
    """Kit device, W and L in um of every device of one core line's servo and replica in gabor_bias."""
    prefixes = {gate: prefix for prefix, _, gate, _ in bias.LINES}
    if line not in prefixes:
        raise ShareError(f"{line} is not a core line, one of {', '.join(prefixes)}")
    prefix = prefixes[line]
    names = [name for name, *_ in bias.replica_topology() if name.startswith(prefix)] + [f"{prefix}K", f"{prefix}G"]
    body = subcircuit(text, "gabor_bias", source).group(0)
    found = {}
    for name in names:
        match = re.search(rf"^X{name}\s.*\b(sg13_lv_[np]mos)\s+w=([0-9.e+-]+)u\s+l=([0-9.e+-]+)u", body, re.I | re.M)
        if not match:
            raise ShareError(f"{source}: gabor_bias has no kit device X{name} with its W and L, which the {line} "
                             f"servo should hold")
        found[name] = (match.group(1).lower(), float(match.group(2)), float(match.group(3)))
    return found


def delvto_path(name, model, within="xdut"):
    return f"@n.{within}.x{name.lower()}.n{model}[delvto]"


def largest(effects):
    """Name of the largest effect."""
    if not effects:
        raise ShareError("no effect to rank")
    return max(effects, key=lambda name: effects[name])


def shifted_lines(folder, name, nominal):
    return {q: value - nominal[q] for q, value in read_lines(Path(folder) / f"{name}.txt").items()}


def cross_figures(measured, predicted, moved_row, moved_alone, line, ideal_taps, nominal):
    """The shifted row against the prediction of J and gabor_bias alone's line shifts.

    measured is the change of the taps, predicted J times moved_alone; line is the shifted servo's own line.
    Every figure is a ratio of measured to predicted, so one of the wrong sign lies far outside the agreement.
    """
    measured, predicted = np.asarray(measured, dtype=float), np.asarray(predicted, dtype=float)
    target, nominal = np.asarray(ideal_taps, dtype=float), np.asarray(nominal, dtype=float)
    missing = [q for q in QUANTITIES if q not in moved_row or q not in moved_alone]
    if missing:
        raise ShareError(f"the shifts lack {', '.join(missing)}")
    signal = float(np.sum(target ** 2))
    size = float(predicted @ predicted)
    if size == 0.0 or moved_alone[line] == 0.0:
        raise ShareError("the shift moved neither the prediction nor the line, so there is nothing to compare")

    def error_change(change):
        return float(np.sum((nominal + change - target) ** 2) - np.sum((nominal - target) ** 2)) / signal

    found = {
        "line": line,
        "line_shift_row_mv": float(moved_row[line] * 1e3),
        "line_shift_alone_mv": float(moved_alone[line] * 1e3),
        "line_ratio": float(moved_row[line] / moved_alone[line]),
        "shifts_row_mv": {q: float(moved_row[q] * 1e3) for q in QUANTITIES},
        "shifts_alone_mv": {q: float(moved_alone[q] * 1e3) for q in QUANTITIES},
        "energy_measured": float(measured @ measured) / signal,
        "energy_predicted": size / signal,
        "projection_ratio": float(measured @ predicted) / size,
        "error_change_measured": error_change(measured),
        "error_change_predicted": error_change(predicted),
    }
    found["energy_ratio"] = found["energy_measured"] / found["energy_predicted"]
    found["error_change_ratio"] = (found["error_change_measured"] / found["error_change_predicted"]
                                   if found["error_change_predicted"] != 0.0 else math.inf)
    found["passes"] = all(abs(found[key] - 1.0) <= CROSS_AGREEMENT for key in CROSS_RATIOS)
    return found


CROSS_RATIOS = ("line_ratio", "energy_ratio", "projection_ratio", "error_change_ratio")


def cross_command(args):
    try:
        corners = read_corners(args.limits)
        if args.corner not in corners:
            raise ShareError(f"{args.limits} has no corner {args.corner}")
        corner = corners[args.corner]
        entry = read_calibration(args.calibration, (args.kernel,))[args.kernel]
        base = Path(args.out).resolve() / args.corner / args.kernel
        sources = {"cell": base / "alone" / "gabor_bias.spice", "netlist": base / "jacobian" / "cells.spice",
                   "share": base / "share.json"}
        for path in sources.values():
            if not path.is_file():
                raise ShareError(f"{path} is missing; run the share at {args.corner} {args.kernel} first")
        computed = read_json(sources["share"])
        judge(sources["share"])
        line = args.line or largest({q: computed["quantities"][q]["share"] for q in CORE_LINES})
        devices = servo_devices(sources["cell"].read_text(), line, str(sources["cell"]))
        placed = bias_instance(sources["netlist"].read_text(), str(sources["netlist"]))
        runs = read_jacobian(base / "jacobian", args.kernel, entry)
        seeds = read_json(base / "alone" / "seeds.json")
        alone = read_lines(base / "alone" / "nominal.txt")
        kit = load_kit(KIT)
    except (PostError, KitError, OSError) as error:
        print(f"bias_share: {error}", file=sys.stderr)
        return 2

    jacobian, target = runs["jacobian"], ideal(entry)
    signal = float(np.sum(target ** 2))
    folder = base / f"cross_{line}"
    folder.mkdir(parents=True, exist_ok=True)
    label = f"bias_share: {args.corner} {args.kernel} {line} servo"
    try:
        # Copy the cells and the cut row, so that the shifted runs leave the share's own netlists alone
        for path in folder.glob("*.txt"):
            path.unlink()
        cell, netlist = folder / "gabor_bias.spice", folder / "cells.spice"
        cell.write_text(sources["cell"].read_text())
        netlist.write_text(sources["netlist"].read_text())
        spiceinit(folder)
        head = folder / "header.spice"
        head.write_text(header(corner, models=kit.models))

        # Screen every device of the servo in gabor_bias alone at the screening shift
        report(f"{label}: screening {len(devices)} devices with delvto {args.screen * 1e3:g} mV")
        control = []
        for name, (model, _, _) in devices.items():
            control += [f"alter {delvto_path(name, model)} = {args.screen:.6g}", "op",
                        f"print {LINE_PRINT} > screen_{name.lower()}.txt", f"alter {delvto_path(name, model)} = 0"]
        run(alone_deck(folder, "screen", head, cell, entry, runs["loads"], control=control), folder, report, label=label)
        rest = read_lines(folder / "screen.txt")
        effects, sigmas = {}, {}
        for name, (model, w, l) in devices.items():
            moved = shifted_lines(folder, f"screen_{name.lower()}", rest)
            sigmas[name] = sigma_vt_mv(kit, model, w, l, name) * 1e-3
            change = jacobian @ np.array([moved[q] for q in QUANTITIES]) / args.screen
            effects[name] = float(change @ change) / signal * sigmas[name] ** 2
        chosen = args.instance.upper().removeprefix("X") if args.instance else largest(effects)
        if chosen not in devices:
            raise ShareError(f"X{chosen} is not a device of the {line} servo")
        model = devices[chosen][0]
        shift = args.shift if args.shift is not None else CROSS_SIGMAS * sigmas[chosen]
        ranked = sorted(effects, key=lambda name: -effects[name])
        report(f"{label}: largest energy per sigma_vt: " + ", ".join(f"X{name} {effects[name]:.2e}"
                                                                      for name in ranked[:5]))

        # Shift the chosen device in gabor_bias alone
        label = f"{label} X{chosen} delvto {shift * 1e3:+.3f} mV"
        run(alone_deck(folder, "alone_shifted", head, cell, entry, runs["loads"],
                       control=[f"alter {delvto_path(chosen, model)} = {shift:.6g}"]), folder, report, label=label)
        moved_alone = shifted_lines(folder, "alone_shifted", alone)

        # Shift it in the row, then drive the cuts with the first seeds' line deviations
        row_path = delvto_path(chosen, model, f"xdut.{placed}")
        replays = sorted(int(seed) for seed in seeds)[:args.replay]
        starts = start_for(args.kernel, entry, folder, head, netlist, report)
        control = [TOLERANCES, ".control", NO_OPTRAN, SWEEP, f"wrdata nominal.txt {SWEEP_VECTORS}",
                   f"wrdata lines.txt {LINE_VECTORS}", f"alter {row_path} = {shift:.6g}", SWEEP,
                   f"wrdata shifted.txt {SWEEP_VECTORS}", f"wrdata shifted_lines.txt {LINE_VECTORS}",
                   f"alter {row_path} = 0"]
        for seed in replays:
            control += [f"alter v.xdut.vcut_{q} dc = {seeds[str(seed)][q] - alone[q]:.6g}" for q in QUANTITIES]
            control += [SWEEP, f"wrdata replay_{seed}.txt {SWEEP_VECTORS}"]
        control.append(".endc")
        deck = folder / "row_shifted.sp"
        deck.write_text(row_deck(head, netlist, entry, starts + control, DECK))
        run(deck, folder, report, label=label)
        nominal, _ = taps_of(folder / "nominal.txt", args.kernel, entry)
        taps, _ = taps_of(folder / "shifted.txt", args.kernel, entry)
        before = background(folder / "lines.txt", LINE_VECTORS.split())
        after = background(folder / "shifted_lines.txt", LINE_VECTORS.split())
        moved_row = {q: after[f"v(xdut.{q})"] - before[f"v(xdut.{q})"] for q in QUANTITIES}
        replayed = {seed: taps_of(folder / f"replay_{seed}.txt", args.kernel, entry)[0] for seed in replays}
        predicted = jacobian @ np.array([moved_alone[q] for q in QUANTITIES])
        found = cross_figures(taps - nominal, predicted, moved_row, moved_alone, line, target, nominal)
    except (PostError, OSError) as error:
        print(f"bias_share: {error}", file=sys.stderr)
        return 1

    # Replay the first seeds against J
    found.update({"instance": f"X{chosen}", "delvto_v": shift, "sigma_vt_v": sigmas[chosen], "corner": args.corner,
                  "kernel": args.kernel, "commit": commit(), "share_commit": computed.get("commit"),
                  "screen_v": args.screen, "screen": {f"X{name}": effects[name] for name in ranked}, "replays": {}})
    for seed, replay in replayed.items():
        expected = jacobian @ np.array([seeds[str(seed)][q] - alone[q] for q in QUANTITIES])
        measured = replay - nominal
        found["replays"][seed] = {"energy_measured": float(measured @ measured) / signal,
                                  "energy_predicted": float(expected @ expected) / signal}
    (folder / "cross.json").write_text(json.dumps(found, indent=1))

    # Print the comparison
    print(f"{label}: {line} moves {found['line_shift_row_mv']:+.4f} mV in the row and "
          f"{found['line_shift_alone_mv']:+.4f} mV alone (ratio {found['line_ratio']:.3f})")
    print(f"{label}: energy of the kernel's change {found['energy_measured']:.4e} measured, "
          f"{found['energy_predicted']:.4e} from J and the shifts alone (ratio {found['energy_ratio']:.3f}, "
          f"projection {found['projection_ratio']:.3f})")
    print(f"{label}: error energy against the ideal kernel moves {found['error_change_measured']:+.4e} measured, "
          f"{found['error_change_predicted']:+.4e} predicted (ratio {found['error_change_ratio']:.3f})")
    for seed, row in found["replays"].items():
        print(f"{label}: seed {seed}'s lines driven into the row: energy {row['energy_measured']:.4e} measured, "
              f"{row['energy_predicted']:.4e} from J")
    print(f"{label}: {'PASS' if found['passes'] else 'FAIL'} within {100 * CROSS_AGREEMENT:g}%; "
          f"wrote {folder / 'cross.json'}")
    return 0 if found["passes"] else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="topkern.bias_share", description="gabor_bias's share of the kernel's error "
                                     "energy from the row's sensitivities and gabor_bias's own seeds")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run", "crosscheck"):
        command = commands.add_parser(name)
        command.add_argument("--calibration", default=str(CALIBRATION))
        command.add_argument("--limits", default=str(LIMITS))
        command.add_argument("--out", default=str(OUT))
    run_parser = commands.choices["run"]
    run_parser.add_argument("--cells", default="cells", help="folder of gabor_engine, gabor_bias and gabor_row16")
    run_parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds 1 to N")
    run_parser.add_argument("--jobs", type=int, default=JOBS)
    run_parser.add_argument("--step", type=float, default=STEP_V, help="line step of the central difference in V")
    run_parser.add_argument("plan", nargs="*", help="CORNER:KERNEL items; the three corners at k1 and tt at k2 to k4 "
                            "by default")
    cross_parser = commands.choices["crosscheck"]
    cross_parser.add_argument("--corner", default="tt")
    cross_parser.add_argument("--kernel", default=JUDGED)
    cross_parser.add_argument("--line", choices=CORE_LINES, help="core line whose servo is shifted; the one of the "
                              "largest share by default")
    cross_parser.add_argument("--instance", help="gabor_bias instance of that servo, for example G2DS1; the one "
                              "whose sigma_vt moves the kernel most by default")
    cross_parser.add_argument("--screen", type=float, default=CROSS_SCREEN_V, help="delvto of the screen in V")
    cross_parser.add_argument("--shift", type=float, help="delvto in V; three of the device's sigma_vt by default")
    cross_parser.add_argument("--replay", type=int, default=5, help="seeds of the share run replayed into the row")
    args = parser.parse_args(argv)
    if args.command == "run" and (not args.step > 0.0 or args.seeds < 2 or args.jobs < 1):
        parser.error("--step must be positive, --seeds 2 or more and --jobs 1 or more")
    if args.command == "crosscheck" and (args.shift == 0.0 or args.screen == 0.0 or args.replay < 0):
        parser.error("--shift and --screen must not be zero and --replay not negative")
    os.environ.setdefault("PDK", KIT)
    return run_command(args) if args.command == "run" else cross_command(args)


if __name__ == "__main__":
    sys.exit(main())
