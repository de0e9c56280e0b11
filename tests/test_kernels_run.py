"""Kernels testbench runner tests."""

import math

import numpy as np
import pytest

from topkern import kernel
from topkern.kernels_run import SLOPE_VOLTS, main, parameters, parse_nodes, pilot_load, start_values
from topkern.post import PostError

# Kernel 1 as the calibration record holds it
KERNEL1 = {"lambda": 0.496, "omega": 0.9, "c": 1.0, "ir_ref_na": 32.74, "i1_ref_na": 63.4754,
           "i2_ref_na": 21.2657, "i3_ref_na": 15.1105, "ib_ref_na": 12.1, "neg3": 1}

NODES = {"s": 0.3, "xe.dr": 0.52, "xe.n1": 0.61, "xb.qr": 0.91, "vr": 0.42, "vs": 0.29}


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
