"""Bias share."""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from topkern import bias_share, mismatch
from topkern.kernel_bench import read_calibration

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bias_share"
CELLS = ROOT / "cells"


@pytest.fixture(scope="module")
def entry():
    return read_calibration(ROOT / bias_share.CALIBRATION, ("k1",))["k1"]


def share_record(total, quantities=bias_share.QUANTITIES):
    return {"total": total, "quantities": {q: {"share": total / len(quantities)} for q in quantities}}


def write_json(path, data):
    path.write_text(json.dumps(data))
    return path


def jacobian_folder(folder):
    """A Jacobian run whose every sweep is the nominal one."""
    folder.mkdir()
    names = ["nominal.txt"] + [bias_share.sweep_name(q, sign * multiple)
                               for q in (*bias_share.QUANTITIES, bias_share.COMMON)
                               for multiple in bias_share.STEPS for sign in (1, -1)]
    for name in names:
        shutil.copy(CASES / "sweep.txt", folder / name)
    shutil.copy(CASES / "row_lines.txt", folder / "lines.txt")
    engines = {q: 0 if q == "vs" else 16 for q in bias_share.QUANTITIES}
    write_json(folder / "jacobian.json", {"step_v": 1e-3, "common_step_v": 5e-3, "engines": engines})
    return folder


# Bound


@pytest.mark.parametrize("total,passed", [(0.00101, False), (0.00099, True), (0.0010, True)])
def test_bound_just_past_its_limit(tmp_path, total, passed):
    print(f"a kernel-1 share of {total:g} against {bias_share.BOUND:g}", flush=True)
    assert bias_share.passes(total) is passed
    found, ok = bias_share.judge(write_json(tmp_path / "share.json", share_record(total)))
    assert found == total and ok is passed


@pytest.mark.parametrize("total", [float("nan"), "0.0009", True, None])
def test_a_share_that_is_not_a_number_fails(tmp_path, total):
    print(f"a share of {total!r}", flush=True)
    with pytest.raises(bias_share.ShareError, match="not a number"):
        bias_share.judge(write_json(tmp_path / "share.json", share_record(0.0005) | {"total": total}))


def test_a_missing_share_file_fails_with_its_name(tmp_path):
    print("a share.json that was never written", flush=True)
    with pytest.raises(bias_share.ShareError, match="nothing.json is missing"):
        bias_share.judge(tmp_path / "nothing.json")


def test_a_garbled_share_file_fails_with_its_name():
    print("a share.json cut off in its quantities", flush=True)
    with pytest.raises(bias_share.ShareError, match="share_garbled.json cannot be read"):
        bias_share.judge(CASES / "share_garbled.json")


def test_a_share_file_without_a_quantity_fails(tmp_path):
    print("a share.json without vcp", flush=True)
    quantities = [q for q in bias_share.QUANTITIES if q != "vcp"]
    with pytest.raises(bias_share.ShareError, match="lacks the quantity vcp"):
        bias_share.judge(write_json(tmp_path / "share.json", share_record(0.0005, quantities)))


@pytest.mark.parametrize("totals", [{"tt": 0.00080, "ss_hot": 0.00095, "ff_cold": 0.00070},
                                    {"ff_cold": 0.00070, "ss_hot": 0.00095, "tt": 0.00080},
                                    {"ss_hot": 0.00095, "tt": 0.00080, "ff_cold": 0.00070}])
def test_the_worst_corner_in_any_order(totals):
    print(f"worst corner of {totals}", flush=True)
    assert bias_share.worst(totals) == ("ss_hot", 0.00095)


def test_no_corner_to_judge_fails():
    print("worst corner of none", flush=True)
    with pytest.raises(bias_share.ShareError, match="no share to judge"):
        bias_share.worst({})


@pytest.mark.parametrize("shares", [{"v1": 2e-4, "v2": 4e-4}, {"v2": 4e-4, "v1": 2e-4}])
def test_the_dominant_quantity_in_both_orders(shares):
    print(f"dominant quantity of {shares}", flush=True)
    assert bias_share.dominant(shares) == "v2"
    assert bias_share.largest(shares) == "v2"


def test_no_quantity_to_rank_fails():
    print("dominant quantity and largest effect of nothing", flush=True)
    with pytest.raises(bias_share.ShareError):
        bias_share.dominant({})
    with pytest.raises(bias_share.ShareError):
        bias_share.largest({})


# Simulation outputs


def test_line_voltages_are_read():
    print("lines of gabor_bias alone", flush=True)
    lines = bias_share.read_lines(CASES / "lines.txt")
    assert list(lines) == list(bias_share.QUANTITIES)
    assert lines["v2"] == pytest.approx(0.491298)


@pytest.mark.parametrize("name,message", [("missing.txt", "missing.txt was not written by the run"),
                                          ("lines_garbled.txt", "lines_garbled.txt:3: cannot read"),
                                          ("lines_without_vs.txt", "lines_without_vs.txt lacks the line vs")])
def test_a_missing_or_garbled_line_output_fails_with_its_name(name, message):
    print(f"lines of gabor_bias alone from {name}", flush=True)
    with pytest.raises(bias_share.ShareError, match=message):
        bias_share.read_lines(CASES / name)


def test_a_jacobian_run_is_read(tmp_path, entry):
    print("a Jacobian run of identical sweeps", flush=True)
    runs = bias_share.read_jacobian(jacobian_folder(tmp_path / "jacobian"), "k1", entry)
    assert runs["jacobian"].shape == (16, len(bias_share.QUANTITIES))
    assert not runs["jacobian"].any()
    assert runs["lines"]["v2"] > 0.3 and runs["engines"]["vs"] == 0


def test_a_missing_sweep_fails_with_its_name(tmp_path, entry):
    print("a Jacobian run without the common sweep at minus two steps", flush=True)
    folder = jacobian_folder(tmp_path / "jacobian")
    (folder / "sweep_common_minus2.txt").unlink()
    with pytest.raises(bias_share.PostError, match="sweep_common_minus2.txt was not written"):
        bias_share.read_jacobian(folder, "k1", entry)


def test_a_garbled_sweep_fails_with_its_name(tmp_path, entry):
    print("a Jacobian run with a sweep cut off mid-line", flush=True)
    folder = jacobian_folder(tmp_path / "jacobian")
    text = (folder / "sweep_v2_plus1.txt").read_text()
    (folder / "sweep_v2_plus1.txt").write_text(text[:len(text) // 2])
    with pytest.raises(bias_share.PostError, match="sweep_v2_plus1.txt"):
        bias_share.read_jacobian(folder, "k1", entry)


def test_a_jacobian_run_without_its_record_fails(tmp_path, entry):
    print("a Jacobian run without jacobian.json, and one without its common step", flush=True)
    folder = jacobian_folder(tmp_path / "jacobian")
    record = json.loads((folder / "jacobian.json").read_text())
    write_json(folder / "jacobian.json", {key: value for key, value in record.items() if key != "common_step_v"})
    with pytest.raises(bias_share.ShareError, match="holds no steps"):
        bias_share.read_jacobian(folder, "k1", entry)
    (folder / "jacobian.json").unlink()
    with pytest.raises(bias_share.ShareError, match="jacobian.json is missing"):
        bias_share.read_jacobian(folder, "k1", entry)


def test_a_line_file_without_the_background_point_fails(tmp_path):
    print("row lines without the point at t = 1", flush=True)
    rows = (CASES / "row_lines.txt").read_text().splitlines()
    path = tmp_path / "lines.txt"
    path.write_text("\n".join(rows[1:]) + "\n")
    with pytest.raises(bias_share.ShareError, match="lines.txt has no point at t = 1"):
        bias_share.background(path, bias_share.LINE_VECTORS.split())


# Loads and state


@pytest.mark.parametrize("offset,passed", [(0.099e-3, True), (0.101e-3, False)])
@pytest.mark.parametrize("order", [("v1", "v3"), ("v3", "v1")])
def test_fixed_loads_just_past_their_agreement(offset, passed, order):
    print(f"gabor_bias alone {offset * 1e3:g} mV off the row on v3, {order} first", flush=True)
    row = bias_share.read_lines(CASES / "lines.txt")
    alone = dict(row)
    alone["v3"] += offset
    alone["v1"] -= offset / 2
    alone = {q: alone[q] for q in (*order, *[q for q in bias_share.QUANTITIES if q not in order])}
    if passed:
        assert bias_share.load_check(alone, row) == ("v3", pytest.approx(offset))
    else:
        with pytest.raises(bias_share.ShareError, match="sets v3 \\+0.1010 mV"):
            bias_share.load_check(alone, row)


@pytest.mark.parametrize("offset,far", [(0.0999, []), (-0.1001, ["vc"])])
def test_a_seed_just_past_the_state_window(offset, far):
    print(f"a seed with vc {offset * 1e3:+g} mV from nominal", flush=True)
    nominal = bias_share.read_lines(CASES / "lines.txt")
    lines = dict(nominal, vc=nominal["vc"] + offset)
    assert bias_share.far_lines(lines, nominal) == far


# Arithmetic


def test_lines_that_only_follow_vs_go_to_vs():
    print("four lines that follow vs exactly, and vb on its own", flush=True)
    generator = np.random.default_rng(1)
    jacobian = generator.normal(size=(16, len(bias_share.QUANTITIES)))
    common = generator.normal(0.0, 1e-2, 400)
    common -= common.mean()
    alone = generator.normal(0.0, 1e-3, 400)
    alone -= alone.mean()
    alone -= common * (alone @ common) / (common @ common)
    samples = np.zeros((400, len(bias_share.QUANTITIES)))
    for index, q in enumerate(bias_share.QUANTITIES):
        if q in bias_share.CORE_LINES:
            samples[:, index] = 1.1 * common
        elif q == "vs":
            samples[:, index] = common
        elif q == "vb":
            samples[:, index] = alone
    covariance = np.cov(samples, rowvar=False)
    ideal_taps = np.ones(16)
    shares, remainder, follows = bias_share.split_shares(jacobian, covariance, ideal_taps)
    total, _ = bias_share.share(jacobian, covariance, ideal_taps)
    assert float(np.sum(shares)) + remainder == pytest.approx(total)
    assert remainder == pytest.approx(0.0, abs=1e-12 * total)
    for index, q in enumerate(bias_share.QUANTITIES):
        if q in bias_share.CORE_LINES:
            assert follows[index] == pytest.approx(1.1) and shares[index] == pytest.approx(0.0, abs=1e-12 * total)
    vb = bias_share.QUANTITIES.index("vb")
    assert shares[vb] == pytest.approx(np.sum(jacobian[:, vb] ** 2) * covariance[vb, vb] / 16, rel=1e-6)


def test_independent_lines_keep_their_own_shares():
    print("independent lines: the split gives each line its sensitivity times its variance", flush=True)
    generator = np.random.default_rng(2)
    jacobian = generator.normal(size=(16, len(bias_share.QUANTITIES)))
    covariance = np.diag(np.linspace(1.0, 2.0, len(bias_share.QUANTITIES)) * 1e-6)
    shares, remainder, _ = bias_share.split_shares(jacobian, covariance, np.ones(16))
    _, diagonal = bias_share.share(jacobian, covariance, np.ones(16))
    assert shares == pytest.approx(diagonal)
    assert remainder == pytest.approx(0.0, abs=1e-15)


def test_a_vs_that_does_not_vary_fails():
    print("seeds in which vs never moves", flush=True)
    with pytest.raises(bias_share.ShareError, match="vs does not vary"):
        bias_share.split_shares(np.ones((16, 8)), np.diag([1.0] * 7 + [0.0]), np.ones(16))


def test_the_common_column_replaces_the_sum_of_the_core_columns():
    print("core columns moved equally onto a measured common column", flush=True)
    generator = np.random.default_rng(3)
    jacobian = generator.normal(size=(16, len(bias_share.QUANTITIES)))
    common = generator.normal(size=16) * 1e-2
    corrected = bias_share.common_corrected(jacobian, common)
    core = [bias_share.QUANTITIES.index(q) for q in bias_share.CORE_LINES]
    assert corrected[:, core].sum(axis=1) == pytest.approx(common)
    assert corrected[:, core[0]] - corrected[:, core[1]] == pytest.approx(jacobian[:, core[0]] - jacobian[:, core[1]])
    rest = [index for index in range(len(bias_share.QUANTITIES)) if index not in core]
    assert np.array_equal(corrected[:, rest], jacobian[:, rest])


def test_mismatch_reads_the_written_share(tmp_path, entry):
    print("topkern.mismatch reads the share file that the run writes", flush=True)
    found = {"total": 8e-4, "dominant": "v2",
             "quantities": {q: {"share": 1e-4 * (index + 1)} for index, q in enumerate(bias_share.QUANTITIES)}}
    paths = bias_share.write_results({("tt", "k1"): found}, tmp_path, run_commit="abc1234")
    assert paths[("tt", "k1")] == tmp_path / "tt" / "k1" / "share.json"
    shares = mismatch.read_share(mismatch.SHARE_PATH.replace("build/bias_share", str(tmp_path)).format(
        corner="tt", kernel="k1"))
    assert shares["v2"] == pytest.approx(3e-4)
    assert bias_share.judge(paths[("tt", "k1")]) == (8e-4, True)


# Cross-check


def moves(line_row, line_alone):
    row = {q: 0.0 for q in bias_share.QUANTITIES}
    alone = dict(row)
    row["v2"], alone["v2"] = line_row, line_alone
    return row, alone


@pytest.mark.parametrize("energy,passed", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_cross_check_of_the_energy_just_past_its_agreement(energy, passed):
    print(f"cross-check with the energy of the measured change {energy:g} times the prediction", flush=True)
    generator = np.random.default_rng(4)
    target = np.abs(generator.normal(size=16))
    predicted = generator.normal(size=16) * 1e-3
    row, alone = moves(1e-3, 1e-3)
    found = bias_share.cross_figures(np.sqrt(energy) * predicted, predicted, row, alone, "v2", target, target * 1.01)
    assert found["energy_ratio"] == pytest.approx(energy)
    assert abs(found["projection_ratio"] - 1.0) < 0.2 and abs(found["error_change_ratio"] - 1.0) < 0.2
    assert found["passes"] is passed


def test_cross_check_of_the_wrong_sign_fails():
    print("cross-check with the measured change against the prediction", flush=True)
    target = np.linspace(0.1, 1.0, 16)
    predicted = np.sin(np.arange(16)) * 1e-3
    row, alone = moves(1e-3, 1e-3)
    found = bias_share.cross_figures(-predicted, predicted, row, alone, "v2", target, target * 1.01)
    assert found["energy_ratio"] == pytest.approx(1.0)
    assert found["projection_ratio"] == pytest.approx(-1.0)
    assert found["passes"] is False


@pytest.mark.parametrize("ratio,passed", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_cross_check_of_the_error_change_just_past_its_agreement(ratio, passed):
    print(f"cross-check with the error energy moving {ratio:g} times the prediction", flush=True)
    predicted = np.zeros(16)
    predicted[0] = 1e-3
    across = np.zeros(16)
    across[1] = 1e-3
    target = np.linspace(0.5, 1.0, 16)
    nominal = target + 10.0 * across

    # Add a part across the prediction along the nominal error, so that only the error energy's change moves
    square, linear = across @ across, 2.0 * (nominal - target) @ across
    size = (-linear + np.sqrt(linear ** 2 + 4.0 * square * (ratio - 1.0) * (predicted @ predicted))) / (2.0 * square)
    row, alone = moves(1e-3, 1e-3)
    found = bias_share.cross_figures(predicted + size * across, predicted, row, alone, "v2", target, nominal)
    assert found["error_change_ratio"] == pytest.approx(ratio)
    assert abs(found["energy_ratio"] - 1.0) < 0.2 and found["projection_ratio"] == pytest.approx(1.0)
    assert found["passes"] is passed


@pytest.mark.parametrize("line_ratio,passed", [(1.19, True), (1.21, False), (-1.0, False)])
def test_cross_check_of_the_moved_line(line_ratio, passed):
    print(f"cross-check with the row's line moving {line_ratio:g} times as far as gabor_bias alone's", flush=True)
    target = np.linspace(0.1, 1.0, 16)
    predicted = np.full(16, 1e-3)
    row, alone = moves(line_ratio * 1e-3, 1e-3)
    found = bias_share.cross_figures(predicted, predicted, row, alone, "v2", target, target * 1.01)
    assert found["line_ratio"] == pytest.approx(line_ratio)
    assert found["passes"] is passed


def test_cross_check_without_a_move_fails():
    print("cross-check of a shift that moved nothing", flush=True)
    row, alone = moves(0.0, 0.0)
    with pytest.raises(bias_share.ShareError, match="nothing to compare"):
        bias_share.cross_figures(np.zeros(16), np.zeros(16), row, alone, "v2", np.ones(16), np.ones(16))


def test_cross_check_without_a_quantity_fails():
    print("cross-check whose row shifts lack vcp", flush=True)
    row, alone = moves(1e-3, 1e-3)
    del row["vcp"]
    with pytest.raises(bias_share.ShareError, match="lack vcp"):
        bias_share.cross_figures(np.ones(16), np.ones(16), row, alone, "v2", np.ones(16), np.ones(16))


def test_servo_devices_of_a_core_line():
    print("devices of the v2 servo in gabor_bias", flush=True)
    devices = bias_share.servo_devices((CELLS / "gabor_bias.spice").read_text(), "v2", "gabor_bias.spice")
    assert len(devices) == 52
    assert devices["G2DS1"] == ("sg13_lv_nmos", 3.2, 4.0)
    assert devices["G2G"][0] == "sg13_lv_pmos"
    assert all(name.startswith("G2") for name in devices)


def test_servo_devices_refuse_a_line_and_a_missing_device():
    print("servo devices of vb, and of a gabor_bias without G2K", flush=True)
    text = (CELLS / "gabor_bias.spice").read_text()
    with pytest.raises(bias_share.ShareError, match="vb is not a core line"):
        bias_share.servo_devices(text, "vb", "gabor_bias.spice")
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("XG2K "))
    with pytest.raises(bias_share.ShareError, match="no kit device XG2K"):
        bias_share.servo_devices(cut, "v2", "cut.spice")


# Row


def test_the_cut_row_counts_the_engines_on_each_line():
    print("gabor_row16 cut between gabor_bias and the engines", flush=True)
    text, loads = bias_share.cut_row((CELLS / "gabor_row16.spice").read_text())
    assert loads == {q: 0 if q == "vs" else 16 for q in bias_share.QUANTITIES}
    assert "vcut_v2 v2 v2_bias dc 0" in text


def test_a_row_with_two_bias_cells_fails():
    print("gabor_row16 with gabor_bias placed twice", flush=True)
    text = (CELLS / "gabor_row16.spice").read_text()
    line = next(line for line in text.splitlines() if line.endswith(" gabor_bias"))
    doubled = text.replace(line, line + "\n" + line.replace("XB ", "XB2 ", 1))
    with pytest.raises(bias_share.ShareError, match="places 2 gabor_bias instances"):
        bias_share.cut_row(doubled, "doubled.spice")


def test_the_run_refuses_missing_cells(tmp_path, capsys):
    print("the run pointed at a folder without the cells", flush=True)
    assert bias_share.main(["run", "--cells", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "gabor_engine.spice is missing" in capsys.readouterr().err
