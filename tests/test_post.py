"""Engine operating-point post script tests."""

import subprocess
from pathlib import Path

import pytest

from topkern import post
from topkern.cells.engine import NMOS_MIRRORS, describe
from topkern.post import (PostError, check_ports, device_currents, drain_source, engine_figures, mirror_figures,
                          mirror_rows, parse_values, read_header, read_kernel, read_references, read_values,
                          replica_difference, run_temperature, saturation_voltage, switch_mirror, thermal_voltage)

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


def test_core_ratio_of_a_wider_core(cell):
    print("M1 three times and the other core devices twice their replicas' width, M1 at 1.5 times the reference "
          "ratio", flush=True)
    volts, currents = healthy(cell)
    widths = {"MR": 2.0, "M1": 3.0, "M2": 2.0, "M3": 2.0}

    # By hand: the references set M1 / MR to g1 times 3 / 2, so 1.5 g1 is no error and 3 g1 is 100%
    currents["M1"] *= 1.5
    figures, *_ = engine_figures(cell, volts, currents, REFERENCES, widths)
    assert figures["core_error_max_pct"] == pytest.approx(0.0, abs=1e-9)
    currents["M1"] *= 2
    figures, *_ = engine_figures(cell, volts, currents, REFERENCES, widths)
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


# Headroom margin of the NMOS mirrors

def mirror_voltages(cell, volts, currents, margins):
    """Bench voltages that give each mirror of engine.NMOS_MIRRORS the margin in V."""
    voltages = {}
    for (diode, cascode, net, _), margin in zip(NMOS_MIRRORS, margins):
        device = cell.device(cascode)
        vsat = saturation_voltage(currents[cascode], device.w, device.l, 27.0)
        voltages[f"xdut.{net}"] = margin + drain_source(cell.device(diode), volts[diode]) + vsat
    return voltages


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("first,second", [(0.049, 0.051), (0.051, 0.049)])
def test_smallest_margin_in_both_orders(cell, first, second, order):
    print(f"N1D margin {first * 1000:.0f} mV, N3D margin {second * 1000:.0f} mV, mirror order {order}", flush=True)
    volts, currents = healthy(cell)
    voltages = mirror_voltages(cell, volts, currents, (first, second))
    rows = mirror_rows(cell, volts, currents, voltages, 27.0, mirrors=NMOS_MIRRORS[::order])
    figures, worst = mirror_figures(rows)
    assert figures["nmos_margin_min_mv"] == pytest.approx(49.0)
    assert worst["nmos_margin_min_mv"] == ("N1D" if first < second else "N3D")


@pytest.mark.parametrize("n1r,n3sb", [(0.004, -0.006), (0.006, -0.004)])
def test_largest_vds_difference_in_both_orders(cell, n1r, n3sb):
    print(f"N1R {n1r * 1000:+.0f} mV from N1D, N3SB {n3sb * 1000:+.0f} mV from N3D", flush=True)
    volts, currents = healthy(cell)
    set_vds(cell, volts, "N1R", 0.2 + n1r)
    set_vds(cell, volts, "N3SB", 0.2 + n3sb)
    rows = mirror_rows(cell, volts, currents, mirror_voltages(cell, volts, currents, (0.05, 0.05)), 27.0)
    figures, worst = mirror_figures(rows)
    assert figures["nmos_vds_diff_max_mv"] == pytest.approx(6.0)
    assert worst["nmos_vds_diff_max_mv"] == ("N3D" if abs(n3sb) > n1r else "N1D")


def test_mirror_without_cascode_has_no_margin(cell):
    print("N3 mirror listed without its diode-side cascode", flush=True)
    volts, currents = healthy(cell)
    voltages = mirror_voltages(cell, volts, currents, (0.06, 0.01))
    mirrors = [NMOS_MIRRORS[0], ("N3D", None, "n3", (("N3SA", "N3SAK"), ("N3SB", "N3SBK")))]
    rows = mirror_rows(cell, volts, currents, voltages, 27.0, mirrors=mirrors)
    assert rows[1].margin_mv is None
    assert mirror_figures(rows)[0]["nmos_margin_min_mv"] == pytest.approx(60.0)
    with pytest.raises(PostError, match="no NMOS mirror has a diode-side cascode"):
        mirror_figures(rows[1:])


@pytest.mark.parametrize("mirror,message", [
    (("N1D", "N1XK", "n1", (("N1L", "N1LK"), ("N1R", "N1RK"))), "cascode of N1D N1XK is not a device"),
    (("N1X", "N1DK", "n1", (("N1L", "N1LK"), ("N1R", "N1RK"))), "mirror diode N1X is not a device"),
    (("N1D", "N1DK", "n1", (("N1L", "N1LK"), ("N1Y", "N1RK"))), "copy of N1D N1Y is not a device"),
])
def test_missing_mirror_device_fails(cell, mirror, message):
    print(f"mirror {mirror}", flush=True)
    volts, currents = healthy(cell)
    voltages = mirror_voltages(cell, volts, currents, (0.05, 0.05))
    with pytest.raises(PostError, match=message):
        mirror_rows(cell, volts, currents, voltages, 27.0, mirrors=[mirror])


def test_missing_mirror_net_fails(cell):
    print("bench output without the N3 input net", flush=True)
    volts, currents = healthy(cell)
    voltages = mirror_voltages(cell, volts, currents, (0.05, 0.05))
    del voltages["xdut.n3"]
    with pytest.raises(PostError, match=r"net n3 of mirror N3D \(xdut.n3\)"):
        mirror_rows(cell, volts, currents, voltages, 27.0)


def test_garbled_operating_point_line_fails(tmp_path):
    print("a garbled node line and a garbled lone-device line", flush=True)
    nodes = tmp_path / "engine_op_nodes.txt"
    nodes.write_text("xdut.n1 = 2.51e-01\nxdut.n3 = 1.8.7e-01\n")
    with pytest.raises(PostError, match=r"engine_op_nodes.txt:2: cannot read 'xdut.n3 = 1.8.7e-01'"):
        read_values(nodes)


def test_garbled_lone_device_line_fails(cell, tmp_path, monkeypatch):
    print("lone-device run that prints a garbled current", flush=True)
    volts, _ = healthy(cell)
    printed = "\n".join(f"ids_{device.name.lower()} = -3.5e-08" for device in cell.devices)
    printed += "\nigs_sw = nan\n"
    monkeypatch.setattr(post.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, printed, ""))
    with pytest.raises(PostError, match="cannot read 'igs_sw = nan'"):
        device_currents(cell, volts, [".temp 27"], tmp_path, gates=["SW"])
    printed = printed.replace("igs_sw = nan", "igs_sw = 2e-12")
    currents, gates = device_currents(cell, volts, [".temp 27"], tmp_path, gates=["SW"])
    assert gates == {"SW": pytest.approx(-2e-12)} and currents["N1D"] == pytest.approx(3.5e-8)
    assert "let igs_sw = i(vg_sw)" in (tmp_path / "engine_op_devices.sp").read_text()


def test_run_temperature():
    print("U_T from the deck's .temp line and SIGNOFF_TEMP", flush=True)
    assert run_temperature(["* run", ".temp 85", ".param vdd=1.2"]) == 85.0
    assert run_temperature([".TEMP -20"], told="-20") == -20.0
    assert thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    with pytest.raises(PostError, match="no .temp line"):
        run_temperature([".param vdd=1.2"])
    with pytest.raises(PostError, match="SIGNOFF_TEMP is 27"):
        run_temperature([".temp 85"], told="27")
    with pytest.raises(PostError, match="cannot read the run's temperature"):
        run_temperature([".temp hot"])


def test_saturation_voltage_limits():
    print("4.6 U_T in weak inversion, more above", flush=True)
    assert saturation_voltage(1e-15, 8, 2, 27.0) == pytest.approx(4.6 * thermal_voltage(27.0), rel=1e-6)
    ic_one = saturation_voltage(800e-9 * 4, 8, 2, 27.0)
    assert ic_one == pytest.approx(thermal_voltage(27.0) * (2 * 1.25 ** 0.5 + 3.6))


def test_nb_against_its_replica_string(cell):
    print("NB at 200 mV against its replica string at 190 mV", flush=True)
    volts, _ = healthy(cell)
    difference, own, replica, unit, names = replica_difference(cell, volts, {"xbias.db": 0.19, "vss": 0.0})
    assert (unit, names) == ("NB", ["BA1", "BA2", "BA3", "BA4"])
    assert difference == pytest.approx(10.0) and own == pytest.approx(200.0) and replica == pytest.approx(190.0)
    with pytest.raises(PostError, match=r"net db of the NB replica \(xbias.db\)"):
        replica_difference(cell, volts, {"vss": 0.0})


def test_sign_switch_and_its_mirror(cell):
    print("the sign switch is reached by the N3 copies alone", flush=True)
    assert switch_mirror(cell) == "N3D"
    with pytest.raises(PostError, match="reached by the copies of 0 NMOS mirrors"):
        switch_mirror(cell, mirrors=NMOS_MIRRORS[:1])
    with pytest.raises(PostError, match="sign switch SWX is not a device"):
        switch_mirror(cell, switch="SWX")


def test_kernel_of_the_run_and_its_references(tmp_path):
    print("kernel probe and the include's references", flush=True)
    assert read_kernel({"kernel_index": 3.0}) == 3
    with pytest.raises(PostError, match="lacks kernel_index"):
        read_kernel({"s": 0.3})
    with pytest.raises(PostError, match="not a whole kernel number"):
        read_kernel({"kernel_index": 2.5})
    include = ROOT / "design" / "engine_op.inc"
    assert read_references(include)["ir_ref"] == pytest.approx(34.9325e-9)
    assert read_references(include, 4)["ib_ref"] == pytest.approx(60.22e-9)
    with pytest.raises(PostError, match="no ir_ref_k5"):
        read_references(include, 5)
