"""Engine operating-point post script tests."""

from pathlib import Path

import pytest

from topkern.cells.engine import describe
from topkern.post import (PostError, check_ports, engine_figures, parse_values, read_header,
                          read_values)

ROOT = Path(__file__).parent.parent
REFERENCES = {"ir_ref": 35e-9, "i1_ref": 70e-9, "i2_ref": 17.5e-9, "i3_ref": 7e-9, "ib_ref": 8e-9}


@pytest.fixture(scope="module")
def cell():
    return describe(ROOT / "design" / "engine.toml")


def healthy(cell, vds=0.2):
    """Every device at the given drain-source voltage and its nominal current."""
    volts, currents = {}, {}
    for device in cell.devices:
        if device.kind == "nmos":
            volts[device.name] = {"d": vds, "g": 0.3, "s": 0.0, "b": 0.0}
        else:
            volts[device.name] = {"d": 1.2 - vds, "g": 0.8, "s": 1.2, "b": 1.2}
        currents[device.name] = 35e-9
    currents.update({"M1": 70e-9, "M2": 17.5e-9, "M3": 7e-9, "NB": 8e-9})
    return volts, currents


def set_vds(cell, volts, name, vds):
    device = cell.device(name)
    if device.kind == "nmos":
        volts[name]["d"] = volts[name]["s"] + vds
    else:
        volts[name]["d"] = volts[name]["s"] - vds


def test_healthy_engine_meets_every_bound(cell):
    print("every device at 200 mV and its nominal current", flush=True)
    figures, *_ = engine_figures(cell, *healthy(cell), REFERENCES)
    assert figures["vds_min_mv"] == pytest.approx(200.0)
    assert figures["vds_low_count"] == 0
    assert figures["vds_pair_max_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["copy_error_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["core_error_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["nb_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("vds,count", [(0.1499, 1), (0.1501, 0)])
def test_headroom_just_past_the_bound(cell, vds, count):
    print(f"N1D at {vds * 1000:.1f} mV", flush=True)
    volts, currents = healthy(cell)
    set_vds(cell, volts, "N1D", vds)
    set_vds(cell, volts, "N1L", vds)
    set_vds(cell, volts, "N1R", vds)
    figures, *_, low = engine_figures(cell, volts, currents, REFERENCES)
    assert figures["vds_low_count"] == 3 * count
    assert figures["vds_min_mv"] == pytest.approx(vds * 1000)
    assert low == "N1D"


@pytest.mark.parametrize("first,second", [(0.16, 0.17), (0.17, 0.16)])
def test_lowest_headroom_in_both_orders(cell, first, second):
    print(f"PR at {first * 1000:.0f} mV and N3D at {second * 1000:.0f} mV", flush=True)
    volts, currents = healthy(cell)
    set_vds(cell, volts, "PR", first)
    set_vds(cell, volts, "N3D", second)
    figures, *_, low = engine_figures(cell, volts, currents, REFERENCES)
    assert figures["vds_min_mv"] == pytest.approx(min(first, second) * 1000)
    assert low == ("PR" if first < second else "N3D")


@pytest.mark.parametrize("offset,misses", [(0.0105, 1), (0.0095, 0), (-0.0105, 1)])
def test_pair_match_just_past_the_bound(cell, offset, misses):
    print(f"PO {offset * 1000:+.1f} mV from PR", flush=True)
    volts, currents = healthy(cell)
    set_vds(cell, volts, "PO", 0.2 + offset)
    figures, *_ = engine_figures(cell, volts, currents, REFERENCES)
    assert figures["vds_pair_miss_count"] == misses
    assert figures["vds_pair_max_mv"] == pytest.approx(abs(offset) * 1000)


@pytest.mark.parametrize("p1c,n3sa", [(1.02, 0.97), (1.03, 0.98)])
def test_largest_copy_error_in_both_orders(cell, p1c, n3sa):
    print(f"P1C at {p1c}, N3SA at {n3sa} of their references", flush=True)
    volts, currents = healthy(cell)
    currents["P1C"] = currents["P1"] * p1c
    currents["N3SA"] = currents["N3D"] * n3sa
    figures, *_ = engine_figures(cell, volts, currents, REFERENCES)
    assert figures["copy_error_max_pct"] == pytest.approx(max(abs(p1c - 1), abs(n3sa - 1)) * 100)


def test_core_ratio_against_its_reference(cell):
    print("M1 at twice the wanted ratio", flush=True)
    volts, currents = healthy(cell)
    currents["M1"] *= 2
    figures, *_ = engine_figures(cell, volts, currents, REFERENCES)
    assert figures["core_error_max_pct"] == pytest.approx(100.0)


def test_port_currents_must_agree(cell):
    print("lone-device currents against the bench's port currents", flush=True)
    currents = {"POK": 35e-9, "N1LK": 70e-9, "N1RK": 70e-9, "P2LK": 17.5e-9, "P2RK": 17.5e-9}
    ports = {"vout#branch": 35e-9, "vl1#branch": -70e-9, "vr1#branch": -70e-9,
             "vl2#branch": 17.5e-9, "vr2#branch": 17.5e-9}
    check_ports(currents, ports)
    with pytest.raises(PostError, match="POK"):
        check_ports(currents, dict(ports, **{"vout#branch": 35e-9 * 1.015}))
    with pytest.raises(PostError, match="lacks vr2#branch"):
        check_ports(currents, {key: value for key, value in ports.items() if key != "vr2#branch"})


def test_garbled_or_missing_output_fails(tmp_path):
    print("garbled, empty and missing bench output", flush=True)
    assert parse_values("a = 1\nxdut.b = -2.5e-3\n", "t") == {"a": 1.0, "xdut.b": -2.5e-3}
    with pytest.raises(PostError, match="cannot read"):
        parse_values("a = 1\nb = oops\n", "t")
    with pytest.raises(PostError, match="no values"):
        parse_values("\n\n", "t")
    with pytest.raises(PostError, match="not a finite"):
        parse_values("a = 1e999\n", "t")
    with pytest.raises(PostError, match="not written"):
        read_values(tmp_path / "engine_op_nodes.txt")
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.temp 27\n")
    with pytest.raises(PostError, match="include cells"):
        read_header(deck)
