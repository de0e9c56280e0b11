"""Mismatch testbench runner tests."""

import math
from pathlib import Path

import pytest

from test_kernel_bench import write_sweep
from topkern import kernel, kernels_run, mismatch_run
from topkern.kernel_bench import CALIBRATION, STEP_NA, mismatch_sample, model_outputs, network, read_calibration
from topkern.kernels_run import SimulationError, own_includes
from topkern.post import PostError

ROOT = Path(__file__).resolve().parent.parent
PIXEL_NA = 405.0
FIGURES = ["snr1_db", "snr1_ok", "state_ok", "state_factor", "ipix_na", "static_error_pct"]


@pytest.fixture
def entry():
    return read_calibration(ROOT / CALIBRATION, ("k1",))["k1"]


def states(entry, gain=1.0):
    """Outputs in nA at t = 1, 2 and 3, with an impulse response of gain times the ideal kernel."""
    coef, inverse = network(entry)
    outputs = model_outputs(inverse, entry["ib_ref_na"])
    outputs[2.0] = outputs[1.0] + STEP_NA * gain * kernel.ideal_kernel(coef)
    return outputs


def write_run(folder, outputs):
    write_sweep(Path(folder) / "kernels_k1.txt", outputs, PIXEL_NA)


@pytest.mark.parametrize("error,ok", [(0.0999, 1), (0.1001, 0)])
def test_snr1_ok_just_either_side_of_the_floor(tmp_path, entry, error, ok):
    snr = -20.0 * math.log10(error)
    print(f"kernel 1 at {snr:.4f} dB against a 20 dB floor", flush=True)
    write_run(tmp_path, states(entry, 1.0 + error))
    figures = mismatch_sample(tmp_path, entry, "20")
    assert list(figures) == FIGURES
    assert figures["snr1_db"] == pytest.approx(snr, abs=1e-4)
    assert figures["snr1_ok"] == ok
    assert figures["state_ok"] == 1
    assert figures["ipix_na"] == pytest.approx(PIXEL_NA)


@pytest.mark.parametrize("floor", [None, "", "twenty", "nan", "20 dB"])
def test_missing_or_garbled_floor_fails(tmp_path, entry, floor):
    print(f"SIGNOFF_SNR_FLOOR_DB = {floor!r}", flush=True)
    write_run(tmp_path, states(entry, 1.05))
    with pytest.raises(PostError, match="SIGNOFF_SNR_FLOOR_DB"):
        mismatch_sample(tmp_path, entry, floor)


@pytest.mark.parametrize("factor,ok", [(4.99, 1), (5.01, 0), (1 / 4.99, 1), (1 / 5.01, 0)])
def test_state_factor_of_five(tmp_path, entry, factor, ok):
    print(f"output 5 at {factor:.4f} times the model at the uniform input", flush=True)

    # Move the uniform point only, so the taps and the SNR stay as they are
    outputs = states(entry, 1.05)
    outputs[3.0][5] *= factor
    write_run(tmp_path, outputs)
    figures = mismatch_sample(tmp_path, entry, "20")
    assert figures["state_factor"] == pytest.approx(max(factor, 1 / factor), rel=1e-6)
    assert figures["snr1_db"] > 25.0
    assert figures["state_ok"] == ok
    assert figures["snr1_ok"] == ok


@pytest.mark.parametrize("case,message", [
    ("missing", "kernels_k1.txt was not written"),
    ("empty", "kernels_k1.txt holds no rows"),
    ("word", "is not a number"),
    ("short", "numbers where 36 were expected"),
])
def test_missing_or_garbled_sweep_fails(tmp_path, entry, case, message):
    print(f"sweep file: {case}", flush=True)
    write_run(tmp_path, states(entry, 1.05))
    path = tmp_path / "kernels_k1.txt"
    lines = path.read_text().splitlines()
    if case == "missing":
        path.unlink()
    elif case == "empty":
        path.write_text("\n")
    elif case == "word":
        path.write_text("\n".join(lines[:3] + [lines[3].replace(lines[3].split()[5], "open")] + lines[4:]))
    else:
        path.write_text("\n".join(lines[:3] + [" ".join(lines[3].split()[:-2])] + lines[4:]))
    with pytest.raises(PostError, match=message):
        mismatch_sample(tmp_path, entry, "20")


def test_includes_beside_the_deck_are_made_absolute(tmp_path):
    print("includes of a deck beside its row file, and one whose file is missing", flush=True)
    (tmp_path / "row.inc").write_text("* row\n")
    deck = tmp_path / "bench.sp"
    text = "* bench\n{kernel}\n.include row.inc\n.include /opt/models.lib\n.include {netlist}\n.end\n"
    found = own_includes(text, deck)
    assert f".include {tmp_path / 'row.inc'}\n" in found
    assert ".include /opt/models.lib\n" in found and ".include {netlist}\n" in found
    with pytest.raises(PostError, match="includes gone.inc, which is missing"):
        own_includes(text.replace("row.inc", "gone.inc"), deck)


ROW = ".subckt gabor_engine a\n.ends\n.subckt gabor_bias a\n.ends\n.subckt gabor_row16 s0\n" \
      "XE0 s0 vdd vss gabor_engine\n.ends gabor_row16\n"


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A sign-off folder with a placed row, the runner's environment and ngspice faked."""
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ROW)
    header = tmp_path / "header.spice"
    header.write_text(".option seed=7\n")
    for name, value in (("DIR", tmp_path), ("HEADER", header), ("NETLIST", netlist), ("SNR_FLOOR_DB", "20"),
                        ("SEED", "7"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(kernels_run, "spiceinit", lambda folder: None)
    monkeypatch.setattr(mismatch_run, "spiceinit", lambda folder: None)
    calls = []

    def install(row):
        def fake_run(deck, folder, report):
            calls.append(deck.name)
            if deck.name == "pilot_k1.sp":
                assert f".include {folder / 'pilot_header.spice'}" in deck.read_text()
                (folder / "pilot_k1.txt").write_text("s = 3.0e-01\nxe.dr = 5.2e-01\n")
            else:
                row(deck, folder)
            return ""

        monkeypatch.setattr(kernels_run, "run", fake_run)

    return tmp_path, install, calls


def test_main_prints_the_figures_of_one_sample(signoff_run, entry, capsys):
    print("runner on a row that lands on the model times 1.05", flush=True)
    folder, install, calls = signoff_run

    def row(deck, folder):
        text = deck.read_text()
        assert f".include {ROOT / 'benches' / 'kernels_row.inc'}" in text
        assert ".include kernels_row.inc" not in text
        assert "dc vt 1 3 0.5" in text
        write_run(folder, states(entry, 1.05))

    install(row)
    assert mismatch_run.main([]) == 0
    assert calls == ["pilot_k1.sp", "row_k1.sp"]
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    assert "snr1_ok = 1" in lines
    assert lines[0] == f"snr1_db = {-20 * math.log10(0.05):.6g}"


def test_main_fails_when_the_sweep_writes_nothing(signoff_run, capsys):
    print("row run that ends without its sweep file", flush=True)
    folder, install, _ = signoff_run
    install(lambda deck, folder: None)
    assert mismatch_run.main([]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "wrote no kernels_k1.txt" in captured.err


def test_main_fails_when_every_simulation_fails(signoff_run, capsys):
    print("row that fails its sweep and every settling run", flush=True)
    folder, install, calls = signoff_run

    def row(deck, folder):
        raise SimulationError(f"ngspice failed on {deck}")

    install(row)
    assert mismatch_run.main([]) == 1
    assert calls == ["pilot_k1.sp", "row_k1.sp", "settle_k1_1.sp", "settle_k1_2.sp", "settle_k1_3.sp"]
    captured = capsys.readouterr()
    assert " = " not in captured.out and "settle_k1_3.sp" in captured.err


@pytest.mark.parametrize("floor", [None, "twenty"])
def test_main_refuses_a_bad_floor_before_simulating(signoff_run, monkeypatch, capsys, floor):
    print(f"runner with SIGNOFF_SNR_FLOOR_DB = {floor!r}", flush=True)
    folder, install, calls = signoff_run
    install(lambda deck, folder: None)
    if floor is None:
        monkeypatch.delenv("SIGNOFF_SNR_FLOOR_DB")
    else:
        monkeypatch.setenv("SIGNOFF_SNR_FLOOR_DB", floor)
    assert mismatch_run.main([]) == 2
    assert calls == []
    assert "SIGNOFF_SNR_FLOOR_DB" in capsys.readouterr().err


def test_main_needs_the_signoff_folders(signoff_run, monkeypatch, capsys):
    print("runner without SIGNOFF_NETLIST", flush=True)
    _, install, calls = signoff_run
    install(lambda deck, folder: None)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert mismatch_run.main([]) == 2
    assert calls == [] and "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_main_fails_without_its_deck(signoff_run, entry, monkeypatch, capsys):
    print("runner whose deck is missing", flush=True)
    folder, install, _ = signoff_run
    install(lambda deck, folder: write_run(folder, states(entry, 1.05)))
    monkeypatch.setattr(mismatch_run, "DECK", folder / "mismatch.sp")
    assert mismatch_run.main([]) == 1
    assert "mismatch.sp is missing" in capsys.readouterr().err
