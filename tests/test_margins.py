"""Mirror headroom tests."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import curve_fit

from topkern.cells import engine
from topkern.kernels_run import spiceinit
from topkern.margins import gain_spread, gather, main, read_run, smallest_current, spreads, worst
from topkern.post import (COPY_HEADING, MIRROR_HEADING, CopyRow, MirrorRow, PostError, read_references,
                          saturation_voltage)
from topkern.process import load_kit

ROOT = Path(__file__).parent.parent

# N1D's drain at tt in the engine_op bench, where N1DK's source sits
CASCODE_SOURCE = 0.13
SWEEP_MV = 400


def row(diode, current_na, margin_mv=50.0, difference_mv=2.0):
    return MirrorRow(diode, f"{diode}K", diode[:2].lower(), margin_mv, difference_mv, current_na, 120.0)


def copy_row(copy, gain):
    return CopyRow(copy, "N1D", f"{copy}K", gain, 60.0, 0.3, 110.0, 130.0)


def write_run(folder, kernel, rows, corner="tt", copies=None):
    folder.mkdir(parents=True)
    lines = [f"kernel {kernel}", f"corner {corner}", "temperature_c 27", "", MIRROR_HEADING]
    for item in rows:
        lines.append(f"{item.diode} {item.cascode} {item.net} {item.margin_mv:.2f} {item.vds_difference_mv:.2f} "
                     f"{item.diode_na:.4f} {item.vsat_mv:.2f}")
    lines += ["", COPY_HEADING]
    for item in copies or [copy_row("N1L", 0.998), CopyRow("NB", "vb", "NBK", None, 70.0, 0.3, 100.0, 130.0)]:
        gain = "-" if item.gain is None else f"{item.gain:.6f}"
        lines.append(f"{item.copy} {item.mirror} {item.top} {gain} {item.stack_margin_mv:.2f} {item.output_v:.5f} "
                     f"{item.vds_mv:.2f} {item.vsat_mv:.2f}")
    lines += ["", "device replica device_vds_mv replica_vds_mv difference_mv"]
    path = folder / "engine_op_devices.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("second,third", [(3.0, 5.0), (5.0, 3.0)])
def test_smallest_current_in_both_orders(second, third):
    print(f"N1D at 4, {second} and {third} nA in kernels 1 to 3", flush=True)
    runs = {1: [row("N1D", 4.0, margin_mv=10.0)],
            2: [row("N1D", second, margin_mv=20.0)],
            3: [row("N1D", third, margin_mv=30.0)]}
    kernel, picked = smallest_current(runs)["N1D"]
    assert kernel == (2 if second < third else 3)
    assert picked.diode_na == 3.0


def test_worst_margin_and_difference_over_the_picks():
    print("N1D and N3D picked at their own kernels, worst of each", flush=True)
    for low, high in (("N1D", "N3D"), ("N3D", "N1D")):
        picks = {low: (4, row(low, 1.0, margin_mv=49.0, difference_mv=7.0)),
                 high: (2, row(high, 2.0, margin_mv=51.0, difference_mv=8.0))}
        figures = worst(picks)
        assert figures["nmos_margin_min_mv"] == (49.0, low, 4)
        assert figures["nmos_vds_diff_max_mv"] == (8.0, high, 2)


def test_runs_with_other_mirrors_fail():
    print("kernel 2 lacks the N3 mirror", flush=True)
    with pytest.raises(PostError, match="kernel 2 has the mirrors"):
        smallest_current({1: [row("N1D", 4.0), row("N3D", 1.0)], 2: [row("N1D", 3.0)]})


def test_gather_by_corner(tmp_path, capsys):
    with capsys.disabled():
        print("four kernels at two corners", flush=True)
    for corner in ("tt", "ss_hot"):
        for kernel in (1, 2, 3, 4):
            write_run(tmp_path / corner / f"k{kernel}", kernel, [row("N1D", 5.0 - kernel, margin_mv=10.0 * kernel)],
                      corner)
    assert sorted(gather([tmp_path])) == ["ss_hot", "tt"]
    assert main([str(tmp_path / "tt"), str(tmp_path / "ss_hot")]) == 0
    printed = capsys.readouterr().out
    assert "margins tt: nmos_margin_min_mv = 40.00 (N1D, kernel 4)" in printed
    assert "margins ss_hot: N1D at kernel 4" in printed
    assert "margins kernel 1: copy_gain_spread_max_pct = 0.000 (N1L at ss_hot), within 0.3%" in printed


def test_missing_or_doubled_kernel_fails(tmp_path, capsys):
    with capsys.disabled():
        print("a corner without kernel 3, then with kernel 2 twice", flush=True)
    for kernel in (1, 2, 4):
        write_run(tmp_path / f"k{kernel}", kernel, [row("N1D", 2.0)])
    with pytest.raises(PostError, match="corner tt has no run of kernel 3"):
        gather([tmp_path])
    write_run(tmp_path / "again", 2, [row("N1D", 2.0)])
    with pytest.raises(PostError, match="two runs of kernel 2"):
        gather([tmp_path])
    assert main([str(tmp_path / "absent")]) == 1
    assert "is not a folder" in capsys.readouterr().err


@pytest.mark.parametrize("edit,message", [
    (("N1D N1DK n1 50.00", "N1D N1DK n1 fifty"), "margin 'fifty' is not a number"),
    (("N1D N1DK n1 50.00 2.00", "N1D N1DK n1 50.00"), "cannot read"),
    (("kernel 1", "kernel one"), "kernel 'one' is not a whole number"),
    (("corner tt", "corner -"), "its corner is unknown"),
    ((MIRROR_HEADING, "mirror margin"), "has no mirror section"),
    (("N1L N1D N1LK 0.998000", "N1L N1D N1LK one"), "gain 'one' is not a number"),
    (("N1L N1D N1LK 0.998000 60.00", "N1L N1D N1LK 0.998000"), "cannot read"),
    ((COPY_HEADING, "copy gain"), "has no copy section"),
])
def test_garbled_device_table_fails(tmp_path, edit, message):
    print(f"device table with {edit[1]!r}", flush=True)
    path = write_run(tmp_path / "k1", 1, [row("N1D", 4.0)])
    path.write_text(path.read_text().replace(*edit))
    with pytest.raises(PostError, match=message):
        read_run(path, copies=True)


# Copy gain spread over the corners

@pytest.mark.parametrize("first,second", [(0.29, 0.31), (0.31, 0.29)])
def test_gain_spread_in_both_orders(first, second):
    print(f"N1L moves {first}% and N3SA {second}% from tt", flush=True)
    copy_runs = {"tt": {1: [copy_row("N1L", 0.99), copy_row("N3SA", 1.01)]},
                 "ss_hot": {1: [copy_row("N1L", 0.99 * (1 + first / 100)), copy_row("N3SA", 1.01)]},
                 "ff_cold": {1: [copy_row("N1L", 0.99), copy_row("N3SA", 1.01 * (1 - second / 100))]}}
    table, worst_copy = spreads(copy_runs)[1]
    assert table["N1L"] == (pytest.approx(first), "ss_hot")
    assert table["N3SA"] == (pytest.approx(second), "ff_cold")
    assert worst_copy == ("N3SA" if second > first else "N1L")
    assert table[worst_copy][0] == pytest.approx(0.31)


def test_gain_spread_needs_every_corner():
    print("a copy without its ff_cold gain, and runs without tt", flush=True)
    with pytest.raises(PostError, match="no gain at ff_cold"):
        gain_spread({"tt": 1.0, "ss_hot": 1.001}, corners=["tt", "ss_hot", "ff_cold"])
    copy_runs = {"tt": {1: [copy_row("N1L", 1.0), copy_row("N3SA", 1.0)]},
                 "ss_hot": {1: [copy_row("N1L", 1.001)]}}
    with pytest.raises(PostError, match="kernel 1, N3SA: no gain at ss_hot"):
        spreads(copy_runs)
    with pytest.raises(PostError, match="no gain at tt"):
        spreads({"ss_hot": {1: [copy_row("N1L", 1.0)]}, "ff_cold": {1: [copy_row("N1L", 1.0)]}})
    with pytest.raises(PostError, match="no corner besides tt"):
        gain_spread({"tt": 1.0})


def test_margins_fails_on_a_missing_corner(tmp_path, capsys):
    with capsys.disabled():
        print("runs at tt and ss_hot, ff_cold asked for", flush=True)
    for corner in ("tt", "ss_hot"):
        for kernel in (1, 2, 3, 4):
            write_run(tmp_path / corner / f"k{kernel}", kernel, [row("N1D", 5.0 - kernel)], corner)
    assert main(["--corners", "tt,ss_hot", str(tmp_path)]) == 0
    assert main(["--corners", "tt,ss_hot,ff_cold", str(tmp_path)]) == 1
    assert "no runs at ff_cold" in capsys.readouterr().err


def test_saturation_voltage_against_a_drain_sweep(tmp_path):
    print("N1DK drain swept at the N1 mirror's current at tt", flush=True)
    kit = load_kit()
    device = engine.describe(ROOT / "design" / "engine.toml").device("N1DK")
    current = read_references(ROOT / "design" / "engine_op.inc")["i1_ref"]
    size = f"w={device.w:g}u l={device.l:g}u ng={device.fingers}"

    # Set the gate with a diode-connected copy at that current
    spiceinit(tmp_path)
    deck = tmp_path / "sweep.sp"
    deck.write_text("\n".join([
        "* N1DK drain sweep",
        f".lib {kit.models / 'cornerMOSlv.lib'} mos_tt",
        ".temp 27",
        f"vsrc src 0 {CASCODE_SOURCE}",
        f"iref 0 gate {current:.6g}",
        f"xref gate gate src 0 {device.model} {size}",
        "vd drain src 0",
        f"xdut drain gate src 0 {device.model} {size}",
        ".control",
        f"dc vd 0 {SWEEP_MV / 1000:g} 0.002",
        "wrdata sweep.txt -i(vd)",
        ".endc",
        ".end",
        ""]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    data = np.loadtxt(tmp_path / "sweep.txt")
    vds, ids = data[:, 0], data[:, 1]
    assert len(vds) == SWEEP_MV // 2 + 1 and np.all(np.isfinite(ids))

    # The current rises by about 10% per 100 mV in saturation, so the saturated value at each V_DS is the
    # smooth part S of a fit I = S (1 - exp(-V_DS / V_k)) of the whole sweep
    def model(v, a, b, c, knee):
        return (a + b * v + c * v * v) * (1 - np.exp(-v / knee))

    shown = vds > 0.004
    scale = ids.max()
    fitted, _ = curve_fit(model, vds[shown], ids[shown] / scale, p0=[1.0, 1.0, 0.0, 0.026])
    saturated = (fitted[0] + fitted[1] * vds + fitted[2] * vds ** 2) * scale
    ratio = ids / saturated
    above = int(np.argmax((ratio >= 0.99) & shown))
    measured = float(np.interp(0.99, ratio[above - 1:above + 1], vds[above - 1:above + 1]))
    formula = saturation_voltage(current, device.w, device.l, 27.0)
    print(f"1% point {measured * 1000:.1f} mV, formula {formula * 1000:.1f} mV", flush=True)
    assert math.isclose(measured, formula, rel_tol=0.2)
