"""Row layout tests."""

import re
from pathlib import Path

import pytest

from topkern.cells import bias, engine, row
from topkern.views.layout import Box, Drawing
from topkern.views.row_layout import (EDGE, GAP, SPACE, Occupancy, RowLayoutError, abstract_row, draw_row,
                                      fold_path)

ROOT = Path(__file__).parent.parent


def stand_in(name):
    """A drawing with only the size and pins of a cell, read from its committed LEF."""
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    width, height = (round(float(v) * 1000) for v in re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    drawing = Drawing(name, width=width, height=height)
    for pin, layer, rect in re.findall(r"PIN (\S+).*?LAYER (\S+) ;\s+RECT ([^;]+);", text, re.S):
        x1, y1, x2, y2 = (round(float(v) * 1000) for v in rect.split())
        drawing.pins[pin] = Box(f"{layer}.pin", x1, y1, x2, y2, pin)
    return drawing


@pytest.fixture(scope="module")
def drawings():
    return {engine.NAME: stand_in(engine.NAME), bias.NAME: stand_in(bias.NAME)}


@pytest.fixture(scope="module")
def drawn(drawings):
    return draw_row(row.describe(), drawings)


def metal5_length(drawn, net):
    return sum(high - low for _, low, high in drawn.tracks[net])


def test_row_size_from_its_cells(drawn, drawings):
    print("row box: bias, a gap, sixteen engines and a gap", flush=True)
    width = drawings[bias.NAME].width + 2 * GAP + 16 * drawings[engine.NAME].width
    assert (drawn.width, drawn.height) == (width, drawings[bias.NAME].height)
    xs = [p.x for p in drawn.placements if p.cell == engine.NAME]
    assert xs == [drawings[bias.NAME].width + GAP + n * drawings[engine.NAME].width for n in range(16)]


def test_every_link_track_has_the_same_length(drawn):
    print("Metal5 length of S(0) to S(15), folded ends included", flush=True)
    lengths = {metal5_length(drawn, f"s{n}") for n in range(16)}
    assert len(lengths) == 1, lengths
    for n in (14, 15):
        assert len(drawn.tracks[f"s{n}"]) == 2, f"S({n}) should fold back at the right end"


def test_every_port_has_a_pin_on_its_own_metal(drawn):
    print("pins of gabor_row16", flush=True)
    names = [port.name for port in row.ports()]
    assert sorted(drawn.pins) == sorted(names)
    for n in range(16):
        assert drawn.pins[f"s{n}"].layer == "Metal4.pin" and drawn.pins[f"s{n}"].y1 == 0
        assert drawn.pins[f"out{n}"].layer == "Metal4.pin" and drawn.pins[f"out{n}"].y2 == drawn.height
    for net in ("vdd", "vss", "neg3"):
        assert drawn.pins[net].layer == "Metal5.pin"
    labels = {label.text for label in drawn.labels}
    assert labels == set(names)


def test_tracks_leave_no_wire_of_another_net_too_close(drawn):
    print("Metal4 and Metal5 of different nets apart by the spacing rule", flush=True)
    for layer in ("Metal4", "Metal5"):
        boxes = [b for b in drawn.boxes if b.layer == layer]
        for i, a in enumerate(boxes):
            for b in boxes[i + 1:]:
                if a.net == b.net:
                    continue
                apart_x = max(b.x1 - a.x2, a.x1 - b.x2)
                apart_y = max(b.y1 - a.y2, a.y1 - b.y2)
                assert max(apart_x, apart_y) >= SPACE, f"{layer}: {a.net} and {b.net} at {a} {b}"


def test_open_link_draws_no_drop(drawings):
    print("a row whose pixel 7 has no r1 link", flush=True)
    cell = row.describe()
    e7 = next(i for i in cell.instances if i.name == "E7")
    nets = dict(e7.nets, r1="open_r1_7")
    cell.instances[cell.instances.index(e7)] = row.Instance("E7", e7.cell, nets)
    drawn = draw_row(cell, drawings)
    assert "open_r1_7" not in {box.net for box in drawn.boxes}
    assert "open_r1_7" not in drawn.tracks


def test_cell_without_a_drawn_pin_is_refused(drawings):
    print("an engine drawing that lacks its r2 pin", flush=True)
    broken = dict(drawings)
    broken[engine.NAME] = Drawing(engine.NAME, width=drawings[engine.NAME].width,
                                  height=drawings[engine.NAME].height,
                                  pins={k: v for k, v in drawings[engine.NAME].pins.items() if k != "r2"})
    with pytest.raises(RowLayoutError, match="cell gabor_engine has no drawn pin r2"):
        draw_row(row.describe(), broken)


@pytest.mark.parametrize("first,second", [((0, 1000), (1210, 2000)), ((1210, 2000), (0, 1000))])
def test_occupancy_keeps_the_spacing_rule(first, second):
    print(f"spans {first} and {second}, the second at exactly the spacing rule", flush=True)
    lines = Occupancy()
    lines.take(5, *first, "a")
    assert lines.free(5, *second, "b")
    nearer = (second[0] - 5, second[1]) if second[0] > first[0] else (second[0], second[1] + 5)
    assert not lines.free(5, *nearer, "b")
    assert lines.free(5, *nearer, "a")
    assert lines.free(6, *nearer, "b")


def test_fold_keeps_the_length_past_the_end():
    print("a span 3 um past the right limit folds back 3 um", flush=True)
    m4, m5 = Occupancy(), Occupancy()
    pins = [("E", "s", 10000, 4000)]
    found = fold_path("right", 0, 23000, (EDGE, 20000), 3000, [3000, 4000, 5000], pins, "n", m4, m5)
    x, y2, a, b = found
    assert x == 20000 and y2 == 4000
    assert (x - 0) + (b - a) == 23000

    # Take the first free row and column: a blocked column moves the jog inward
    m4.take(20000, 0, 9000, "other")
    x, _, a, b = fold_path("right", 0, 23000, (EDGE, 20000), 3000, [3000, 4000], pins, "n", m4, m5)
    assert x == 19500 and b - a == 3500


def test_lef_of_the_row_lists_every_pin(drawn):
    print("LEF of the row", flush=True)
    text = abstract_row(row.describe(), drawn)
    for port in row.ports():
        assert f"  PIN {port.name}\n" in text
    assert f"SIZE {drawn.width / 1000:.3f} BY {drawn.height / 1000:.3f}" in text
    assert "LAYER Metal5 ;" in text and "LAYER Metal4 ;" in text
