"""Bias references, gabor_bias."""

from pathlib import Path

from topkern.cells import engine
from topkern.cells.base import Cell, Device, Group, Port, Row, Unit
from topkern.design import load_sizes

NAME = "gabor_bias"
RECORD = Path("design/bias.toml")

PORTS = [
    Port("ir", "in", "IR_REF, drawn out of the pin by the reference"),
    Port("i1", "in", "I1_REF, drawn out of the pin"),
    Port("i2", "in", "I2_REF, drawn out of the pin"),
    Port("i3", "in", "I3_REF, drawn out of the pin"),
    Port("ib", "in", "IB_REF, drawn out of the pin"),
    Port("vr", "out", "gate line of MR"),
    Port("v1", "out", "gate line of M1"),
    Port("v2", "out", "gate line of M2"),
    Port("v3", "out", "gate line of M3"),
    Port("vb", "out", "gate line of NB"),
    Port("vc", "out", "core cascode line"),
    Port("vcp", "out", "PMOS mirror cascode line"),
    Port("vs", "out", "copy of V(S) that the core replicas sit on"),
    Port("vdd", "supply", "1.2 V"),
    Port("vss", "supply", "ground and substrate"),
]

# Core lines: device prefix, net tag, gate line, reference pin
LINES = [("R", "r", "vr", "ir"), ("G1", "1", "v1", "i1"), ("G2", "2", "v2", "i2"), ("G3", "3", "v3", "i3")]

# Engine devices whose units the replicas repeat; each core line repeats its own core device
UNITS = {"core_cascode": "MRK", "pmos_mirror": "PR", "pmos_array": "PR", "pmos_cascode": "PRK",
         "nmos_mirror": "NB", "nmos_top": "NBK"}

# The core lines' PMOS diode and copy arrays take PR's unit at this many times its width and length, so its
# W/L and the pin's voltage stay the engine's while the arrays' mismatch falls with their area
ARRAY_SCALE = 2
CORES = {"R": "MR", "G1": "M1", "G2": "M2", "G3": "M3"}

# Nets that the copies of IB_REF feed, S1 onwards
COPY_DRAINS = ("vc", "pa", "pc", "gt", "fv", "pe", "nb")

# Units in series of a replica string and strings of a replica; of a core line's four strings, three run under
# the cascode and one is the line's own diode
REPLICA_K = 4
CASCODED = ("A1", "A2", "A3")
DIODE = "D"

# Bias devices of their own size: name, kind, drain, gate, source
OWN = [
    # Servo of each core line: the replica's cascode carries three of its four strings, so it is three
    # quarters of the engine's, and a common-gate stage on vcp passes the fourth string's current from the
    # cascode's drain into the line, which holds that drain near the engine's own and closes the replica
    # as a diode without any standing current in the pin
    *[(f"{p}K", "nmos", f"g{t}", "vc", f"d{t}") for p, t, line, pin in LINES],
    *[(f"{p}G", "pmos", line, "vcp", f"g{t}") for p, t, line, pin in LINES],

    # NB line servo, with vb driven hard and the comparison node slowed by capacitors; the input device's
    # source sits on vs, so that the comparison node, the replica's top drain, stays above V(S) as NB's does,
    # and the capacitors go from that node to vs, so that only BQ's V_GS lies across their gates
    ("BQ", "nmos", "u", "cb", "vs"),
    ("BV", "pmos", "vb", "u", "vdd"),
    ("BD", "nmos", "vb", "vb", "vss"),
    ("BY1", "nmos", "vs", "cb", "vs"),
    ("BY2", "nmos", "vs", "cb", "vs"),

    # Cascode line stacks; the NMOS mirrors are self-cascoded and need no line of their own
    ("CA", "nmos", "na", "na", "vs"),
    ("NE", "nmos", "nb", "nb", "vss"),
    ("PG", "pmos", "pg", "pg", "vdd"),
    ("NS", "nmos", "vcp", "nb", "vss"),

    # V(S) reference, two weak-inversion steps and a small third one
    ("X1", "nmos", "pa", "pa", "vss"),
    ("Y1", "nmos", "vdd", "pa", "pb"),
    ("SB1", "nmos", "pb", "nb", "vss"),
    ("SB2", "nmos", "pb", "nb", "vss"),
    ("X2", "nmos", "pc", "pc", "pb"),
    ("Y2", "nmos", "vdd", "pc", "pd"),
    ("SD1", "nmos", "pd", "nb", "vss"),
    ("SD2", "nmos", "pd", "nb", "vss"),
    ("X3", "nmos", "pe", "pe", "pd"),
    ("Y3", "nmos", "vdd", "pe", "pf"),
    ("SF1", "nmos", "pf", "nb", "vss"),
    ("SF2", "nmos", "pf", "nb", "vss"),

    # Follower that holds vs at the reference
    ("MU", "nmos", "gt", "gt", "pf"),
    ("MT", "nmos", "fv", "gt", "vs"),
    ("MS", "nmos", "vs", "fv", "vss"),
]


def string(name, kind, top, bottom, gate, role):
    """Units of one series string from its bottom net up, joined through inner nets."""
    names = engine.series_names(name, REPLICA_K)
    nets = [bottom] + [f"{name.lower()}_x{index}" for index in range(1, REPLICA_K)] + [top]
    return [(unit, kind, nets[index + 1], gate, nets[index], role) for index, unit in enumerate(names)]


def replica_topology():
    """Devices that repeat an engine unit: name, kind, drain, gate, source, and the unit's role or core device."""
    found = []
    for prefix, tag, line, pin in LINES:
        # Core replica, three strings under the cascode and the line's own diode string
        for part in CASCODED:
            found += string(f"{prefix}{part}", "nmos", f"d{tag}", "vs", line, CORES[prefix])
        found += string(f"{prefix}{DIODE}", "nmos", line, "vs", line, CORES[prefix])

        # PMOS diode at the pin and its copy into the replica's cascode, each four strings
        for index in range(1, REPLICA_K + 1):
            found += string(f"{prefix}P{index}", "pmos", f"y{tag}", "vdd", pin, "pmos_array")
            found += string(f"{prefix}C{index}", "pmos", f"y{tag}c", "vdd", pin, "pmos_array")
        found += [
            (f"{prefix}PK", "pmos", pin, "vcp", f"y{tag}", "pmos_cascode"),
            (f"{prefix}CK", "pmos", f"g{tag}", "vcp", f"y{tag}c", "pmos_cascode"),
        ]

    # NB replica with its source on vss, self-cascoded as NB is: its top device's gate on vb
    found += [
        ("BA1", "nmos", "db", "vb", "mba", "nmos_mirror"),
        ("BA2", "nmos", "mba", "vb", "vss", "nmos_mirror"),
        ("BA3", "nmos", "db", "vb", "mbb", "nmos_mirror"),
        ("BA4", "nmos", "mbb", "vb", "vss", "nmos_mirror"),
        ("BK", "nmos", "cb", "vb", "db", "nmos_top"),
    ]

    # IB_REF diode, its copy into the comparison node, and the servo mirror
    found += [
        ("BP", "pmos", "ybp", "ib", "vdd", "pmos_mirror"),
        ("BPK", "pmos", "ib", "vcp", "ybp", "pmos_cascode"),
        ("BC", "pmos", "ybc", "ib", "vdd", "pmos_mirror"),
        ("BCK", "pmos", "cb", "vcp", "ybc", "pmos_cascode"),
        ("BU", "pmos", "u", "u", "vdd", "pmos_mirror"),
    ]

    # Copies of IB_REF that feed the cascode lines and the V(S) reference
    for index, drain in enumerate(COPY_DRAINS, 1):
        found.append((f"S{index}", "pmos", drain, "ib", "vdd", "pmos_mirror"))
    found += [
        ("CF", "nmos", "vc", "vc", "na", "core_cascode"),
        ("PH", "pmos", "vcp", "vcp", "pg", "pmos_cascode"),
    ]
    return found


OWN_NAMES = [entry[0] for entry in OWN]

def string_units(prefix, part):
    return engine.series_names(f"{prefix}{part}", REPLICA_K)


GROUPS = [
    Group(f"replica_{tag}", [unit for part in (*CASCODED, DIODE) for unit in string_units(prefix, part)],
          "four strings in two rows, each row's second string mirrored")
    for prefix, tag, _, _ in LINES
] + [
    Group(f"pmos_{tag}", [unit for part in "PC" for index in range(1, REPLICA_K + 1)
                          for unit in string_units(prefix, f"{part}{index}")],
          "diode and copy strings interleaved, A B B A over two rows")
    for prefix, tag, _, _ in LINES
] + [Group("nb_replica", ["BA1", "BA2", "BA3", "BA4"], "one row")]


def _rows(devices):
    """Rows of whole devices with a dummy at both ends, from the bottom rail up."""
    lines = [prefix for prefix, _, _, _ in LINES]

    def pair(prefix, first, second):
        # Walk the first string down and the second one up, so that their ends meet in the middle
        return list(reversed(string_units(prefix, first))) + string_units(prefix, second)

    # Sinks on vss at the bottom, then the V(S) reference, the core replicas and their cascodes
    nmos_rows = [
        ["BA1", "BA2", "BA3", "BA4", "BQ"],
        ["SB1", "SD1", "SF1", "NS", "NE", "SF2", "SD2", "SB2"],
        ["BD", "X1", "X2", "MS"],
        ["Y1", "MU", "MT", "Y2", "X3", "Y3"],
        *[row for prefix in lines for row in (pair(prefix, "A1", "A2"), pair(prefix, DIODE, "A3"))],
        [f"{prefix}K" for prefix in lines] + ["CA", "CF", "BK"],
        ["BY1", "BY2"],
    ]

    # PMOS cascodes face the NMOS ones, then the line mirrors, the IB_REF copies and the common-gate stages
    pmos_rows = [
        [f"{prefix}{part}K" for prefix in lines for part in "PC"] + ["BPK", "BCK", "PH"],
        *[row for prefix in lines for row in (pair(prefix, "P1", "C1") + pair(prefix, "C2", "P2"),
                                              pair(prefix, "C3", "P3") + pair(prefix, "P4", "C4"))],
        ["BP", "BC", *[f"S{index}" for index in range(1, len(COPY_DRAINS) + 1)], "BU", "BV"],
        [f"{prefix}G" for prefix in lines] + ["PG"],
    ]

    by_name = devices_by_name(devices)
    rows = []
    for kind, names_rows in (("nmos", nmos_rows), ("pmos", pmos_rows)):
        for names in names_rows:
            units = [Unit(names[0], by_name[names[0]].fingers, dummy=True)]
            units += [Unit(name, by_name[name].fingers) for name in names]
            units.append(Unit(names[-1], by_name[names[-1]].fingers, dummy=True))
            rows.append(Row(kind, units))
    return rows


def devices_by_name(devices):
    return {device.name: device for device in devices}


def describe(record=RECORD, engine_record=engine.RECORD):
    """Build the bias block's description from its own record and the engine's units."""
    replicas = replica_topology()
    unit_sizes, _ = load_sizes(engine_record, [name for name, *_ in engine.TOPOLOGY])
    own_sizes, _ = load_sizes(record, OWN_NAMES)

    devices = []
    for name, kind, drain, gate, source, role in replicas:
        w, l, fingers = unit_sizes[UNITS.get(role, role)]
        if role == "pmos_array":
            w, l = w * ARRAY_SCALE, l * ARRAY_SCALE
        bulk = "vss" if kind == "nmos" else "vdd"
        devices.append(Device(name, kind, w, l, fingers, drain, gate, source, bulk))
    for name, kind, drain, gate, source in OWN:
        w, l, fingers = own_sizes[name]
        bulk = "vss" if kind == "nmos" else "vdd"
        devices.append(Device(name, kind, w, l, fingers, drain, gate, source, bulk))

    cell = Cell(NAME, PORTS, devices, groups=GROUPS)
    cell.rows = _rows(devices)
    return cell.check()
