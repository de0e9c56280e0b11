"""Row description and netlist tests."""

from pathlib import Path

import pytest

from topkern.cells import bias, engine, row
from topkern.cells.base import DescriptionError, Port
from topkern.views.spice import netlist as cell_netlist

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "design"

# Nets of l1, r1, l2 and r2 that equation (2) needs at the ends and the centre
LINKS = {
    0: ("vdd", "s1", "vss", "s2"),
    1: ("s0", "s2", "vss", "s3"),
    7: ("s6", "s8", "s5", "s9"),
    8: ("s7", "s9", "s6", "s10"),
    14: ("s13", "s15", "s12", "vss"),
    15: ("s14", "vdd", "s13", "vss"),
}

PORTS = ([f"s{n}" for n in range(16)] + [f"out{n}" for n in range(16)]
         + ["ir", "i1", "i2", "i3", "ib", "neg3", "vdd", "vss"])


def subckt_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"the netlist has no .subckt {name} line")


@pytest.fixture(scope="module")
def orders():
    """Port order of each subcircuit the row places, from its own netlist."""
    engine_cell = engine.describe(DESIGN / "engine.toml")
    bias_cell = bias.describe(DESIGN / "bias.toml", DESIGN / "engine.toml")
    return {engine.NAME: subckt_ports(cell_netlist(engine_cell), engine.NAME),
            bias.NAME: subckt_ports(cell_netlist(bias_cell), bias.NAME)}


@pytest.fixture(scope="module")
def text():
    return row.netlist(row.describe())


@pytest.fixture(scope="module")
def instances(text, orders):
    """Each X line of the row's netlist as its cell and a map from port to net."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        name, *nets, cell = line.split()
        assert cell in orders, f"{name} places an unknown cell {cell}"
        ports = orders[cell]
        assert len(nets) == len(ports), f"{name} has {len(nets)} nets for the {len(ports)} ports of {cell}"
        found[name[1:]] = (cell, dict(zip(ports, nets)))
    return found


def on_net(instances, net, ports):
    return {(name, port) for name, (_, nets) in instances.items() for port in ports if nets.get(port) == net}


def test_row_places_sixteen_engines_and_one_bias(instances):
    print("instances of gabor_row16 from its netlist", flush=True)
    assert sorted(instances) == sorted([f"E{n}" for n in range(16)] + ["B"])
    assert {instances[f"E{n}"][0] for n in range(16)} == {engine.NAME}
    assert instances["B"][0] == bias.NAME


@pytest.mark.parametrize("pixel", sorted(LINKS))
def test_links_follow_equation_2(pixel, instances):
    print(f"links of pixel {pixel} in the netlist", flush=True)
    _, nets = instances[f"E{pixel}"]
    assert nets["s"] == f"s{pixel}"
    assert nets["out"] == f"out{pixel}"
    assert (nets["l1"], nets["r1"], nets["l2"], nets["r2"]) == LINKS[pixel]


def test_every_summing_node_meets_its_neighbours(instances):
    print("walk S(0) to S(15) through the netlist", flush=True)
    for m in range(16):
        expected = {(f"E{m}", "s")}
        for neighbour, port in ((m + 1, "l1"), (m - 1, "r1"), (m + 2, "l2"), (m - 2, "r2")):
            if 0 <= neighbour < 16:
                expected.add((f"E{neighbour}", port))
        assert on_net(instances, f"s{m}", ("s", "l1", "r1", "l2", "r2")) == expected, f"S({m})"


def test_links_past_an_end_go_to_the_rails(instances):
    print("sinks past an end on vdd, sources on vss", flush=True)
    assert on_net(instances, "vdd", ("l1", "r1")) == {("E0", "l1"), ("E15", "r1")}
    assert on_net(instances, "vss", ("l2", "r2")) == {("E0", "l2"), ("E1", "l2"), ("E14", "r2"), ("E15", "r2")}
    assert not on_net(instances, "vss", ("l1", "r1"))
    assert not on_net(instances, "vdd", ("l2", "r2"))


@pytest.mark.parametrize("pixels", [15, 17])
def test_row_of_the_wrong_length_is_refused(pixels):
    print(f"a row of {pixels} pixels must be refused", flush=True)
    with pytest.raises(DescriptionError, match=f"gabor_row16 holds 16 pixels, not {pixels}"):
        row.describe(pixels=pixels)


@pytest.mark.parametrize("missing,named", [([7], "pixel 7 has"), ([3, 12], "pixel 3, 12 has")])
def test_row_with_a_missing_engine_is_refused(missing, named):
    print(f"a row without the engine of pixel {missing}", flush=True)
    engines = [n for n in range(16) if n not in missing]
    with pytest.raises(DescriptionError, match=f"gabor_row16: {named} no engine"):
        row.describe(engines=engines)


def test_every_row_port_reaches_an_instance(text, instances):
    print("ports of gabor_row16 against the instances' nets", flush=True)
    ports = subckt_ports(text, row.NAME)
    assert ports == PORTS
    reached = {net for _, nets in instances.values() for net in nets.values()}
    assert [port for port in ports if port not in reached] == []
    assert text.rstrip().endswith(f".ends {row.NAME}")


def test_bias_instance_connects_every_bias_port(instances, orders):
    print("ports of the bias instance", flush=True)
    cell, nets = instances["B"]
    assert list(nets) == orders[bias.NAME]
    assert all(net == port for port, net in nets.items())

    # Check that every line the bias block drives reaches every engine
    for line in ("vr", "v1", "v2", "v3", "vb", "vc", "vcp"):
        assert {instances[f"E{n}"][1][line] for n in range(16)} == {line}

    # Keep the copy of V(S) inside the row
    assert "vs" not in PORTS
    assert on_net(instances, "vs", orders[bias.NAME] + orders[engine.NAME]) == {("B", "vs")}


def test_bias_instance_without_a_port_is_refused(monkeypatch):
    print("a bias block with a port the row does not connect", flush=True)
    monkeypatch.setattr(bias, "PORTS", bias.PORTS + [Port("spare", "out")])
    with pytest.raises(DescriptionError, match="instance B does not connect every port of gabor_bias"):
        row.describe()


def test_engine_outside_the_row_is_refused():
    print("an engine at pixel 16 of a 16-pixel row", flush=True)
    with pytest.raises(DescriptionError, match="pixel 16 lies outside the row of 16"):
        row.describe(engines=list(range(17)))
