"""Matched arrays, shared diffusion and the drawn-area model."""

from pathlib import Path

import pytest

from topkern.cells import engine
from topkern.cells.arrays import centroid_row, matched_array, pack, with_dummies
from topkern.cells.base import Cell, DescriptionError, Device, Port, Row, Unit
from topkern.views.area import (AreaError, check_engine_area, dummy_gate_um2, engine_box, gate_area_um2,
                                predicted_box)
from topkern.views import layout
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
                         + [("dense", group) for group in GROUPS if group not in ("n1", "n3")])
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
    assert width == pytest.approx(drawing.width / 1000, rel=0.02)
    assert height == pytest.approx(drawing.height / 1000, rel=0.02)


def halved_units(text, names):
    """A record's text with each named stack in twice as many units of half the length."""
    import re

    for name in names:
        pattern = rf"(\[device\.{name}\]\nw = [0-9.]+\nl = )([0-9.]+)(\nfingers = 1\nseries = )([0-9]+)"
        text, count = re.subn(pattern, lambda m: f"{m.group(1)}{round(float(m.group(2)) / 2, 2):g}{m.group(3)}"
                              f"{2 * int(m.group(4))}", text)
        assert count == 1, name
    return text


def test_area_model_of_a_third_sizing(tmp_path):
    print("predicted box of the dense sizing with its N1 and N3 stacks in twice as many half-length units", flush=True)
    text = halved_units(DENSE.read_text(), [name for group in ("n1", "n3") for name in GROUPS[group]])
    record = tmp_path / "engine.toml"
    record.write_text(text)
    drawing = draw(engine.describe(record))
    width, height = predicted_box(engine.describe(record))
    assert width == pytest.approx(drawing.width / 1000, rel=0.02)
    assert height == pytest.approx(drawing.height / 1000, rel=0.02)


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


def test_area_check_refuses_a_sizing_just_over_the_box_bound(tmp_path):
    print("the record with M1 widened in steps until its box is just over 1900 um2", flush=True)
    import re

    from topkern.views.area import ENGINE_AREA_MAX_UM2

    record = tmp_path / "engine.toml"
    for step in range(1, 40):
        width = round(9.0 + 0.4 * step, 1)
        record.write_text(re.sub(r"(\[device\.M1\]\nw = )9\n", rf"\g<1>{width}\n", RECORD.read_text(), count=1))
        box = engine_box(record)
        if box[0] * box[1] > ENGINE_AREA_MAX_UM2:
            break
    area = box[0] * box[1]
    print(f"M1 at {width} um: {box[0]:.1f} um x {box[1]:.1f} um = {area:.1f} um2", flush=True)
    assert ENGINE_AREA_MAX_UM2 < area < 1.05 * ENGINE_AREA_MAX_UM2
    with pytest.raises(AreaError, match=rf"engine would be drawn {box[0]:.1f} um x {box[1]:.1f} um = {area:.0f} um2, "
                                        "above 1900 um2"):
        check_engine_area(record)


def dense_gate_um2(cell):
    return sum(device.area_um2 for device in cell.devices)


def test_dense_case_holds_the_study_shapes(drawn):
    print("the dense case: at least 700 um2 of gate, NMOS mirrors as one-finger stacks at W/L 0.06 or lower", flush=True)
    cell, _ = drawn["dense"]
    assert dense_gate_um2(cell) >= 700
    for name in GROUPS["n1"] + GROUPS["n3"]:
        units = units_of(cell, name)
        assert {unit.fingers for unit in units} == {1}
        assert units[0].w / sum(unit.l for unit in units) <= 0.06, name
    assert {cell.device(name).l for name in GROUPS["core"] + GROUPS["p1"] + GROUPS["p2"]} == {4.0}


@pytest.mark.xfail(reason="listed miss: the dense case draws 754.4 um2 of gate in 2813 um2 (26.8%), against at "
                          "least 700 um2 within 1900 um2 (Layout report, Missed)", strict=True)
def test_dense_case_fits_its_box(drawn):
    print("the dense case within 1900 um2 with at least 700 um2 of gate", flush=True)
    cell, drawing = drawn["dense"]
    check_engine_area(DENSE)
    assert dense_gate_um2(cell) >= 700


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


def units_of(cell, name):
    """The units in series of a device, from its source up."""
    import re

    lower = sorted((device for device in cell.devices if re.fullmatch(rf"{name}S[0-9]+", device.name)),
                   key=lambda device: int(device.name[len(name) + 1:]))
    return lower + [cell.device(name)]


def gate_centroids(cell, drawing, names):
    """Each device's gate-area centroid over all its units in series, and the group's, in nm."""
    found = {}
    for name in names:
        gates = [gate for unit in units_of(cell, name) for gate in drawing.gates[unit.name]]
        area = sum(a for _, _, a in gates)
        found[name] = (sum(x * a for x, _, a in gates) / area, sum(y * a for _, y, a in gates) / area, area)
    total = sum(a for _, _, a in found.values())
    centre = (sum(x * a for x, _, a in found.values()) / total, sum(y * a for _, y, a in found.values()) / total)
    return found, centre


@pytest.mark.parametrize("label,group", [("first", "n3"), ("dense", "n1"), ("dense", "n3")])
def test_stacked_group_centres_each_device(drawn, label, group):
    print(f"gate-area centroid of each stacked device of {group} in the {label} sizing", flush=True)
    cell, drawing = drawn[label]
    found, centre = gate_centroids(cell, drawing, GROUPS[group])
    pitch = round(cell.device(GROUPS[group][0]).l * 1000) + layout.GATE_SPACE
    for name, (x, y, _) in found.items():
        print(f"  {name}: {x - centre[0]:+.1f} nm, {y - centre[1]:+.1f} nm from the centre", flush=True)
        assert abs(x - centre[0]) <= pitch / 2, f"{name} x"
        assert abs(y - centre[1]) <= pitch / 2, f"{name} y"


def test_split_stacks_of_the_record(drawn):
    print("N3's two-unit stacks of the record: lower units in one row, upper units mirrored in the next", flush=True)
    cell, drawing = drawn["first"]
    array = next(array for array in cell.arrays if array.name == "n3")
    assert array.paired
    assert [[unit.device for unit in row] for row in array.rows] == [
        ["N3SAS1", "N3DS1", "N3SBS1"], ["N3SB", "N3D", "N3SA"]]


def test_stacks_of_the_dense_case_are_split_into_short_parts(drawn):
    print("the dense case's N1 stacks, longer than 20 um, drawn in parts of at most 20 um", flush=True)
    cell, drawing = drawn["dense"]
    assert sum(unit.l for unit in units_of(cell, "N1D")) > 20
    for name in GROUPS["n1"] + GROUPS["n3"]:
        for x1, _, x2, _ in drawing.units[name]:
            assert (x2 - x1) / 1000 <= 20 + 1, name


@pytest.mark.parametrize("series", [{"A": 3, "B": 3}, {"A": 2, "B": 4}, {"A": 2}])
def test_split_stacks_refuse_uneven_units(series):
    print(f"one-finger devices with units in series {series}", flush=True)
    assert engine.split_stacks("g", "nmos", ["A", "B"], series) is None


@pytest.mark.parametrize("count,length,parts", [
    (4, 9.91, 2),    # two units and a gate space: 20.00 um, at the limit
    (4, 9.92, 4),    # just past it
    (6, 8.0, 6),     # three units too long, and four parts do not divide six
    (2, 10.0, 2),
])
def test_stack_parts(count, length, parts):
    print(f"{count} units of {length} um split over rows", flush=True)
    assert engine.stack_parts(count, length) == parts


def test_stack_parts_refuse_an_odd_count():
    print("three units of 8 um, which no even number of rows divides", flush=True)
    assert engine.stack_parts(3, 8.0) is None


@pytest.mark.parametrize("label", ["first", "dense"])
def test_no_dummy_gate_sits_on_a_signal_diffusion(drawn, label):
    print(f"every end dummy of the {label} sizing on its own active or on a rail diffusion", flush=True)
    cell, _ = drawn[label]
    placer = Placer(cell)
    placer.place()
    dummies = 0
    for plan, _ in placer.plans:
        for k, entry in enumerate(plan):
            if not entry["dummy"]:
                continue
            dummies += 1
            rail = entry["nets"]["g"]
            assert set(entry["nets"]["strips"]) == {rail}
            if entry["unit"].short:
                assert not entry["shares"] and not (k + 1 < len(plan) and plan[k + 1]["shares"])
            else:
                assert entry["device"].l == cell.device(entry["unit"].device).l
            # A shared strip joins the dummy only to a neighbour's rail strip
            if entry["shares"]:
                assert plan[k - 1]["nets"]["strips"][-1] == rail
            if k + 1 < len(plan) and plan[k + 1]["shares"]:
                assert plan[k + 1]["nets"]["strips"][0] == rail
    assert dummies >= 2 * len(cell.rows)


def test_centroid_check_sees_an_unmirrored_group():
    print("a group whose second row repeats the first's order instead of mirroring it", flush=True)
    from topkern.views.layout import Drawing

    devices = [nmos(name, 0.8, 6.0, 1) for name in ("A", "B", "C")]
    cell = Cell("probe", [Port("d", "inout")], devices)
    drawing = Drawing("probe")
    for y in (0, 2000):
        for k, name in enumerate(("A", "B", "C")):
            drawing.gates.setdefault(name, []).append((k * 7000, y, 4.8))
    found, centre = gate_centroids(cell, drawing, ["A", "B", "C"])
    offset = abs(found["A"][0] - centre[0])
    assert offset == pytest.approx(7000) and offset > (6000 + layout.GATE_SPACE) / 2
