"""Step testbench: the settling pick and the runner's figures."""

import math

import numpy as np
import pytest

from topkern import step_run
from topkern.post import PostError
from topkern.settling import SettlingError, settling_time

TAU = 2e-6


def single_pole(times, change, tau=TAU):
    return change * (1.0 - np.exp(-times / tau))


def test_single_pole_against_a_hand_calculation():
    print("one output of a single pole, tau 2 us: 1% settling is tau ln 100 = 9.21 us", flush=True)
    times = np.linspace(0.0, 50e-6, 50001)
    response = single_pole(times, 5e-9)[:, None]
    assert settling_time(times, response, [5e-9]) == pytest.approx(TAU * math.log(100.0), abs=2e-9)


@pytest.mark.parametrize("change", [5e-9, -5e-9])
def test_the_crossing_between_two_print_points_is_interpolated(change):
    print(f"a single pole of {change * 1e9:g} nA printed every 1 us: its 1% point, 9.21 us, lies between "
          "the points at 9 us and 10 us", flush=True)
    times = np.arange(0.0, 51e-6, 1e-6)
    response = single_pole(times, change)[:, None]
    found = settling_time(times, response, [change])
    assert found == pytest.approx(TAU * math.log(100.0), rel=0.01)
    assert 9e-6 < found < 10e-6


@pytest.mark.parametrize("order", [(1.0, 1.05), (1.05, 1.0)])
def test_the_later_crossing_of_two_outputs_between_the_same_points(order):
    print(f"two outputs whose 1% points fall between the same two print points, time constants {order}", flush=True)
    times = np.arange(0.0, 101e-6, 1e-6)
    response = np.column_stack([single_pole(times, 5e-9, 2.0e-6 * factor) for factor in order])
    found = settling_time(times, response, [5e-9, 5e-9])
    slow = max(order) * 2.0e-6 * math.log(100.0)
    assert found == pytest.approx(slow, rel=0.01)


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_the_slower_of_two_outputs_sets_the_time(order):
    print(f"two outputs with time constants in the ratio {order}", flush=True)
    times = np.linspace(0.0, 100e-6, 20001)
    response = np.column_stack([single_pole(times, 5e-9, TAU * factor) for factor in order])
    slow = max(order) * TAU * math.log(100.0)
    assert settling_time(times, response, [5e-9, 5e-9]) == pytest.approx(slow, abs=2e-8)


def test_the_band_is_one_percent_of_the_largest_change():
    print("a small output judged against the large one's band", flush=True)
    times = np.linspace(0.0, 100e-6, 20001)

    # A 1 nA output of tau 10 us enters 1% of 5 nA when 1 nA exp(-t/tau) falls to 0.05 nA
    response = np.column_stack([single_pole(times, 5e-9), single_pole(times, 1e-9, 5 * TAU)])
    expected = 5 * TAU * math.log(20.0)
    assert settling_time(times, response, [5e-9, 1e-9]) == pytest.approx(expected, abs=2e-8)


@pytest.mark.parametrize("leave_us,settle_us", [(49.5, 49.5), (50.5, 50.5)])
def test_a_late_excursion_sets_the_time(leave_us, settle_us):
    print(f"a settled output that leaves the band until {leave_us} us", flush=True)
    times = np.linspace(0.0, 250e-6, 2501)
    response = single_pole(times, 5e-9)
    response[(times > 40e-6) & (times < leave_us * 1e-6)] += 0.2e-9
    found = settling_time(times, response[:, None], [5e-9]) * 1e6
    assert found == pytest.approx(settle_us, abs=0.11)
    assert (found > 50.0) is (leave_us > 50.0)


def test_a_response_that_never_settles_is_refused():
    print("an output still 2% off at the end of the run", flush=True)
    times = np.linspace(0.0, 250e-6, 2501)
    response = single_pole(times, 5e-9)[:, None] * 0.98
    with pytest.raises(SettlingError, match="still outside"):
        settling_time(times, response, [5e-9])


@pytest.mark.parametrize("outputs", [np.zeros((3, 1)), np.array([[0.0], [np.nan], [1.0]])])
def test_a_garbled_response_is_refused(outputs):
    print("a response that does not match its times, or holds a NaN", flush=True)
    with pytest.raises(SettlingError):
        settling_time(np.linspace(0.0, 1e-6, 4), outputs, [1.0])


def test_a_transient_away_from_the_dc_state_is_refused():
    print("a transient that sits 2% of the step from the DC background", flush=True)
    times = np.linspace(0.0, 260e-6, 2601)
    initial = np.array([10e-9])
    outputs = initial + single_pole(np.clip(times - 10e-6, 0.0, None), 5e-9)
    assert step_run.step_settling_us(times, outputs[:, None], initial, initial + 5e-9) == pytest.approx(
        TAU * math.log(100.0) * 1e6, abs=0.11)
    with pytest.raises(SettlingError, match="sits"):
        step_run.step_settling_us(times, outputs[:, None] + 0.1e-9, initial, initial + 5e-9)


def test_the_deck_steps_through_both_levels():
    print("the PWL of the transient", flush=True)
    lines = step_run.control("k1")
    (alter,) = [line for line in lines if line.startswith("alter")]
    assert alter == "alter @vt[pwl] = [ 0 1 10.0u 1 10.1u 2 260.0u 2 260.1u 3 ]"
    assert any(line.startswith("tran ") and " 510.0u " in line for line in lines)
    assert lines.index(step_run.TOLERANCES) < lines.index("dc vt 1 3 1")


def write_trace(path, times, outputs):
    """A wrdata file of v(t), 16 outputs and the supply, each after its scale value."""
    lines = []
    for time, row in zip(times, outputs):
        values = [1.0] + list(row) + [-1e-6]
        lines.append(" ".join(f"{time:.9e} {value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def fake_run(folder, tag, tau_impulse, tau_uniform):
    """DC points and one transient through both steps, each a single pole."""
    times = np.linspace(0.0, 510e-6, 5101)
    background = np.full(16, 20e-9)
    impulse = background + np.linspace(1e-9, 4e-9, 16)
    uniform = impulse + np.full(16, 5e-9)
    dc = [(1.0, background), (2.0, impulse), (3.0, uniform)]
    (folder / f"step_{tag}_dc.txt").write_text("\n".join(
        " ".join(f"{t:.9e} {value:.9e}" for value in [t] + list(row) + [-1e-6]) for t, row in dc) + "\n")
    rows = background + np.outer(1.0 - np.exp(-np.clip(times - 10e-6, 0.0, None) / tau_impulse),
                                 impulse - background)
    rows += np.outer(1.0 - np.exp(-np.clip(times - 260e-6, 0.0, None) / tau_uniform), uniform - impulse)
    write_trace(folder / f"step_{tag}_tran.txt", times, rows)


def test_figures_take_kernel_one_and_the_worst(tmp_path):
    print("four kernels with unequal time constants", flush=True)
    taus = {"k1": (2e-6, 3e-6), "k2": (4e-6, 1e-6), "k3": (1e-6, 1e-6), "k4": (1e-6, 5e-6)}
    for tag, (first, second) in taus.items():
        fake_run(tmp_path, tag, first, second)
    figures = step_run.figures_of(tmp_path)
    assert figures["settle1_us"] == pytest.approx(3.0 * math.log(100.0), abs=0.11)
    assert figures["settle_max_us"] == pytest.approx(5.0 * math.log(100.0), abs=0.11)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_a_missing_or_garbled_trace_fails(tmp_path, damage):
    print(f"a {damage} transient file", flush=True)
    fake_run(tmp_path, "k1", 2e-6, 3e-6)
    path = tmp_path / "step_k1_tran.txt"
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace(" ", " x", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError):
        step_run.kernel_figures(tmp_path, "k1")


def test_main_needs_its_environment(monkeypatch, capsys):
    print("the runner without SIGNOFF_DIR", flush=True)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert step_run.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_wiring_of_a_netlist(tmp_path):
    print("capacitance on the model's nodes in a small extracted netlist", flush=True)
    from topkern import settling

    lines = [".subckt gabor_row16 s0 vdd"]
    for pixel in range(16):
        lines.append(f"Cs{pixel} s{pixel} 0 10e-15")
        for node in settling.NODES[1:]:
            lines.append(f"C{node}{pixel} xe{pixel}_{node} vdd 2e-15")
    lines.append("Cx xe8_g1 s8 1e-15")
    path = tmp_path / "row.spice"
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    wiring = settling.wiring_from_netlist(path)
    assert wiring[("g1", 8)] == pytest.approx(3.0) and wiring[("s", 8)] == pytest.approx(11.0)
    assert wiring[("n1", 3)] == pytest.approx(2.0)

    # Refuse a netlist without one of the nodes, or with a capacitor it cannot read
    path.write_text("\n".join(lines[:-3] + [".ends"]) + "\n")
    with pytest.raises(SettlingError, match="no capacitance on net"):
        settling.wiring_from_netlist(path)
    path.write_text("\n".join(lines + ["Cbad s1 0 ten", ".ends"]) + "\n")
    with pytest.raises(SettlingError, match="cannot read"):
        settling.wiring_from_netlist(path)
