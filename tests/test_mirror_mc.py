"""Mirror pair testbench tests."""

import math
import os

import numpy as np
import pytest

from topkern import mirror_mc
from topkern.kernels_run import SimulationError
from topkern.post import PostError
from topkern.process import load_kit


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def write_sample(folder, seed, text):
    path = folder / f"seed_{seed:03d}" / "mirror.out"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_shape(folder, copies):
    for seed, value in enumerate(copies, 1):
        write_sample(folder, seed, f"Note: run\ncopy_na = {value:.9g}\nin_v = 0.25\n")


def test_deck_draws_every_unit_on_its_own(kit):
    print("the record's shape as one instance a side, the stack as eight units a side", flush=True)
    record = mirror_mc.deck(mirror_mc.SHAPES["record"], 7, kit).splitlines()
    assert ".option seed=7" in record and ".options itl1=100 itl2=50" in record
    assert any(line.startswith(".lib ") and line.endswith("cornerMOSlv.lib mos_tt_mismatch") for line in record)
    assert "xd0 in in 0 0 sg13_lv_nmos w=0.6u l=10u ng=2" in record
    assert "xc0 out in 0 0 sg13_lv_nmos w=0.6u l=10u ng=2" in record
    assert "iin 0 in 64n" in record and "vcopy out 0 0.3" in record

    stack = mirror_mc.deck(mirror_mc.SHAPES["stack"], 7, kit).splitlines()
    diode = [line for line in stack if line.startswith("xd")]
    copy = [line for line in stack if line.startswith("xc")]
    assert len(diode) == len(copy) == 8
    assert diode[0] == "xd0 in in d1 0 sg13_lv_nmos w=0.3u l=10u ng=1"
    assert diode[-1] == "xd7 d7 in 0 0 sg13_lv_nmos w=0.3u l=10u ng=1"
    assert copy[0].split()[1:4] == ["out", "in", "c1"] and copy[-1].split()[1:4] == ["c7", "in", "0"]
    assert all(line.split()[2] == "in" for line in diode + copy)


def test_deck_refuses_a_missing_or_short_template(kit, tmp_path):
    print("a missing testbench and one without the seed to fill", flush=True)
    with pytest.raises(PostError, match="gone.sp is missing"):
        mirror_mc.deck(mirror_mc.SHAPES["record"], 1, kit, tmp_path / "gone.sp")
    short = tmp_path / "short.sp"
    short.write_text(mirror_mc.DECK.read_text().replace("{seed}", "1"))
    with pytest.raises(PostError, match=r"no \{seed\}"):
        mirror_mc.deck(mirror_mc.SHAPES["record"], 1, kit, short)


def test_copy_current_is_read(tmp_path):
    print("a sample's copy current", flush=True)
    path = write_sample(tmp_path, 1, "copy_na = 65.5636\nin_v = 0.247\n")
    assert mirror_mc.read_copy(path) == pytest.approx(65.5636)


@pytest.mark.parametrize("text,message", [
    (None, "is missing"),
    ("copy_na = abc\n", "unreadable line 'copy_na = abc'"),
    ("in_v = 0.247\n", "no copy_na line"),
    ("copy_na = 1\ncopy_na = 2\n", "2 copy_na lines"),
])
def test_a_missing_or_garbled_sample_fails(tmp_path, text, message):
    print(f"a sample output that should fail: {message}", flush=True)
    path = tmp_path / "seed_001" / "mirror.out"
    if text is not None:
        write_sample(tmp_path, 1, text)
    with pytest.raises(PostError, match=message):
        mirror_mc.read_copy(path)


def test_a_missing_seed_fails_the_set(tmp_path):
    print("three seeds asked for, two run", flush=True)
    write_shape(tmp_path, [64.0, 65.0])
    with pytest.raises(PostError, match="seed_003"):
        mirror_mc.read_samples(tmp_path, range(1, 4))


def test_sigma_of_the_copy_error_by_hand():
    print("copy errors of +2% and -2% in turn, by hand", flush=True)
    copies = np.array([64.0 * (1 + 0.02 * (-1) ** index) for index in range(100)])
    errors = mirror_mc.copy_errors(copies)
    assert np.std(errors, ddof=1) == pytest.approx(0.02 * math.sqrt(100 / 99), rel=1e-9)


def test_model_sigma_by_hand(kit):
    print("the model's copy sigma of the record's shape at 64 nA, tt, 27 C, by hand", flush=True)
    # U_T = 25.865 mV, IC = 64 / (800 x 0.06) = 1.333, gm/ID factor 2 / (1 + sqrt(6.333)) = 0.56874
    vt = 3.9 / math.sqrt(6.0) * 0.56874 / (1.3 * 25.865)
    one = math.sqrt(vt ** 2 + (0.005 / math.sqrt(6.0)) ** 2 + (0.004 / 0.6) ** 2 + 0.0002 ** 2)
    assert mirror_mc.model_sigma(mirror_mc.SHAPES["record"], kit) == pytest.approx(math.sqrt(2) * one, rel=1e-4)


@pytest.mark.parametrize("model,within", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_the_model_is_judged_within_fifteen_percent(model, within):
    print(f"model {model} against a simulated sigma of 1", flush=True)
    difference, found = mirror_mc.judge(1.0, model)
    assert difference == pytest.approx(model - 1.0) and found is within


@pytest.mark.parametrize("simulated", [0.0, math.nan])
def test_a_simulated_sigma_that_is_not_positive_fails(simulated):
    print(f"simulated sigma {simulated}", flush=True)
    with pytest.raises(PostError, match="not a positive number"):
        mirror_mc.judge(simulated, 1.0)


def test_the_worst_shape_in_both_orders():
    print("shapes 5% and -10% off, in both orders", flush=True)
    assert mirror_mc.worst({"record": 0.05, "stack": -0.10}) == ("stack", -0.10)
    assert mirror_mc.worst({"stack": -0.10, "record": 0.05}) == ("stack", -0.10)
    assert mirror_mc.worst({"stack": 0.02, "record": -0.05}) == ("record", -0.05)
    with pytest.raises(PostError, match="no shape"):
        mirror_mc.worst({})


def spread(model_sigma, scale, count=20):
    """Copy currents whose error sigma is scale times the model's."""
    steps = np.linspace(-1.0, 1.0, count)
    steps /= np.std(steps, ddof=1)
    return mirror_mc.CURRENT_NA * (1.0 + scale * model_sigma * steps)


@pytest.mark.parametrize("scale,status", [(1.0, 0), (1.0 / 0.84, 1)])
def test_the_command_judges_runs_already_made(kit, tmp_path, capsys, scale, status):
    print(f"runs whose sigma is {scale:.3f} times the model's", flush=True)
    for name, shape in mirror_mc.SHAPES.items():
        write_shape(tmp_path / name, spread(mirror_mc.model_sigma(shape, kit), scale))
    assert mirror_mc.main(["--out", str(tmp_path), "--samples", "20", "--no-run"]) == status
    out = capsys.readouterr()
    assert "record_sigma_pct = " in out.out and "model_difference_max_pct = " in out.out
    if status:
        assert "more than 15% from ngspice for record, stack" in out.err


def test_a_sample_out_of_iterations_fails_and_names_the_limits(kit, tmp_path, monkeypatch):
    print("a fake ngspice whose operating point runs out of iterations", flush=True)
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'Error: iteration limit reached'\nexit 1\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    with pytest.raises(SimulationError, match=r"itl1=100, itl2=50"):
        mirror_mc.sample(tmp_path / "run", mirror_mc.SHAPES["record"], 1, kit, lambda text: None)
