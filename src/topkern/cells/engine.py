"""Pixel perceptual engine, gabor_engine."""

from pathlib import Path

from topkern.cells.arrays import Array, matched_array, single_array
from topkern.cells.base import Cell, DescriptionError, Device, Group, Port, Unit
from topkern.design import load_sizes, series_of

NAME = "gabor_engine"
RECORD = Path("design/engine.toml")

# The engine drawn from the dense test sizing, a second cell for the layout generator's checks
DENSE_NAME = "gabor_engine_dense"
DENSE_RECORD = Path("tests/cases/dense_engine.toml")

PORTS = [
    Port("s", "inout", "summing node S(n), photocurrent input"),
    Port("l1", "out", "sink for S(n-1)"),
    Port("r1", "out", "sink for S(n+1)"),
    Port("l2", "out", "source for S(n-2)"),
    Port("r2", "out", "source for S(n+2)"),
    Port("out", "out", "copy of IPE(n) for the readout"),
    Port("vr", "in", "gate line of MR"),
    Port("v1", "in", "gate line of M1"),
    Port("v2", "in", "gate line of M2"),
    Port("v3", "in", "gate line of M3"),
    Port("vb", "in", "gate line of NB"),
    Port("vc", "in", "core cascode line"),
    Port("vcp", "in", "PMOS mirror cascode line"),
    Port("neg3", "in", "sign select of the M3 term, high for minus"),
    Port("vdd", "supply", "1.2 V"),
    Port("vss", "supply", "ground and substrate"),
]

# Devices: name, kind, drain, gate, source, role
TOPOLOGY = [
    # Pseudoconductance core and its cascodes
    ("MR", "nmos", "dr", "vr", "s", "core"),
    ("M1", "nmos", "d1", "v1", "s", "core"),
    ("M2", "nmos", "d2", "v2", "s", "core"),
    ("M3", "nmos", "d3", "v3", "s", "core"),
    ("MRK", "nmos", "gr", "vc", "dr", "core_cascode"),
    ("M1K", "nmos", "g1", "vc", "d1", "core_cascode"),
    ("M2K", "nmos", "g2", "vc", "d2", "core_cascode"),
    ("M3K", "nmos", "g3", "vc", "d3", "core_cascode"),

    # MR diode and the output copy
    ("PR", "pmos", "yr", "gr", "vdd", "pmos_mirror"),
    ("PRK", "pmos", "gr", "vcp", "yr", "pmos_cascode"),
    ("PO", "pmos", "yo", "gr", "vdd", "pmos_mirror"),
    ("POK", "pmos", "out", "vcp", "yo", "pmos_cascode"),

    # M1 path and the neighbour sinks; every NMOS mirror is self-cascoded: a wide top device over the
    # mirror device, both gates on the input node, so the mirror device's V_DS is the difference of the
    # two V_GS on the diode side and on every copy alike, with no bias line
    ("P1", "pmos", "y1", "g1", "vdd", "pmos_mirror"),
    ("P1K", "pmos", "g1", "vcp", "y1", "pmos_cascode"),
    ("P1C", "pmos", "y1c", "g1", "vdd", "pmos_mirror"),
    ("P1CK", "pmos", "n1", "vcp", "y1c", "pmos_cascode"),
    ("N1D", "nmos", "z1", "n1", "vss", "nmos_mirror"),
    ("N1DK", "nmos", "n1", "n1", "z1", "nmos_top"),
    ("N1L", "nmos", "z1l", "n1", "vss", "nmos_mirror"),
    ("N1LK", "nmos", "l1", "n1", "z1l", "nmos_top"),
    ("N1R", "nmos", "z1r", "n1", "vss", "nmos_mirror"),
    ("N1RK", "nmos", "r1", "n1", "z1r", "nmos_top"),

    # M2 path and the second-neighbour sources
    ("P2", "pmos", "y2", "g2", "vdd", "pmos_mirror"),
    ("P2K", "pmos", "g2", "vcp", "y2", "pmos_cascode"),
    ("P2L", "pmos", "y2l", "g2", "vdd", "pmos_mirror"),
    ("P2LK", "pmos", "l2", "vcp", "y2l", "pmos_cascode"),
    ("P2R", "pmos", "y2r", "g2", "vdd", "pmos_mirror"),
    ("P2RK", "pmos", "r2", "vcp", "y2r", "pmos_cascode"),

    # M3 path, its double sink and the sign switch
    ("P3", "pmos", "y3", "g3", "vdd", "pmos_mirror"),
    ("P3K", "pmos", "g3", "vcp", "y3", "pmos_cascode"),
    ("P3C", "pmos", "y3c", "g3", "vdd", "pmos_mirror"),
    ("P3CK", "pmos", "n3", "vcp", "y3c", "pmos_cascode"),
    ("N3D", "nmos", "z3", "n3", "vss", "nmos_mirror"),
    ("N3DK", "nmos", "n3", "n3", "z3", "nmos_top"),
    ("N3SA", "nmos", "z3a", "n3", "vss", "nmos_mirror"),
    ("N3SAK", "nmos", "w3", "n3", "z3a", "nmos_top"),
    ("N3SB", "nmos", "z3b", "n3", "vss", "nmos_mirror"),
    ("N3SBK", "nmos", "w3", "n3", "z3b", "nmos_top"),
    ("SW", "nmos", "w3", "neg3", "s", "switch"),
    ("PU", "nmos", "vdd", "neg3b", "w3", "switch"),
    ("INVN", "nmos", "neg3b", "neg3", "vss", "logic"),
    ("INVP", "pmos", "neg3b", "neg3", "vdd", "logic"),

    # Bias sink, self-cascoded as the mirrors are, with both gates on vb
    ("NB", "nmos", "zb", "vb", "vss", "nmos_mirror"),
    ("NBK", "nmos", "s", "vb", "zb", "nmos_top"),
]

ROLES = {name: role for name, _, _, _, _, role in TOPOLOGY}


def series_names(name, series):
    """Devices of one record entry from its source up: the lower units, then the device's own name."""
    return [f"{name}S{index}" for index in range(1, series)] + [name]


def role(name):
    """Role of a device of the cell; a lower unit of a series device has the role series_unit."""
    if name in ROLES:
        return ROLES[name]
    base = name.rstrip("0123456789")
    if base.endswith("S") and base[:-1] in ROLES:
        return "series_unit"
    raise KeyError(name)

# Each core device matches its own replica in gabor_bias, and their widths differ, so the core
# quad is placed in two mirrored rows but is not a matched group
GROUPS = [
    Group("n1", ["N1L", "N1D", "N1R"], "common centroid over two rows"),
    Group("n3", ["N3SA", "N3D", "N3SB"], "common centroid over two rows"),
    Group("nb", ["NB"], "two units side by side"),
    Group("pr", ["PR", "PO"], "ABBA"),
    Group("p1", ["P1", "P1C"], "ABBA"),
    Group("p2", ["P2L", "P2", "P2R"], "common centroid over two rows"),
    Group("p3", ["P3", "P3C"], "ABBA"),
]

# Arrays from the bottom rail up: name, kind, devices, and two rows for a common centroid over two
# rows, one row for a symmetric one, or none for whole devices side by side (cascodes and logic)
ARRAYS = [
    ("n1", "nmos", ["N1L", "N1D", "N1R"], 2),
    ("n3", "nmos", ["N3SA", "N3D", "N3SB"], 2),
    ("nb", "nmos", ["NB"], 1),
    ("nmos tops", "nmos", ["N1DK", "N1LK", "N1RK", "N3DK", "N3SAK", "N3SBK", "NBK", "SW", "PU", "INVN"], 0),
    ("core", "nmos", ["MR", "M1", "M2", "M3"], 2),
    ("core cascodes", "nmos", ["MRK", "M1K", "M2K", "M3K"], 0),
    ("pmos cascodes", "pmos", ["PRK", "POK", "P1K", "P1CK", "P2K", "P2LK", "P2RK", "P3K", "P3CK", "INVP"], 0),
    ("pr", "pmos", ["PR", "PO"], 1),
    ("p1", "pmos", ["P1", "P1C"], 1),
    ("p2", "pmos", ["P2L", "P2", "P2R"], 2),
    ("p3", "pmos", ["P3", "P3C"], 1),
]


# Longest part of a stack in one row: a longer run of units is split over more rows, so that no part of a
# stack is longer than the latch-up rule LU.b's 20 um from a tie; the placer also tries shorter parts, in
# more rows, and keeps the arrangement that gives the smallest box
STACK_PART_MAX_UM = 20.0
STACK_PART_LIMITS_UM = (20.0, 15.0, 10.0, 7.5, 5.0)


def stacked(units, series):
    """Units of the series devices in place of each of their units: a one-finger unit becomes its stack
    from the source up."""
    found = []
    for unit in units:
        count = series.get(unit.device, 1)
        if count == 1:
            found.append(unit)
            continue
        found += [Unit(name, 1) for name in series_names(unit.device, count)]
    return found


def stack_parts(count, length_um, part_max_um=STACK_PART_MAX_UM):
    """Rows a stack of count units of length_um is split over: the least even number that divides count and
    keeps each part, gates and the gate spaces between them, within part_max_um; None where none does."""
    from topkern.views.layout import GATE_SPACE

    for parts in range(2, count + 1, 2):
        if count % parts:
            continue
        units = count // parts
        if units * length_um + (units - 1) * GATE_SPACE / 1000 <= part_max_um + 1e-9:
            return parts
    return None


def split_stacks(name, kind, names, series, lengths=None, part_max_um=STACK_PART_MAX_UM):
    """Rows of one-finger stacks in parts: part r of every device in row r, every other row in the mirrored
    order, so every device's centroid falls on the array's centre; None where the devices are not all
    one-finger stacks of one count of units that splits into an even number of short parts.

    lengths gives each device's unit length in um; without it the stacks are split in two halves.
    """
    counts = {series.get(device, 1) for device in names}
    if len(counts) != 1:
        return None
    count = counts.pop()
    if count < 2 or count % 2:
        return None
    parts = 2 if lengths is None else stack_parts(count, max(lengths[device] for device in names), part_max_um)
    if parts is None:
        return None
    size = count // parts
    rows = []
    for part in range(parts):
        order = names if part % 2 == 0 else names[::-1]
        rows.append([Unit(unit) for device in order
                     for unit in series_names(device, count)[part * size:(part + 1) * size]])
    return Array(name, kind, rows, paired=True)


def arrangements(cell, series):
    """The engine's arrays for each distinct split of its stacks over the part lengths tried."""
    found = {}
    for part_max in STACK_PART_LIMITS_UM:
        try:
            arrays = arrays_for(cell, series, part_max)
        except DescriptionError:
            if part_max == STACK_PART_MAX_UM:
                raise
            continue
        found.setdefault(tuple(len(array.rows) for array in arrays), arrays)
    return list(found.values())


def arrays_for(cell, series=None, part_max_um=STACK_PART_MAX_UM):
    """The engine's arrays for the sizes of its devices; series gives the units in series of a device, and
    part_max_um the longest part of a stack in one row."""
    series = series or {}
    found = []
    for name, kind, names, rows in ARRAYS:
        devices = [cell.device(device) for device in names]
        if rows == 2 and all(device.fingers == 1 for device in devices):
            lengths = {device: cell.device(device).l for device in names}
            array = split_stacks(name, kind, names, series, lengths, part_max_um)
            if array is None:
                raise DescriptionError(f"array {name}: one-finger devices {', '.join(names)} must be stacks of one "
                                       "even count of units that splits into an even number of parts of at most "
                                       f"{part_max_um:g} um, over the array's rows")
            found.append(array)
            continue
        if rows:
            array = matched_array(name, kind, devices, rows)
        else:
            array = single_array(name, kind, devices)
        array.rows = [stacked(units, series) for units in array.rows]
        found.append(array)
    return found


def describe(record=RECORD):
    """Build the engine's description from its sizing record."""
    names = [entry[0] for entry in TOPOLOGY]
    sizes, loaded = load_sizes(record, names)
    devices = []
    series = {}
    for name, kind, drain, gate, source, _ in TOPOLOGY:
        w, l, fingers = sizes[name]
        bulk = "vss" if kind == "nmos" else "vdd"
        count = series_of(loaded, name)
        if count > 1 and fingers > 1:
            raise DescriptionError(f"device {name}: a device of {count} units in series is drawn as one stack, one "
                                   f"finger wide, but the record gives it {fingers} fingers")

        # Chain the units of a series device through inner nets from its source up
        units = series_names(name, count)
        nets = [source] + [f"{name.lower()}_x{index}" for index in range(1, count)] + [drain]
        for index, unit in enumerate(units):
            devices.append(Device(unit, kind, w, l, fingers, nets[index + 1], gate, nets[index], bulk))
        if count > 1:
            series[name] = count
    cell = Cell(NAME, PORTS, devices, groups=GROUPS)
    cell.arrangements = arrangements(cell, series)
    cell.arrays = cell.arrangements[0]
    return cell.check()

def describe_dense(record=DENSE_RECORD):
    """The engine from the dense test sizing, under its own cell name."""
    cell = describe(record)
    cell.name = DENSE_NAME
    return cell


# Mirror copies against their reference devices, with the nominal current ratio
MIRRORS = [
    ("PR", "PO", 1.0),
    ("P1", "P1C", 1.0),
    ("P2", "P2L", 1.0),
    ("P2", "P2R", 1.0),
    ("P3", "P3C", 1.0),
    ("N1D", "N1L", 1.0),
    ("N1D", "N1R", 1.0),
    ("N3D", "N3SA", 1.0),
    ("N3D", "N3SB", 1.0),
]

# Self-cascoded NMOS mirrors: the diode, its top device, the input net, and each copy with its top
# device; a copy's output is its top device's drain
NMOS_MIRRORS = [
    ("N1D", "N1DK", "n1", (("N1L", "N1LK"), ("N1R", "N1RK"))),
    ("N3D", "N3DK", "n3", (("N3SA", "N3SAK"), ("N3SB", "N3SBK"))),
]

# PMOS copy and its cascode that feed each NMOS mirror's input net, which must stay saturated
INPUT_FEEDS = {"n1": ("P1C", "P1CK"), "n3": ("P3C", "P3CK")}

# NB and its top device, which sink Ib from the summing node
BIAS_SINK = ("NB", "NBK")

# Sign switch of the M3 term, whose gate current must stay out of N3's copies
SIGN_SWITCH = "SW"

# Core devices against MR, each programmed by its own reference current
CORE_PATHS = [("M1", "i1_ref"), ("M2", "i2_ref"), ("M3", "i3_ref")]
