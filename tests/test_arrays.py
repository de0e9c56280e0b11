"""Matched arrays, shared diffusion and the drawn-area model."""

from pathlib import Path

import pytest

from topkern.cells import engine
from topkern.cells.arrays import centroid_row, matched_array, pack, with_dummies
from topkern.cells.base import Cell, DescriptionError, Device, Port, Row, Unit
from topkern.views.area import (AreaError, check_engine_area, dummy_gate_um2, engine_box, gate_area_um2,
                                predicted_box)
from topkern.views.layout import Placer, draw, finger_pitch, write_gds

ROOT = Path(__file__).parent.parent
DENSE = ROOT / "tests" / "cases" / "dense_engine.toml"
RECORD = ROOT / "design" / "engine.toml"


def nmos(name, w, l, fingers, d="d", g="g", s="vss"):
    return Device(name, "nmos", w, l, fingers, d, g, s, "vss")


@pytest.fixture(scope="module")
def drawn():
    """The engine of the first sizing and of the dense case, drawn and written to GDS."""
    found = {}
    for label, record in (("first", RECORD), ("dense", DENSE)):
        print(f"drawing the engine of the {label} sizing", flush=True)
        cell = engine.describe(record)
        drawing = draw(cell)
        found[label] = (cell, drawing)
    return found


def test_centroid_row_is_symmetric():
    print("one-row order of A x4, B x2, C x1", flush=True)
    order = centroid_row({"A": 4, "B": 2, "C": 1})
    assert order == order[::-1]
    assert sorted(order) == ["A"] * 4 + ["B"] * 2 + ["C"]


def test_centroid_row_refuses_two_odd_devices():
    print("a row where two devices have an odd count", flush=True)
    with pytest.raises(DescriptionError, match="more than one device"):
        centroid_row({"A": 1, "B": 1, "C": 2})


def test_two_row_array_reverses_its_second_row():
    print("N1L, N1D, N1R with four fingers each over two rows", flush=True)
    devices = [nmos(name, 4.0, 4.0, 4, d=name.lower()) for name in ("N1L", "N1D", "N1R")]
    array = matched_array("n1", "nmos", devices, 2)
    first, second = array.rows
    assert [u.device for u in first] == [u.device for u in second][::-1]
    assert {u.fingers for u in first + second} == {2}
    assert sum(u.fingers for u in first + second if u.device == "N1D") == 4


def test_one_row_array_falls_back_to_single_fingers():
    print("PR and PO with two fingers each in one row", flush=True)
    devices = [Device(name, "pmos", 2.0, 4.0, 2, name.lower(), "g", "vdd", "vdd") for name in ("PR", "PO")]
    (row,) = matched_array("pr", "pmos", devices, 1).rows
    assert [u.device for u in row] == ["PR", "PO", "PO", "PR"]


def pack_case(widths, limit):
    """Pack one-row arrays of given widths, measured as the sum of their units."""
    from topkern.cells.arrays import Array

    arrays = [Array(f"a{i}", "nmos", [[Unit(f"D{i}", width)]]) for i, width in enumerate(widths)]
    return pack(arrays, limit, lambda units: sum(u.fingers for u in units))


@pytest.mark.parametrize("widths,limit,rows", [
    ((3, 3), 10, 1),     # 5 + 5 columns with dummies: just fits
    ((3, 4), 10, 2),     # 5 + 6: just past the width
    ((4, 3), 10, 2),     # the same, in the other order
])
def test_pack_keeps_the_width(widths, limit, rows):
    print(f"arrays of {widths} fingers in rows of {limit}", flush=True)
    packed = pack_case(widths, limit)
    assert len(packed) == rows
    assert all(sum(u.fingers for u in row.units) <= limit for row in packed)


def test_pack_keeps_the_rows_of_an_array_aligned():
    print("a two-row array beside rows of unequal width goes on top", flush=True)
    from topkern.cells.arrays import Array

    arrays = [Array("a", "nmos", [[Unit("A", 2)], [Unit("A", 4)]]),
              Array("b", "nmos", [[Unit("B", 1)], [Unit("B", 1)]])]
    packed = pack(arrays, 20, lambda units: sum(u.fingers for u in units))
    assert len(packed) == 4


def test_pack_shares_a_dummy_between_alike_arrays():
    print("two one-row arrays in one row, alike and unlike, in both orders", flush=True)
    from topkern.cells.arrays import Array

    arrays = [Array("a", "nmos", [[Unit("A", 2)]]), Array("b", "nmos", [[Unit("B", 2)]])]
    for alike, dummies in ((lambda x, y: True, 3), (lambda x, y: False, 4)):
        for order in (arrays, arrays[::-1]):
            (row,) = pack(order, 20, lambda units: sum(u.fingers for u in units), alike)
            assert [u.dummy for u in row.units] == [True, False] + [True] * (dummies - 2) + [False, True]


def row_cell(devices, units):
    cell = Cell("probe", [Port("d", "inout")], devices)
    cell.rows = [Row("nmos", units)]
    return cell


@pytest.mark.parametrize("second_width,shares", [(2.0, True), (2.2, False)])
def test_units_share_a_strip_only_at_equal_finger_width(second_width, shares):
    print(f"two mirror units on vss, the second {second_width} um wide", flush=True)
    devices = [nmos("A", 2.0, 1.0, 1, d="x"), nmos("B", second_width, 1.0, 1, d="y")]
    cell = row_cell(devices, [Unit("A", 1), Unit("B", 1)])
    plan, columns = Placer(cell).row_plan(cell.rows[0])
    assert plan[1]["shares"] is shares
    pitch = finger_pitch(1000) // 500
    assert columns == 2 * pitch + (0 if shares else 2)
    if shares:
        assert plan[0]["nets"]["strips"] == ["x", "vss"]


def test_dummy_shares_only_a_rail_strip():
    print("dummies beside a unit on vss and beside one on another source", flush=True)
    devices = [nmos("A", 2.0, 1.0, 2), nmos("B", 2.0, 1.0, 2, s="s")]
    for name, shares in (("A", True), ("B", False)):
        cell = row_cell(devices, with_dummies([Unit(name, 2)]))
        plan, _ = Placer(cell).row_plan(cell.rows[0])
        assert plan[1]["shares"] is shares and plan[2]["shares"] is shares
        assert plan[0]["nets"]["strips"] == ["vss", "vss"]


GROUPS = {"core": ["MR", "M1", "M2", "M3"], "n1": ["N1L", "N1D", "N1R"], "n3": ["N3SA", "N3D", "N3SB"],
          "p2": ["P2L", "P2", "P2R"], "pr": ["PR", "PO"], "p1": ["P1", "P1C"], "p3": ["P3", "P3C"]}


@pytest.mark.parametrize("label,group", [("first", "core"), ("first", "n1"), ("first", "p2")]
                         + [("dense", group) for group in GROUPS])
def test_drawn_centroids_of_a_group(drawn, label, group):
    print(f"finger centroids of {group} in the drawn engine of the {label} sizing", flush=True)
    cell, drawing = drawn[label]
    names = GROUPS[group]
    fingers = {name: drawing.fingers[name] for name in names}
    everything = [point for points in fingers.values() for point in points]
    centre = (sum(x for x, _ in everything) / len(everything), sum(y for _, y in everything) / len(everything))
    pitch = finger_pitch(round(cell.device(names[0]).l * 1000))
    for name, points in fingers.items():
        x = sum(p[0] for p in points) / len(points)
        y = sum(p[1] for p in points) / len(points)
        assert abs(x - centre[0]) <= pitch / 2, f"{name} x"
        assert abs(y - centre[1]) <= 1, f"{name} y"


@pytest.mark.parametrize("label", ["first", "dense"])
def test_area_model_against_the_drawn_box(drawn, label):
    print(f"predicted box of the {label} sizing against its drawing", flush=True)
    cell, drawing = drawn[label]
    width, height = engine_box(RECORD if label == "first" else DENSE)
    assert width == pytest.approx(drawing.width / 1000, rel=0.05)
    assert height == pytest.approx(drawing.height / 1000, rel=0.05)


def test_area_model_of_a_third_sizing(tmp_path):
    print("predicted box of the engine's record with every core width doubled", flush=True)
    import re

    text = RECORD.read_text()
    for name in ("MR", "M1", "M2", "M3"):
        text = re.sub(rf"(\[device\.{name}\]\nw = )([0-9.]+)", lambda m: f"{m.group(1)}{2 * float(m.group(2)):g}", text)
    record = tmp_path / "engine.toml"
    record.write_text(text)
    assert text != RECORD.read_text()
    drawing = draw(engine.describe(record))
    width, height = predicted_box(engine.describe(record))
    assert width == pytest.approx(drawing.width / 1000, rel=0.05)
    assert height == pytest.approx(drawing.height / 1000, rel=0.05)


def test_gate_area_of_the_drawn_gds(drawn, tmp_path):
    print("active under gate poly in the GDS against the record's W L", flush=True)
    for label, (cell, drawing) in drawn.items():
        gds = tmp_path / f"{label}.gds"
        write_gds(drawing, gds)
        measured = gate_area_um2(gds, cell.name) - dummy_gate_um2(cell)
        record = sum(device.area_um2 for device in cell.devices)
        assert measured == pytest.approx(record, rel=0.01), label


def test_gate_area_of_a_missing_gds(tmp_path):
    print("gate area of a GDS that does not exist", flush=True)
    with pytest.raises(FileNotFoundError, match="nothing.gds"):
        gate_area_um2(tmp_path / "nothing.gds", "gabor_engine")


def test_area_check_refuses_a_sizing_past_the_limit():
    print("the first sizing against limits just above and just below its box", flush=True)
    width, height = engine_box(RECORD)
    area = width * height
    assert check_engine_area(RECORD, limit_um2=area + 1) == (width, height)
    with pytest.raises(AreaError, match=rf"drawn {width:.1f} um x {height:.1f} um = {area:.0f} um2, above"):
        check_engine_area(RECORD, limit_um2=area - 1)


@pytest.mark.xfail(reason="listed miss: the dense case draws 2676 um2 with 31% of its box in gate, "
                          "against 1900 um2 and 40% (Layout report, Missed)", strict=True)
def test_dense_case_fits_its_box(drawn):
    print("the dense case within 1900 um2 with 40% of its box in gate", flush=True)
    cell, drawing = drawn["dense"]
    check_engine_area(DENSE)
    gate = sum(device.area_um2 for device in cell.devices)
    assert gate / drawing.area_um2 >= 0.40


def test_layout_rules_come_from_the_kit():
    print("the placer's widths and spacings against the kit's tech JSON", flush=True)
    from topkern.process import load_kit
    from topkern.views import layout

    rules = load_kit().rules
    assert layout.WIRE == round(rules["Mn_a"] * 1000)
    assert layout.CONT_GATE == round(rules["Cnt_f"] * 1000)
    assert layout.MIN_METAL1_AREA == round(rules["M1_d"] * 1e6)
    assert layout.PITCH >= layout.PAD + round(rules["Mn_b"] * 1000)


def test_a_missing_layout_rule_is_named():
    print("a rule that the tech JSON does not hold", flush=True)
    from topkern.views.layout import kit_rule_nm

    assert kit_rule_nm({"Mn_a": 0.2}, "Mn_a") == 200
    with pytest.raises(KeyError, match="no layout rule Xx_q"):
        kit_rule_nm({"Mn_a": 0.2}, "Xx_q")


def test_split_stacks_centre_each_device(drawn):
    print("N3's two-unit stacks of the record: lower units in one row, upper units mirrored in the next", flush=True)
    cell, drawing = drawn["first"]
    array = next(array for array in cell.arrays if array.name == "n3")
    assert [[unit.device for unit in row] for row in array.rows] == [
        ["N3SAS1", "N3DS1", "N3SBS1"], ["N3SB", "N3D", "N3SA"]]

    # Check every device's units, both rows together, against the group's centre
    points = {name: drawing.fingers[name] + drawing.fingers[f"{name}S1"] for name in GROUPS["n3"]}
    everything = [point for found in points.values() for point in found]
    centre = (sum(x for x, _ in everything) / len(everything), sum(y for _, y in everything) / len(everything))
    pitch = finger_pitch(round(cell.device("N3D").l * 1000))
    for name, found in points.items():
        assert abs(sum(x for x, _ in found) / len(found) - centre[0]) <= pitch / 2, f"{name} x"
        assert abs(sum(y for _, y in found) / len(found) - centre[1]) <= 1, f"{name} y"


@pytest.mark.parametrize("series", [{"A": 3, "B": 3}, {"A": 2, "B": 4}, {"A": 2}])
def test_split_stacks_refuse_uneven_units(series):
    print(f"one-finger devices with units in series {series}", flush=True)
    assert engine.split_stacks("g", "nmos", ["A", "B"], series) is None
