"""Series stacks, rows in pairs on one gate bar, and the router's stubs."""

from pathlib import Path

import pytest

from topkern.cells.arrays import Array, pack, with_dummies
from topkern.cells.base import Cell, Device, Port, Row, Unit
from topkern.views import layout
from topkern.views.area import gate_area_um2
from topkern.views.layout import GATE_SPACE, PITCH, SD_MIN, Placer, aligned, stack_columns, write_gds
from topkern.views.route import M2, M3, NetRoute, Router

ROOT = Path(__file__).parent.parent


def chain(name, count, w=0.8, l=6.0, gate="g", source="vss", drain="d"):
    """A device of count units in series from its source up, named as the engine names them."""
    nets = [source] + [f"{name.lower()}_x{k}" for k in range(1, count)] + [drain]
    names = [f"{name}S{k}" for k in range(1, count)] + [name]
    return [Device(unit, "nmos", w, l, 1, nets[k + 1], gate, nets[k], "vss") for k, unit in enumerate(names)]


def one_row(devices, units, ports=("d",)):
    cell = Cell("probe", [Port(port, "inout") for port in ports], devices)
    cell.rows = [Row("nmos", units)]
    return cell


def test_units_in_series_form_one_stack():
    print("three 0.8/6 um units in series in one row", flush=True)
    devices = chain("A", 3)
    cell = one_row(devices, [Unit(device.name) for device in devices])
    plan, columns = Placer(cell).row_plan(cell.rows[0])
    assert len(plan) == 1 and [device.name for device in plan[0]["stack"]] == ["AS1", "AS2", "A"]
    assert plan[0]["nets"]["strips"] == ["vss", "d"]

    # Contacted only at its ends: the stack is its gates and gate spaces and one contacted strip at each end
    span = 3 * 6000 + 2 * GATE_SPACE
    assert columns == stack_columns(devices) == -(-(span + SD_MIN) // PITCH)


def test_stack_draws_its_whole_gate_and_two_contacted_ends(tmp_path):
    print("the drawn stack: gate area and contacts in its active", flush=True)
    devices = chain("A", 3)
    cell = one_row(devices, [Unit(device.name) for device in devices])
    placer = Placer(cell)
    drawing = placer.place()
    gds = tmp_path / "probe.gds"
    write_gds(drawing, gds)
    assert gate_area_um2(gds, "probe") == pytest.approx(3 * 0.8 * 6.0, rel=1e-6)

    # Count the contacts inside the device's active, away from the rail's ties
    active = [box for box in drawing.boxes if box.layer == "Activ" and box.y2 - box.y1 == 800]
    assert len(active) == 1
    inside = [box for box in drawing.boxes if box.layer == "Cont" and active[0].x1 <= box.x1 and box.x2 <= active[0].x2
              and active[0].y1 <= box.y1 and box.y2 <= active[0].y2]
    xs = sorted({(box.x1 + box.x2) // 2 for box in inside})
    assert len(xs) == 2 and xs[0] < active[0].x1 + 500 and xs[1] > active[0].x2 - 500


@pytest.mark.parametrize("change", ["gate", "width"])
def test_units_of_another_gate_or_width_do_not_stack(change):
    print(f"two units in series with another {change}", flush=True)
    first, second = chain("A", 2)
    if change == "gate":
        second = Device(second.name, "nmos", second.w, second.l, 1, second.d, "h", second.s, "vss")
    else:
        second = Device(second.name, "nmos", 1.0, second.l, 1, second.d, second.g, second.s, "vss")
    cell = one_row([first, second], [Unit(first.name), Unit(second.name)])
    plan, _ = Placer(cell).row_plan(cell.rows[0])
    assert len(plan) == 2 and not any("stack" in entry for entry in plan)


def test_two_fingers_of_one_device_do_not_stack():
    print("two one-finger units of one device sharing their drain", flush=True)
    device = Device("B", "nmos", 0.8, 6.0, 2, "bd", "g", "vss", "vss")
    other = Device("BK", "nmos", 0.8, 1.0, 1, "d", "g", "bd", "vss")
    cell = one_row([device, other], [Unit("B", 1), Unit("B", 1), Unit("BK", 1)])
    plan, _ = Placer(cell).row_plan(cell.rows[0])
    assert not any("stack" in entry and {d.name for d in entry["stack"]} == {"B"} for entry in plan)


def test_short_dummies_of_a_stack_row_sit_on_their_own_active():
    print("a stack row's end dummies: short, and never on the stack's diffusion", flush=True)
    devices = chain("A", 2)
    cell = one_row(devices, with_dummies([Unit(device.name) for device in devices], short=True))
    plan, _ = Placer(cell).row_plan(cell.rows[0])
    dummies = [entry for entry in plan if entry["dummy"]]
    assert [entry["device"].l for entry in dummies] == [layout.STACK_DUMMY_L_UM] * 2
    assert not any(entry["shares"] for entry in plan)

    # A full dummy of the same row shares the source's rail diffusion
    cell = one_row(devices, with_dummies([Unit(device.name) for device in devices]))
    plan, _ = Placer(cell).row_plan(cell.rows[0])
    assert plan[0]["device"].l == 6.0 and plan[1]["shares"]


def plan_entry(columns, shares, gate="g", dummy=False):
    device = Device("X", "nmos", 0.8, columns * PITCH / 1000 - SD_MIN / 1000, 1, "d", gate, "s", "vss")
    return {"unit": Unit("X", 1, dummy=dummy), "device": device, "nets": {"strips": ["s", "d"], "g": gate},
            "dummy": dummy, "shares": shares}


@pytest.mark.parametrize("lower,upper", [((True, False), (True, True)), ((True, True), (True, False))])
def test_a_pair_shares_a_strip_only_where_both_rows_do(lower, upper):
    print(f"a pair whose rows share their second strip {lower[1]} and {upper[1]}", flush=True)
    rows = [[plan_entry(4, False), plan_entry(4, shares)] for shares in (lower[1], upper[1])]
    (low, low_columns), (high, high_columns) = aligned(*rows)
    assert [entry["column"] for entry in low] == [entry["column"] for entry in high] == [0, 6]
    assert low_columns == high_columns == 10


@pytest.mark.parametrize("what", ["width", "gate"])
def test_a_pair_of_unlike_rows_is_refused(what):
    print(f"a pair whose rows differ in an entry's {what}", flush=True)
    lower = [plan_entry(4, False)]
    upper = [plan_entry(6, False)] if what == "width" else [plan_entry(4, False, gate="h")]
    with pytest.raises(RuntimeError, match="pair of rows"):
        aligned(lower, upper)


def paired(name, rows, width=1):
    return Array(name, "nmos", [[Unit(f"{name}{k}", width)] for k in range(rows)], paired=True)


def test_pack_gives_paired_arrays_rows_of_their_own_or_a_partner_of_as_many_rows():
    print("two paired arrays of two rows, one of four rows and a plain array", flush=True)
    arrays = [paired("a", 2), paired("b", 2), paired("c", 4), Array("d", "nmos", [[Unit("d", 1)]])]
    rows = pack(arrays, 20, lambda units: sum(unit.fingers for unit in units))
    assert [row.flip for row in rows] == [False, True, False, True, False, True, False]
    assert [unit.device for unit in rows[0].units if not unit.dummy] == ["a0", "b0"]
    assert [unit.device for unit in rows[2].units if not unit.dummy] == ["c0"]
    assert [unit.device for unit in rows[6].units if not unit.dummy] == ["d"]
    assert all(unit.short for unit in rows[0].units if unit.dummy)


def test_pack_puts_a_paired_array_on_rows_of_its_own_when_it_does_not_fit_beside():
    print("two paired arrays whose rows do not fit side by side", flush=True)
    rows = pack([paired("a", 2, 8), paired("b", 2, 8)], 20, lambda units: sum(unit.fingers for unit in units))
    assert len(rows) == 4 and [row.flip for row in rows] == [False, True, False, True]


def test_a_flipped_row_mirrors_its_partner_about_the_gate_bar():
    print("two rows of stacks on one gate bar", flush=True)
    lower, upper = chain("A", 2), chain("B", 2, drain="e")
    cell = Cell("probe", [Port("d", "inout"), Port("e", "inout")], lower + upper)
    cell.rows = [Row("nmos", [Unit(d.name) for d in lower]), Row("nmos", [Unit(d.name) for d in upper], flip=True)]
    placer = Placer(cell)
    drawing = placer.place()
    (_, bar_a), = set(drawing.fingers["A"])
    (_, bar_b), = set(drawing.fingers["B"])
    assert bar_a == bar_b
    assert drawing.gates["A"][0][1] < bar_a < drawing.gates["B"][0][1]
    assert drawing.gates["B"][0][1] - bar_a == bar_a - drawing.gates["A"][0][1]


def test_a_flipped_row_without_a_partner_is_refused():
    print("a flipped row at the bottom of a cell", flush=True)
    devices = chain("A", 2)
    cell = Cell("probe", [Port("d", "inout")], devices)
    cell.rows = [Row("nmos", [Unit(d.name) for d in devices], flip=True)]
    with pytest.raises(RuntimeError, match="no partner"):
        Placer(cell).place()


@pytest.mark.parametrize("taken", [(M2, 5, 6), (M2, 5, 4)])
def test_a_lone_pad_gets_a_stub_on_a_free_node(taken):
    print(f"a lone Metal2 pad at (5, 5) with the node {taken[1:]} taken by another net", flush=True)
    router = Router(10, 10, stubs=True)
    route = NetRoute("a", edges=set(), via1={(M2, 5, 5)})
    tree = {(M2, 5, 5)}
    router.add_stubs(route, tree, {taken: {"b"}}, set())
    (edge,) = route.edges
    other = edge[0] if edge[1] == (M2, 5, 5) else edge[1]
    assert other != taken and other[0] == M2 and other[1] == 5


def test_a_linked_pad_gets_no_stub():
    print("a Metal3 node already joined along its layer", flush=True)
    router = Router(10, 10, stubs=True)
    edge = ((M3, 4, 5), (M3, 5, 5))
    route = NetRoute("a", edges={edge})
    tree = {(M3, 4, 5), (M3, 5, 5)}
    router.add_stubs(route, tree, {}, set())
    assert route.edges == {edge}
