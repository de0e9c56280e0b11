"""Bench parameter tests."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from topkern import benches, kernel
from topkern.cells import engine
from topkern.kernel_bench import network, read_calibration

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def include():
    return benches.engine_op_include(engine.describe(ROOT / "design" / "engine.toml"),
                                     calibration=ROOT / "design" / "calibration.toml")


def test_default_is_kernel_1_of_the_table(include):
    print("kernel=0 holds kernel 1 of the architecture's table", flush=True)
    assert ".param kernel=0\n" in include
    for text in ("ir_ref_k0=34.9325n", "i1_ref_k0=64.3807n", "ib_ref_k0=8.3000n", "iin_k0=97.7901n"):
        assert text in include
    assert ".param ir_ref={kernel==1 ? ir_ref_k1 :" in include and ": ir_ref_k0}" in include
    assert include == (ROOT / "design" / "engine_op.inc").read_text()


def test_calibrated_kernel_at_the_smallest_ipe():
    print("each calibrated kernel at its row's smallest IPE", flush=True)
    for tag, entry in read_calibration(ROOT / "design" / "calibration.toml", benches.CALIBRATED).items():
        point = benches.calibrated_point(entry)
        _, inverse = network(entry)
        ipe = inverse @ np.full(kernel.PIXELS, kernel.BACKGROUND_NA + entry["ib_ref_na"])
        assert point["ipe"] == pytest.approx(ipe.min())

        # Mirror-image pixels tie, and the lower one is taken
        assert point["pixel"] < kernel.PIXELS // 2
        n = point["pixel"]
        pull = sum(entry["i1_ref_na"] / entry["ir_ref_na"] * ipe[m] for m in (n - 1, n + 1) if 0 <= m < kernel.PIXELS)
        pull -= sum(entry["i2_ref_na"] / entry["ir_ref_na"] * ipe[m] for m in (n - 2, n + 2) if 0 <= m < kernel.PIXELS)
        assert point["iin"] == pytest.approx(kernel.BACKGROUND_NA + pull), tag


@pytest.mark.parametrize("chosen", [None, 3])
def test_ngspice_takes_the_last_kernel_parameter(tmp_path, include, chosen):
    print(f"kernel parameter after the include: {chosen or 'none'}, as signoff sim --at writes it", flush=True)
    (tmp_path / "engine_op.inc").write_text(include)
    lines = ["* kernel selection", ".include engine_op.inc", "iref 0 a {ir_ref}", "rref a 0 1e9",
             ".control", "op", "print v(a)", ".endc"]
    if chosen is not None:
        lines.append(f".param kernel={chosen}")
    (tmp_path / "select.sp").write_text("\n".join(lines + [".end", ""]))
    run = subprocess.run(["ngspice", "-b", "select.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    value = float(next(line for line in run.stdout.splitlines() if line.strip().startswith("v(a)")).split("=")[1])
    expected = benches.kernel_points(ROOT / "design" / "calibration.toml")[chosen or 0]["ir_ref"]
    assert value == pytest.approx(expected, rel=1e-4)


def test_dense_points_carry_the_record_engines_currents():
    print("core references of an engine whose MR is twice and M1 three times the record's width", flush=True)
    record_cell = engine.describe(engine.RECORD)

    class Wider:
        name = "wider"

        def device(self, name):
            factor = {"MR": 2.0, "M1": 3.0}.get(name, 1.0)
            device = record_cell.device(name)
            return type("Sized", (), {"w": device.w * factor})()

    points = {0: {"ir_ref": 30.0, "i1_ref": 60.0, "i2_ref": 20.0, "i3_ref": 10.0, "ib_ref": 8.0, "iin": 90.0,
                  "ipe": 30.0}}
    scaled, widths = benches.scaled_points(points, Wider(), record_cell)
    assert widths == {"MR": 2.0, "M1": 3.0, "M2": 1.0, "M3": 1.0}

    # By hand: each reference over its device's width ratio, the rest as they were
    assert scaled[0] == {"ir_ref": 15.0, "i1_ref": 20.0, "i2_ref": 20.0, "i3_ref": 10.0, "ib_ref": 8.0,
                         "iin": 90.0, "ipe": 30.0}


def test_dense_deck_replaces_the_include_and_the_engine():
    print("the dense engine's deck from benches/engine_op.sp", flush=True)
    text = (ROOT / "benches" / "engine_op.sp").read_text()
    deck = benches.engine_op_dense_deck(text)
    assert ".include $ROOT/build/design/engine_op_dense.inc" in deck
    assert "vdde vss gabor_engine_dense\n" in deck and "vdde vss gabor_engine\n" not in deck
    assert deck.count("\n") == text.count("\n") + 1


@pytest.mark.parametrize("missing", [".include $ROOT/design/engine_op.inc", "xdut "])
def test_dense_deck_refuses_a_deck_without_its_lines(missing):
    print(f"a deck without its {missing.strip()} line", flush=True)
    text = (ROOT / "benches" / "engine_op.sp").read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith(missing))
    with pytest.raises(ValueError, match="no single"):
        benches.engine_op_dense_deck(garbled)
