"""Kernel step tests."""

import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from topkern import kernel
from topkern.cli import main
from topkern.kernel import (CLIP_Z, PAPER, KernelError, bias_current, closed_form, closed_form_error,
                            coefficients, core_inversion, design, device_sigma, engine_sizes,
                            floor_na, ideal_kernel, largest, output_sigma, settle_floor,
                            truncated_matrix, worst_pattern)
from topkern.process import load_kit

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "design" / "engine.toml"
CASES = Path(__file__).parent / "cases"

# The architecture's table: a0, a1, a2, g1, g2, s3 g3, phi, DC gain, Ib at a 2 nA floor
TABLE = {
    "k1": (3.037, -1.843, 0.658, 1.843, 0.658, -0.464, -0.349, 1.495, 8.3),
    "k2": (3.693, -2.005, 1.002, 2.005, 1.002, -0.314, -0.211, 0.592, 20.8),
    "k3": (1.926, -0.692, 0.574, 0.692, 0.574, -0.340, -0.127, 0.591, 25.3),
    "k4": (1.768, -0.191, 0.613, 0.191, 0.613, -0.037, -0.030, 0.383, 42.7),
}


@pytest.fixture(scope="module")
def sizes():
    # Hold the core at W/L = 1, so the inversion cases do not move with the sizing record
    sizes = engine_sizes(RECORD)
    sizes.update({name: (4.0, 4.0, 2, 1) for name in kernel.CORE})
    return sizes


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def refusal(lam, omega, c, sizes):
    """Bound that refuses the kernel, or None when it is realisable."""
    try:
        design(lam, omega, c, sizes=sizes)
    except KernelError as error:
        return error.bound
    return None


def run(argv):
    try:
        return main(argv)
    except SystemExit as stop:
        return stop.code


# Table of the paper's kernels

@pytest.mark.parametrize("name", list(TABLE))
def test_paper_kernel_matches_the_table(name, sizes):
    print(f"{name} against the architecture's table", flush=True)
    coef = coefficients(*PAPER[name])
    a0, a1, a2, g1, g2, s3g3, phi, dc_gain, ib = TABLE[name]
    found = (coef.a0, coef.a1, coef.a2, coef.g1, coef.g2, coef.s3g3, coef.phi, coef.dc_gain)
    for value, expected in zip(found, (a0, a1, a2, g1, g2, s3g3, phi, dc_gain)):
        assert value == pytest.approx(expected, abs=5e-4)
    assert coef.s3 == -1
    assert coef.g3 == pytest.approx(-s3g3, abs=5e-4)

    result = design(*PAPER[name], sizes=sizes)
    assert result.ib_na == pytest.approx(ib, abs=0.05)


def test_plus_sign_case(sizes):
    print("kernel 1 with C = 0.5 takes the plus sign", flush=True)
    coef = coefficients(*PAPER["k1p"])
    assert (coef.a0, coef.a1, coef.a2) == pytest.approx((6.075, -3.685, 1.317), abs=5e-4)
    assert coef.phi == pytest.approx(-0.349, abs=5e-4)
    assert coef.s3 == 1
    assert round(coef.s3g3, 3) == 0.072

    # The plan's +0.073 is the difference of the rounded coefficients
    assert round(6.075 - 1 - 3.685 - 1.317, 3) == 0.073

    # At a core W/L of 1 the plus-sign case passes every bound but the core's inversion
    with pytest.raises(KernelError, match="core inversion coefficient of M1 is 0.102") as error:
        design(*PAPER["k1p"], sizes=sizes)
    assert error.value.bound == "inversion"
    wide = dict(sizes, **{name: (4.4, 4.0, 2) for name in kernel.CORE})
    assert design(*PAPER["k1p"], sizes=wide).coef.s3 == 1


def test_dc_gain_is_the_unbounded_row_sum():
    print("DC gain against the sum of the unbounded kernel", flush=True)
    for lam, omega, c in PAPER.values():
        coef = coefficients(lam, omega, c)
        n = np.arange(-400, 401)
        assert coef.dc_gain == pytest.approx(np.sum(closed_form(coef, n)), rel=1e-9)
        assert coef.dc_gain == pytest.approx(np.sum(ideal_kernel(coef, 801)), rel=1e-9)


@pytest.mark.parametrize("name", list(PAPER))
def test_long_row_matches_the_closed_form(name):
    print(f"{name} on 401 pixels against (M/K) r^|n| cos(omega |n| - theta)", flush=True)
    coef = coefficients(*PAPER[name])
    assert closed_form_error(coef, 401) < 1e-6
    assert coef.m / coef.k == pytest.approx(coef.c)


def test_ideal_kernel_and_matrix():
    print("ideal kernel centred on pixel 8, truncated matrix and its inverse", flush=True)
    coef = coefficients(*PAPER["k1"])
    h = ideal_kernel(coef)
    assert h[8] == pytest.approx(math.cos(coef.phi))
    assert h[9] == pytest.approx(h[7])
    assert h[9] == pytest.approx(math.exp(-0.496) * math.cos(0.9 - 0.349), abs=1e-3)
    assert h[0] == pytest.approx(math.exp(-0.496 * 8) * math.cos(0.9 * 8 + coef.phi))

    matrix = truncated_matrix(coef)
    assert matrix.shape == (16, 16)
    assert matrix[5, 5] == coef.a0 and matrix[5, 6] == coef.a1 and matrix[5, 7] == coef.a2
    assert matrix[5, 8] == 0.0 and matrix[0, 15] == 0.0
    inverse = design(*PAPER["k1"], sizes=engine_sizes(RECORD)).inverse
    assert inverse @ matrix == pytest.approx(np.eye(16), abs=1e-12)


# Realisability bounds, each just past and just inside

@pytest.mark.parametrize("omega,bound", [(math.pi / 2, "omega"), (0.0, "omega"), (math.pi / 2 - 0.01, None)])
def test_omega_bound(omega, bound, sizes):
    print(f"omega = {omega:.4f} with kernel 4's lambda and C", flush=True)
    assert refusal(0.449, omega, 0.8, sizes) == bound


def test_lambda_bound(sizes):
    print("lambda at 0 and just above", flush=True)
    with pytest.raises(KernelError, match="lambda is 0, not above its limit 0"):
        coefficients(0.0, 0.9, 1.0)

    # Just above 0 the decay passes, and the ratios are far out of range
    assert refusal(1e-3, 0.9, 1.0, sizes) == "g1"


def test_gain_bound(sizes):
    print("C at 0, below 0 and just above", flush=True)
    with pytest.raises(KernelError, match="C is 0, not above its limit 0"):
        coefficients(0.496, 0.9, 0.0)
    assert refusal(0.496, 0.9, -1.0, sizes) == "C"
    assert refusal(0.496, 0.9, 1e-3, sizes) == "g1"


def test_ratio_above_four(sizes):
    print("kernel 1's shape with g1 either side of 4", flush=True)
    with pytest.raises(KernelError, match="ratio g1 is 4.006, above its limit 4"):
        design(0.496, 0.9, 0.46, sizes=sizes)
    assert coefficients(0.496, 0.9, 0.47).g1 < 4.0
    assert refusal(0.496, 0.9, 0.47, sizes) != "g1"


def test_ratio_below_range(sizes):
    print("kernel 1's shape where g3 passes through zero", flush=True)
    with pytest.raises(KernelError, match="ratio g3 is 0.01176, below its limit 0.02"):
        design(0.496, 0.9, 0.53, sizes=sizes)
    assert coefficients(0.496, 0.9, 0.56).g3 > 0.02
    assert refusal(0.496, 0.9, 0.56, sizes) != "g3"


def test_g3_above_two(sizes):
    print("a plus-sign kernel with g3 either side of 2", flush=True)
    with pytest.raises(KernelError, match="ratio g3 is 2.024, above its limit 2"):
        design(1.0, 1.0, 0.252, sizes=sizes)
    assert coefficients(1.0, 1.0, 0.256).g3 == pytest.approx(1.977, abs=1e-3)
    assert refusal(1.0, 1.0, 0.256, sizes) is None


def test_eigenvalue_bound(sizes):
    print("kernel 1's shape with C = 8, and either side of the eigenvalue bound", flush=True)
    message = r"smallest eigenvalue .* is 0.05815, below its limit 0.1246"
    with pytest.raises(KernelError, match=message) as error:
        design(0.496, 0.9, 8.0, sizes=sizes)
    assert error.value.bound == "eigenvalue"
    assert refusal(0.496, 0.9, 2.74, sizes) == "eigenvalue"

    # Just inside, the current bound refuses it instead
    assert refusal(0.496, 0.9, 2.63, sizes) == "current"


def test_current_bound(sizes):
    print("kernel 1's shape either side of 400 nA per pixel over the row", flush=True)
    with pytest.raises(KernelError, match=r"supply current per pixel \(row current over 16\) is 400.6 nA, "
                                          "above its limit 400 nA"):
        design(0.496, 0.9, 1.81, sizes=sizes)
    assert design(0.496, 0.9, 1.805, sizes=sizes).current_na.mean() == pytest.approx(399.93, abs=0.01)


def test_inversion_bound(sizes):
    print("kernel 1's shape either side of an inversion coefficient of 0.1", flush=True)
    with pytest.raises(KernelError, match="core inversion coefficient of M1 is 0.1004, above its limit 0.1"):
        design(0.496, 0.9, 0.60, sizes=sizes)
    result = design(0.496, 0.9, 0.65, sizes=sizes)
    assert result.core_ic == pytest.approx(0.0996, abs=1e-4)
    assert result.core_device == "M1"


def test_paper_kernels_in_the_record_are_realisable():
    print("kernels 1 to 4 on the sizing record", flush=True)
    for name in ("k1", "k2", "k3", "k4"):
        assert design(*PAPER[name], record=RECORD).coef.s3 == -1


# Ib rule

@pytest.mark.parametrize("name", list(TABLE))
def test_worst_patterns_hold_the_floor(name, sizes):
    print(f"{name}: every output's worst 0 nA/15 nA pattern at a 2 nA floor", flush=True)
    result = design(*PAPER[name], sizes=sizes)
    lowest = []
    for output in range(16):
        pattern = worst_pattern(result.inverse, output) + result.ib_na
        outputs = result.inverse @ pattern
        assert outputs.min() >= 2.0 - 1e-9
        lowest.append(outputs[output])
    assert min(lowest) == pytest.approx(2.0, abs=0.1)
    assert lowest[result.ib_output] == pytest.approx(min(lowest))


def test_worst_pattern_signs_by_hand():
    print("worst patterns of outputs 8 and 7 of kernel 1", flush=True)
    # The taps follow cos(0.9 |n| - 0.349), negative only for |n| = 3, 4, 5
    # (2.351, 3.251 and 4.151 rad), so 15 nA goes three to five pixels away
    inverse = np.linalg.inv(truncated_matrix(coefficients(*PAPER["k1"])))
    assert list(np.nonzero(worst_pattern(inverse, 8))[0]) == [3, 4, 5, 11, 12, 13]
    assert list(np.nonzero(worst_pattern(inverse, 7))[0]) == [2, 3, 4, 10, 11, 12]
    assert set(worst_pattern(inverse, 8)) == {0.0, 15.0}


@pytest.mark.parametrize("rows", [[0, 1], [1, 0]])
def test_ib_takes_the_largest_need(rows):
    print(f"Ib over two outputs, order {rows}", flush=True)
    # Output A needs (2 + 15 x 0.2) / 0.8 = 6.25 nA, output B needs 2 / 1 = 2 nA
    inverse = np.array([[1.0, -0.2], [0.5, 0.5]])[rows]
    ib, output = bias_current(inverse, 2.0)
    assert ib == pytest.approx(6.25)
    assert output == rows.index(0)


def test_ib_refuses_an_output_that_falls():
    print("an output whose uniform gain is negative", flush=True)
    with pytest.raises(KernelError, match="output 1 falls as Ib rises"):
        bias_current(np.array([[1.0, 0.0], [0.2, -0.5]]), 2.0)


@pytest.mark.parametrize("currents,pixel", [([300.0, 350.0, 320.0], 1), ([350.0, 300.0, 320.0], 0)])
def test_current_takes_the_largest_pixel(currents, pixel):
    print(f"largest current of {currents}", flush=True)
    assert largest(np.array(currents)) == (350.0, pixel)


@pytest.mark.parametrize("narrow", ["M1", "M2"])
def test_inversion_takes_the_largest_device(narrow, sizes):
    print(f"{narrow} drawn at W/L = 0.25", flush=True)
    coef = coefficients(*PAPER["k1"])
    narrowed = dict(sizes, **{narrow: (1.0, 4.0, 2)})
    ic, device = core_inversion(coef, 40.0, narrowed)
    ratio = coef.g1 if narrow == "M1" else coef.g2
    assert device == narrow
    assert ic == pytest.approx(ratio * 40.0 / (800.0 * 0.25))


def test_floor_for_a_given_sigma():
    print("floor at a sigma of 1.5 nA", flush=True)
    # One false clip in 100 over 16 x 4 x 3 x 30 = 5760 outputs judged, one-sided
    assert CLIP_Z == pytest.approx(4.64, abs=0.005)
    assert floor_na(1.5) == pytest.approx(0.5 + 4.64 * 1.5, abs=0.01)
    assert floor_na(1.5) == pytest.approx(7.46, abs=0.01)
    assert floor_na(1.5, z=3.0) == pytest.approx(5.0)


# Static sigma

def test_device_sigma_by_hand(kit):
    print("relative sigma of MR and N1D at ff_cold", flush=True)
    # U_T = 1.380649e-23 x 253.15 / 1.602177e-19 = 21.81 mV
    assert kernel.THERMAL_VOLTAGE_MV == pytest.approx(21.81, abs=0.01)

    # MR, 4/4 um: 3.9 mV / 4 um = 0.975 mV over 1.3 x 21.81 mV is 3.439 %, with 0.125 % of beta,
    # 4 nm / 4 um = 0.1 % of W and 2 nm / 4 um = 0.05 % of L
    expected = math.sqrt(0.03439 ** 2 + 0.00125 ** 2 + 0.001 ** 2 + 0.0005 ** 2)
    assert device_sigma(kit, "nmos", 4.0, 4.0) == pytest.approx(expected, rel=1e-3)

    # N1D, 0.8/8 um at 50 nA: IC = 50 / 80 = 0.625, gm/ID falls to 2 / (1 + sqrt(3.5)) = 0.6966
    sigma_vt = 3.9 / math.sqrt(6.4) * 0.6966 / (1.3 * 21.81)
    expected = math.sqrt(sigma_vt ** 2 + (0.005 / math.sqrt(6.4)) ** 2 + 0.005 ** 2 + 0.00025 ** 2)
    assert device_sigma(kit, "nmos", 0.8, 8.0, 50.0) == pytest.approx(expected, rel=1e-3)

    # The same N1D as two 0.8/4 um units in series: W and L draws of their own, each over sqrt(2)
    expected = math.sqrt(sigma_vt ** 2 + (0.005 / math.sqrt(6.4)) ** 2 + 0.005 ** 2 / 2 + 0.0005 ** 2 / 2)
    assert device_sigma(kit, "nmos", 0.8, 8.0, 50.0, series=2) == pytest.approx(expected, rel=1e-3)


def scaled_kit(kit, factor):
    pelgrom = {device: dataclasses.replace(value, avt_mv_um=value.avt_mv_um * factor,
                                           abeta_pct_um=value.abeta_pct_um * factor)
               for device, value in kit.pelgrom.items()}
    return dataclasses.replace(kit, pelgrom=pelgrom)


def sampled_sigma(coef, ib, sizes, kit, samples, seed):
    """Output sigma from the perturbed network solved exactly, written apart from the model."""
    kinds = {"MR": "nmos", "M1": "nmos", "M2": "nmos", "M3": "nmos", "N1D": "nmos", "N1L": "nmos",
             "N1R": "nmos", "N3D": "nmos", "N3SA": "nmos", "N3SB": "nmos", "NB": "nmos",
             "PR": "pmos", "PO": "pmos", "P1": "pmos", "P1C": "pmos", "P2": "pmos", "P2L": "pmos",
             "P2R": "pmos", "P3": "pmos", "P3C": "pmos"}
    g1, g2, g3 = coef.g1, coef.g2, coef.g3
    nominal = np.linalg.solve(truncated_matrix(coef), np.full(16, 10.0 + ib))
    currents = {"N1D": g1, "N1L": g1, "N1R": g1, "N3D": g3, "N3SA": g3, "N3SB": g3}
    sigma = {}
    for name, kind in kinds.items():
        w, l, _, series = sizes[name]
        if name == "NB":
            sigma[name] = np.full(16, device_sigma(kit, kind, w, l, ib, series))
        elif name in currents:
            sigma[name] = np.array([device_sigma(kit, kind, w, l, currents[name] * y, series) for y in nominal])
        else:
            sigma[name] = np.full(16, device_sigma(kit, kind, w, l, series=series))
    chain = {ref: math.hypot(device_sigma(kit, "nmos", *sizes[core][:2], series=sizes[core][3]),
                             math.sqrt(2) * device_sigma(kit, "pmos", *sizes[diode][:2], series=sizes[diode][3])) / 2
             for ref, core, diode in (("IR", "MR", "PR"), ("I1", "M1", "P1"), ("I2", "M2", "P2"),
                                      ("I3", "M3", "P3"))}
    chain["IB"] = device_sigma(kit, "nmos", *sizes["NB"][:2], ib, sizes["NB"][3]) / 2

    generator = np.random.default_rng(seed)
    outputs = []
    for _ in range(samples):
        e = {name: generator.normal(0.0, value) for name, value in sigma.items()}
        common = {name: generator.normal(0.0, value) for name, value in chain.items()}
        matrix = np.zeros((16, 16))
        for n in range(16):
            m1 = g1 * (1 + e["M1"][n] + common["I1"])
            m2 = g2 * (1 + e["M2"][n] + common["I2"])
            m3 = g3 * (1 + e["M3"][n] + common["I3"])
            matrix[n, n] += 1 + e["MR"][n] + common["IR"] + m1 + m2 + m3
            copy1 = m1 * (1 + e["P1C"][n]) / (1 + e["P1"][n])
            for side, sink in ((-1, "N1L"), (1, "N1R")):
                if 0 <= n + side < 16:
                    matrix[n + side, n] -= copy1 * (1 + e[sink][n]) / (1 + e["N1D"][n])
            for side, source in ((-2, "P2L"), (2, "P2R")):
                if 0 <= n + side < 16:
                    matrix[n + side, n] += m2 * (1 + e[source][n]) / (1 + e["P2"][n])
            if coef.s3 < 0:
                copy3 = m3 * (1 + e["P3C"][n]) / (1 + e["P3"][n])
                matrix[n, n] -= copy3 * (2 + e["N3SA"][n] + e["N3SB"][n]) / (1 + e["N3D"][n])
        inputs = 10.0 + ib * (1 + e["NB"] + common["IB"])
        unit = np.linalg.solve(matrix, inputs)
        outputs.append(unit * (1 + e["MR"] + common["IR"]) * (1 + e["PO"]) / (1 + e["PR"]))
    return np.std(outputs, axis=0)


@pytest.mark.parametrize("name", ["k1", "k1p"])
def test_sigma_model_against_the_network(name, sizes, kit):
    print(f"{name}: linear sigma against 3000 solved samples at a tenth of the mismatch", flush=True)
    # A tenth of the kit's mismatch keeps the samples linear, so only the bookkeeping is judged
    small = scaled_kit(kit, 0.1)
    coef = coefficients(*PAPER[name])
    inverse = np.linalg.inv(truncated_matrix(coef))
    ib = 8.0
    model = output_sigma(coef, inverse, ib, sizes, small)
    sampled = sampled_sigma(coef, ib, sizes, small, 3000, seed=7)
    assert sampled == pytest.approx(model, rel=0.06)


def test_sigma_floor_settles(sizes, kit):
    print("kernel 4: Ib, sigma and floor agree after settling", flush=True)
    result = design(*PAPER["k4"], sigma_from_sizing=True, sizes=sizes, kit=kit)
    sigma = output_sigma(result.coef, result.inverse, result.ib_na, sizes, kit)
    assert result.sigma_na == pytest.approx(sigma)
    assert result.floor_na == pytest.approx(0.5 + CLIP_Z * sigma.max())
    assert result.ib_na == pytest.approx(bias_current(result.inverse, result.floor_na)[0])


def test_sigma_floor_that_cannot_settle(sizes, kit):
    print("kernel 4 on 1/1 um devices: the floor outruns Ib", flush=True)
    tiny = {name: (1.0, 1.0, 1, 1) for name in sizes}
    coef = coefficients(*PAPER["k4"])
    inverse = np.linalg.inv(truncated_matrix(coef))
    with pytest.raises(KernelError, match="no Ib meets the rule .* raises the needed Ib by") as error:
        settle_floor(coef, inverse, tiny, kit)
    assert error.value.bound == "floor"


# Command line

@pytest.mark.parametrize("option,value", [("--lambda", "abc"), ("--omega", "nan"), ("--c", "1e999")])
def test_garbled_value_is_refused(option, value, capsys):
    print(f"{option} {value}", flush=True)
    argv = {"--lambda": "0.496", "--omega": "0.9", "--c": "1"}
    argv[option] = value
    code = run(["kernel", *[word for pair in argv.items() for word in pair], "--record", str(RECORD)])
    assert code == 2
    assert f"argument {option}: '{value}' is not a finite number" in capsys.readouterr().err


def test_missing_kernel_values_are_refused(capsys):
    print("--lambda without --omega, and --paper with --c", flush=True)
    assert run(["kernel", "--lambda", "0.496"]) != 0
    assert run(["kernel", "--paper", "--c", "1"]) != 0


def test_refused_kernel_leaves_the_output_alone(tmp_path, capsys):
    print("C = 8 with an existing output file", flush=True)
    out = tmp_path / "references.toml"
    out.write_text("# kept\n")
    code = run(["kernel", "--lambda", "0.496", "--omega", "0.9", "--c", "8", "--record", str(RECORD),
                "--out", str(out)])
    assert code == 1
    assert "smallest eigenvalue of the truncated matrix is 0.05815" in capsys.readouterr().err
    assert out.read_text() == "# kept\n"
    assert [path.name for path in tmp_path.iterdir()] == ["references.toml"]


def test_references_written(tmp_path, capsys):
    print("kernel 1 reference currents", flush=True)
    out = tmp_path / "references.toml"
    code = run(["kernel", "--lambda", "0.496", "--omega", "0.9", "--c", "1", "--record", str(RECORD),
                "--out", str(out)])
    assert code == 0
    assert "topkern kernel" in out.read_text().splitlines()[1]
    table = tomllib.loads(out.read_text())["kernel"]["custom"]

    result = design(*PAPER["k1"], record=RECORD)
    background = result.inverse @ np.full(16, 10.0 + result.ib_na)
    assert table["ir_ref_na"] == round(background[8], 2)
    assert table["i1_ref_na"] == pytest.approx(1.843 * table["ir_ref_na"], rel=5e-4)
    assert table["i3_ref_na"] == pytest.approx(0.464 * table["ir_ref_na"], rel=1e-3)
    assert table["ib_ref_na"] == pytest.approx(8.34, abs=0.01)
    assert table["ib_ref_na"] >= result.ib_na
    assert table["neg3"] == 1
    assert (table["g1"], table["g2"], table["g3"]) == pytest.approx((1.843, 0.658, 0.464), abs=5e-4)


def test_paper_tables_are_named(tmp_path, sizes):
    print("reference file of kernels 1 to 4", flush=True)
    out = tmp_path / "references.toml"
    tags = ("k1", "k2", "k3", "k4")
    kernel.write_references(out, [design(*PAPER[tag], sizes=sizes, name=tag) for tag in tags])
    tables = tomllib.loads(out.read_text())["kernel"]
    assert list(tables) == list(tags)
    assert [tables[tag]["neg3"] for tag in tags] == [1, 1, 1, 1]
    assert tables["k4"]["ib_ref_na"] == pytest.approx(42.67, abs=0.01)


@pytest.mark.parametrize("record,message", [
    ("absent.toml", "does not exist"),
    ("garbled_engine.toml", "is not valid TOML"),
    ("engine_missing_m1.toml", "has no entry for device M1"),
])
def test_sigma_from_a_bad_record(record, message, tmp_path, capsys):
    print(f"--sigma-from-sizing with {record}", flush=True)
    out = tmp_path / "references.toml"
    code = run(["kernel", "--lambda", "0.449", "--omega", "1.5", "--c", "0.8", "--sigma-from-sizing",
                "--record", str(CASES / record), "--out", str(out)])
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_sigma_without_the_kit(monkeypatch, capsys):
    print("--sigma-from-sizing without PDK_ROOT", flush=True)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code = run(["kernel", "--lambda", "0.449", "--omega", "1.5", "--c", "0.8", "--sigma-from-sizing",
                "--record", str(RECORD)])
    assert code == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
