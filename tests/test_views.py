"""Netlist, GDS and LEF agreement tests."""

import re
from collections import Counter

import klayout.db as db
import pytest

from topkern.cells.base import Cell, Device, Port, Row, Unit
from topkern.views.layout import LATCHUP, LAYERS, PITCH, TIE, Placer, draw, write_gds
from topkern.views.lef import abstract
from topkern.views.spice import netlist


@pytest.fixture(scope="module")
def small():
    devices = [
        Device("ND", "nmos", 2.0, 2.0, 2, "a", "a", "vss", "vss"),
        Device("NC", "nmos", 2.0, 2.0, 2, "out", "a", "vss", "vss"),
        Device("PB", "pmos", 1.5, 0.5, 1, "a", "bias", "vdd", "vdd"),
    ]
    rows = [
        Row("nmos", [Unit("ND", 1, True), Unit("ND"), Unit("NC"), Unit("NC"), Unit("ND"), Unit("ND", 1, True)]),
        Row("pmos", [Unit("PB", 1, True), Unit("PB"), Unit("PB", 1, True)]),
    ]
    ports = [Port("a", "inout"), Port("out", "out"), Port("bias", "in"), Port("vdd", "supply"),
             Port("vss", "supply")]
    cell = Cell("small_mirror", ports, devices, rows)
    print("drawing the small mirror", flush=True)
    return cell, draw(cell)


def gates(path, kind):
    """Gate rectangles of one device kind as (W, L) in um."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = {name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
              for name in ("Activ", "GatPoly", "pSD", "NWell")}
    channel = region["Activ"] & region["GatPoly"]
    channel = channel & region["pSD"] if kind == "pmos" else channel - region["pSD"]
    found = Counter()
    for polygon in channel.merged().each():
        box = polygon.bbox()
        found[(box.height() / 1000, box.width() / 1000)] += 1
    return found, top, layout


def test_netlist_ports_and_sizes(small):
    cell, _ = small
    text = netlist(cell)
    print(text, flush=True)
    assert re.search(r"^\.subckt small_mirror a out bias vdd vss$", text, re.M)
    assert "XND a a vss vss sg13_lv_nmos w=2u l=2u ng=2" in text
    assert "XPB a bias vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1" in text
    assert " m=" not in text


def test_gds_gates_match_the_devices(small, tmp_path):
    cell, drawing = small
    path = tmp_path / "small_mirror.gds"
    write_gds(drawing, path)
    print("reading the gates back from the GDS", flush=True)

    # Four active NMOS fingers of 1 um by 2 um, and two dummies like them
    nmos, top, layout = gates(path, "nmos")
    assert nmos == Counter({(1.0, 2.0): 6})
    pmos, _, _ = gates(path, "pmos")
    assert pmos == Counter({(1.5, 0.5): 3})

    labels = set()
    for layer in ("Metal1.text", "Metal3.text"):
        for shape in top.shapes(layout.layer(*LAYERS[layer])).each():
            labels.add(shape.text.string)
    assert labels == {port.name for port in cell.ports}
    print("labels:", sorted(labels), flush=True)


def test_lef_pins_match_the_ports(small):
    cell, drawing = small
    text = abstract(cell, drawing)
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert pins == [port.name for port in cell.ports]
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert float(size.group(1)) == drawing.width / 1000
    assert float(size.group(2)) == drawing.height / 1000
    assert "vdd" in re.search(r"PIN vdd.*?END vdd", text, re.S).group(0)
    assert "LAYER Metal1 ;" in re.search(r"PIN vss.*?END vss", text, re.S).group(0)
    print("LEF pins:", pins, flush=True)


def test_tall_stack_keeps_every_active_near_a_tie_of_its_well():
    devices, rows = [], []
    for kind, supply in (("nmos", "vss"), ("pmos", "vdd")):
        for index in range(12):
            name = f"{kind[0].upper()}{index}"
            devices.append(Device(name, kind, 2.0, 1.0, 1, f"d{index}", "bias", supply, supply))
            rows.append(Row(kind, [Unit(name, 1, True), Unit(name), Unit(name, 1, True)]))
    ports = [Port("bias", "in"), Port("vdd", "supply"), Port("vss", "supply")]
    placer = Placer(Cell("tall_stack", ports, devices, rows).check())
    drawing = placer.place()
    placer.wire()
    print(f"drew {drawing.height / 1000:.1f} um of rows, rails on grid rows {placer.rails}", flush=True)
    assert len(placer.rails["vss"]) > 1
    assert len(placer.rails["vdd"]) > 1

    # Check that each tie sits in its own well, clear of the PMOS implant
    ties = {net: [row * PITCH for row in rail_rows] for net, rail_rows in placer.rails.items()}
    wells = [box for box in drawing.boxes if box.layer == "NWell"]
    implants = [box for box in drawing.boxes if box.layer == "pSD"]
    for y in ties["vdd"]:
        assert any(well.y1 <= y - TIE and y + TIE <= well.y2 for well in wells)
        assert not any(implant.y1 < y + TIE and y - TIE < implant.y2 for implant in implants)
    for y in ties["vss"]:
        assert not any(well.y1 < y + TIE and y - TIE < well.y2 for well in wells)

    # Check the farthest edge of every device active against the nearest tie
    centres = set(ties["vss"] + ties["vdd"])
    actives = [box for box in drawing.boxes if box.layer == "Activ" and (box.y1 + box.y2) // 2 not in centres]
    for box in actives:
        net = "vdd" if any(well.y1 <= box.y1 and box.y2 <= well.y2 for well in wells) else "vss"
        farthest = min(max(box.y2 - (y + TIE), y - TIE - box.y1) for y in ties[net])
        assert farthest <= LATCHUP, f"{net} active at {box.y1 / 1000} um is {farthest / 1000} um from a tie"
    print(f"{len(actives)} actives within {LATCHUP / 1000:.0f} um of a tie", flush=True)
