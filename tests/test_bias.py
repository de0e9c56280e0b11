"""Bias block description tests."""

import tomllib
from pathlib import Path

import pytest

from topkern.cells import bias, engine
from topkern.design import RecordError, load_sizes, write_sizes
from topkern.views.spice import netlist

ROOT = Path(__file__).parent.parent
ENGINE_RECORD = ROOT / "design" / "engine.toml"
BIAS_RECORD = ROOT / "design" / "bias.toml"
CORE_LINES = ["vr", "v1", "v2", "v3"]


# Line arrays at twice PR's width and length
ARRAY_SCALE = 2


def repeats():
    """Engine device that each replica unit repeats."""
    found = {}
    for prefix, core in (("R", "MR"), ("G1", "M1"), ("G2", "M2"), ("G3", "M3")):
        for part in ("A1", "A2", "A3", "D"):
            found.update({name: core for name in engine.series_names(f"{prefix}{part}", 4)})
        for part in "PC":
            for index in range(1, 5):
                found.update({name: ("PR", ARRAY_SCALE) for name in engine.series_names(f"{prefix}{part}{index}", 4)})
            found[f"{prefix}{part}K"] = "PRK"
    found.update({name: "NB" for name in ("BA1", "BA2", "BA3", "BA4")})
    found.update({name: "PR" for name in ("BP", "BC", "BU", "S1", "S2", "S3", "S4", "S5", "S6", "S7")})
    found.update({"BK": "NBK", "CF": "MRK", "BPK": "PRK", "BCK": "PRK", "PH": "PRK"})
    return found


def size(device):
    return device.w, device.l, device.fingers


def on_net(cell, net):
    """Device terminals on a net, bulk left out."""
    return {(device.name, terminal) for device in cell.devices
            for terminal, name in device.nets.items() if name == net and terminal != "b"}


def strings(cell, line, bottom):
    """Walk the NB replica's units under vb: their top net and the two strings of two down to bottom."""
    tops = {name for name, *_, role in bias.replica_topology() if role == "nmos_top"}
    units = [device for device in cell.devices if device.g == line and device.d != line and device.kind == "nmos"
             and device.d != device.s and device.name not in tops]
    assert len(units) == 4, f"{line} drives {len(units)} replica units, not 4"
    upper = [device for device in units if device.s != bottom]
    lower = [device for device in units if device.s == bottom]
    assert len(upper) == len(lower) == 2, f"{line}: not two strings of two units down to {bottom}"
    tops = {device.d for device in upper}
    assert len(tops) == 1, f"{line}: the strings start on {sorted(tops)}"

    # Follow each string through its own middle net
    middles = [device.s for device in upper]
    assert len(set(middles)) == 2, f"{line}: the strings share the middle net {middles[0]}"
    for device in upper:
        below = [unit for unit in lower if unit.d == device.s]
        assert len(below) == 1, f"{line}: {device.name} does not reach {bottom} through one unit"
        assert on_net(cell, device.s) == {(device.name, "s"), (below[0].name, "d")}
    return tops.pop(), upper, lower


def walk_down(cell, head, bottom, gate):
    """Follow one string from its top unit down to bottom through nets that join only two units."""
    found = [head]
    while found[-1].s != bottom:
        net = found[-1].s
        below = [device for device in cell.devices if device.d == net and device.g == gate]
        assert len(below) == 1, f"{net}: {len(below)} units on {gate} below it"
        assert on_net(cell, net) == {(found[-1].name, "s"), (below[0].name, "d")}
        found.append(below[0])
    return found


@pytest.fixture(scope="module")
def cell():
    return bias.describe(BIAS_RECORD, ENGINE_RECORD)


@pytest.fixture(scope="module")
def engine_cell():
    return engine.describe(ENGINE_RECORD)


def test_replica_units_repeat_the_engine_devices(cell, engine_cell):
    print("replica units against the engine record", flush=True)
    expected = repeats()
    assert {entry[0] for entry in bias.replica_topology()} == set(expected)
    for name, unit in expected.items():
        unit, scale = unit if isinstance(unit, tuple) else (unit, 1)
        w, l, fingers = size(engine_cell.device(unit))
        assert size(cell.device(name)) == (w * scale, l * scale, fingers), f"{name} against {unit}"
        assert cell.device(name).kind == engine_cell.device(unit).kind


def test_own_devices_take_the_bias_record(cell):
    print("bias devices of their own size against design/bias.toml", flush=True)
    record = tomllib.loads(BIAS_RECORD.read_text())["device"]
    assert set(record) == set(bias.OWN_NAMES)
    for name, entry in record.items():
        assert size(cell.device(name)) == (entry["w"], entry["l"], entry["fingers"]), name


def test_new_engine_sizing_moves_the_replicas(tmp_path, cell):
    print("engine record with a wider MR and a longer NB", flush=True)
    names = [entry[0] for entry in engine.TOPOLOGY]
    sizes, record = load_sizes(ENGINE_RECORD, names)
    changed = {"MR": (8.0, 4.0, 2), "NB": (0.8, 10.0, 2)}
    assert all(sizes[name] != value for name, value in changed.items())
    sizes.update(changed)
    path = tmp_path / "engine.toml"
    write_sizes(path, {name: (*sizes[name], record["device"][name].get("why", "")) for name in names},
                ["Sizing record with a wider MR and a longer NB"])

    moved = bias.describe(BIAS_RECORD, path)
    for name, unit in repeats().items():
        wanted = changed.get(unit, size(cell.device(name)))
        assert size(moved.device(name)) == wanted, f"{name} repeats {unit}"
    for name in bias.OWN_NAMES:
        assert size(moved.device(name)) == size(cell.device(name))

    # Check the netlist text as well
    lines = {line.split()[0]: line for line in netlist(moved).splitlines() if line.startswith("X")}
    assert lines["XRA1"].endswith("w=8u l=4u ng=2")
    assert lines["XRDS1"].endswith("w=8u l=4u ng=2")
    assert lines["XBA4"].endswith("w=0.8u l=10u ng=2")
    print("MR and NB replicas follow the record", flush=True)


@pytest.mark.parametrize("line", CORE_LINES)
def test_core_replica_is_four_strings_and_a_diode(line, cell):
    print(f"walk the replica and servo of {line}", flush=True)
    pin = {"vr": "ir", "v1": "i1", "v2": "i2", "v3": "i3"}[line]

    # Find the common-gate stage that feeds the line and the cascode under its source
    stages = [device for device in cell.devices if device.d == line and device.kind == "pmos"]
    assert len(stages) == 1 and stages[0].g == "vcp"
    node = stages[0].s
    cascodes = [device for device in cell.devices if device.d == node and device.kind == "nmos"]
    assert len(cascodes) == 1 and cascodes[0].g == "vc"
    top = cascodes[0].s

    # Walk three strings of four units from the cascode and one from the line itself down to vs
    heads = [device for device in cell.devices if device.d == top and device.g == line]
    assert len(heads) == 3, f"{line}: {len(heads)} strings under the cascode"
    diode = [device for device in cell.devices if device.d == line and device.g == line]
    assert len(diode) == 1, f"{line}: {len(diode)} diode strings"
    for head in heads + diode:
        assert len(walk_down(cell, head, "vs", line)) == 4, f"{line}: {head.name}'s string"

    # Check the PMOS diode at the pin and its copy into the cascode's drain, each closed by a cascode on vcp
    gated = [device for device in cell.devices if device.g == pin]
    assert len(gated) == 32 and all(device.kind == "pmos" for device in gated)
    closing = [device for device in cell.devices if device.d == pin and device.kind == "pmos"]
    assert len(closing) == 1 and closing[0].g == "vcp"
    copies = [device for device in cell.devices if device.d == node and device.kind == "pmos"]
    assert len(copies) == 1 and copies[0].g == "vcp"
    for cascode in (closing[0], copies[0]):
        heads = [device for device in cell.devices if device.d == cascode.s and device.g == pin]
        assert len(heads) == 4, f"{cascode.name} closes {len(heads)} strings"
        assert all(len(walk_down(cell, head, "vdd", pin)) == 4 for head in heads)

    # Keep every standing current out of the pin: only the reference, the diode's cascode and gates reach it
    assert {terminal for _, terminal in on_net(cell, pin)} == {"g", "d"}
    assert [name for name, terminal in on_net(cell, pin) if terminal == "d"] == [closing[0].name]


def test_replica_cascode_is_three_quarters_of_the_engine_one(cell, engine_cell):
    print("replica cascodes against the engine's core cascode", flush=True)
    unit = engine_cell.device("MRK")
    for prefix in ("R", "G1", "G2", "G3"):
        device = cell.device(f"{prefix}K")
        assert (device.w, device.l, device.fingers) == (0.75 * unit.w, unit.l, unit.fingers)


def test_nb_replica_sources_reach_vss(cell):
    print("walk the replica of vb", flush=True)
    top, upper, lower = strings(cell, "vb", "vss")
    assert all(device.s == "vss" for device in lower)
    # Check the replica's top device, self-cascoded as NB is, with its gate on vb
    tops = [device for device in cell.devices if device.s == top]
    assert len(tops) == 1 and (tops[0].kind, tops[0].g) == ("nmos", "vb")

    # Keep every device on vb off the copy of V(S)
    on_vb = [device for device in cell.devices if "vb" in (device.d, device.g)]
    assert not [device.name for device in on_vb if device.s == "vs"]
    assert cell.device("BD").s == "vss"


def test_missing_bias_record_names_the_file(tmp_path):
    print("a bias record that does not exist", flush=True)
    with pytest.raises(RecordError, match="nothing.toml does not exist"):
        bias.describe(tmp_path / "nothing.toml", ENGINE_RECORD)


def test_garbled_bias_record_names_the_file(tmp_path):
    print("a bias record that is not TOML", flush=True)
    path = tmp_path / "garbled_bias.toml"
    path.write_text("[device.RL]\nw = 6\nl =\n")
    with pytest.raises(RecordError, match="garbled_bias.toml is not valid TOML"):
        bias.describe(path, ENGINE_RECORD)


def test_bias_record_without_a_device_names_it(tmp_path):
    print("a bias record without MS", flush=True)
    sizes, _ = load_sizes(BIAS_RECORD, bias.OWN_NAMES)
    path = tmp_path / "short_bias.toml"
    write_sizes(path, {name: (*value, "") for name, value in sizes.items() if name != "MS"}, ["Short record"])
    with pytest.raises(RecordError, match="short_bias.toml has no entry for device MS"):
        bias.describe(path, ENGINE_RECORD)


def test_bias_record_cannot_size_a_replica(tmp_path):
    print("a bias record that sizes the replica unit RA1", flush=True)
    sizes, _ = load_sizes(BIAS_RECORD, bias.OWN_NAMES)
    sizes["RA1"] = (1.0, 4.0, 1)
    path = tmp_path / "replica_bias.toml"
    write_sizes(path, {name: (*value, "") for name, value in sizes.items()}, ["Record with a replica"])
    with pytest.raises(RecordError, match="replica_bias.toml names devices the cell does not have: RA1"):
        bias.describe(path, ENGINE_RECORD)
