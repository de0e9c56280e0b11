"""Mismatch group split: groups, corners and the runs' taps."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from topkern import kernel
from topkern.post import PostError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("mismatch_groups", ROOT / "benches" / "mismatch_groups.py")
groups = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(groups)

KERNEL1 = {"lambda": 0.496, "omega": 0.9, "c": 1.0, "ir_ref_na": 32.74, "i1_ref_na": 63.4754,
           "i2_ref_na": 21.2657, "i3_ref_na": 15.1105, "ib_ref_na": 12.1, "neg3": 1}
LINES = ("R", "G1", "G2", "G3")
REFERENCES = ["BA1", "BK", "BP", "S1", "SB1", "X1", "Y1", "CA", "CF", "NE", "NS", "PG", "PH", "MU", "MT", "MS"]

# Each line's devices in the mirror servo and in the diode servo
MIRROR = ["A1", "A2", "K", "P1", "P2", "PK", "C1", "C2", "CK", "I", "G", "N", "NK", "M", "MK", "J", "JK", "Z"]
DIODE = ["A1S1", "A1", "A2S1", "A2", "A3S1", "A3", "DS1", "D", "K", "P1S1", "P1", "PK", "C1S1", "C1", "CK", "G"]


def write_cells(folder, per_line, extra=()):
    """Three small cells: a few engine devices and one gabor_bias of the given form."""
    folder.mkdir(parents=True, exist_ok=True)
    engine = ["MR", "M1", "N1D", "N1DS1", "P1", "P1C", "N1K"]
    bias = [f"{line}{name}" for line in LINES for name in per_line] + REFERENCES + list(extra)
    for cell, names, ports in (("gabor_engine", engine, "s out vdd vss"),
                               ("gabor_bias", bias, "ir i1 i2 i3 ib vdd vss")):
        body = [f"X{name} d g s vss sg13_lv_nmos w=1u l=1u ng=1" for name in names]
        (folder / f"{cell}.spice").write_text("\n".join([f".subckt {cell} {ports}", *body, ".ends", ""]))
    (folder / "gabor_row16.spice").write_text(".subckt gabor_row16 vdd vss\nXB a b gabor_bias\n.ends\n")
    return folder


def write_limits(path, text=None):
    path.write_text(text or '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    return path


def sweep_text(points):
    """A sweep file with COLUMNS numbers a line, each vector after its copy of t."""
    lines = []
    for t in points:
        vectors = [t] + [-(10.0 + t) * 1e-9] * kernel.PIXELS + [-3e-7]
        lines.append(" ".join(f"{t:g} {value:.6e}" for value in vectors))
    return "\n".join(lines) + "\n"


# Taps of a run


def test_taps_read_back(tmp_path):
    print("mismatch_groups: a run's 16 taps read back as written", flush=True)
    path = tmp_path / "taps.txt"
    groups.write_taps(path, [0.01 * pixel for pixel in range(kernel.PIXELS)])
    assert groups.read_taps(path) == pytest.approx([0.01 * pixel for pixel in range(kernel.PIXELS)])


def test_missing_taps_file_fails(tmp_path):
    print("mismatch_groups: a run without its taps file fails", flush=True)
    with pytest.raises(PostError, match=r"taps\.txt is missing"):
        groups.read_taps(tmp_path / "taps.txt")


@pytest.mark.parametrize("line", ["tapk1_03 = 0.0x1", "tapk1_03 0.01", "tapk1_16 = 0.01", "tapk1_03 = nan"])
def test_garbled_tap_line_fails(tmp_path, line):
    print(f"mismatch_groups: the garbled tap line {line!r} fails with its file and line", flush=True)
    path = tmp_path / "taps.txt"
    groups.write_taps(path, [0.01] * kernel.PIXELS)
    lines = path.read_text().splitlines()
    lines[3] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match=rf"taps\.txt:4: cannot read"):
        groups.read_taps(path)


def test_doubled_tap_line_fails(tmp_path):
    print("mismatch_groups: a tap written twice fails", flush=True)
    path = tmp_path / "taps.txt"
    groups.write_taps(path, [0.01] * kernel.PIXELS)
    path.write_text(path.read_text() + "tapk1_04 = 0.02\n")
    with pytest.raises(PostError, match=r"taps\.txt:17: tap 4 is written twice"):
        groups.read_taps(path)


def test_missing_tap_line_fails(tmp_path):
    print("mismatch_groups: a taps file short of one pixel fails", flush=True)
    path = tmp_path / "taps.txt"
    groups.write_taps(path, [0.01] * kernel.PIXELS)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "_07 " not in line) + "\n")
    with pytest.raises(PostError, match=r"taps\.txt has no line for tap 7$"):
        groups.read_taps(path)


def test_doubled_sweep_point_fails(tmp_path):
    print("mismatch_groups: a sweep with two points at t = 2 fails", flush=True)
    path = tmp_path / "kernels_k1.txt"
    path.write_text(sweep_text([1.0, 1.5, 2.0, 2.0, 2.5, 3.0]))
    with pytest.raises(PostError, match=r"kernels_k1\.txt holds 2 points at t = 2$"):
        groups.sweep_taps(path, KERNEL1)


@pytest.mark.parametrize("points,message", [([1.0, 1.5, 2.5, 3.0], r"has no point at t = 2"),
                                            (None, r"kernels_k1\.txt was not written")])
def test_missing_sweep_point_or_file_fails(tmp_path, points, message):
    print(f"mismatch_groups: a sweep {'without t = 2' if points else 'never written'} fails", flush=True)
    path = tmp_path / "kernels_k1.txt"
    if points:
        path.write_text(sweep_text(points))
    with pytest.raises(PostError, match=message):
        groups.sweep_taps(path, KERNEL1)


def test_finished_run_with_garbled_taps_fails(tmp_path, monkeypatch):
    print("mismatch_groups: a finished run whose taps are garbled fails, and is not run again", flush=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    cells = write_cells(tmp_path / "cells", DIODE)
    corner = groups.read_corner("tt", write_limits(tmp_path / "limits.toml"))
    folder = tmp_path / "out" / "replicas" / "seed3"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(groups.netlist(cells, "replicas")[0])
    (folder / "header.spice").write_text(groups.header(3, corner))
    (folder / "taps.txt").write_text("tapk1_00 = 0.01\ngarbled\n")
    with pytest.raises(PostError, match=r"seed3/taps\.txt:2: cannot read 'garbled'"):
        groups.one_run(tmp_path / "out", cells, KERNEL1, corner, "replicas", 3, simulate=False)


def test_run_of_other_cells_is_not_reused(tmp_path, monkeypatch):
    print("mismatch_groups: a finished run of other cells is not taken for this one", flush=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    cells = write_cells(tmp_path / "cells", DIODE)
    corner = groups.read_corner("tt", write_limits(tmp_path / "limits.toml"))
    folder = tmp_path / "out" / "replicas" / "seed3"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* older cells\n")
    (folder / "header.spice").write_text(groups.header(3, corner))
    groups.write_taps(folder / "taps.txt", [0.01] * kernel.PIXELS)
    with pytest.raises(PostError, match=r"seed3/taps\.txt is missing or was run on other cells or models"):
        groups.one_run(tmp_path / "out", cells, KERNEL1, corner, "replicas", 3, simulate=False)


# Groups


def test_group_without_devices_fails_with_its_name(tmp_path):
    print("mismatch_groups: the mirror servo's groups on the diode servo fail by name", flush=True)
    cells = write_cells(tmp_path / "cells", DIODE)
    for group in ("servo_mirrors", "servo_copies", "servo_pullups"):
        with pytest.raises(PostError, match=rf"^group {group} matches no device of gabor_bias$"):
            groups.netlist(cells, group)


@pytest.mark.parametrize("per_line,form,count", [(MIRROR, "mirror", 7), (DIODE, "diode", 4)])
def test_bias_groups_follow_the_servo_form(tmp_path, per_line, form, count):
    print(f"mismatch_groups: the {form} servo's groups split gabor_bias", flush=True)
    cells = write_cells(tmp_path / "cells", per_line)
    assert groups.servo_form(cells) == form
    found = groups.expand(["none", "bias", "bias-groups"], cells)
    assert found == ["none", "bias", *groups.FORMS[form][1]] and len(found) == 2 + count
    kept = [set(groups.netlist(cells, group)[1]) for group in groups.FORMS[form][1]]
    assert sum(len(names) for names in kept) == 4 * len(per_line) + len(REFERENCES)


def test_diode_servo_groups_hold_their_devices(tmp_path):
    print("mismatch_groups: the diode servo's replicas, mirrors and gates hold their own units", flush=True)
    cells = write_cells(tmp_path / "cells", DIODE)
    names = {group: {name for _, name in groups.netlist(cells, group)[1]} for group in groups.FORMS["diode"][1]}
    assert {"G2A1S1", "G2A3", "G2DS1", "G2D", "G2K"} <= names["replicas"]
    assert {"RP1S1", "RP1", "RPK", "G3C1S1", "G3CK"} <= names["replica_mirrors"]
    assert names["servo_gates"] == {"RG", "G1G", "G2G", "G3G"}
    assert set(REFERENCES) == names["references"]


@pytest.mark.parametrize("markers", [("RNK", "RD"), ("RD", "RNK"), ()])
def test_servo_form_needs_one_marker(tmp_path, markers):
    print(f"mismatch_groups: gabor_bias with the markers {markers} has no single form", flush=True)
    cells = write_cells(tmp_path / "cells", ["A1", "K"], extra=markers)
    with pytest.raises(PostError, match=r"gabor_bias\.spice: no single servo form"):
        groups.servo_form(cells)


def test_device_outside_every_group_fails(tmp_path):
    print("mismatch_groups: a gabor_bias device in no group of its form fails by name", flush=True)
    cells = write_cells(tmp_path / "cells", DIODE, extra=["RQ"])
    with pytest.raises(PostError, match=r"diode servo's groups leave out RQ and count twice no device"):
        groups.expand(["bias-groups"], cells)


def test_missing_cell_fails(tmp_path):
    print("mismatch_groups: a cells folder without gabor_bias fails", flush=True)
    cells = write_cells(tmp_path / "cells", DIODE)
    (cells / "gabor_bias.spice").unlink()
    with pytest.raises(PostError, match=r"gabor_bias\.spice is missing"):
        groups.netlist(cells, "bias")


# Corners


@pytest.mark.parametrize("name,sections,temp,vdd", [
    ("tt", ["mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt"], 27, 1.2),
    ("ss_hot", ["mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_typ_mismatch", "dio_ss"], 85, 1.08),
    ("ff_cold", ["mos_ff_mismatch", "res_bcs_mismatch", "cap_bcs_mismatch", "hbt_typ_mismatch", "dio_ff"], -20, 1.32)])
def test_corner_header_from_the_limits(monkeypatch, name, sections, temp, vdd):
    print(f"mismatch_groups: {name}'s mismatch sections, temperature and supply", flush=True)
    monkeypatch.setenv("PDK_ROOT", "kit")
    text = groups.header(7, groups.read_corner(name))
    found = [line.split()[-1] for line in text.splitlines() if line.startswith(".lib ")]
    assert found == [sections[0], *sections]
    assert f".temp {temp}" in text.splitlines() and f".param vdd={vdd}" in text.splitlines()
    assert ".option seed=7" in text.splitlines()


def test_unknown_corner_fails(tmp_path):
    print("mismatch_groups: a corner the limits file lacks fails by name", flush=True)
    with pytest.raises(PostError, match=r"limits\.toml has no corner ss_cold \(it has tt\)"):
        groups.read_corner("ss_cold", write_limits(tmp_path / "limits.toml"))


@pytest.mark.parametrize("text,message", [
    (None, r"nolimits\.toml is missing"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n', r"corner tt has no vdd"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = "high"\n', r"res high, not typ"),
    ('[[corner]]\nname = "tt"\nprocess = "sf"\nvdd = 1.2\ntemp = 27\n', r"process sf, not tt, ss or ff"),
    ('[[corner\nname = "tt"\n', r"limits\.toml: ")])
def test_bad_limits_fail(tmp_path, text, message):
    print(f"mismatch_groups: a bad limits file fails ({message})", flush=True)
    path = tmp_path / ("nolimits.toml" if text is None else "limits.toml")
    if text is not None:
        path.write_text(text)
    with pytest.raises(PostError, match=message):
        groups.read_corner("tt", path)


# Summary


def test_summary_against_the_mismatch_free_run():
    print("mismatch_groups: mean energies and their errors against the mismatch-free run and the ideal", flush=True)
    target = groups.ideal(KERNEL1)
    signal = float(np.sum(target ** 2))
    nominal = target * 1.01
    step = np.zeros(kernel.PIXELS)
    step[kernel.CENTRE] = 0.01
    taps = {"none": {1: nominal}, "bias": {1: nominal + step, 2: nominal + 3 * step}}
    rows = groups.summary(taps, KERNEL1)
    energies = np.array([1e-4, 9e-4]) / signal
    assert rows["bias"]["nominal"] == pytest.approx(np.mean(energies))
    assert rows["bias"]["nominal_error"] == pytest.approx(np.std(energies, ddof=1) / np.sqrt(2))
    assert rows["none"]["nominal"] == 0.0 and rows["none"]["nominal_error"] is None
    assert rows["none"]["ideal"] == pytest.approx(1e-4)
    assert rows["bias"]["ideal"] > rows["none"]["ideal"]


def test_summary_without_the_mismatch_free_run_fails():
    print("mismatch_groups: no group is judged without the mismatch-free run", flush=True)
    with pytest.raises(PostError, match=r"group none\) is missing"):
        groups.summary({"none": {}, "bias": {1: groups.ideal(KERNEL1)}}, KERNEL1)


@pytest.mark.parametrize("servos", [{"IR": 0.0, "I1": 0.0, "I2": 0.0, "I3": 0.0},
                                    {"IR": 0.01, "I1": 0.0, "I2": 0.0, "I3": 0.03},
                                    {"IR": 0.03, "I1": 0.0, "I2": 0.0, "I3": 0.01}])
def test_model_takes_the_servos_into_gabor_bias_and_the_row(monkeypatch, servos):
    print(f"mismatch_groups: the model's servo terms {servos} go into bias and all, not the engine's groups",
          flush=True)
    from topkern import mismatch, process

    devices = {name: 0.001 * number for number, name in enumerate(
        ["MR", "M1", "M2", "M3", "PR", "PO", "P1", "P1C", "N1D", "N1L", "N1R", "P2", "P2L", "P2R", "P3", "P3C",
         "N3D", "N3SA", "N3SB"], 1)}
    chains = {"IR": 0.002, "I1": 0.004, "I2": 0.006, "I3": 0.008}
    found = mismatch.Budget(2.0, 0.02, devices, chains, servos)
    monkeypatch.setattr(groups.kernel, "engine_sizes", lambda path: {})
    monkeypatch.setattr(mismatch, "kernel1_network", lambda calibration: None)
    monkeypatch.setattr(mismatch, "budget", lambda *args: found)
    monkeypatch.setattr(process, "load_kit", lambda: None)
    energy = groups.model_energy("design/engine.toml", "design/calibration.toml", 27.0)
    servo = sum(servos.values())
    assert energy["bias"] == pytest.approx((sum(chains.values()) + servo) / 2.0)
    assert energy["all"] == pytest.approx((sum(devices.values()) + sum(chains.values()) + servo + 0.02) / 2.0)
    assert energy["core"] == pytest.approx((0.001 + 0.002 + 0.003 + 0.004) / 2.0)


@pytest.mark.parametrize("argv,message", [(["--seeds", "0"], "--seeds and --jobs must be 1 or more"),
                                          (["--jobs", "0"], "--seeds and --jobs must be 1 or more"),
                                          (["nogroup"], "unknown groups nogroup")])
def test_bad_arguments_fail(capsys, argv, message):
    print(f"mismatch_groups: the arguments {argv} are refused", flush=True)
    with pytest.raises(SystemExit) as stop:
        groups.main(argv)
    assert stop.value.code == 2 and message in capsys.readouterr().err


def test_unknown_corner_stops_before_any_run(tmp_path, capsys):
    print("mismatch_groups: an unknown corner stops the script before any run", flush=True)
    assert groups.main(["--corner", "nocorner", "--out", str(tmp_path / "out"), "bias"]) == 2
    assert "has no corner nocorner" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
