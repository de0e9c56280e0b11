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
TIMEOUT_S = 900
SWEEP = "dc vt 1 3 0.5"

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


def run(deck, folder, report):
    report(f"kernels: ngspice {deck.name}")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise PostError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PostError(f"ngspice did not finish {deck} within {TIMEOUT_S} s") from None
    log = deck.with_suffix(".out")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise PostError(f"ngspice failed on {deck}; see {log}")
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


def start_values(nodes, ipe, centre):
    """Start values of the row from the lone engine's operating point."""
    inner = set()
    guesses = []
    for name, value in nodes.items():
        match = re.fullmatch(r"xe\.([a-z0-9_]+)", name)
        if match:
            inner.add(match.group(1))
            for n in range(kernel.PIXELS):
                guesses.append(f"v(xdut.xe{n}.{match.group(1)})={value:.5f}")
        match = re.fullmatch(r"xb\.([a-z0-9_]+)", name)
        if match:
            guesses.append(f"v(xdut.xb.{match.group(1)})={value:.5f}")
    for net in ("vr", "v1", "v2", "v3", "vb", "vc", "vcn", "vcp", "vs"):
        if net in nodes:
            guesses.append(f"v(xdut.{net})={nodes[net]:.5f}")
    if "s" not in nodes or not inner:
        raise PostError("the lone engine's operating point lacks the summing node or the engine's nets")

    # Move each summing node by the slope of the core for its own IPE
    for n in range(kernel.PIXELS):
        guesses.append(f"v(s{n})={nodes['s'] - SLOPE_VOLTS * np.log(ipe[n] / centre):.5f}")
    return [".nodeset " + " ".join(guesses[i:i + 6]) for i in range(0, len(guesses), 6)]


def one_kernel(tag, entry, folder, header, netlist, report):
    folder = Path(folder)
    load, ipe, centre = pilot_load(entry)

    # Solve one engine with the bias block at the row's background
    text = PILOT.read_text().replace("{header}", str(header)).replace("{netlist}", str(netlist))
    text = text.replace("{parameters}", parameters(entry) + f".param iin={load:.5f}n\n")
    text = text.replace("{nodes}", f"pilot_{tag}.txt")
    deck = folder / f"pilot_{tag}.sp"
    deck.write_text(text)
    run(deck, folder, report)
    nodes = parse_nodes(folder / f"pilot_{tag}.txt")

    # Sweep the row from that start
    vectors = "v(t) " + " ".join(f"i(vo{n})" for n in range(kernel.PIXELS)) + " i(vsup)"
    control = ["\n".join(start_values(nodes, ipe, centre)), ".control", SWEEP,
               f"wrdata kernels_{tag}.txt {vectors}", ".endc"]
    text = DECK.read_text()
    if "{kernel}" not in text:
        raise PostError(f"{DECK} has no {{kernel}} line for the runner to fill")
    text = text.replace("{kernel}", f".include {header}\n.include {netlist}\n" + parameters(entry)
                        + "\n".join(control))
    deck = folder / f"row_{tag}.sp"
    deck.write_text(text)
    run(deck, folder, report)
    if not (folder / f"kernels_{tag}.txt").is_file():
        raise PostError(f"the row sweep of {tag} wrote no kernels_{tag}.txt")


def parse_nodes(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} was not written by the pilot run")
    text = "\n".join(line for line in path.read_text().splitlines() if " = " in line and "#" not in line)
    return parse_values(text, path)


def main(argv=None, report=None):
    report = report or (lambda text: print(text, file=sys.stderr, flush=True))
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("topkern.kernels_run: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        tables = read_calibration(CALIBRATION, calibrated_tags(CALIBRATION))
        spiceinit(folder)
        for tag, entry in tables.items():
            one_kernel(tag, entry, folder, header, netlist, report)
        figures = kernel_figures(folder, CALIBRATION, os.environ.get("SIGNOFF_SNR_FLOOR_DB"))
    except (PostError, OSError, ValueError) as error:
        print(f"topkern.kernels_run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
