"""Corner study helpers."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

from topkern import calibration, kernel, kernels_run
from topkern.cells import bias, engine
from topkern.kernel_bench import point, read_calibration, read_sweep
from topkern.kernels_run import COUNTS, TIME_POINTS, SimulationError, spiceinit
from topkern.post import PostError, read_header, read_references, read_values

ROOT = Path(__file__).resolve().parent.parent
POWERUP = ROOT / "benches" / "powerup.sp"
CELLS = ("gabor_engine", "gabor_bias", "gabor_row16")
SAMPLES_US = (100.0, 300.0, 600.0)

# Core paths: engine device, replica prefix in gabor_bias, drain net of the replica, gate line, reference
PATHS = [("MR", "R", "dr", "vr", "ir_ref"), ("M1", "G1", "d1", "v1", "i1_ref"),
         ("M2", "G2", "d2", "v2", "i2_ref"), ("M3", "G3", "d3", "v3", "i3_ref"),
         ("NB", "B", "db", "vb", "ib_ref")]
BIAS_PORTS = {port.name for port in bias.describe().ports}
ENGINE_PORTS = {port.name for port in engine.describe().ports}


def report(text):
    print(text, file=sys.stderr, flush=True)


def ngspice(deck, points=None):
    """Run one deck in its own folder on one thread; the log sits beside it."""
    spiceinit(deck.parent)
    try:
        return kernels_run.run(deck, deck.parent, report, label="corner_study")
    except SimulationError as error:
        message = str(error)
        if points and "TIME_POINTS" in message:
            message += f"\nThe power-up's limit is {points} points, the larger of TIME_POINTS and 5 times --steps."
        tail = "\n".join(deck.with_suffix(".out").read_text().strip().splitlines()[-8:])
        raise SystemExit(f"corner_study: {message}\n{tail}") from None
    except PostError as error:
        raise SystemExit(f"corner_study: {error}") from None


# Core ratios


def lone_deck(header, rows):
    """Deck of lone devices at given terminal voltages that echoes their drain and gate currents."""
    lines = ["* lone devices at measured terminal voltages"] + header + [COUNTS]
    for label, device, volts in rows:
        for terminal in "dgsb":
            lines.append(f"v{terminal}_{label} {terminal}_{label} 0 {volts[terminal]:.10g}")
        lines.append(f"x_{label} d_{label} g_{label} s_{label} b_{label} {device.model} "
                     f"w={device.w:g}u l={device.l:g}u ng={device.fingers}")
    lines += [".control", "op"]
    for label, _, _ in rows:
        lines += [f"let id_{label} = -i(vd_{label})", f'echo "id_{label} = $&id_{label}"',
                  f"let ig_{label} = -i(vg_{label})", f'echo "ig_{label} = $&ig_{label}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def lone_currents(folder, rows):
    """Drain currents in A of lone devices at given terminal voltages, at the run's corner."""
    deck = folder / "core_ratio.sp"
    deck.write_text(lone_deck(read_header(folder / "run.sp"), rows))
    found = {}
    for line in ngspice(deck).splitlines():
        match = re.fullmatch(r"(i[dg]_\S+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def ratios(folder):
    """Split each core device's error against its reference into the servo, the replica's form and V(S)."""
    folder = Path(folder)
    nodes = read_values(folder / "engine_op_nodes.txt")
    references = read_references(ROOT / "design" / "engine_op.inc")

    def in_bias(net):
        if net == "vss":
            return 0.0
        return nodes[net if net in BIAS_PORTS else f"xbias.{net}"]

    def in_engine(net):
        if net == "vss":
            return 0.0
        if net == "vdd":
            return nodes["vdde"]
        return nodes[net if net in ENGINE_PORTS else f"xdut.{net}"]

    engine_devices = {device.name: device for device in engine.describe().devices}
    bias_devices = {device.name: device for device in bias.describe().devices}

    # Every engine and bias device at its own voltages, and each core unit at its replica's
    rows = [(f"e_{name.lower()}", device, {t: in_engine(n) for t, n in device.nets.items()})
            for name, device in engine_devices.items()]
    rows += [(f"b_{name.lower()}", device, {t: in_bias(n) for t, n in device.nets.items()})
             for name, device in bias_devices.items()]
    for core, prefix, drain, line, _ in PATHS:
        source = "vss" if core == "NB" else "vs"
        rows.append((f"u_{core.lower()}", engine_devices[core],
                     {"d": in_bias(drain), "g": nodes[line], "s": in_bias(source), "b": 0.0}))
    current = lone_currents(folder, rows)

    lines = []
    for core, prefix, drain, line, key in PATHS:
        p = prefix.lower()
        if core == "NB":
            stack = current[f"id_b_{p}a1"] + current[f"id_b_{p}a3"]
        else:
            # Sum the bottom units of the replica's four strings
            stack = sum(current[f"id_b_{p}{part.lower()}s1"] for part in (*bias.CASCODED, bias.DIODE))
        own = current[f"id_e_{core.lower()}"]
        unit = current[f"id_u_{core.lower()}"]
        source = 0.0 if core == "NB" else nodes["vs"]
        row = {
            "device": core,
            "core_vs_ref_pct": 100 * (own / references[key] - 1),
            "replica_vs_ref_pct": 100 * (stack / references[key] - 1),
            "unit_vs_replica_pct": 100 * (unit / stack - 1),
            "core_vs_unit_pct": 100 * (own / unit - 1),
            "vds_core_mv": 1e3 * (in_engine(engine_devices[core].d) - in_engine(engine_devices[core].s)),
            "vds_replica_mv": 1e3 * (in_bias(drain) - source),
            "gate_pa": 1e12 * (current[f"ig_e_{core.lower()}"]),
        }
        if core != "NB":
            # Servo: the common-gate stage passes the copy's excess over three strings into the diode string
            row["servo_cg_na"] = -1e9 * current[f"id_b_{p}g"]
            row["servo_diode_na"] = 1e9 * current[f"id_b_{p}{bias.DIODE.lower()}s1"]
            row["servo_diode_share"] = current[f"id_b_{p}{bias.DIODE.lower()}s1"] / stack
            row["line_above_vs_mv"] = 1e3 * (nodes[line] - nodes["vs"])
        lines.append(row)

    # Core ratios against MR, as the engine_op figures give them
    by_device = {row["device"]: row for row in lines}
    base = 1 + by_device["MR"]["core_vs_ref_pct"] / 100
    for row in lines:
        if row["device"] in ("M1", "M2", "M3"):
            row["ratio_error_pct"] = 100 * ((1 + row["core_vs_ref_pct"] / 100) / base - 1)
    return lines


def print_ratios(folders):
    for folder in folders:
        report(f"corner_study: core ratios in {folder}")
        print(f"# {Path(folder).name}")
        for row in ratios(folder):
            print(" ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                           for key, value in row.items()))


# Kernel 1's fitted coefficients


def fit(folders):
    """Kernel 1's a0, a1 and a2 fitted to each run's taps, against the kernel's own coefficients."""
    entry = read_calibration(ROOT / "design" / "calibration.toml", ["k1"])["k1"]
    target = kernel.coefficients(entry["lambda"], entry["omega"], entry["c"])
    for folder in folders:
        path = Path(folder) / "kernels_k1.txt"
        sweep = read_sweep(path)
        low, high = point(sweep, 1.0, path), point(sweep, 2.0, path)
        taps = (high[1:1 + kernel.PIXELS] - low[1:1 + kernel.PIXELS]) * 1e9 / (kernel.HIGH_NA - kernel.BACKGROUND_NA)
        fitted = calibration.fit(taps)
        errors = [100 * (value / wanted - 1) for value, wanted in zip(fitted, (target.a0, target.a1, target.a2))]
        print(f"{Path(folder).name}: a0 {errors[0]:+.2f}% a1 {errors[1]:+.2f}% a2 {errors[2]:+.2f}% "
              f"out8 at the background {1e9 * low[1 + kernel.CENTRE]:.2f} nA")


# Power-up


def read_raw(path):
    """Names and values of an ngspice binary raw file of one real plot."""
    data = Path(path).read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:marker].decode()
    count = int(re.search(r"No. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No. Points:\s*(\d+)", header).group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("Variables:", 2)[-1], re.M)[:count]
    values = np.frombuffer(data[marker:marker + 8 * count * points], dtype="<f8").reshape(points, count)
    return names, values


def background_outputs(kernels_folder):
    """Outputs in nA at the kernels sweep's start (10 nA into every pixel), kernel 1."""
    table = np.loadtxt(Path(kernels_folder) / "kernels_k1.txt")
    first = table[np.argmin(abs(table[:, 0] - 1.0))]
    return [1e9 * first[2 * (n + 1) + 1] for n in range(kernel.PIXELS)]


def powerup_points(steps):
    # Allow five times the least count, because a run only exceeds `steps` points where ngspice cuts the step
    return max(TIME_POINTS, 5 * steps)


def powerup_setup(header, entry, stop_us, steps, ramp_us):
    """The corner's models, the schematic cells, kernel 1 and a run of at least `steps` steps."""
    step_us = stop_us / steps
    setup = [f".include {Path(header).resolve()}"]
    setup += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in CELLS]
    setup.append(f".param ir_ref={entry['ir_ref_na']}n i1_ref={entry['i1_ref_na']}n "
                 f"i2_ref={entry['i2_ref_na']}n i3_ref={entry['i3_ref_na']}n ib_ref={entry['ib_ref_na']}n "
                 f"neg3_on={entry['neg3']} ramp={ramp_us}u")
    setup.append(COUNTS)
    tran = f"tran {step_us:g}u {stop_us:g}u 0 {step_us:g}u uic"
    setup += [".control", *kernels_run.transient(tran, powerup_points(steps)), "write powerup.raw", ".endc"]
    return setup


def powerup(kernels_folder, folder, stop_us, steps, ramp_us):
    kernels_folder, folder = Path(kernels_folder), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entry = read_calibration(ROOT / "design" / "calibration.toml", ["k1"])["k1"]
    header = kernels_folder / "header.spice"
    if not header.is_file():
        raise SystemExit(f"corner_study: {header} is missing; run the kernels testbench at this corner first")
    step_us = stop_us / steps

    # Write the deck
    deck = folder / "powerup.sp"
    setup = powerup_setup(header, entry, stop_us, steps, ramp_us)
    deck.write_text(POWERUP.read_text().replace("{setup}", "\n".join(setup)))
    report(f"corner_study: power-up in {folder}, {stop_us:g} us, step at most {step_us:g} us")
    started = time.monotonic()
    ngspice(deck, points=powerup_points(steps))
    report(f"corner_study: power-up done in {time.monotonic() - started:.0f} s")

    names, values = read_raw(folder / "powerup.raw")
    times = values[:, 0] * 1e6
    if times[-1] < stop_us * (1 - 1e-6):
        raise SystemExit(f"corner_study: the run stopped at {times[-1]:.1f} us, short of {stop_us:g} us")
    column = {name.lower(): index for index, name in enumerate(names)}

    # Outputs at the sample times against the DC state
    dc = background_outputs(kernels_folder)
    print("output  " + "  ".join(f"{moment:>7g}us" for moment in SAMPLES_US) + "       dc   late_pct  settled_us")
    late, settled = [], []
    for n in range(kernel.PIXELS):
        trace = values[:, column[f"i(vo{n})"]] * 1e9
        sample = [float(np.interp(moment, times, trace)) for moment in SAMPLES_US]
        change = 100 * (sample[-1] - sample[1]) / sample[-1]
        outside = np.nonzero(abs(trace - sample[-1]) > 0.01 * abs(sample[-1]))[0]
        moment = times[outside[-1]] if len(outside) else 0.0
        late.append(abs(change))
        settled.append(moment)
        print(f"out{n:<4d} " + "  ".join(f"{value:9.3f}" for value in sample)
              + f"  {dc[n]:7.3f}  {change:+9.4f}  {moment:10.1f}")
    print(f"late_change_max_pct = {max(late):.4g}")
    print(f"settled_1pct_us = {max(settled):.4g}")
    print(f"time_points = {len(times)}")

    # Nodes that still move late, and those that moved most after the first sample
    for start in SAMPLES_US[:2]:
        moving = []
        for name, index in column.items():
            if not name.startswith("v(") or "#" in name:
                continue
            first = float(np.interp(start, times, values[:, index]))
            last = float(np.interp(SAMPLES_US[-1], times, values[:, index]))
            moving.append((abs(last - first), name, first, last))
        moving.sort(reverse=True)
        print(f"largest node moves, {start:g} us to {SAMPLES_US[-1]:g} us (mV):")
        for change, name, first, last in moving[:8]:
            print(f"  {name:24s} {1e3 * first:9.3f} {1e3 * last:9.3f}  {1e3 * change:8.4f}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    ratio = commands.add_parser("ratios")
    ratio.add_argument("folders", nargs="+")
    fitting = commands.add_parser("fit")
    fitting.add_argument("folders", nargs="+")
    power = commands.add_parser("powerup")
    power.add_argument("kernels_folder")
    power.add_argument("folder")
    power.add_argument("--stop-us", type=float, default=800.0)
    power.add_argument("--steps", type=int, default=4000)
    power.add_argument("--ramp-us", type=float, default=10.0)
    arguments = parser.parse_args()
    if arguments.command == "ratios":
        print_ratios(arguments.folders)
    elif arguments.command == "fit":
        fit(arguments.folders)
    else:
        powerup(arguments.kernels_folder, arguments.folder, arguments.stop_us, arguments.steps,
                arguments.ramp_us)


if __name__ == "__main__":
    main()
