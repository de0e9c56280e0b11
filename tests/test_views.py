"""Netlist, GDS and LEF agreement tests."""

import re
from collections import Counter

import klayout.db as db
import pytest

from topkern.cells.base import Cell, Device, Port, Row, Unit
from topkern.views.layout import LAYERS, draw, write_gds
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
