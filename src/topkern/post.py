"""Bench post scripts."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from topkern.benches import DEFAULT_KERNEL
from topkern.cells import engine
from topkern.records import NUMBER, PostError

VDS_MIN_MV = 150.0
VDS_PAIR_MV = 10.0
BOUND_ROLES = ("core", "nmos_mirror", "pmos_mirror")

# Node that tells the kernel of the run
KERNEL_NODE = "kernel_index"


def parse_values(text, source):
    """Read 'name = number' lines; any other non-blank line is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise PostError(f"{source}:{number}: cannot read {line.strip()!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise PostError(f"{source}:{number}: {match.group(1)} is not a finite number")
        values[match.group(1).lower()] = value
    if not values:
        raise PostError(f"{source} holds no values")
    return values


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} was not written by the bench")
    return parse_values(path.read_text(), path)


def node_name(net, ports, instance="xdut", port_nodes=None):
    """The bench node of one of the cell's nets."""
    if net in ports:
        return (port_nodes or {}).get(net, net)
    return f"{instance}.{net}"


def terminals(cell, voltages, port_nodes=None):
    """Each device's drain, gate, source and bulk voltages."""
    ports = {port.name for port in cell.ports}
    found = {}
    for device in cell.devices:
        found[device.name] = {}
        for terminal, net in device.nets.items():
            node = node_name(net, ports, port_nodes=port_nodes).lower()
            if node not in voltages:
                raise PostError(f"node {node} of device {device.name} ({terminal}) is not in the bench output")
            found[device.name][terminal] = voltages[node]
    return found


def device_deck(cell, voltages, header):
    """A deck that biases a lone copy of every device at its measured voltages."""
    lines = ["* device currents at the measured operating point"] + header
    for device in cell.devices:
        name = device.name.lower()
        for terminal in "dgsb":
            lines.append(f"v{terminal}_{name} {terminal}_{name} 0 {voltages[device.name][terminal]:.9g}")
        lines.append(f"x_{name} d_{name} g_{name} s_{name} b_{name} {device.model} "
                     f"w={device.w:g}u l={device.l:g}u ng={device.fingers}")
    lines += [".control", "op"]
    for device in cell.devices:
        name = device.name.lower()
        lines.append(f"let ids_{name} = i(vd_{name})")
        lines.append(f'echo "ids_{name} = $&ids_{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_currents(cell, voltages, header, folder):
    """Drain currents in A, positive into the drain, from a second ngspice run."""
    folder = Path(folder)
    deck = folder / "engine_op_devices.sp"
    deck.write_text(device_deck(cell, voltages, header))
    try:
        run = subprocess.run(["ngspice", "-b", str(deck.name)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise PostError("ngspice is not on PATH") from None
    (folder / "engine_op_devices.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M):
        raise PostError(f"ngspice failed on {deck}; see engine_op_devices.out")
    values = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(rf"ids_(\S+) = ({NUMBER})", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    currents = {}
    for device in cell.devices:
        key = device.name.lower()
        if key not in values:
            raise PostError(f"ngspice gave no current for device {device.name}")
        currents[device.name] = -values[key]
    return currents


# Bench sources that carry one device's drain current each
PORT_BRANCHES = {"vout#branch": "POK", "vl1#branch": "N1LK", "vr1#branch": "N1RK",
                 "vl2#branch": "P2LK", "vr2#branch": "P2RK"}
PORT_AGREEMENT = 0.01


def check_ports(currents, voltages):
    """Hold the lone-device currents to the bench's own port currents."""
    for branch, device in PORT_BRANCHES.items():
        if branch not in voltages:
            raise PostError(f"the bench output lacks {branch}")
        measured = abs(voltages[branch])
        lone = abs(currents[device])
        if measured <= 0 or abs(lone / measured - 1) > PORT_AGREEMENT:
            raise PostError(f"device {device} gives {lone * 1e9:.4g} nA alone but {measured * 1e9:.4g} nA "
                            f"in the bench ({branch}), more than {PORT_AGREEMENT:.0%} apart")


def drain_source(device, volts):
    """V_DS of an NMOS, V_SD of a PMOS."""
    if device.kind == "nmos":
        return volts["d"] - volts["s"]
    return volts["s"] - volts["d"]


def engine_figures(cell, volts, currents, references):
    """Figures and per-device rows of the engine's operating point."""
    rows = []
    for device in cell.devices:
        rows.append((device.name, engine.role(device.name),
                     drain_source(device, volts[device.name]) * 1000,
                     abs(currents[device.name]) * 1e9))

    # Headroom of the matched devices
    bound = [(name, vds) for name, role, vds, _ in rows if engine.role(name) in BOUND_ROLES]
    low_name, low = min(bound, key=lambda item: (item[1], item[0]))
    figures = {
        "vds_min_mv": low,
        "vds_low_count": sum(1 for _, vds in bound if vds < VDS_MIN_MV),
    }

    # Drain-source match and current of each copy
    pairs = []
    for reference, copy, ratio in engine.MIRRORS:
        difference = (drain_source(cell.device(copy), volts[copy])
                      - drain_source(cell.device(reference), volts[reference])) * 1000
        error = (abs(currents[copy]) / (ratio * abs(currents[reference])) - 1) * 100
        pairs.append((reference, copy, difference, error))
    figures["vds_pair_max_mv"] = max(abs(item[2]) for item in pairs)
    figures["vds_pair_miss_count"] = sum(1 for item in pairs if abs(item[2]) > VDS_PAIR_MV)
    figures["copy_error_max_pct"] = max(abs(item[3]) for item in pairs)

    # Core ratios against the reference ratios
    cores = []
    for name, key in engine.CORE_PATHS:
        wanted = references[key] / references["ir_ref"]
        error = (abs(currents[name]) / abs(currents["MR"]) / wanted - 1) * 100
        cores.append((name, error))
    figures["core_error_max_pct"] = max(abs(error) for _, error in cores)
    figures["nb_error_pct"] = (abs(currents["NB"]) / references["ib_ref"] - 1) * 100
    figures["ipe_na"] = abs(currents["MR"]) * 1e9
    return figures, rows, pairs, cores, low_name


def read_header(run_deck):
    """Model and corner lines of the bench's own deck."""
    run_deck = Path(run_deck)
    if not run_deck.is_file():
        raise PostError(f"{run_deck} is missing, so the corner is unknown")
    header = []
    for line in run_deck.read_text().splitlines():
        if line.lower().startswith(".include cells"):
            break
        if line.startswith("*"):
            continue
        header.append(line)
    else:
        raise PostError(f"{run_deck} has no '.include cells.spice' line")
    if not any(line.lower().startswith(".lib") for line in header):
        raise PostError(f"{run_deck} loads no models")
    return header


def read_references(path, kernel=DEFAULT_KERNEL):
    """Reference currents, input and target IPE in A of one kernel of the generated include."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing; run make views")
    text = path.read_text()
    found = {}
    for key in ("ir_ref", "i1_ref", "i2_ref", "i3_ref", "ib_ref", "iin", "ipe"):
        match = re.search(rf"\b{key}_k{kernel}=({NUMBER})n(?!\S)", text)
        if not match:
            raise PostError(f"{path} gives no {key}_k{kernel}, so kernel {kernel} is unknown")
        found[key] = float(match.group(1)) * 1e-9
    return found


def read_kernel(voltages):
    """The kernel parameter of the run, from its probe node."""
    if KERNEL_NODE not in voltages:
        raise PostError(f"the bench output lacks {KERNEL_NODE}, so the kernel of the run is unknown")
    value = voltages[KERNEL_NODE]
    if abs(value - round(value)) > 1e-6:
        raise PostError(f"{KERNEL_NODE} is {value:g}, not a whole kernel number")
    return int(round(value))


def engine_op(folder, record=engine.RECORD, include=Path("design/engine_op.inc")):
    folder = Path(folder)
    cell = engine.describe(record)
    voltages = read_values(folder / "engine_op_nodes.txt")
    references = read_references(include, read_kernel(voltages))
    volts = terminals(cell, voltages, port_nodes={"vdd": "vdde"})
    currents = device_currents(cell, volts, read_header(folder / "run.sp"), folder)
    check_ports(currents, voltages)
    figures, rows, pairs, cores, low_name = engine_figures(cell, volts, currents, references)
    figures["ipe_target_na"] = references["ipe"] * 1e9

    # Keep the per-device table beside the run
    table = ["device role vds_mv id_na"]
    table += [f"{name} {engine.role(name)} {vds:.1f} {current:.3f}" for name, _, vds, current in rows]
    table += ["", "reference copy vds_difference_mv current_error_pct"]
    table += [f"{a} {b} {d:.2f} {e:.3f}" for a, b, d, e in pairs]
    table += ["", "core ratio_error_pct"]
    table += [f"{name} {error:.3f}" for name, error in cores]
    (folder / "engine_op_devices.txt").write_text("\n".join(table) + "\n")
    return figures, low_name


MODES = ("engine_op", "kernels")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in MODES:
        print(f"usage: python -m topkern.post {'|'.join(MODES)}", file=sys.stderr)
        return 2
    mode = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("topkern.post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if mode == "engine_op":
            figures, low_name = engine_op(folder)
        else:
            # Import here, because kernel_bench pulls in scipy
            from topkern import kernel_bench
            figures = kernel_bench.kernels(folder, floor_text=os.environ.get("SIGNOFF_SNR_FLOOR_DB"))
    except (PostError, OSError, ValueError) as error:
        print(f"topkern.post {mode}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if mode == "engine_op":
        print(f"lowest drain-source voltage: {low_name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
