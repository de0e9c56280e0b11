"""Kernels bench post script tests."""

import math

import numpy as np
import pytest

from topkern import kernel
from topkern.kernel_bench import (COLUMNS, STEP_NA, TAGS, kernel_snr_db, kernels, model_outputs, network,
                                  read_calibration, read_sweep, read_taps, snr_floor, tap_differences)
from topkern.post import PostError, main

CALIBRATION = {
    "k1": (0.496, 0.9, 1.0, 12.1, 1),
    "k2": (0.449, 1.1, 0.6, 20.8, 1),
    "k3": (0.496, 1.3, 0.8, 25.3, 1),
    "k4": (0.449, 1.5, 0.8, 42.7, 1),
    "k1p": (0.496, 0.9, 0.5, 12.1, 0),
}
PIXEL_NA = {"k1": 350.0, "k2": 330.0, "k3": 320.0, "k4": 310.0, "k1p": 600.0}
GRID = np.arange(13) * 0.25


def calibration_text(drop=None):
    lines = []
    for tag, (lam, omega, c, ib, neg3) in CALIBRATION.items():
        lines += [f"[kernel.{tag}]", f"lambda = {lam}", f"omega = {omega}", f"c = {c}",
                  "ir_ref_na = 33.0", "i1_ref_na = 60.8", "i2_ref_na = 21.7", "i3_ref_na = 15.3",
                  f"ib_ref_na = {ib}", f"neg3 = {neg3}", ""]
    return "\n".join(line for line in lines if line != drop)


def model(tag):
    lam, omega, c, ib, _ = CALIBRATION[tag]
    coef, inverse = network({"lambda": lam, "omega": omega, "c": c})
    return coef, model_outputs(inverse, ib)


def states(tag):
    """Outputs in nA at t = 1, 2 and 3, taken from the model."""
    return {t: outputs.copy() for t, outputs in model(tag)[1].items()}


def write_sweep(path, outputs, pixel_na, grid=GRID):
    """A wrdata file whose outputs ramp to the t = 1 state, then move between the three states."""
    knots = [0.0, 1.0, 2.0, 3.0]
    lines = []
    for t in grid:
        row = [t]
        for pixel in range(kernel.PIXELS):
            levels = [0.0] + [outputs[point][pixel] for point in (1.0, 2.0, 3.0)]
            row.append(np.interp(t, knots, levels) * 1e-9)
        row.append(-kernel.PIXELS * pixel_na * 1e-9 * min(t, 1.0))
        lines.append("".join(f" {t:.8e} {value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def bench(tmp_path):
    """A bench folder with every kernel at its model, and its calibration file."""
    (tmp_path / "calibration.toml").write_text(calibration_text())
    runs = {tag: states(tag) for tag in TAGS}
    for tag in TAGS:
        write_sweep(tmp_path / f"kernels_{tag}.txt", runs[tag], PIXEL_NA[tag])
    return tmp_path, runs


def rewrite(folder, tag, outputs, pixel_na=None):
    write_sweep(folder / f"kernels_{tag}.txt", outputs, PIXEL_NA[tag] if pixel_na is None else pixel_na)


def with_kernel(tag, gain):
    """States whose measured kernel is the ideal one times the gain."""
    coef, _ = model(tag)
    outputs = states(tag)
    outputs[2.0] = outputs[1.0] + STEP_NA * gain * kernel.ideal_kernel(coef)
    return outputs


def test_snr_by_hand():
    print("y = 1.1 h on a two-tap kernel", flush=True)
    ideal = np.array([3.0, 4.0])
    assert kernel_snr_db(1.1 * ideal, ideal) == pytest.approx(20.0, abs=1e-9)
    assert kernel_snr_db(ideal + [0.0, 0.5], ideal) == pytest.approx(20.0, abs=1e-9)
    with pytest.raises(PostError, match="equals the ideal"):
        kernel_snr_db(ideal, ideal)


def test_model_row_gives_every_figure(bench):
    print("every kernel at its model", flush=True)
    folder, _ = bench
    figures = kernels(folder, folder / "calibration.toml")
    names = [f"snr{suffix}_db" for suffix in ("1", "2", "3", "4", "1p")]
    assert list(figures)[:5] == names
    for name in names:
        assert figures[name] > 39.0
    assert "snr1_ok" not in figures
    for tag in TAGS:
        assert figures[f"static_error_{tag}_pct"] == pytest.approx(0.0, abs=1e-4)
        assert figures[f"ipix_{tag}_na"] == pytest.approx(PIXEL_NA[tag])
    assert figures["ipix_max_na"] == pytest.approx(350.0)
    taps = [name for name in figures if name.startswith("tap")]
    assert len(taps) == 64 and taps[0] == "tap1_00" and taps[-1] == "tap4_15"
    _, inverse = network({"lambda": 0.496, "omega": 0.9, "c": 1.0})
    assert figures["tap1_08"] == pytest.approx(inverse[8, 8], rel=1e-6)


def test_kernel_at_1_1_times_ideal_gives_20_db(bench):
    print("kernel 1 measured at 1.1 h through the sweep file", flush=True)
    folder, _ = bench
    rewrite(folder, "k1", with_kernel("k1", 1.1))
    figures = kernels(folder, folder / "calibration.toml")
    assert figures["snr1_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["snr2_db"] > 39.0


@pytest.mark.parametrize("error,ok", [(0.0999, 1), (0.1001, 0)])
def test_snr_ok_just_past_the_floor(bench, error, ok):
    snr = -20.0 * math.log10(error)
    print(f"kernel 1 at {snr:.4f} dB against a 20 dB floor", flush=True)
    folder, _ = bench
    rewrite(folder, "k1", with_kernel("k1", 1.0 + error))
    figures = kernels(folder, folder / "calibration.toml", floor_text="20")
    assert figures["snr1_db"] == pytest.approx(snr, abs=1e-4)
    assert figures["snr1_ok"] == ok


def test_garbled_floor_fails(bench):
    print("garbled SIGNOFF_SNR_FLOOR_DB", flush=True)
    folder, _ = bench
    assert snr_floor(" 24 ") == 24.0
    for text in ("twenty", "", "nan"):
        with pytest.raises(PostError, match="SIGNOFF_SNR_FLOOR_DB"):
            kernels(folder, folder / "calibration.toml", floor_text=text)


@pytest.mark.parametrize("k2,k3", [(420.0, 380.0), (380.0, 420.0)])
def test_largest_pixel_current_in_both_orders(bench, k2, k3):
    print(f"kernel 2 at {k2:g} nA and kernel 3 at {k3:g} nA per pixel", flush=True)
    folder, runs = bench
    rewrite(folder, "k2", runs["k2"], k2)
    rewrite(folder, "k3", runs["k3"], k3)
    figures = kernels(folder, folder / "calibration.toml")
    assert figures["ipix_max_na"] == pytest.approx(max(k2, k3))
    assert figures["ipix_k2_na"] == pytest.approx(k2)
    assert figures["ipix_k3_na"] == pytest.approx(k3)
    assert figures["ipix_k1p_na"] == pytest.approx(600.0)


def test_static_error_at_the_background(bench):
    print("output 3 of kernel 4 5% high at t = 1", flush=True)
    folder, runs = bench
    outputs = runs["k4"]
    outputs[1.0][3] *= 1.05
    rewrite(folder, "k4", outputs)
    figures = kernels(folder, folder / "calibration.toml")
    assert figures["static_error_k4_pct"] == pytest.approx(5.0, abs=1e-4)
    assert figures["static_error_k3_pct"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("t", [1.0, 2.0, 3.0])
@pytest.mark.parametrize("factor,worst", [(2.01, 2.01), (1.99, 1.99), (0.49, 1 / 0.49), (0.51, 1 / 0.51)])
def test_state_factor_of_an_output(bench, t, factor, worst):
    print(f"output 5 of kernel 2 at {factor} times the model at t = {t:g}", flush=True)
    folder, runs = bench
    outputs = runs["k2"]
    outputs[t][5] *= factor
    rewrite(folder, "k2", outputs)
    figures = kernels(folder, folder / "calibration.toml")
    assert figures["state_factor_max"] == pytest.approx(worst, rel=1e-6)
    assert (figures["state_factor_max"] > 2.0) == (factor in (2.01, 0.49))


@pytest.mark.parametrize("first,second", [(1.3, 0.6), (0.6, 1.3)])
def test_state_factor_is_the_worst_of_all_kernels(bench, first, second):
    print(f"kernel 1 off by {first}, kernel 3 by {second}", flush=True)
    folder, runs = bench
    for tag, factor in (("k1", first), ("k3", second)):
        outputs = runs[tag]
        outputs[2.0][7] *= factor
        rewrite(folder, tag, outputs)
    figures = kernels(folder, folder / "calibration.toml")
    assert figures["state_factor_max"] == pytest.approx(1 / 0.6, rel=1e-6)


@pytest.mark.parametrize("value", [0.0, -2.0, 0.5e-3])
def test_output_that_is_off_gives_a_large_factor(bench, value):
    print(f"output 0 of the plus-sign kernel at {value} nA", flush=True)
    folder, runs = bench
    outputs = runs["k1p"]
    expected = outputs[3.0][0]
    outputs[3.0][0] = value
    rewrite(folder, "k1p", outputs)
    figures = kernels(folder, folder / "calibration.toml")

    # Count an output at or below 1 pA as 1 pA
    assert figures["state_factor_max"] == pytest.approx(expected / 1e-3, rel=1e-6)


def test_missing_or_empty_file_fails(bench):
    print("missing and empty sweep files", flush=True)
    folder, _ = bench
    (folder / "kernels_k3.txt").unlink()
    with pytest.raises(PostError, match="kernels_k3.txt was not written"):
        kernels(folder, folder / "calibration.toml")
    (folder / "kernels_k3.txt").write_text("\n")
    with pytest.raises(PostError, match="kernels_k3.txt holds no rows"):
        kernels(folder, folder / "calibration.toml")


def test_garbled_row_fails(bench):
    print("a short row, a word and a nan in the sweep file", flush=True)
    folder, _ = bench
    path = folder / "kernels_k1.txt"
    lines = path.read_text().splitlines()
    assert len(lines[0].split()) == COLUMNS
    short = lines.copy()
    short[4] = " ".join(short[4].split()[:-1])
    path.write_text("\n".join(short))
    with pytest.raises(PostError, match=rf"kernels_k1.txt:5: {COLUMNS - 1} numbers where {COLUMNS}"):
        read_sweep(path)
    for word, message in (("oops", "is not a number"), ("nan", "is not a finite number")):
        garbled = lines.copy()
        fields = garbled[7].split()
        fields[9] = word
        garbled[7] = " ".join(fields)
        path.write_text("\n".join(garbled))
        with pytest.raises(PostError, match=rf"kernels_k1.txt:8: '{word}' {message}"):
            kernels(folder, folder / "calibration.toml")


@pytest.mark.parametrize("t", [1.0, 2.0, 3.0])
def test_missing_point_fails(bench, t):
    print(f"sweep of kernel 4 without t = {t:g}", flush=True)
    folder, runs = bench
    grid = np.where(np.isclose(GRID, t), t + 2e-6, GRID)
    write_sweep(folder / "kernels_k4.txt", runs["k4"], PIXEL_NA["k4"], grid)
    with pytest.raises(PostError, match=rf"kernels_k4.txt has no point at t = {t:g}"):
        kernels(folder, folder / "calibration.toml")


def test_point_within_tolerance_is_found(bench):
    print("sweep points 0.5 uV off the integers", flush=True)
    folder, runs = bench
    write_sweep(folder / "kernels_k4.txt", runs["k4"], PIXEL_NA["k4"], GRID + 5e-7)
    kernels(folder, folder / "calibration.toml")


def test_missing_calibration_fails(bench):
    print("missing file, table and key in the calibration", flush=True)
    folder, _ = bench
    path = folder / "calibration.toml"
    path.write_text(calibration_text(drop="ib_ref_na = 42.7"))
    with pytest.raises(PostError, match=r"\[kernel.k4\] has no ib_ref_na"):
        kernels(folder, path)
    path.write_text(calibration_text().replace("[kernel.k1p]", "[kernel.k5]"))
    with pytest.raises(PostError, match=r"has no \[kernel.k1p\] table"):
        read_calibration(path)
    path.write_text(calibration_text().replace("c = 0.6", 'c = "0.6"'))
    with pytest.raises(PostError, match=r"c of \[kernel.k2\] is '0.6', not a number"):
        read_calibration(path)
    path.write_text("[kernel.k1\n")
    with pytest.raises(PostError, match="cannot be read"):
        read_calibration(path)
    path.unlink()
    with pytest.raises(PostError, match="calibration.toml is missing"):
        read_calibration(path)


def test_main_prints_figures_and_fails_cleanly(bench, monkeypatch, capsys):
    print("python -m topkern.post kernels on a model row and a broken one", flush=True)
    folder, _ = bench
    (folder / "design").mkdir()
    (folder / "calibration.toml").rename(folder / "design" / "calibration.toml")
    monkeypatch.chdir(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_SNR_FLOOR_DB", "20")
    assert main(["kernels"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert "snr1_ok = 1" in lines
    assert any(line.startswith("ipix_max_na = 350") for line in lines)
    assert len(lines) == 5 + 1 + 1 + 5 + 5 + 1 + 64

    monkeypatch.setenv("SIGNOFF_SNR_FLOOR_DB", "24 dB")
    assert main(["kernels"]) == 1
    assert "SIGNOFF_SNR_FLOOR_DB" in capsys.readouterr().err

    monkeypatch.delenv("SIGNOFF_SNR_FLOOR_DB")
    (folder / "kernels_k2.txt").unlink()
    assert main(["kernels"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "topkern.post kernels:" in captured.err and "kernels_k2.txt" in captured.err
    assert main(["kernel"]) == 2
    assert "engine_op|engine_op_dense|kernels" in capsys.readouterr().err


def write_taps(path, taps, extra=""):
    lines = ["kernels: ngspice row_k1.sp", "snr1_db = 39.1"]
    lines += [f"tap1_{n:02d} = {value}" for n, value in enumerate(taps)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


TAPS = [0.01 * (n + 1) for n in range(16)]


@pytest.mark.parametrize("order", ["extracted first", "schematic first"])
def test_tap_differences_pick_the_largest(tmp_path, order):
    print(f"tap differences, {order}", flush=True)
    moved = list(TAPS)
    moved[3] *= 2.0          # 6.02 dB, the largest
    moved[9] *= 1.5          # 3.52 dB
    a = write_taps(tmp_path / "a.log", moved)
    b = write_taps(tmp_path / "b.log", TAPS)
    first, second = (a, b) if order == "extracted first" else (b, a)
    db, pixel, x, y = tap_differences(first, second)["1"]
    assert pixel == 3
    assert abs(db) == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    assert (db > 0) == (order == "extracted first")


def test_tap_that_changes_sign_is_infinite(tmp_path):
    print("a tap of the other sign", flush=True)
    flipped = list(TAPS)
    flipped[12] = -flipped[12]
    worst = tap_differences(write_taps(tmp_path / "a.log", flipped), write_taps(tmp_path / "b.log", TAPS))
    assert worst["1"][1] == 12 and math.isinf(worst["1"][0])


@pytest.mark.parametrize("case,message", [
    ("missing", "does not exist"),
    ("short", "kernel 1 has taps for 15 of 16 pixels"),
    ("garbled", "cannot read 'tap1_16 = open'"),
    ("empty", "holds no kernel taps"),
])
def test_taps_of_a_bad_log_are_refused(tmp_path, case, message):
    print(f"taps from a {case} log", flush=True)
    path = tmp_path / "a.log"
    if case == "short":
        write_taps(path, TAPS[:15])
    elif case == "garbled":
        write_taps(path, TAPS, "tap1_16 = open\n")
    elif case == "empty":
        path.write_text("snr1_db = 39.1\n")
    with pytest.raises(PostError, match=message):
        read_taps(path)
