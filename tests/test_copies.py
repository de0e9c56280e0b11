"""Copy gain, sink stack and input ceiling tests."""

import re
import subprocess
from pathlib import Path

import pytest

from topkern.cells.base import Cell
from topkern.cells.engine import describe
from topkern.kernels_run import spiceinit
from topkern.post import (CopyRow, PostError, copy_figures, copy_gain, copy_rows, device_currents, input_rows,
                          sink_row, thermal_voltage)
from topkern.process import load_kit

ROOT = Path(__file__).parent.parent

# One N1 copy of the record at 40 nA, ff, 85 C, its output at 0.29 V
POINT = {"current_na": 40.0, "corner": "ff", "temp_c": 85.0, "output_v": 0.29}
MIRROR = [("N1D", "N1DK", "n1", (("N1L", "N1LK"),))]
NAMES = ("N1D", "N1DK", "N1L", "N1LK")


@pytest.fixture(scope="module")
def engine_cell():
    return describe(ROOT / "design" / "engine.toml")


def lone_mirror(engine_cell):
    """The N1 diode and one copy with their top devices, as a cell of their own."""
    return Cell("n1_mirror", [], [engine_cell.device(name) for name in NAMES])


def size(device):
    return f"w={device.w:g}u l={device.l:g}u ng={device.fingers}"


def mirror_deck(cell, header, body):
    """Deck of the lone mirror with the input current source iin and the output source vo."""
    d, dk, c, ck = (cell.device(name) for name in NAMES)
    return "\n".join(["* lone self-cascoded N1 mirror"] + header + [
        f"iin 0 n1 {POINT['current_na']}n",
        f"xn1dk n1 n1 z1 0 {dk.model} {size(dk)}",
        f"xn1d z1 n1 0 0 {d.model} {size(d)}",
        f"vo out 0 {POINT['output_v']}",
        f"xn1lk out n1 z1l 0 {ck.model} {size(ck)}",
        f"xn1l z1l n1 0 0 {c.model} {size(c)}",
    ] + body + [".end", ""])


def run(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def values(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\S+) = (\S+)$", text, re.M)}


def header():
    kit = load_kit()
    return [f".lib {kit.models / 'cornerMOSlv.lib'} mos_{POINT['corner']}", f".temp {POINT['temp_c']:g}",
            ".options reltol=1e-5 vntol=1e-9 abstol=1e-15"]


def terminals(nodes):
    """Each device's terminal voltages from the lone mirror's node voltages."""
    return {"N1DK": {"d": nodes["n1"], "g": nodes["n1"], "s": nodes["z1"], "b": 0.0},
            "N1D": {"d": nodes["z1"], "g": nodes["n1"], "s": 0.0, "b": 0.0},
            "N1LK": {"d": nodes["out"], "g": nodes["n1"], "s": nodes["z1l"], "b": 0.0},
            "N1L": {"d": nodes["z1l"], "g": nodes["n1"], "s": 0.0, "b": 0.0}}


def operating_point(folder, cell, raise_by=0.0):
    """Node voltages of the lone mirror at its input current, raised by raise_by."""
    body = [".control", "set numdgt=12"]
    if raise_by:
        body += [f"alter iin dc = {POINT['current_na'] * (1 + raise_by)}n"]
    body += ["op", "print v(n1) v(z1) v(out) v(z1l)", ".endc"]
    found = values(run(folder, f"op_{raise_by:g}", mirror_deck(cell, header(), body)))
    return {net: found[f"v({net})"] for net in ("n1", "z1", "out", "z1l")}


def test_copy_gain_against_an_ac_run(tmp_path, engine_cell):
    print(f"N1 copy gain at {POINT['current_na']:g} nA, ff, 85 C, output at {POINT['output_v']} V: "
          "the post's two points against an ngspice AC run", flush=True)
    spiceinit(tmp_path)
    cell = lone_mirror(engine_cell)

    # Take the post's path: two operating points, then lone devices at each
    points = []
    for step, raise_by in enumerate((0.0, 0.01)):
        volts = terminals(operating_point(tmp_path, cell, raise_by))
        currents, _ = device_currents(cell, volts, header(), tmp_path, name=f"devices_{step}")
        points.append((volts, currents))
    row = copy_rows(cell, points, POINT["temp_c"], mirrors=MIRROR, sink=None)[0]

    # Second simulation: the small-signal current into the copy's output source over a 1 A input
    # Take the current that the copy sinks out of vo, which flows out of the source's positive node
    body = [".control", "set numdgt=12", "ac lin 1 1 1", "let gain = -real(i(vo))", "print gain", ".endc"]
    deck = mirror_deck(cell, header(), body).replace(f"iin 0 n1 {POINT['current_na']}n",
                                                     f"iin 0 n1 dc {POINT['current_na']}n ac 1")
    ac = values(run(tmp_path, "ac", deck))["gain"]
    print(f"post {row.gain:.6f}, ac {ac:.6f}", flush=True)
    assert abs(row.gain - ac) * 100 <= 0.05


def test_stack_margin_against_a_hand_sum(tmp_path, engine_cell):
    print("N1 copy stack margin at ff, 85 C against V(S) - V_DS - V_sat summed by hand", flush=True)
    spiceinit(tmp_path)
    cell = lone_mirror(engine_cell)
    nodes = operating_point(tmp_path, cell)
    volts = terminals(nodes)
    currents, _ = device_currents(cell, volts, header(), tmp_path)
    row = sink_row(cell, "N1L", "N1LK", "N1D", volts, currents, POINT["temp_c"])

    # Hand sum: the copy's V_DS from its node, the top's V_sat from the EKV form at its own current
    top = cell.device("N1LK")
    ut = 8.617333e-5 * (273.15 + POINT["temp_c"])
    ic = abs(currents["N1LK"]) / (800e-9 * top.w / top.l)
    vsat = ut * (2 * (ic + 0.25) ** 0.5 + 3.6)
    hand = (POINT["output_v"] - nodes["z1l"] - vsat) * 1000
    print(f"post {row.stack_margin_mv:.2f} mV, hand {hand:.2f} mV (V_DS {nodes['z1l'] * 1000:.1f} mV, "
          f"V_sat {vsat * 1000:.1f} mV)", flush=True)
    assert abs(row.stack_margin_mv - hand) <= 5.0
    assert thermal_voltage(POINT["temp_c"]) == pytest.approx(ut, rel=1e-4)


def test_copy_gain_needs_a_moving_diode():
    print("copy gain from two points, and a diode that does not move", flush=True)
    assert copy_gain((40.0, 40.4), (41.0, 41.398)) == pytest.approx(0.995)
    assert copy_gain((-40.0, -40.4), (-41.0, -41.402)) == pytest.approx(1.005)
    with pytest.raises(PostError, match="does not change"):
        copy_gain((40.0, 40.0), (41.0, 41.4))
    with pytest.raises(PostError, match="does not change"):
        copy_gain((40.0, float("nan")), (41.0, 41.4))


def fake_copy(name, gain, margin_mv):
    return CopyRow(name, "N1D", f"{name}K", gain, margin_mv, 0.3, 100.0, 130.0)


@pytest.mark.parametrize("first,second", [(49.0, 51.0), (51.0, 49.0)])
def test_worst_stack_and_gain_in_both_orders(first, second):
    print(f"N1L at {first} mV, N3SA at {second} mV, gains 0.997 and 1.004", flush=True)
    copies = [fake_copy("N1L", 0.997, first), fake_copy("N3SA", 1.004, second)]
    inputs = [("n1", "P1C", "P1CK", 0.4, 0.45 + first / 1000, (0.05 + first / 1000) * 1000),
              ("n3", "P3C", "P3CK", 0.3, 0.35 + second / 1000, (0.05 + second / 1000) * 1000)]
    for order in (1, -1):
        figures, names = copy_figures(copies[::order], inputs[::order])
        assert figures["stack_margin_min_mv"] == pytest.approx(49.0)
        assert names["stack_margin_min_mv"] == ("N1L" if first < second else "N3SA")
        assert figures["copy_gain_error_max_pct"] == pytest.approx(0.4)
        assert names["copy_gain_error_max_pct"] == "N3SA"
        assert names["input_margin_min_mv"] == ("n1" if first < second else "n3")


def test_input_ceiling_of_the_feeding_cascode(engine_cell):
    print("P1CK drains into n1; a cascode that drains elsewhere is refused", flush=True)
    volts = {"P1CK": {"d": 0.40, "g": 0.5, "s": 0.70, "b": 1.2}, "P3CK": {"d": 0.30, "g": 0.5, "s": 0.70, "b": 1.2}}
    currents = {"P1CK": 64e-9, "P3CK": 16e-9}
    rows = input_rows(engine_cell, volts, currents, 27.0)
    n1 = rows[0]
    assert n1[:3] == ("n1", "P1C", "P1CK")
    assert n1[5] == pytest.approx((n1[4] - 0.40) * 1000)
    assert 0.70 - n1[4] > 0.09
    with pytest.raises(PostError, match="not into the input node n3"):
        input_rows(engine_cell, volts, currents, 27.0, feeds={"n3": ("P1C", "P1CK")})
