"""Study scripts: count limits of their ngspice runs."""

import importlib.util
import math
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from topkern import kernels_run

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# Kernel 1 as the calibration record holds it
KERNEL1 = {"lambda": 0.496, "omega": 0.9, "c": 1.0, "ir_ref_na": 32.74, "i1_ref_na": 63.4754,
           "i2_ref_na": 21.2657, "i3_ref_na": 15.1105, "ib_ref_na": 12.1, "neg3": 1}

STOPPED = ("1 : condition met: stop  after 20000\ndoAnalyses: pause requested\n\n"
           "tran simulation interrupted\nNote: Simulation executed from .control section\n")
NO_CONVERGENCE = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                  "Error: iteration limit reached\n")


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


corner_study = load("corner_study")
mirror_pairs = load("mirror_pairs")


def fake_ngspice(folder, monkeypatch, output, status=0, files=None):
    """Put a stand-in ngspice on PATH that prints the output, leaves the files in its folder and exits."""
    stash = folder / "fake"
    stash.mkdir()
    (stash / "output.txt").write_text(output)
    lines = ["#!/bin/sh", f"cat '{stash / 'output.txt'}'"]
    for name, text in (files or {}).items():
        (stash / name).write_text(text)
        lines.append(f"cp '{stash / name}' .")
    lines.append(f"exit {status}")
    tool = stash / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("\n".join(lines) + "\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def no_ngspice(folder, monkeypatch):
    empty = folder / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))


def study_deck(folder):
    deck = folder / "powerup.sp"
    deck.write_text("* power-up\n.end\n")
    return deck


def lone_folder(folder):
    """A run folder whose deck names the models, and one lone device."""
    (folder / "run.sp").write_text("* engine_op\n.lib cornerMOSlv.lib mos_tt\n.include cells.spice\n")
    device = SimpleNamespace(model="sg13_lv_nmos", w=4.8, l=4.0, fingers=2)
    return [("e_mr", device, {"d": 0.6, "g": 0.5, "s": 0.1, "b": 0.0})]


# Corner study


def test_corner_study_power_up_stopped_at_its_point_count(tmp_path, monkeypatch):
    print("corner_study: a power-up that ngspice stops at its count of time points", flush=True)
    fake_ngspice(tmp_path, monkeypatch, STOPPED)
    points = corner_study.powerup_points(4000)
    with pytest.raises(SystemExit, match=r"^corner_study: .*limit of 20000 time points .*TIME_POINTS") as stop:
        corner_study.ngspice(study_deck(tmp_path), points=points)
    assert f"limit is {points} points, the larger of TIME_POINTS and 5 times --steps" in str(stop.value)


def test_corner_study_run_out_of_iterations(tmp_path, monkeypatch):
    print("corner_study: lone devices whose operating point runs out of iterations", flush=True)
    fake_ngspice(tmp_path, monkeypatch, NO_CONVERGENCE, status=1)
    rows = lone_folder(tmp_path)
    with pytest.raises(SystemExit, match=r"^corner_study: .*iteration limits itl1=100, itl2=50") as stop:
        corner_study.lone_currents(tmp_path, rows)
    assert "Error: iteration limit reached" in str(stop.value)
    assert "5 times --steps" not in str(stop.value)


def test_corner_study_finished_run_returns(tmp_path, monkeypatch):
    print("corner_study: lone devices whose run finishes", flush=True)
    fake_ngspice(tmp_path, monkeypatch, "id_e_mr = 3.274e-08\nig_e_mr = 1.2e-15\n")
    rows = lone_folder(tmp_path)
    assert corner_study.lone_currents(tmp_path, rows) == {"id_e_mr": 3.274e-08, "ig_e_mr": 1.2e-15}
    assert kernels_run.COUNTS in (tmp_path / "core_ratio.sp").read_text().splitlines()


def test_corner_study_without_ngspice(tmp_path, monkeypatch):
    print("corner_study: no ngspice on PATH", flush=True)
    no_ngspice(tmp_path, monkeypatch)
    with pytest.raises(SystemExit, match=r"^corner_study: ngspice is not on PATH$"):
        corner_study.ngspice(study_deck(tmp_path))


@pytest.mark.parametrize("steps,points", [(4000, 20000), (8000, 40000)])
def test_power_up_deck_stops_after_its_points(steps, points):
    print(f"corner_study: power-up deck of {steps} steps stops after {points} points", flush=True)
    setup = corner_study.powerup_setup("header.spice", KERNEL1, 800.0, steps, 10.0)
    assert kernels_run.COUNTS in setup
    assert setup.index(kernels_run.COUNTS) < setup.index(".control")
    tran = next(index for index, line in enumerate(setup) if line.startswith("tran "))
    assert setup[tran] == f"tran {800 / steps:g}u 800u 0 {800 / steps:g}u uic"
    assert setup[tran - 1] == f"stop after {points}"


def test_lone_device_deck_writes_the_iteration_limits(tmp_path):
    print("corner_study: the lone devices' deck holds the iteration limits", flush=True)
    rows = lone_folder(tmp_path)
    lines = corner_study.lone_deck([".lib cornerMOSlv.lib mos_tt"], rows).splitlines()
    assert ".options itl1=100 itl2=50" in lines
    assert lines.index(".options itl1=100 itl2=50") < lines.index(".control")


# Mirror pairs


def test_mirror_pairs_run_out_of_iterations(tmp_path, monkeypatch):
    print("mirror_pairs: copy currents whose operating point runs out of iterations", flush=True)
    fake_ngspice(tmp_path, monkeypatch, NO_CONVERGENCE, status=1)
    with pytest.raises(SystemExit, match=r"^mirror_pairs: .*iteration limits itl1=100, itl2=50") as stop:
        mirror_pairs.copies("nmos", 4.8, 4.0, 2, 15.0, 2, 1, 27.0)
    assert "Error: iteration limit reached" in str(stop.value)


def test_mirror_pairs_slope_run_out_of_iterations(tmp_path, monkeypatch):
    print("mirror_pairs: a gm/ID sweep that runs out of iterations", flush=True)
    fake_ngspice(tmp_path, monkeypatch, NO_CONVERGENCE, status=1)
    with pytest.raises(SystemExit, match=r"^mirror_pairs: .*iteration limits itl1=100, itl2=50"):
        mirror_pairs.slope("pmos", 2.0, 4.0, 2, [2.0], 27.0)


def test_mirror_pairs_run_stopped_at_a_point_count(tmp_path, monkeypatch):
    print("mirror_pairs: a run that ngspice stops at its count of time points", flush=True)
    fake_ngspice(tmp_path, monkeypatch, STOPPED)
    deck = tmp_path / "pairs.sp"
    deck.write_text("* pairs\n.end\n")
    with pytest.raises(SystemExit, match=r"^mirror_pairs: .*limit of 20000 time points .*TIME_POINTS"):
        mirror_pairs.ngspice(deck)


def test_mirror_pairs_finished_runs_return(tmp_path, monkeypatch):
    print("mirror_pairs: copy currents and a gm/ID sweep whose runs finish", flush=True)
    files = {"copies.txt": " 0.0 -1.5e-08 0.0 -1.53e-08\n", "gate.txt": " 1.485e-08 0.5\n 1.515e-08 0.51\n"}
    fake_ngspice(tmp_path, monkeypatch, "No. of Data Rows : 1\n", files=files)
    assert mirror_pairs.copies("nmos", 4.8, 4.0, 2, 15.0, 2, 1, 27.0) == pytest.approx([15.0, 15.3])
    found = mirror_pairs.slope("nmos", 4.8, 4.0, 2, [15.0], 27.0)
    assert found[15.0] == pytest.approx(100 * math.log(1.01 / 0.99))


def test_mirror_pairs_without_ngspice(tmp_path, monkeypatch):
    print("mirror_pairs: no ngspice on PATH", flush=True)
    no_ngspice(tmp_path, monkeypatch)
    with pytest.raises(SystemExit, match=r"^mirror_pairs: ngspice is not on PATH$"):
        mirror_pairs.copies("nmos", 4.8, 4.0, 2, 15.0, 2, 1, 27.0)
    with pytest.raises(SystemExit, match=r"^mirror_pairs: ngspice is not on PATH$"):
        mirror_pairs.slope("nmos", 4.8, 4.0, 2, [2.0], 27.0)


def test_mirror_pairs_decks_write_the_iteration_limits():
    print("mirror_pairs: the pair deck and the gm/ID deck hold the iteration limits", flush=True)
    for text in (mirror_pairs.deck("pmos", 2.0, 4.0, 2, 15.0, 3, 1, 27.0),
                 mirror_pairs.slope_deck("nmos", 4.8, 4.0, 2, 15.0, 27.0)):
        lines = text.splitlines()
        assert ".options itl1=100 itl2=50" in lines
        assert lines.index(".options itl1=100 itl2=50") < lines.index(".control")


# Self-cascoded mirror grid

def load_study(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


composite_grid = load_study("composite_grid")
FORM = {"wb": 0.6, "lb": 10, "nb": 2, "wt": 4.8, "lt": 2}


def test_composite_grid_deck_holds_the_iteration_limits():
    print("composite_grid: the lone mirrors' deck holds the iteration limits", flush=True)
    text, currents = composite_grid.deck(FORM, "ff_hot_low", Path("models"))
    lines = text.splitlines()
    assert kernels_run.COUNTS in lines and lines.index(kernels_run.COUNTS) < lines.index(".control")
    assert currents == [9, 16, 22, 40, 64, 97, 107]
    assert "vi40a o40a 0 0.29" not in text and "v40a o40a 0 0.29" in text


@pytest.mark.parametrize("output,status,message", [
    ("g9 = -1.001\ny9 = 0.1\n", 0, "no figures at 9 nA"),
    ("", 1, "ngspice exited with 1"),
])
def test_composite_grid_run_fails_without_its_figures(tmp_path, monkeypatch, output, status, message):
    print(f"composite_grid: a run with {message}", flush=True)
    fake_ngspice(tmp_path, monkeypatch, output, status=status)
    with pytest.raises(composite_grid.StudyError, match=message):
        composite_grid.run((FORM, "tt", tmp_path / "run", Path("models")))


def test_composite_grid_judges_spread_and_margin_by_hand():
    print("composite_grid: spread and stack margin of a made-up result against a hand calculation", flush=True)
    results = {condition: {current: (1.0, 0.1, 0.3) for current in (9, 16, 22, 40, 64, 97, 107)}
               for condition in composite_grid.CONDITIONS}
    results["ss_hot"][64] = (1.0031, 0.1, 0.3)
    results["ss_cold_low"][107] = (0.9971, 0.12, 0.45)
    judged = composite_grid.judge(FORM, results)
    assert judged["n1"]["spread_pct"] == pytest.approx(0.31)
    assert judged["n3"]["spread_pct"] == pytest.approx(0.0)
    assert judged["n1"]["node_v"] == pytest.approx(0.45)

    # Least margin of N1: ss, -20 C at 107 nA, V(S) 0.264 V less the copy's 0.12 V less the top's 1% point
    ut = 8.617333e-5 * (273.15 - 20)
    vsat = ut * (2 * math.sqrt(107 / (800 * 4.8 / 2) + 0.25) + 3.6)
    assert judged["n1"]["margin_mv"] == pytest.approx(round((0.264 - 0.12 - vsat) * 1000, 1))
    assert 41.0 < judged["n1"]["margin_mv"] < 42.0


def test_core_ratios_sum_the_four_replica_strings(tmp_path, monkeypatch):
    print("core ratios: each line's replica as its four strings, the diode string's share", flush=True)
    nodes = {"vs": 0.30, "vr": 0.45, "v1": 0.46, "v2": 0.44, "v3": 0.43, "vb": 0.35, "vdde": 1.2}

    # Put every other node at 0.5 V
    class Nodes(dict):
        def __missing__(self, key):
            return 0.5

    monkeypatch.setattr(corner_study, "read_values", lambda path: Nodes(nodes))
    monkeypatch.setattr(corner_study, "read_references",
                        lambda path: {"ir_ref": 32e-9, "i1_ref": 64e-9, "i2_ref": 21e-9, "i3_ref": 15e-9,
                                      "ib_ref": 12e-9})
    monkeypatch.setattr(corner_study, "ROOT", tmp_path)

    # Give each line's strings unequal currents, so a missed string moves the replica's total
    def currents(folder, rows):
        values = {}
        for name, _, _ in rows:
            values[f"id_{name}"] = 1e-9
            values[f"ig_{name}"] = 0.0
        for prefix, reference in (("r", 32e-9), ("g1", 64e-9), ("g2", 21e-9), ("g3", 15e-9)):
            for part, share in (("a1", 0.24), ("a2", 0.25), ("a3", 0.26), ("d", 0.25)):
                values[f"id_b_{prefix}{part}s1"] = share * reference
            values[f"id_b_{prefix}g"] = -0.25 * reference
        values["id_b_ba1"], values["id_b_ba3"] = 6e-9, 6e-9
        for core, reference in (("mr", 32e-9), ("m1", 64e-9), ("m2", 21e-9), ("m3", 15e-9), ("nb", 12e-9)):
            values[f"id_e_{core}"] = reference
            values[f"id_u_{core}"] = reference
        return values

    monkeypatch.setattr(corner_study, "lone_currents", currents)
    rows = {row["device"]: row for row in corner_study.ratios(tmp_path)}
    for device in ("MR", "M1", "M2", "M3", "NB"):
        assert rows[device]["replica_vs_ref_pct"] == pytest.approx(0.0, abs=1e-9)
    assert rows["M3"]["servo_diode_share"] == pytest.approx(0.25)
    assert rows["M3"]["servo_cg_na"] == pytest.approx(3.75)
    assert rows["M3"]["line_above_vs_mv"] == pytest.approx(130.0)
