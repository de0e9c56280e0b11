"""Kernels testbench runner tests."""

import math
import os
import re

import numpy as np
import pytest

from topkern import kernel
from topkern import kernels_run
from topkern.kernels_run import (SLOPE_VOLTS, SimulationError, last_point, main, nominal_header, parameters, parse_nodes,
                                 pilot_cells, pilot_load, row_nets, start_values)
from topkern.post import PostError

# Kernel 1 as the calibration record holds it
KERNEL1 = {"lambda": 0.496, "omega": 0.9, "c": 1.0, "ir_ref_na": 32.74, "i1_ref_na": 63.4754,
           "i2_ref_na": 21.2657, "i3_ref_na": 15.1105, "ib_ref_na": 12.1, "neg3": 1}

NODES = {"s": 0.3, "xe.dr": 0.52, "xe.n1": 0.61, "xb.qr": 0.91, "vr": 0.42, "vs": 0.29, "ib": 0.79, "i3": 0.78}


def test_pilot_load_of_kernel_1():
    print("pilot load of kernel 1 by hand", flush=True)
    coef = kernel.coefficients(0.496, 0.9, 1.0)
    inverse = np.linalg.inv(kernel.truncated_matrix(coef))

    # Sum the centre row of the inverse over the uniform 10 nA plus Ib
    centre = sum(inverse[8, j] * (10.0 + 12.1) for j in range(16))
    g1 = 63.4754 / 32.74
    g2 = 21.2657 / 32.74

    # Leave Ib out of the load, because the engine's own NB sinks it
    expected = 10.0 + 2.0 * (g1 - g2) * centre

    load, ipe, found = pilot_load(KERNEL1)
    print(f"centre IPE {found:.3f} nA, load {load:.3f} nA", flush=True)
    assert found == pytest.approx(centre, rel=1e-12)
    assert load == pytest.approx(expected, rel=1e-12)
    assert ipe[8] == found
    assert ipe == pytest.approx(ipe[::-1], rel=1e-12)


def test_start_values_of_the_row():
    print("start values from a lone engine", flush=True)
    _, ipe, centre = pilot_load(KERNEL1)
    lines = start_values(NODES, ipe, centre)
    assert all(line.startswith(".nodeset ") and len(line.split()) <= 7 for line in lines)
    guesses = dict(word.split("=") for line in lines for word in line.split()[1:])

    # Copy the engine's nets into every pixel and the bias nets once
    for n in range(16):
        assert guesses[f"v(xdut.xe{n}.dr)"] == "0.52000"
        assert guesses[f"v(xdut.xe{n}.n1)"] == "0.61000"
    assert guesses["v(xdut.xb.qr)"] == "0.91000"
    assert guesses["v(xdut.vr)"] == "0.42000"
    assert guesses["v(xdut.vs)"] == "0.29000"

    # Start the reference pins the pilot holds, and only those, at the deck's top level
    assert guesses["v(ib)"] == "0.79000" and guesses["v(i3)"] == "0.78000"
    assert not any(pin in guesses for pin in ("v(ir)", "v(i1)", "v(i2)"))

    # Move each summing node by the core's slope
    assert float(guesses["v(s8)"]) == pytest.approx(0.3, abs=1e-5)
    for n in (0, 3, 15):
        assert float(guesses[f"v(s{n})"]) == pytest.approx(0.3 - SLOPE_VOLTS * math.log(ipe[n] / centre),
                                                           abs=1e-5)


@pytest.mark.parametrize("drop", ["s", "engine"])
def test_start_values_need_the_summing_node_and_the_engine(drop):
    print(f"lone engine's nodes without the {drop} nets", flush=True)
    _, ipe, centre = pilot_load(KERNEL1)
    nodes = {name: value for name, value in NODES.items()
             if not (name == "s" if drop == "s" else name.startswith("xe."))}
    with pytest.raises(PostError, match="lacks the summing node or the engine's nets"):
        start_values(nodes, ipe, centre)


def test_parse_nodes_reads_the_pilot_file(tmp_path):
    print("nodes of a pilot run", flush=True)
    path = tmp_path / "pilot_k1.txt"
    path.write_text("Circuit: kernels start values\n\ns = 3.000000e-01\nxe.dr = 5.200000e-01\n"
                    "vsup#branch = -1.500000e-07\n")
    assert parse_nodes(path) == {"s": 0.3, "xe.dr": 0.52}


def test_parse_nodes_refuses_a_missing_file(tmp_path):
    print("pilot file that was not written", flush=True)
    with pytest.raises(PostError, match="pilot_k1.txt was not written by the pilot run"):
        parse_nodes(tmp_path / "pilot_k1.txt")


def test_parse_nodes_refuses_a_garbled_value(tmp_path):
    print("pilot file with a garbled value", flush=True)
    path = tmp_path / "pilot_k1.txt"
    path.write_text("s = 3.0e-01\nxe.dr = open\n")
    with pytest.raises(PostError, match="pilot_k1.txt:2: cannot read"):
        parse_nodes(path)


def test_parameters_of_kernel_1():
    print("reference-current parameters of kernel 1", flush=True)
    text = parameters(KERNEL1)
    assert text.startswith(".param ir_ref=32.74n i1_ref=63.4754n i2_ref=21.2657n\n")
    assert "+ i3_ref=15.1105n ib_ref=12.1n neg3_on=1" in text


def test_main_needs_signoff_dir(tmp_path, monkeypatch, capsys):
    print("runner without SIGNOFF_DIR", flush=True)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.inc")
    monkeypatch.setenv("SIGNOFF_NETLIST", "row.spice")
    assert main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_main_without_a_calibration_record(tmp_path, monkeypatch, capsys):
    print("runner in a folder without design/calibration.toml", flush=True)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.inc")
    monkeypatch.setenv("SIGNOFF_NETLIST", "row.spice")
    assert main([]) == 1
    assert "calibration.toml is missing" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


FLAT_ROW = """* gabor_row16, extracted
.subckt gabor_row16 s0 s1 out0 vdd vss
X0 xe0_dr vr s0 vss sg13_lv_nmos w=4.8u l=4u
X1 xe3_n1 xe3_n1 vss vss sg13_lv_nmos w=0.8u l=8u
X2 xb_qr vr vdd vdd sg13_lv_pmos w=2u l=4u
.ends gabor_row16
"""

PLACED_ROW = """.subckt gabor_row16 s0 s1 out0 vdd vss
XE0 s0 vdd s1 vss s2 out0 vr v1 v2 v3 vb vc vcp neg3 vdd vss gabor_engine
.ends gabor_row16
"""


def test_row_nets_of_an_extracted_and_a_placed_row(tmp_path):
    print("net names of a flat row, none for a row of subcircuits", flush=True)
    flat = tmp_path / "flat.spice"
    flat.write_text(FLAT_ROW)
    names = row_nets(flat)
    assert {"xe0_dr", "xe3_n1", "xb_qr", "vr"} <= names
    placed = tmp_path / "placed.spice"
    placed.write_text(PLACED_ROW)
    assert row_nets(placed) is None


def test_row_nets_refuses_a_netlist_without_the_row(tmp_path):
    print("a netlist with no gabor_row16", flush=True)
    path = tmp_path / "other.spice"
    path.write_text(".subckt gabor_engine s out vdd vss\n.ends gabor_engine\n")
    with pytest.raises(PostError, match="holds no gabor_row16 subcircuit"):
        row_nets(path)


def test_start_values_of_an_extracted_row(tmp_path):
    print("start values with the flat names of extraction", flush=True)
    path = tmp_path / "flat.spice"
    path.write_text(FLAT_ROW)
    _, ipe, centre = pilot_load(KERNEL1)
    lines = start_values(NODES, ipe, centre, row_nets(path))
    guesses = dict(word.split("=") for line in lines for word in line.split()[1:])

    # Keep only the nets that extraction named
    assert guesses["v(xdut.xe0_dr)"] == "0.52000"
    assert guesses["v(xdut.xe3_n1)"] == "0.61000"
    assert "v(xdut.xe1_dr)" not in guesses and "v(xdut.xe0_n1)" not in guesses
    assert guesses["v(xdut.xb_qr)"] == "0.91000"
    assert guesses["v(xdut.vr)"] == "0.42000"
    assert "v(xdut.vs)" not in guesses
    assert guesses["v(ib)"] == "0.79000"
    assert not any(re.search(r"x(e\d+|b)\.", name) for name in guesses)
    assert float(guesses["v(s8)"]) == pytest.approx(0.3, abs=1e-5)


def test_pilot_takes_the_schematic_cells_for_an_extracted_row(tmp_path, monkeypatch):
    print("pilot cells for a flat and for a placed row", flush=True)
    monkeypatch.chdir(tmp_path)
    flat = tmp_path / "flat.spice"
    flat.write_text(FLAT_ROW)
    with pytest.raises(PostError, match="gabor_engine.spice, which is missing"):
        pilot_cells(flat)
    (tmp_path / "cells").mkdir()
    for name in ("gabor_engine", "gabor_bias"):
        (tmp_path / "cells" / f"{name}.spice").write_text(f".subckt {name} a\n.ends {name}\n")
    lines = pilot_cells(flat).splitlines()
    assert lines == [f".include {tmp_path / 'cells' / name}.spice" for name in ("gabor_engine", "gabor_bias")]

    # Use the netlist itself when it holds both cells
    both = tmp_path / "both.spice"
    both.write_text(".subckt gabor_engine a\n.ends\n.subckt gabor_bias a\n.ends\n" + PLACED_ROW)
    assert pilot_cells(both) == f".include {both}"


RAW = """Title: settle
Date: Wed Dec 23 00:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tt\tvoltage
\t2\txdut.xe0_n1\tvoltage
\t3\tvsup#branch\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.000000000000000e+00
\t6.100000000000000e-01
\t-1.0e-07
 1\t4.000000000000000e-04
\t1.000000000000000e+00
\t6.420000000000000e-01
\t-2.0e-07
"""


def test_last_point_of_a_raw_file(tmp_path):
    print("node voltages at the end of a settling run", flush=True)
    path = tmp_path / "settle_k1.raw"
    path.write_text(RAW)
    assert last_point(path) == {"t": 1.0, "xdut.xe0_n1": 0.642}


@pytest.mark.parametrize("case,message", [
    ("missing", "was not written by the settling run"),
    ("no header", "is not an ngspice ASCII raw file"),
    ("short point", "do not fill whole points of 4 variables"),
    ("garbled", "cannot read 'open' as the value of xdut.xe0_n1"),
])
def test_last_point_refuses_a_bad_raw_file(tmp_path, case, message):
    print(f"settling raw file: {case}", flush=True)
    path = tmp_path / "settle_k1.raw"
    if case == "no header":
        path.write_text(RAW.replace("Values:\n", ""))
    elif case == "short point":
        path.write_text(RAW.rstrip().rsplit("\n", 1)[0] + "\n")
    elif case == "garbled":
        path.write_text(RAW.replace("6.420000000000000e-01", "open"))
    with pytest.raises(PostError, match=message):
        last_point(path)


def header_file(folder):
    header = folder / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    return header


def placed_netlist(folder):
    """A netlist of the row of subcircuits with the engine and bias cells it places."""
    netlist = folder / "row.spice"
    netlist.write_text(".subckt gabor_engine a\n.ends\n.subckt gabor_bias a\n.ends\n" + PLACED_ROW)
    return netlist


def test_row_that_fails_from_the_model_is_settled_first(tmp_path, monkeypatch):
    print("a sweep without convergence, then the settling run and a second sweep", flush=True)
    calls = []

    def fake_run(deck, folder, report):
        calls.append(deck.name)
        if deck.name == "pilot_k1.sp":
            (folder / "pilot_k1.txt").write_text("s = 3.0e-01\nxe.dr = 5.2e-01\n")
        elif deck.name == "row_k1.sp":
            raise SimulationError(f"ngspice failed on {deck}")
        elif deck.name == "settle_k1_1.sp":
            assert ".ic v(xdut.xe0.dr)=0.52000" in deck.read_text()
            assert "tran 0.5u 400u uic" in deck.read_text()
            raise SimulationError("timestep too small")
        elif deck.name == "settle_k1_2.sp":
            assert "tran 1u 400u uic" in deck.read_text()
            (folder / "settle_k1_2.raw").write_text(RAW)
        elif deck.name == "row_k1_settled.sp":
            assert ".nodeset v(t)" not in deck.read_text()
            assert "v(xdut.xe0_n1)=0.642000" in deck.read_text()
            (folder / "kernels_k1.txt").write_text("done\n")
        return ""

    monkeypatch.setattr(kernels_run, "run", fake_run)
    netlist = placed_netlist(tmp_path)
    kernels_run.one_kernel("k1", KERNEL1, tmp_path, header_file(tmp_path), netlist, print)
    assert calls == ["pilot_k1.sp", "row_k1.sp", "settle_k1_1.sp", "settle_k1_2.sp", "row_k1_settled.sp"]
    assert "optran 1 1 1 0 1u 0" in (tmp_path / "row_k1.sp").read_text()


def test_row_that_fails_after_settling_fails(tmp_path, monkeypatch):
    print("a sweep that fails from the settled state too", flush=True)

    def fake_run(deck, folder, report):
        if deck.name == "pilot_k1.sp":
            (folder / "pilot_k1.txt").write_text("s = 3.0e-01\nxe.dr = 5.2e-01\n")
        elif deck.name == "settle_k1_1.sp":
            (folder / "settle_k1_1.raw").write_text(RAW)
        else:
            raise SimulationError(f"ngspice failed on {deck}")
        return ""

    monkeypatch.setattr(kernels_run, "run", fake_run)
    netlist = placed_netlist(tmp_path)
    with pytest.raises(SimulationError, match="row_k1_settled.sp"):
        kernels_run.one_kernel("k1", KERNEL1, tmp_path, header_file(tmp_path), netlist, print)


def test_gear_settling_run_follows_two_failed_trapezoidal_ones(tmp_path, monkeypatch):
    print("two trapezoidal settling runs collapse, the Gear run settles the row", flush=True)
    calls = []

    def fake_run(deck, folder, report):
        calls.append(deck.name)
        text = deck.read_text()
        if deck.name == "pilot_k1.sp":
            (folder / "pilot_k1.txt").write_text("s = 3.0e-01\nxe.dr = 5.2e-01\n")
        elif deck.name == "row_k1.sp":
            raise SimulationError(f"ngspice failed on {deck}")
        elif deck.name in ("settle_k1_1.sp", "settle_k1_2.sp"):
            assert ".options method=trap\n" in text and "method=gear" not in text and "rshunt" not in text
            raise SimulationError("timestep too small")
        elif deck.name == "settle_k1_3.sp":
            assert ".options method=gear rshunt=1e+10" in text and "tran 0.5u 400u uic" in text
            assert text.index(".options method=gear") < text.index(".control")
            (folder / "settle_k1_3.raw").write_text(RAW)
        elif deck.name == "row_k1_settled.sp":
            assert "method=gear" not in text and "rshunt" not in text
            (folder / "kernels_k1.txt").write_text("done\n")
        return ""

    monkeypatch.setattr(kernels_run, "run", fake_run)
    netlist = placed_netlist(tmp_path)
    kernels_run.one_kernel("k1", KERNEL1, tmp_path, header_file(tmp_path), netlist, print)
    assert calls == ["pilot_k1.sp", "row_k1.sp", "settle_k1_1.sp", "settle_k1_2.sp", "settle_k1_3.sp",
                     "row_k1_settled.sp"]


def test_settling_run_with_an_unknown_method_fails(tmp_path):
    print("a settling run that names no known integration method", flush=True)
    with pytest.raises(PostError, match="integration method 'euler'"):
        kernels_run.settle("k1", KERNEL1, tmp_path, header_file(tmp_path), placed_netlist(tmp_path), [],
                           print, command=("euler", None, "tran 1u 400u uic"))


def test_row_whose_settling_runs_all_fail_fails(tmp_path, monkeypatch):
    print("every settling run stops early", flush=True)
    calls = []

    def fake_run(deck, folder, report):
        calls.append(deck.name)
        if deck.name == "pilot_k1.sp":
            (folder / "pilot_k1.txt").write_text("s = 3.0e-01\nxe.dr = 5.2e-01\n")
            return ""
        raise SimulationError(f"ngspice failed on {deck}")

    monkeypatch.setattr(kernels_run, "run", fake_run)
    netlist = placed_netlist(tmp_path)
    with pytest.raises(SimulationError, match="settle_k1_3.sp"):
        kernels_run.one_kernel("k1", KERNEL1, tmp_path, header_file(tmp_path), netlist, print)
    assert calls == ["pilot_k1.sp", "row_k1.sp", "settle_k1_1.sp", "settle_k1_2.sp", "settle_k1_3.sp"]


def test_pilot_takes_the_nominal_models_of_a_mismatch_sample(tmp_path):
    print("pilot header of a mismatch sample", flush=True)
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n"
                      ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
                      ".lib /kit/cornerRES.lib res_typ_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_tt\n"
                      ".option seed=3\n.param mm_tag=a_mismatch\n")
    lines = nominal_header(header, tmp_path).read_text().splitlines()
    assert lines[1:4] == [".lib /kit/cornerMOSlv.lib mos_tt", ".lib /kit/cornerRES.lib res_typ",
                          ".lib /kit/cornerDIO.lib dio_tt"]
    assert lines[5] == ".param mm_tag=a_mismatch"
    with pytest.raises(PostError, match="gone.spice is missing"):
        nominal_header(tmp_path / "gone.spice", tmp_path)


def fake_ngspice(folder, output, status=0):
    """A stand-in ngspice on PATH that prints the given output and exits with the given status."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir(parents=True, exist_ok=True)
    (folder / "fake_output.txt").write_text(output)
    tool.write_text(f"#!/bin/sh\ncat '{folder / 'fake_output.txt'}'\nexit {status}\n")
    tool.chmod(0o755)
    return tool.parent


def run_fake(tmp_path, monkeypatch, output, status=0):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, output, status)}:{os.environ['PATH']}")
    deck = tmp_path / "row_k1.sp"
    deck.write_text("* deck\n")
    return kernels_run.run(deck, tmp_path, lambda text: None)


def test_a_transient_stopped_at_its_point_count_fails_and_names_the_limit(tmp_path, monkeypatch):
    print("a fake ngspice that ends a transient at the count of accepted time points", flush=True)
    output = ("1 : condition met: stop  after 20000\ndoAnalyses: pause requested\n\n"
              "tran simulation interrupted\nNote: Simulation executed from .control section\n")
    with pytest.raises(SimulationError, match=r"limit of 20000 time points .*TIME_POINTS"):
        run_fake(tmp_path, monkeypatch, output)
    assert (tmp_path / "row_k1.out").read_text() == output


def test_a_sweep_out_of_iterations_fails_and_names_the_limits(tmp_path, monkeypatch):
    print("a fake ngspice whose DC sweep runs out of iterations", flush=True)
    output = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nError: iteration limit reached\n"
    with pytest.raises(SimulationError, match=r"iteration limits itl1=100, itl2=50"):
        run_fake(tmp_path, monkeypatch, output, status=1)


def test_a_finished_run_returns_its_output(tmp_path, monkeypatch):
    print("a fake ngspice that finishes", flush=True)
    assert run_fake(tmp_path, monkeypatch, "No. of Data Rows : 5\n") == "No. of Data Rows : 5\n"


def test_every_transient_carries_the_point_limit():
    print("the settling runs and the step bench's transient stop after TIME_POINTS points", flush=True)
    from topkern import step_run

    lines = step_run.control("k1")
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran - 1] == f"stop after {kernels_run.TIME_POINTS}"
    for _, _, command in kernels_run.SETTLES:
        assert kernels_run.transient(command) == [f"stop after {kernels_run.TIME_POINTS}", command]


def test_every_row_deck_writes_the_iteration_limits(tmp_path):
    print("the row deck holds the iteration limits", flush=True)
    deck = tmp_path / "kernels.sp"
    deck.write_text("* row\n{kernel}\n.end\n")
    text = kernels_run.row_deck("header.spice", "row.spice", KERNEL1, ["* lines"], deck)
    assert ".options itl1=100 itl2=50" in text.splitlines()
