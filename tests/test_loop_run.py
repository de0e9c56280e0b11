"""Servo loop testbench: the ac reading, the peaking and the runner's figures."""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from topkern import kernel, loop_run
from topkern.kernel_bench import model_outputs, network, read_calibration
from topkern.kernels_run import BenchInputError
from topkern.post import PostError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES = np.logspace(2, 7, 101)
NATURAL_HZ = 150e3


def second_order(damping, frequencies=FREQUENCIES, natural_hz=NATURAL_HZ, low=1e6):
    s = 1j * frequencies / natural_hz
    return low / (s * s + 2.0 * damping * s + 1.0)


def damping_for(peak_db):
    """Damping of a second-order low pass that peaks by peak_db: 1 / (2 z sqrt(1 - z^2)) = M."""
    gain = 10.0 ** (peak_db / 20.0)
    return math.sqrt((1.0 - math.sqrt(1.0 - 1.0 / gain ** 2)) / 2.0)


def corner_hz(damping, natural_hz=NATURAL_HZ):
    inner = 1.0 - 2.0 * damping ** 2
    return natural_hz * math.sqrt(inner + math.sqrt(inner ** 2 + 1.0))


def write_response(path, response, frequencies=FREQUENCIES):
    lines = [f"{f:.8e} {value.real:.8e} {value.imag:.8e}" for f, value in zip(frequencies, response)]
    path.write_text("\n".join(lines) + "\n")


def write_op(path, outputs_na):
    lines = [f"i(vo{n}) = {value * 1e-9:.6e}" for n, value in enumerate(outputs_na)]
    lines += [f"v(xdut.{line}) = 4.8e-01" for line in loop_run.LINES]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def entry():
    return read_calibration(ROOT / "design" / "calibration.toml", ["k1"])["k1"]


@pytest.fixture(scope="module")
def background(entry):
    _, inverse = network(entry)
    return model_outputs(inverse, entry["ib_ref_na"])[1.0]


def write_run(folder, tag, peaks_db, background):
    write_op(folder / f"loop_{tag}_op.txt", background)
    for line, peak_db in zip(loop_run.LINES, peaks_db):
        write_response(folder / f"loop_{tag}_{line}.txt", second_order(damping_for(peak_db)))


@pytest.mark.parametrize("peak_db", [0.5, 1.0, 2.3, 6.0])
def test_second_order_peaking_against_a_hand_calculation(peak_db):
    damping = damping_for(peak_db)
    print(f"second order of damping {damping:.4f}: {peak_db} dB of peaking, -3 dB at "
          f"{corner_hz(damping) / 1e3:.2f} kHz", flush=True)
    found, corner = loop_run.peaking(FREQUENCIES, second_order(damping))
    assert found == pytest.approx(peak_db, abs=0.05)
    assert corner == pytest.approx(corner_hz(damping), rel=0.01)


def test_a_damped_response_has_no_peaking():
    print("second order of damping 1: no peaking, -3 dB at 0.644 of the natural frequency", flush=True)
    found, corner = loop_run.peaking(FREQUENCIES, second_order(1.0))
    assert found == pytest.approx(0.0, abs=1e-6)
    assert corner == pytest.approx(corner_hz(1.0), rel=0.01)


def test_a_response_without_a_flat_start_is_refused():
    print("a pole at 50 Hz, below the sweep", flush=True)
    response = 1.0 / (1.0 + 1j * FREQUENCIES / 50.0)
    with pytest.raises(PostError, match="not a low-frequency value"):
        loop_run.peaking(FREQUENCIES, response)


def test_a_response_that_never_falls_is_refused():
    print("a second order at 20 MHz, beyond the sweep", flush=True)
    with pytest.raises(PostError, match="stays within 3 dB"):
        loop_run.peaking(FREQUENCIES, second_order(0.7, natural_hz=20e6))


def test_the_ac_output_is_read(tmp_path):
    print("a wrdata file of one complex vector", flush=True)
    path = tmp_path / "loop_k1_vr.txt"
    write_response(path, second_order(0.3))
    frequencies, response = loop_run.read_response(path)
    assert frequencies == pytest.approx(FREQUENCIES)
    assert np.abs(response) == pytest.approx(np.abs(second_order(0.3)), rel=1e-6)


def test_a_missing_ac_output_names_the_file(tmp_path):
    print("no ac output", flush=True)
    with pytest.raises(PostError, match="loop_k1_v2.txt was not written"):
        loop_run.read_response(tmp_path / "loop_k1_v2.txt")


@pytest.mark.parametrize("garble,message", [
    (lambda lines: [line.rsplit(" ", 1)[0] for line in lines], "2 numbers where 3"),
    (lambda lines: lines[:5] + ["1.0e3 abc 0.0"] + lines[6:], "is not three numbers"),
    (lambda lines: lines[:5] + ["1.0e3 nan 0.0"] + lines[6:], "not finite"),
    (lambda lines: lines[:10], "fewer than the 21"),
    (lambda lines: lines[::-1], "not positive and rising"),
])
def test_a_garbled_ac_output_names_the_file(tmp_path, garble, message):
    print(f"a garbled ac output: {message}", flush=True)
    path = tmp_path / "loop_k1_v3.txt"
    write_response(path, second_order(0.5))
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(PostError, match=message) as error:
        loop_run.read_response(path)
    assert "loop_k1_v3.txt" in str(error.value)


@pytest.mark.parametrize("order", [(0.9, 1.1), (1.1, 0.9)])
def test_the_worst_line_is_picked_in_either_order(order):
    print(f"v1 and v3 peak by {order[0]} dB and {order[1]} dB", flush=True)
    figures = {"peaking_k1_vr_db": 0.0, "peaking_k1_v1_db": order[0], "peaking_k1_v2_db": 0.2,
               "peaking_k1_v3_db": order[1]}
    line, value = loop_run.worst_line(figures, "k1")
    assert value == 1.1
    assert line == ("v3" if order[1] > order[0] else "v1")


def spec_limit():
    data = tomllib.loads((ROOT / "signoff" / "gabor_row.toml").read_text())
    (row,) = [spec for spec in data["spec"] if spec["figure"] == "loop.peaking_db_max"]
    return row["max"]


@pytest.mark.parametrize("peak_db", [0.98, 1.02])
def test_the_spec_figure_around_its_limit(tmp_path, background, entry, peak_db):
    limit = spec_limit()
    print(f"v2 peaks by {peak_db} dB against the spec's {limit} dB", flush=True)
    write_run(tmp_path, "k1", (0.0, 0.3, peak_db, 0.1), background)
    figures = loop_run.figures_of(tmp_path, "k1", entry)
    assert figures["peaking_db_max"] == pytest.approx(peak_db, abs=0.01)
    assert (figures["peaking_db_max"] > limit) is (peak_db > limit)
    assert set(figures) == {f"{kind}_k1_{line}_{unit}" for line in loop_run.LINES
                            for kind, unit in (("peaking", "db"), ("f3db", "khz"))} | {"peaking_db_max"}


@pytest.mark.parametrize("factor,fails", [(1.9, False), (2.1, True), (1 / 2.1, True)])
def test_a_row_off_its_state_is_refused(tmp_path, background, entry, factor, fails):
    print(f"out8 at {factor:.3g} times the model at the background", flush=True)
    outputs = np.array(background)
    outputs[kernel.CENTRE] *= factor
    write_run(tmp_path, "k1", (0.0, 0.0, 0.0, 0.0), background)
    write_op(tmp_path / "loop_k1_op.txt", outputs)
    if fails:
        with pytest.raises(PostError, match="left its intended state"):
            loop_run.figures_of(tmp_path, "k1", entry)
    else:
        loop_run.figures_of(tmp_path, "k1", entry)


@pytest.mark.parametrize("text,tag", [(None, "k1"), ("1", "k1"), ("4.0", "k4"), ("5", "k1p")])
def test_the_kernel_of_a_run(text, tag):
    print(f"sign-off's kernel parameter {text!r}", flush=True)
    assert loop_run.kernel_tag(text) == tag


@pytest.mark.parametrize("text", ["0", "6", "1.5", "k1", "nan"])
def test_a_kernel_outside_the_calibration_is_refused(text):
    print(f"sign-off's kernel parameter {text!r}", flush=True)
    with pytest.raises(BenchInputError, match="not one of the calibrated kernels"):
        loop_run.kernel_tag(text)


def test_the_deck_drives_one_pin_at_a_time():
    print("the control lines of the ac sweeps", flush=True)
    lines = loop_run.control("k1")
    assert lines.count(loop_run.SWEEP) == 4
    assert lines.index("op") < lines.index(loop_run.SWEEP)
    for line, source in loop_run.LINES.items():
        on = lines.index(f"alter @{source}[acmag] = 1")
        assert lines[on + 1] == loop_run.SWEEP
        assert lines[on + 2] == f"wrdata loop_k1_{line}.txt v(xdut.{line})"
        assert lines[on + 3] == f"alter @{source}[acmag] = 0"
    deck = (ROOT / "benches" / "loop.sp").read_text().lower()
    for source in loop_run.LINES.values():
        assert f"{source} " in deck


def test_an_extracted_row_without_a_line_is_refused(tmp_path):
    print("a flat row whose v2 net extraction did not name", flush=True)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gabor_row16 ir i1 i2 i3 vdd vss\nX0 vr v1 v3 vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(PostError, match="no net v2"):
        loop_run.line_nets(netlist)


def write_log(path, tag, corner, figures_lines):
    path.parent.mkdir(parents=True)
    path.write_text("\n".join([f"loop: {tag} at {corner}", "kernels: ngspice pilot_k1.sp"] + figures_lines) + "\n")


def log_lines(tag, peaks):
    lines = []
    for index, (line, peak) in enumerate(zip(loop_run.LINES, peaks)):
        lines += [f"peaking_{tag}_{line}_db = {peak:g}", f"f3db_{tag}_{line}_khz = {100 + index:g}"]
    return lines + [f"peaking_db_max = {max(peaks):g}", f"loop: worst line v3, {max(peaks):.3f} dB"]


def test_the_corner_table_reads_each_run(tmp_path):
    print("command logs of one run at ss_hot, kernel 4", flush=True)
    path = tmp_path / "ss_hot_kernel_4" / "command.log"
    write_log(path, "k4", "ss_hot", log_lines("k4", (0.0, 0.1, 0.2, 0.3)))
    tag, corner, figures = loop_run.read_log(path)
    assert (tag, corner) == ("k4", "ss_hot")
    rows = loop_run.table({(corner, tag): figures})
    assert rows[1].split()[:4] == ["ss_hot", "k4", "0.00", "100.0"]
    assert rows[1].endswith("v3 0.30")


@pytest.mark.parametrize("lines,message", [
    (log_lines("k1", (0.1, 0.2, 0.3, 0.4))[:2], "lacks peaking_k1_v1_db, f3db_k1_v1_khz"),
    (["peaking_k1_vr_db = abc"], "cannot read"),
])
def test_a_cut_or_garbled_log_is_refused(tmp_path, lines, message):
    print(f"a command log that {message}", flush=True)
    path = tmp_path / "tt_kernel_1" / "command.log"
    write_log(path, "k1", "tt", lines)
    with pytest.raises(PostError, match=message):
        loop_run.read_log(path)


def test_a_log_without_its_run_line_is_refused(tmp_path):
    print("a command log that does not say which kernel and corner it ran", flush=True)
    path = tmp_path / "command.log"
    path.write_text("\n".join(log_lines("k1", (0.1, 0.2, 0.3, 0.4))) + "\n")
    with pytest.raises(PostError, match="names 0 runs"):
        loop_run.read_log(path)
    with pytest.raises(PostError, match="is missing"):
        loop_run.read_log(tmp_path / "ff_cold_kernel_1" / "command.log")


@pytest.mark.parametrize("peaks", [(0.0, 0.9, 0.2, 1.1), (0.0, 1.1, 0.2, 0.9)])
def test_the_row_takes_the_worse_of_two_lines_either_way(tmp_path, background, entry, peaks):
    limit = spec_limit()
    print(f"v1 at {peaks[1]} dB and v3 at {peaks[3]} dB against the spec's {limit} dB", flush=True)
    write_run(tmp_path, "k1", peaks, background)
    figures = loop_run.figures_of(tmp_path, "k1", entry)
    assert figures["peaking_k1_v1_db"] == pytest.approx(peaks[1], abs=0.01)
    assert figures["peaking_k1_v3_db"] == pytest.approx(peaks[3], abs=0.01)
    assert figures["peaking_db_max"] == pytest.approx(1.1, abs=0.01)
    assert figures["peaking_db_max"] > limit


def fake_run(tmp_path, monkeypatch, spoil):
    """Point the bench at a folder and let its simulation write a run that spoil then damages."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_KERNEL", raising=False)
    (tmp_path / "cells.spice").write_text(".subckt gabor_row16 ir vdd vss\nXE0 a b gabor_engine\n.ends\n")
    entry = read_calibration(ROOT / "design" / "calibration.toml", ["k1"])["k1"]
    _, inverse = network(entry)
    outputs = model_outputs(inverse, entry["ib_ref_na"])[1.0]

    def simulated(tag, entry, folder, header, netlist, report):
        write_run(Path(folder), tag, (0.0, 0.3, 0.5, 0.1), outputs)
        spoil(Path(folder))

    monkeypatch.setattr(loop_run, "spiceinit", lambda folder: None)
    monkeypatch.setattr(loop_run, "one_kernel", simulated)


def test_the_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    print("a whole run of the bench on a written response", flush=True)
    fake_run(tmp_path, monkeypatch, lambda folder: None)
    assert loop_run.main([], report=print) == 0
    assert "peaking_db_max = 0.5" in capsys.readouterr().out


@pytest.mark.parametrize("spoil,message", [
    (lambda folder: (folder / "loop_k1_v2.txt").unlink(), "loop_k1_v2.txt was not written"),
    (lambda folder: (folder / "loop_k1_v2.txt").write_text("1.0e2 0.5\n" * 30), "2 numbers where 3"),
    (lambda folder: (folder / "loop_k1_op.txt").unlink(), "loop_k1_op.txt"),
])
def test_the_bench_fails_on_a_missing_or_garbled_output(tmp_path, monkeypatch, capsys, spoil, message):
    print(f"a run whose output is spoiled: {message}", flush=True)
    fake_run(tmp_path, monkeypatch, spoil)
    assert loop_run.main([], report=print) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "peaking_db_max" not in captured.out
