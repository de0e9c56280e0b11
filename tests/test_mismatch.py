"""Mismatch model and sizing study."""

import json
import math

import numpy as np
import pytest

from topkern import kernel, mismatch, sizing
from topkern.cells import bias
from topkern.design import RecordError, load_sizes
from topkern.process import load_kit, sigma_beta_pct, sigma_length_pct, sigma_width_pct


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def first(tmp_path_factory):
    """Model sizes of the first sizing rule."""
    path = sizing.write_first(tmp_path_factory.mktemp("first") / "engine.toml")
    return kernel.engine_sizes(path)


@pytest.fixture(scope="module")
def net():
    return mismatch.network(kernel.coefficients(*kernel.PAPER["k1"]))


@pytest.mark.parametrize("name,pixel", [("N1L", 7), ("P1", 8), ("M3", 3), ("PO", 8), ("P2R", 10)])
def test_tap_change_against_a_finite_difference(net, name, pixel):
    print(f"sensitivity of the taps to {name} of pixel {pixel}, linear model against the network", flush=True)
    step = 1e-5
    errors = {name: np.where(np.arange(kernel.PIXELS) == pixel, step, 0.0)}
    difference = (mismatch.sample_kernel(net, errors, {}) - net.kernel) / step
    linear = mismatch.tap_change(net, name, pixel)
    largest = int(np.argmax(np.abs(linear)))
    assert linear[largest] == pytest.approx(difference[largest], rel=0.02)
    assert np.max(np.abs(linear - difference)) <= 0.02 * np.max(np.abs(linear))


def test_common_chain_error_against_a_finite_difference(net):
    print("a common error of the M1 replica chain, linear model against the network", flush=True)
    step = 1e-5
    difference = (mismatch.sample_kernel(net, {}, {"I1": step}) - net.kernel) / step
    linear = mismatch.chain_change(net, "M1")
    assert np.max(np.abs(linear - difference)) <= 0.02 * np.max(np.abs(linear))


def test_sample_without_errors_is_the_nominal_kernel(net):
    print("a sample with no errors gives the nominal taps", flush=True)
    assert np.allclose(mismatch.sample_kernel(net, {}, {}), net.kernel)


def test_relative_sigma_against_a_hand_calculation(kit):
    print("sigma of a 10/10 um and a 0.3/10 um NMOS at ff_cold in weak inversion, by hand", flush=True)
    # 3.9 mV um over 10 um, times 1 / (1.3 x 21.81 mV), 0.5 %um over 10 um, 4 nm over 10 um, 2 nm over 10 um
    by_hand = math.sqrt((0.39 / (1.3 * 21.8146)) ** 2 + 0.0005 ** 2 + 0.0004 ** 2 + 0.0002 ** 2)
    assert mismatch.relative_sigma(kit, "nmos", 10.0, 10.0, temp_c=-20.0) == pytest.approx(by_hand, rel=1e-4)

    # A narrow unit: 3.9 mV um over sqrt(3) um, 0.5 %um over sqrt(3) um, 4 nm over 0.3 um, 2 nm over 10 um
    by_hand = math.sqrt((3.9 / math.sqrt(3.0) / (1.3 * 21.8146)) ** 2 + (0.005 / math.sqrt(3.0)) ** 2
                        + (0.004 / 0.3) ** 2 + 0.0002 ** 2)
    assert mismatch.relative_sigma(kit, "nmos", 0.3, 10.0, temp_c=-20.0) == pytest.approx(by_hand, rel=1e-4)


def test_width_term_of_a_unit_and_of_a_stack(kit):
    print("W term of a 0.3 um unit, of a stack of 8 such units and of a two-finger instance", flush=True)
    unit = sigma_width_pct(kit, "sg13_lv_nmos", 0.3)
    assert unit == pytest.approx(100 * 0.004 / 0.3, rel=1e-9)
    assert sigma_width_pct(kit, "sg13_lv_nmos", 0.3, series=8) == pytest.approx(unit / math.sqrt(8), rel=1e-9)
    assert sigma_width_pct(kit, "sg13_lv_pmos", 0.3) == pytest.approx(unit, rel=1e-9)

    # Take the fingers of one instance as one draw of the whole W
    assert sigma_width_pct(kit, "sg13_lv_nmos", 0.6) == pytest.approx(unit / 2, rel=1e-9)

    # Take the L term of each 10 um unit of a stack as its own draw
    assert sigma_length_pct(kit, "sg13_lv_nmos", 10.0) == pytest.approx(100 * 0.002 / 10, rel=1e-9)
    assert sigma_length_pct(kit, "sg13_lv_nmos", 80.0, series=8) == pytest.approx(0.02 / math.sqrt(8), rel=1e-9)


def test_stack_sigma_differs_from_one_device_by_its_w_and_l_terms(kit):
    print("0.3/80 um as one device and as 8 units of 0.3/10 um at 64 nA, tt", flush=True)
    one = mismatch.relative_sigma(kit, "nmos", 0.3, 80.0, 64.0, 27.0, series=1)
    stack = mismatch.relative_sigma(kit, "nmos", 0.3, 80.0, 64.0, 27.0, series=8)
    # One device: W^2 + L^2 with L over 80 um; the stack: W^2 / 8 + (8 L)^2 / 8, each unit 10 um long
    width, length = 0.004 / 0.3, 0.002 / 80.0
    assert one ** 2 - stack ** 2 == pytest.approx(width ** 2 * (1 - 1 / 8) - 7 * length ** 2, rel=1e-6)
    assert stack < one


@pytest.mark.parametrize("width", [0.0, -0.3])
def test_a_width_of_zero_or_below_is_refused_with_the_device_named(kit, width):
    print(f"W = {width} um for N1D", flush=True)
    with pytest.raises(ValueError, match=r"N1D \(sg13_lv_nmos\): W = "):
        mismatch.relative_sigma(kit, "nmos", width, 10.0, 20.0, name="N1D")
    with pytest.raises(ValueError, match=r"sg13_lv_pmos: W = "):
        sigma_width_pct(kit, "sg13_lv_pmos", width)


@pytest.mark.parametrize("series", [0, 1.5, True])
def test_a_stack_without_a_whole_count_of_units_is_refused(kit, series):
    print(f"series = {series!r} for N3D", flush=True)
    with pytest.raises(ValueError, match=r"N3D \(sg13_lv_nmos\): series = "):
        mismatch.relative_sigma(kit, "nmos", 0.3, 40.0, series=series, name="N3D")


def test_network_sigmas_take_each_stack_as_its_units(net, kit, first):
    print("the network's N1D and M1 chain as stacks of 4 units against one device of the same size", flush=True)
    stacked = dict(first)
    for name in ("N1D", "M1"):
        w, l, fingers, _ = first[name]
        stacked[name] = (w, l, fingers, 4)
    found, chains = mismatch.sigmas(net, stacked, kit, -20.0)
    plain, plain_chains = mismatch.sigmas(net, first, kit, -20.0)
    current = mismatch.device_currents(net)["N1D"]
    w, l, *_ = first["N1D"]
    assert found["N1D"] == pytest.approx(mismatch.relative_sigma(kit, "nmos", w, l, current, -20.0, True, series=4))
    assert found["N1D"] < plain["N1D"] and found["N1L"] == plain["N1L"]

    # Take M1's chain with its L term over four 1 um units, which outweighs the W term of a 9 um device
    w, l, *_ = first["M1"]
    core = mismatch.relative_sigma(kit, "nmos", w, l, mismatch.device_currents(net)["M1"], -20.0, series=4)
    # Take the line arrays' PMOS unit at twice PR's width and length
    pmos_w, pmos_l = (2 * size for size in first["PR"][:2])
    unit = mismatch.relative_sigma(kit, "pmos", pmos_w, pmos_l, mismatch.device_currents(net)["M1"], -20.0)
    assert chains["I1"] == pytest.approx(math.hypot(core, math.sqrt(2.0) * unit) / bias.REPLICA_K)
    assert chains["I1"] > plain_chains["I1"] and chains["I2"] == plain_chains["I2"]


def test_replica_chains_take_the_pmos_unit_that_gabor_bias_repeats(net, kit, first):
    print("P1 made twice as long: the chains keep the PR unit's sigma", flush=True)
    longer = dict(first)
    w, l, fingers, series = first["P1"]
    longer["P1"] = (w, 2 * l, fingers, series)
    _, chains = mismatch.sigmas(net, longer, kit, -20.0)
    _, plain = mismatch.sigmas(net, first, kit, -20.0)
    assert chains == pytest.approx(plain)


def test_replica_chains_fall_with_k(net, kit, first):
    print("the replica chains at K = 2 and K = 4", flush=True)
    _, two = mismatch.sigmas(net, first, kit, 27.0, replica_k=2)
    _, four = mismatch.sigmas(net, first, kit, 27.0, replica_k=4)
    assert all(four[reference] == pytest.approx(two[reference] / 2) for reference in two)


# gabor_bias's own devices of the landed servo, and of a servo without standing current
LANDED = {device: size for prefix in ("R", "G1", "G2", "G3") for device, size in (
    (f"{prefix}I", (1.0, 4.0, 1)), (f"{prefix}J", (1.0, 4.0, 1)), (f"{prefix}N", (0.3, 5.0, 1)),
    (f"{prefix}M", (0.3, 5.0, 1)))}
WITHOUT_STANDING = {f"{prefix}G": (10.0, 0.5, 2) for prefix in ("R", "G1", "G2", "G3")}


def test_servo_shift_against_a_hand_calculation():
    print("a servo of 6 nA standing current on a 15 nA reference: 1% errors of its mirror and copies", flush=True)
    servo = mismatch.Servo(15.0, 6.0, 0.1, (("G3I", 6.0, 0.03, -1.0), ("G3J", 6.0, 0.03, 1.0)))
    assert servo.shift(mirror_error=0.01) == pytest.approx(-0.004)
    assert servo.shift(mirror_error=-0.01) == pytest.approx(0.004)
    assert servo.shift(copy_errors={"G3J": 0.01}) == pytest.approx(0.004)
    assert servo.shift(copy_errors={"G3I": 0.01}) == pytest.approx(-0.004)
    assert servo.sigma == pytest.approx(math.sqrt(0.6 ** 2 + 2 * 0.18 ** 2) / 15.0)


def test_landed_servo_at_kernel1(monkeypatch, kit):
    print("kernel 1's I3 servo of the landed form at tt: half IB_REF standing, a 1% high mirror", flush=True)
    monkeypatch.setattr(mismatch, "bias_sizes", lambda record=None: LANDED)
    net = mismatch.kernel1_network()
    sizes = kernel.engine_sizes()
    servo = mismatch.servos(net, sizes, kit, 27.0)["I3"]

    # Take the copies' 1/4 um against the 2/4 um IB_REF diode, so half of IB_REF stands in the mirror
    assert servo.standing_na == pytest.approx(net.ib_na / 2)
    assert servo.reference_na == net.references_na["I3"]
    assert servo.shift(mirror_error=0.01) == pytest.approx(-0.01 * servo.standing_na / servo.reference_na)
    mirror = mismatch.relative_sigma(kit, "nmos", 0.3, 5.0, net.ib_na / 2, 27.0)
    copy = mismatch.relative_sigma(kit, "pmos", 1.0, 4.0, net.ib_na / 2, 27.0)
    by_hand = math.sqrt(2 * mirror ** 2 + 2 * copy ** 2) * net.ib_na / 2 / servo.reference_na
    assert servo.sigma == pytest.approx(by_hand)


def test_servo_without_standing_current_adds_nothing(monkeypatch, kit):
    print("kernel 1's servos with no copies of IB_REF and no mirror", flush=True)
    monkeypatch.setattr(mismatch, "bias_sizes", lambda record=None: WITHOUT_STANDING)
    net = mismatch.kernel1_network()
    found = mismatch.budget(net, kernel.engine_sizes(), kit, 27.0)
    assert all(servo.sigma == 0.0 for servo in mismatch.servos(net, kernel.engine_sizes(), kit, 27.0).values())
    assert found.servos == {reference: 0.0 for reference, _, _ in mismatch.CHAINS}


@pytest.mark.parametrize("own", [LANDED, WITHOUT_STANDING], ids=["landed", "no standing"])
def test_bias_terms_add_replica_and_servo_by_line(monkeypatch, kit, own):
    print("gabor_bias's terms by quantity at tt against the budget's chains and servos", flush=True)
    monkeypatch.setattr(mismatch, "bias_sizes", lambda record=None: own)
    net = mismatch.kernel1_network()
    sizes = kernel.engine_sizes()
    terms = mismatch.bias_terms(net, sizes, kit, "tt")
    found = mismatch.budget(net, sizes, kit, 27.0)
    assert list(terms) == list(mismatch.QUANTITIES)
    assert terms["v3"] == pytest.approx((found.chains["I3"] + found.servos["I3"]) / found.signal)
    assert terms["vr"] == pytest.approx((found.chains["IR"] + found.servos["IR"]) / found.signal)
    assert all(terms[quantity] == 0.0 for quantity in ("vb", "vc", "vcp", "vs"))
    with pytest.raises(ValueError, match="corner 'hot' is not one of"):
        mismatch.bias_terms(net, sizes, kit, "hot")


def test_monte_carlo_carries_the_servo(monkeypatch, kit):
    print("kernel 1 with the landed servo: expected SNR against 400 seeded samples of the linear model", flush=True)
    monkeypatch.setattr(mismatch, "bias_sizes", lambda record=None: LANDED)
    net = mismatch.kernel1_network()
    sizes = kernel.engine_sizes()
    found = mismatch.budget(net, sizes, kit, 27.0)
    assert sum(found.servos.values()) > 0.2 * found.noise
    snr = mismatch.monte_carlo(net, sizes, kit, samples=400, seed=3, temp_c=27.0, linear=True)
    mean_energy = np.mean(found.signal / 10 ** (snr / 10))
    assert 10 * math.log10(found.signal / mean_energy) == pytest.approx(found.snr_db, abs=0.5)


def share_file(path, shares, table=True):
    entries = {quantity: {"share": value, "variance": 1.0, "sensitivity": 1.0} for quantity, value in shares.items()}
    path.write_text(json.dumps({"quantities": entries, "total": sum(shares.values())} if table else entries))
    return path


def terms_with(**values):
    terms = {quantity: 0.0 for quantity in mismatch.QUANTITIES}
    terms.update(values)
    return terms


@pytest.mark.parametrize("ratio,passed", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_share_comparison_at_its_tolerance(tmp_path, ratio, passed):
    print(f"one judged term at a ratio of {ratio}", flush=True)
    path = share_file(tmp_path / "share.json", terms_with(v3=1e-3))
    assert mismatch.compare_share(terms_with(v3=ratio * 1e-3), path, report=lambda text: None) is passed


@pytest.mark.parametrize("first,second", [(1.1, 1.31), (1.31, 1.1)])
def test_share_comparison_names_the_worst_term(tmp_path, first, second):
    print(f"v1 at a ratio of {first} and v2 at {second}", flush=True)
    path = share_file(tmp_path / "share.json", terms_with(v1=1e-3, v2=2e-3))
    checks, worst = mismatch.compare_terms(terms_with(v1=first * 1e-3, v2=second * 2e-3), mismatch.read_share(path))
    assert worst.quantity == ("v2" if second > first else "v1")
    assert worst.ratio == pytest.approx(1.31)
    assert [check.passed for check in checks if check.quantity in ("v1", "v2")] == [first < 1.3, second < 1.3]


def test_share_comparison_reports_terms_below_its_floor(tmp_path):
    print("a term at five times its share under the floor, and a model zero over it", flush=True)
    floor = mismatch.SHARE_FLOOR
    path = share_file(tmp_path / "share.json", terms_with(vr=0.19 * floor, v1=1e-3, vs=1.01 * floor), table=False)
    lines = []
    terms = terms_with(vr=0.95 * floor, v1=1e-3)
    checks, worst = mismatch.compare_terms(terms, mismatch.read_share(path))
    by_name = {check.quantity: check for check in checks}
    assert not by_name["vr"].judged and by_name["vr"].passed and by_name["vr"].ratio == pytest.approx(5.0)
    assert by_name["vs"].judged and not by_name["vs"].passed and worst.quantity == "vs"
    assert mismatch.compare_share(terms, path, report=lines.append) is False
    assert any(line.startswith("vr") and "below floor" in line for line in lines)
    assert any(line.startswith("vs") and "outside" in line for line in lines)


def test_share_comparison_refuses_a_missing_file(tmp_path):
    print("a share.json that does not exist", flush=True)
    with pytest.raises(mismatch.ShareError, match=r"nothing.json does not exist"):
        mismatch.compare_share(terms_with(), tmp_path / "nothing.json", report=lambda text: None)


@pytest.mark.parametrize("text,message", [
    ('{"quantities": {"vr": {"share": 0.001}', "is not valid JSON"),
    ("[1, 2]", "is not a JSON object"),
    ('{"quantities": [1]}', "quantities is not a JSON object"),
    ('{"quantities": {"vr": {"share": "high"}}}', "share of vr is 'high', not a number"),
])
def test_share_comparison_refuses_a_garbled_file(tmp_path, text, message):
    print(f"a share.json that {message}", flush=True)
    path = tmp_path / "share.json"
    path.write_text(text)
    with pytest.raises(mismatch.ShareError, match=message):
        mismatch.read_share(path)


def test_model_terms_command_against_a_share_file(tmp_path, capsys):
    print("python -m topkern.mismatch --compare at tt with a missing, a matching and a far share file", flush=True)
    pattern = str(tmp_path / "{corner}.json")
    assert mismatch.main(["--corner", "tt", "--compare", "--share", pattern]) == 2
    assert "tt.json does not exist" in capsys.readouterr().err

    net = mismatch.kernel1_network()
    terms = mismatch.bias_terms(net, kernel.engine_sizes(), load_kit(), "tt")
    share_file(tmp_path / "tt.json", terms)
    assert mismatch.main(["--corner", "tt", "--compare", "--share", pattern]) == 0
    share_file(tmp_path / "tt.json", {quantity: 2 * value for quantity, value in terms.items()})
    assert mismatch.main(["--corner", "tt", "--compare", "--share", pattern]) == 1
    assert "outside" in capsys.readouterr().out


def test_share_comparison_refuses_a_missing_quantity(tmp_path):
    print("a share.json without vcp", flush=True)
    shares = terms_with(v1=1e-3)
    del shares["vcp"]
    path = share_file(tmp_path / "share.json", shares)
    with pytest.raises(mismatch.ShareError, match="share.json has no share for vcp"):
        mismatch.compare_share(terms_with(), path, report=lambda text: None)


@pytest.mark.parametrize("kind,w,l,current", [("nmos", 0.8, 8.0, 60.0), ("pmos", 2.0, 4.0, 33.0)])
def test_incremental_sigma_is_the_slope_of_the_static_error(kit, kind, w, l, current):
    print(f"{kind} {w}/{l} um at {current} nA: small-signal sigma against d(I sigma)/dI of the static one", flush=True)
    model = f"sg13_lv_{kind}"
    scaling = math.sqrt(sigma_beta_pct(kit, model, w, l) ** 2 + sigma_width_pct(kit, model, w) ** 2
                        + sigma_length_pct(kit, model, l) ** 2) / 100.0

    # Take the threshold part alone, since the mobility, W and L parts scale the current at every level
    def static(amps):
        return math.sqrt(mismatch.relative_sigma(kit, kind, w, l, amps, 27.0) ** 2 - scaling ** 2)

    step = 1e-3 * current
    slope = ((current + step) * static(current + step) - (current - step) * static(current - step)) / (2 * step)
    incremental = mismatch.relative_sigma(kit, kind, w, l, current, 27.0, incremental=True)
    assert math.sqrt(incremental ** 2 - scaling ** 2) == pytest.approx(slope, rel=1e-4)
    assert math.sqrt(incremental ** 2 - scaling ** 2) < 0.85 * static(current)


def test_kernel1_network_carries_ib():
    print("kernel 1's background IPE at the centre with the calibration's Ib, against its IR_REF", flush=True)
    from topkern.kernel_bench import read_calibration

    entry = read_calibration(tags=("k1",))["k1"]
    net = mismatch.kernel1_network()
    assert net.ib_na == entry["ib_ref_na"]
    assert net.ipe_na[kernel.CENTRE] == pytest.approx(entry["ir_ref_na"], rel=1e-3)
    assert mismatch.device_currents(net)["N1L"] == pytest.approx(net.coef.g1 * entry["ir_ref_na"], rel=1e-3)


@pytest.mark.parametrize("text", [None, "[kernel.k1]\nlambda = 0.496\n"])
def test_kernel1_network_refuses_a_bad_calibration(tmp_path, text):
    print("kernel 1's row from a missing calibration and from one without Ib", flush=True)
    from topkern.post import PostError

    path = tmp_path / "calibration.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PostError):
        mismatch.kernel1_network(path)


def test_sigma_is_worst_cold(kit):
    print("the same device at the three corners' temperatures", flush=True)
    values = {corner: mismatch.relative_sigma(kit, "nmos", 4.0, 4.0, temp_c=temp)
              for corner, temp in mismatch.CORNER_TEMP_C.items()}
    assert values["ff_cold"] > values["tt"] > values["ss_hot"]


def test_m1_chain_carries_most_of_the_noise(net, kit, first):
    print("share of the expected error of the first sizing by group", flush=True)
    budget = mismatch.budget(net, first, kit)
    shares = budget.shares()
    chain = sum(shares[name] for name in ("P1", "P1C", "N1D", "N1L", "N1R"))
    assert chain > 0.5
    assert shares["N1D"] > shares["N1L"] > shares["M3"]


def test_expected_snr_against_the_monte_carlo_mean(net, kit, first):
    print("expected SNR against the mean error energy of 400 seeded samples of the linear model", flush=True)
    sizes = first
    budget = mismatch.budget(net, sizes, kit)
    snr = mismatch.monte_carlo(net, sizes, kit, samples=400, seed=3, linear=True)
    mean_energy = np.mean(budget.signal / 10 ** (snr / 10))
    assert 10 * math.log10(budget.signal / mean_energy) == pytest.approx(budget.snr_db, abs=0.5)


def test_monte_carlo_repeats_with_its_seed(net, kit, first):
    print("two runs of the same seed, and one of another", flush=True)
    sizes = first
    first = mismatch.monte_carlo(net, sizes, kit, samples=5, seed=7)
    assert np.array_equal(first, mismatch.monte_carlo(net, sizes, kit, samples=5, seed=7))
    assert not np.array_equal(first, mismatch.monte_carlo(net, sizes, kit, samples=5, seed=8))


@pytest.mark.parametrize("weights", [{"a": 4.0, "b": 1.0}, {"b": 1.0, "a": 4.0}])
def test_allocation_follows_the_square_root_of_the_weight(weights):
    print(f"two groups weighted {weights}", flush=True)
    areas = sizing.allocate(weights, 30.0)
    assert areas["a"] == pytest.approx(20.0) and areas["b"] == pytest.approx(10.0)


@pytest.mark.parametrize("weights", [{"a": 4.0, "b": 1.0}, {"b": 1.0, "a": 4.0}])
def test_allocation_fills_a_cap_first(weights):
    print(f"two groups weighted {weights}, the heavier capped", flush=True)
    areas = sizing.allocate(weights, 30.0, caps={"a": 12.0})
    assert areas == pytest.approx({"a": 12.0, "b": 18.0})


def test_pass_chance_of_the_median_row():
    print("16 of 30 at a share of one half, and the bounds", flush=True)
    assert mismatch.pass_chance([25.0] * 10) == pytest.approx(1.0)
    assert mismatch.pass_chance([15.0] * 10) == pytest.approx(0.0)
    assert 0.3 < mismatch.pass_chance([19.0, 21.0]) < 0.5


def test_optimiser_refuses_a_limit_below_any_sizing(kit):
    print("the optimiser with an engine box limit of 500 um2", flush=True)
    with pytest.raises(sizing.SizingError, match="no sizing of the engine fits 500 um2"):
        sizing.optimise(kit, limit_um2=500.0, tried=[sizing.Style()], steps=4, report=lambda text: None)


def test_optimiser_keeps_its_box_within_the_limit(kit):
    print("one style of the optimiser under a limit that the first rule misses, then just below its box", flush=True)
    style = [sizing.Style(2.0, 0.2, 2.0, 4.0)]
    first = sizing.study_record({})
    limit = 1860.0
    study = sizing.optimise(kit, limit_um2=limit, tried=style, steps=8, report=lambda text: None)
    area = study.box_um[0] * study.box_um[1]
    assert study.style == style[0] and study.entries != first
    assert area <= limit and study.settle_us <= sizing.SETTLE_MAX_US
    assert all(study.entries[name] == first[name] for group in sizing.HELD_GROUPS
               for name in sizing.STUDY_GROUPS[group][1])

    # Refuse the same sizing when the limit sits just under its box
    tighter = sizing.optimise(kit, limit_um2=area - 1.0, tried=style, steps=8, report=lambda text: None)
    assert tighter.box_um[0] * tighter.box_um[1] <= area - 1.0
    assert tighter.total_um2 < study.total_um2


def test_optimiser_keeps_the_first_rule_when_no_style_beats_it(kit):
    print("a style that cannot beat the first rule at 1900 um2", flush=True)
    study = sizing.optimise(kit, tried=[sizing.Style(4.0, 0.3, 4.0, 2.0)], steps=6, report=lambda text: None)
    assert study.style is None and study.entries == sizing.study_record({})


def test_a_style_replaces_the_first_rule_only_with_its_margin(kit):
    print("one style in a 2600 um2 box, with margins just under and just over its lead on the first rule", flush=True)
    style = [sizing.Style(1.5, 0.06, 4.0, 4.0)]
    net = mismatch.kernel1_network()
    first = mismatch.budget(net, sizing.effective(sizing.study_record({})), kit).snr_db

    def optimise(margin):
        return sizing.optimise(kit, limit_um2=2600.0, tried=style, steps=8, report=lambda text: None,
                               margin_db=margin)

    found = optimise(0.0)
    lead = found.snr_db - first
    print(f"  first rule {first:.4f} dB, style {found.snr_db:.4f} dB", flush=True)
    assert found.style == style[0] and lead > 0
    assert optimise(0.99 * lead).style == style[0]
    kept = optimise(1.01 * lead)
    assert kept.style is None and kept.entries == sizing.study_record({})


@pytest.mark.parametrize("area,series", [(120.0, 2), (121.0, 4)])  # two 10 um units at the limit, then just past it
def test_series_device_gets_an_even_count_of_units(area, series):
    print(f"an NMOS mirror group at W/L 0.1 and {area / 3:g} um2 a device", flush=True)
    sizes = sizing.group_sizes("n1", area, sizing.Style(3.0, 0.1, 4.0, 4.0))
    w, l, fingers, found = sizes["N1D"]
    assert (found, fingers) == (series, 1) and l <= 10.0
    assert w * l * found == pytest.approx(area / 3, rel=0.02)
    assert w / (l * found) == pytest.approx(0.1, rel=0.02)


@pytest.mark.parametrize("text,message", [
    ("[device.MR]\nw = 1\nl = 1\nfingers = 1\nseries = 0\n", "series = 0"),
    ("[device.MR]\nw = 1\nl = 1\nfingers = 1\nseries = 1.5\n", "series = 1.5"),
    ("[device.MR\nw = 1\n", "not valid TOML"),
])
def test_garbled_series_record_is_refused(tmp_path, text, message):
    print(f"a record with {message}", flush=True)
    path = tmp_path / "engine.toml"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        load_sizes(path, ["MR"])


def test_missing_record_is_refused(tmp_path):
    print("a sizing record that does not exist", flush=True)
    with pytest.raises(RecordError, match="does not exist"):
        load_sizes(tmp_path / "nothing.toml", ["MR"])
