"""Mismatch model and sizing study."""

import math

import numpy as np
import pytest

from topkern import kernel, mismatch, sizing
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
    diode = mismatch.relative_sigma(kit, "pmos", *first["P1"][:2], mismatch.device_currents(net)["M1"], -20.0)
    assert chains["I1"] == pytest.approx(math.hypot(core, math.sqrt(2.0) * diode) / kernel.REPLICA_K)
    assert chains["I1"] > plain_chains["I1"] and chains["I2"] == plain_chains["I2"]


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
