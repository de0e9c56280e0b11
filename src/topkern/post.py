"""Bench post scripts."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from topkern.benches import DEFAULT_KERNEL
from topkern.cells import bias, engine
from topkern.devices import NMOS_SPECIFIC_NA, PMOS_SPECIFIC_NA
from topkern.records import NUMBER, PostError

VDS_MIN_MV = 150.0
VDS_PAIR_MV = 10.0
BOUND_ROLES = ("core", "nmos_mirror", "pmos_mirror")

# Bench instances and the node that tells the kernel of the run
BIAS_INSTANCE = "xbias"
KERNEL_NODE = "kernel_index"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TEMP_AGREEMENT = 0.01

# Heading of the mirror section of engine_op_devices.txt, which topkern.margins reads
MIRROR_HEADING = "mirror cascode net margin_mv vds_difference_mv diode_na vsat_mv"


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


def device_deck(cell, voltages, header, gates=()):
    """A deck that biases a lone copy of every device at its measured voltages; gates also get their gate current."""
    lines = ["* device currents at the measured operating point"] + header
    for device in cell.devices:
        name = device.name.lower()
        for terminal in "dgsb":
            lines.append(f"v{terminal}_{name} {terminal}_{name} 0 {voltages[device.name][terminal]:.9g}")
        lines.append(f"x_{name} d_{name} g_{name} s_{name} b_{name} {device.model} "
                     f"w={device.w:g}u l={device.l:g}u ng={device.fingers}")
    # Print every current to twelve digits, because the copy gains take differences of them
    lines += [".control", "set numdgt=12", "op"]
    for device in cell.devices:
        name = device.name.lower()
        lines.append(f"let ids_{name} = i(vd_{name})")
        lines.append(f"print ids_{name}")
    for device in gates:
        name = device.lower()
        lines.append(f"let igs_{name} = i(vg_{name})")
        lines.append(f"print igs_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_currents(cell, voltages, header, folder, gates=(), name="engine_op_devices"):
    """Drain currents in A, positive into the drain, from a second ngspice run, and the gate currents of gates."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(device_deck(cell, voltages, header, gates))
    try:
        run = subprocess.run(["ngspice", "-b", str(deck.name)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise PostError("ngspice is not on PATH") from None
    (folder / f"{name}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M):
        raise PostError(f"ngspice failed on {deck}; see {name}.out")
    values = {}
    for line in run.stdout.splitlines():
        if not re.match(r"i[dg]s_", line.strip()):
            continue
        match = re.fullmatch(rf"(ids|igs)_(\S+) = ({NUMBER})", line.strip())
        if not match or not math.isfinite(float(match.group(3))):
            raise PostError(f"{name}.out: cannot read {line.strip()!r}")
        values[match.group(1), match.group(2)] = float(match.group(3))
    currents = {}
    for device in cell.devices:
        key = device.name.lower()
        if ("ids", key) not in values:
            raise PostError(f"ngspice gave no current for device {device.name}")
        currents[device.name] = -values["ids", key]
    gate_currents = {}
    for device in gates:
        if ("igs", device.lower()) not in values:
            raise PostError(f"ngspice gave no gate current for device {device}")
        gate_currents[device] = -values["igs", device.lower()]
    return currents, gate_currents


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


def engine_figures(cell, volts, currents, references, widths=None):
    """Figures and per-device rows of the engine's operating point; widths gives each core device's width over
    its replica's, where the engine's core is not the record's."""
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
        if widths:
            # Take the ratio of the currents the references give through devices wider than their replicas
            wanted *= widths[name] / widths["MR"]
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


def run_temperature(header, told=None):
    """Temperature of the run in C from the deck's .temp line; SIGNOFF_TEMP, where set, must agree."""
    found = None
    for line in header:
        fields = line.split()
        if fields and fields[0].lower() == ".temp":
            if len(fields) != 2 or not re.fullmatch(NUMBER, fields[1]):
                raise PostError(f"cannot read the run's temperature from {line.strip()!r}")
            found = float(fields[1])
    if found is None:
        raise PostError("the run's deck has no .temp line, so U_T is unknown")
    if told is not None:
        try:
            value = float(told)
        except ValueError:
            raise PostError(f"SIGNOFF_TEMP is {told!r}, not a number") from None
        if abs(value - found) > TEMP_AGREEMENT:
            raise PostError(f"the deck runs at {found:g} C but SIGNOFF_TEMP is {told}")
    return found


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def saturation_voltage(current, w, l, temp_c, specific_na=NMOS_SPECIFIC_NA):
    """V_DS at which the drain current is 1% below its saturated value, from the EKV interpolation.

    The specific current is the tt value at 27 C, not scaled with temperature or corner: at an
    inversion coefficient of 0.05 a 20% change in it moves the result by 0.5 mV.
    """
    ic = abs(current) / (specific_na * 1e-9 * w / l)
    return thermal_voltage(temp_c) * (2.0 * math.sqrt(ic + 0.25) + 3.6)


def stack(cell, name, what):
    """A device's units from its source up; what names the device's part in a message."""
    names = {device.name for device in cell.devices}
    if name not in names:
        raise PostError(f"{what} {name} is not a device of {cell.name}")
    count = 1
    while f"{name}S{count}" in names:
        count += 1
    return [cell.device(unit) for unit in engine.series_names(name, count)]


def stack_vds(units, volts):
    """V_DS of a stack from the source of its lowest unit to the drain of its top unit."""
    bottom, top = volts[units[0].name], volts[units[-1].name]
    if units[0].kind == "nmos":
        return top["d"] - bottom["s"]
    return bottom["s"] - top["d"]


def stack_vsat(units, currents, temp_c, specific_na=NMOS_SPECIFIC_NA):
    """Saturation voltage in V of a stack's top unit, at its lone-device current and the stack's whole length."""
    top = units[-1]
    return saturation_voltage(currents[top.name], top.w, sum(unit.l for unit in units), temp_c,
                              specific_na=specific_na)


@dataclass(frozen=True)
class MirrorRow:
    diode: str
    cascode: str | None
    net: str
    margin_mv: float | None
    vds_difference_mv: float
    diode_na: float
    vsat_mv: float | None


def mirror_rows(cell, volts, currents, voltages, temp_c, mirrors=None, port_nodes=None):
    """Headroom margin and V_DS difference of every NMOS mirror of engine.NMOS_MIRRORS."""
    mirrors = engine.NMOS_MIRRORS if mirrors is None else mirrors
    ports = {port.name for port in cell.ports}
    rows = []
    for diode, cascode, net, copies in mirrors:
        diode_units = stack(cell, diode, "mirror diode")
        vds = stack_vds(diode_units, volts)
        if not copies:
            raise PostError(f"mirror {diode} has no copies")
        difference = max(abs(stack_vds(stack(cell, copy, f"copy of {diode}"), volts) - vds) for copy, _ in copies)

        # Margin on the input net over the diode and its cascode's saturation voltage
        margin = vsat = None
        if cascode is not None:
            units = stack(cell, cascode, f"cascode of {diode}")
            node = node_name(net, ports, port_nodes=port_nodes).lower()
            if node not in voltages:
                raise PostError(f"net {net} of mirror {diode} ({node}) is not in the bench output")
            vsat = stack_vsat(units, currents, temp_c)
            margin = (voltages[node] - vds - vsat) * 1000
            vsat *= 1000
        rows.append(MirrorRow(diode, cascode, net, margin, difference * 1000,
                              abs(currents[diode_units[-1].name]) * 1e9, vsat))
    if not rows:
        raise PostError("engine.NMOS_MIRRORS lists no mirror")
    return rows


# Headings of the copy and input sections of engine_op_devices.txt, which topkern.margins reads
COPY_HEADING = "copy mirror top gain stack_margin_mv output_v vds_mv vsat_mv"
INPUT_HEADING = "input feed cascode node_v ceiling_v margin_mv"

@dataclass(frozen=True)
class CopyRow:
    copy: str
    mirror: str
    top: str
    gain: float | None
    stack_margin_mv: float
    output_v: float
    vds_mv: float
    vsat_mv: float


def copy_gain(diode_na, copy_na):
    """Small-signal gain of a copy from two operating points: its current change over its diode's.

    diode_na and copy_na are (first, second) currents; the diode's must change, or the gain has no value.
    """
    change = abs(diode_na[1]) - abs(diode_na[0])
    if not math.isfinite(change) or abs(change) < 1e-6 * abs(diode_na[0]):
        raise PostError(f"the diode current does not change between the two points ({diode_na[0]:.6g} nA and "
                        f"{diode_na[1]:.6g} nA), so the copy's gain has no value")
    return (abs(copy_na[1]) - abs(copy_na[0])) / change


def sink_row(cell, copy, top, mirror, volts, currents, temp_c, gain=None):
    """Stack of one self-cascoded sink: its output, its own V_DS, its top's saturation voltage and the margin."""
    units = stack(cell, copy, f"copy of {mirror}")
    tops = stack(cell, top, f"top device of {copy}")
    vds = stack_vds(units, volts)
    output = volts[tops[-1].name]["d"] - volts[units[0].name]["s"]
    vsat = stack_vsat(tops, currents, temp_c)
    margin = (output - vds - vsat) * 1000
    return CopyRow(copy, mirror, top, gain, margin, output, vds * 1000, vsat * 1000)


def copy_rows(cell, points, temp_c, mirrors=None, sink=engine.BIAS_SINK):
    """Gain and stack margin of every copy of engine.NMOS_MIRRORS, and the stack margin of the bias sink.

    points holds (volts, currents) at the bench's input and at its raised input (1% higher in
    benches/engine_op.sp); only the currents of the second point are used.
    """
    mirrors = engine.NMOS_MIRRORS if mirrors is None else mirrors
    (volts, currents), (_, raised) = points
    rows = []
    for diode, _, _, copies in mirrors:
        if not copies:
            raise PostError(f"mirror {diode} has no copies")
        source = stack(cell, diode, "mirror diode")[-1].name
        diode_na = (currents[source] * 1e9, raised[source] * 1e9)
        for copy, top in copies:
            own = stack(cell, copy, f"copy of {diode}")[-1].name
            gain = copy_gain(diode_na, (currents[own] * 1e9, raised[own] * 1e9))
            rows.append(sink_row(cell, copy, top, diode, volts, currents, temp_c, gain))
    if sink is not None:
        rows.append(sink_row(cell, sink[0], sink[1], "vb", volts, currents, temp_c))
    return rows


def input_rows(cell, volts, currents, temp_c, feeds=None):
    """Each NMOS mirror's input node against its ceiling, where the PMOS cascode that feeds it leaves saturation."""
    feeds = engine.INPUT_FEEDS if feeds is None else feeds
    rows = []
    for net, (feed, cascode) in feeds.items():
        units = stack(cell, cascode, f"cascode of {feed}")
        top = units[-1]
        if top.d != net:
            raise PostError(f"{cascode} drains into {top.d}, not into the input node {net}")
        vsat = stack_vsat(units, currents, temp_c, specific_na=PMOS_SPECIFIC_NA)
        node = volts[top.name]["d"]
        ceiling = volts[units[0].name]["s"] - vsat
        rows.append((net, feed, cascode, node, ceiling, (ceiling - node) * 1000))
    if not rows:
        raise PostError("engine.INPUT_FEEDS lists no input node")
    return rows


def copy_figures(copies, inputs):
    """Smallest stack margin and input margin, and the copy gain farthest from one, with the device of each."""
    low = min(copies, key=lambda row: (row.stack_margin_mv, row.copy))
    gains = [row for row in copies if row.gain is not None]
    if not gains:
        raise PostError("no copy has a gain")
    far = min(gains, key=lambda row: (-abs(row.gain - 1), row.copy))
    lowest = min(inputs, key=lambda row: (row[5], row[0]))
    figures = {"stack_margin_min_mv": low.stack_margin_mv, "input_margin_min_mv": lowest[5],
               "copy_gain_error_max_pct": (far.gain - 1) * 100}
    return figures, {"stack_margin_min_mv": low.copy, "input_margin_min_mv": lowest[0],
                     "copy_gain_error_max_pct": far.copy}


def mirror_figures(rows):
    """Smallest margin and largest V_DS difference over the mirrors, with the mirror of each."""
    judged = [row for row in rows if row.margin_mv is not None]
    if not judged:
        raise PostError("no NMOS mirror has a diode-side cascode, so the headroom margin has no value")
    low = min(judged, key=lambda row: (row.margin_mv, row.diode))
    wide = min(rows, key=lambda row: (-row.vds_difference_mv, row.diode))
    figures = {"nmos_margin_min_mv": low.margin_mv, "nmos_vds_diff_max_mv": wide.vds_difference_mv}
    return figures, {"nmos_margin_min_mv": low.diode, "nmos_vds_diff_max_mv": wide.diode}


def replica_string():
    """The engine device that gabor_bias repeats as an NMOS mirror string, the string's units and its end nets."""
    unit = bias.UNITS["nmos_mirror"]
    string = [(name, drain, source) for name, kind, drain, _, source, role in bias.replica_topology()
              if role == "nmos_mirror" and kind == "nmos"]
    drains = {drain for _, drain, _ in string}
    sources = {source for _, _, source in string}
    tops, bottoms = drains - sources, sources - drains
    if len(tops) != 1 or len(bottoms) != 1:
        raise PostError(f"the {unit} replica of {bias.NAME} is not one string between two nets "
                        f"(tops {sorted(tops)}, bottoms {sorted(bottoms)})")
    return unit, [name for name, _, _ in string], tops.pop(), bottoms.pop()


def replica_difference(cell, volts, voltages):
    """V_DS of the engine's NB less that of its replica string in gabor_bias, in mV."""
    unit, names, top, bottom = replica_string()
    ports = {port.name for port in bias.PORTS}
    ends = []
    for net in (top, bottom):
        node = node_name(net, ports, instance=BIAS_INSTANCE).lower()
        if node not in voltages:
            raise PostError(f"net {net} of the {unit} replica ({node}) is not in the bench output")
        ends.append(voltages[node])
    replica = ends[0] - ends[1]
    own = stack_vds(stack(cell, unit, "replicated device"), volts)
    return (own - replica) * 1000, own * 1000, replica * 1000, unit, names


def switch_mirror(cell, switch=engine.SIGN_SWITCH, mirrors=None):
    """The NMOS mirror whose copies reach the sign switch, directly or through their cascodes."""
    mirrors = engine.NMOS_MIRRORS if mirrors is None else mirrors
    units = stack(cell, switch, "sign switch")
    ends = {units[0].s, units[-1].d}
    found = []
    for diode, _, _, copies in mirrors:
        nets = set()
        for copy, _ in copies:
            top = stack(cell, copy, f"copy of {diode}")[-1]
            nets.add(top.d)
            nets.update(device.d for device in cell.devices if device.s == top.d)
        if nets & ends:
            found.append(diode)
    if len(found) != 1:
        raise PostError(f"sign switch {switch} is reached by the copies of {len(found)} NMOS mirrors "
                        f"({', '.join(found) or 'none'}), not one")
    return found[0]


def engine_op(folder, record=engine.RECORD, include=Path("design/engine_op.inc"), told_temp=None, corner=None,
              dense=False):
    """Figures of one engine_op run; dense reads the run of gabor_engine_dense, whose core is wider than the
    record's that gabor_bias replicates."""
    folder = Path(folder)
    cell = engine.describe_dense(record) if dense else engine.describe(record)
    widths = None
    if dense:
        record_cell = engine.describe(engine.RECORD)
        widths = {name: cell.device(name).w / record_cell.device(name).w for name, _ in engine.CORE_PATHS + [("MR", "")]}
    voltages = read_values(folder / "engine_op_nodes.txt")
    kernel = read_kernel(voltages)
    references = read_references(include, kernel)
    volts = terminals(cell, voltages, port_nodes={"vdd": "vdde"})
    header = read_header(folder / "run.sp")
    temp_c = run_temperature(header, told_temp)

    # Lone devices, with the gate current of the sign switch
    switch = [unit.name for unit in stack(cell, engine.SIGN_SWITCH, "sign switch")]
    currents, gate_currents = device_currents(cell, volts, header, folder, gates=switch)
    check_ports(currents, voltages)
    figures, rows, pairs, cores, low_name = engine_figures(cell, volts, currents, references, widths)
    figures["ipe_target_na"] = references["ipe"] * 1e9

    # Headroom of the NMOS mirrors and the NB replica
    mirrors = mirror_rows(cell, volts, currents, voltages, temp_c, port_nodes={"vdd": "vdde"})
    margins, worst = mirror_figures(mirrors)
    figures.update(margins)

    # Copies' gains from the second point, their stacks under their outputs, and the input nodes
    raised_voltages = read_values(folder / "engine_op_nodes_up.txt")
    raised_volts = terminals(cell, raised_voltages, port_nodes={"vdd": "vdde"})
    raised, _ = device_currents(cell, raised_volts, header, folder, name="engine_op_devices_up")
    copies = copy_rows(cell, ((volts, currents), (raised_volts, raised)), temp_c)
    inputs = input_rows(cell, volts, currents, temp_c)
    found, names = copy_figures(copies, inputs)
    figures.update(found)
    worst.update(names)
    nb_difference, nb_vds, replica_vds, nb_name, replica_names = replica_difference(cell, volts, voltages)
    figures["nb_vds_diff_mv"] = nb_difference

    # Gate current of the sign switch against its mirror's diode
    reference = switch_mirror(cell)
    gate = abs(sum(gate_currents.values()))
    drain = abs(currents[stack(cell, reference, "mirror diode")[-1].name])
    if drain <= 0:
        raise PostError(f"{reference} carries no current, so the gate current of {engine.SIGN_SWITCH} has no scale")
    figures["switch_gate_pct"] = 100 * gate / drain

    # Keep the per-device table beside the run
    table = [f"kernel {kernel}", f"corner {corner or '-'}", f"temperature_c {temp_c:g}", ""]
    table += ["device role vds_mv id_na"]
    table += [f"{name} {engine.role(name)} {vds:.1f} {current:.3f}" for name, _, vds, current in rows]
    table += ["", "reference copy vds_difference_mv current_error_pct"]
    table += [f"{a} {b} {d:.2f} {e:.3f}" for a, b, d, e in pairs]
    table += ["", "core ratio_error_pct"]
    table += [f"{name} {error:.3f}" for name, error in cores]
    table += ["", MIRROR_HEADING]
    for row in mirrors:
        margin = "-" if row.margin_mv is None else f"{row.margin_mv:.2f}"
        vsat = "-" if row.vsat_mv is None else f"{row.vsat_mv:.2f}"
        table.append(f"{row.diode} {row.cascode or '-'} {row.net} {margin} {row.vds_difference_mv:.2f} "
                     f"{row.diode_na:.4f} {vsat}")
    table += ["", COPY_HEADING]
    for row in copies:
        gain = "-" if row.gain is None else f"{row.gain:.6f}"
        table.append(f"{row.copy} {row.mirror} {row.top} {gain} {row.stack_margin_mv:.2f} {row.output_v:.5f} "
                     f"{row.vds_mv:.2f} {row.vsat_mv:.2f}")
    table += ["", INPUT_HEADING]
    table += [f"{net} {feed} {cascode} {node:.5f} {ceiling:.5f} {margin:.2f}"
              for net, feed, cascode, node, ceiling, margin in inputs]
    table += ["", "device replica device_vds_mv replica_vds_mv difference_mv"]
    table.append(f"{nb_name} {','.join(replica_names)} {nb_vds:.2f} {replica_vds:.2f} {nb_difference:.2f}")
    table += ["", "switch reference gate_na drain_na gate_pct"]
    table.append(f"{engine.SIGN_SWITCH} {reference} {gate * 1e9:.6g} {drain * 1e9:.4f} {figures['switch_gate_pct']:.6g}")
    (folder / "engine_op_devices.txt").write_text("\n".join(table) + "\n")
    return figures, low_name, worst


# Parameters of the dense engine's operating-point bench, written by make views
DENSE_INCLUDE = Path("build/design/engine_op_dense.inc")

MODES = ("engine_op", "engine_op_dense", "kernels")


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
            figures, low_name, worst = engine_op(folder, told_temp=os.environ.get("SIGNOFF_TEMP"),
                                                 corner=os.environ.get("SIGNOFF_CORNER"))
        elif mode == "engine_op_dense":
            figures, low_name, worst = engine_op(folder, engine.DENSE_RECORD, DENSE_INCLUDE,
                                                 told_temp=os.environ.get("SIGNOFF_TEMP"),
                                                 corner=os.environ.get("SIGNOFF_CORNER"), dense=True)
        else:
            # Import here, because kernel_bench pulls in scipy
            from topkern import kernel_bench
            figures = kernel_bench.kernels(folder, floor_text=os.environ.get("SIGNOFF_SNR_FLOOR_DB"))
    except (PostError, OSError, ValueError) as error:
        print(f"topkern.post {mode}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if mode != "kernels":
        print(f"lowest drain-source voltage: {low_name}", file=sys.stderr)
        for name, mirror in worst.items():
            print(f"{name}: mirror {mirror}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
