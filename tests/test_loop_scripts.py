"""Loop step cross-check and line power-up: their second-order relations and settling times."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from topkern import loop_run
from topkern.post import PostError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_step = load("loop_step")
loop_powerup = load("loop_powerup")

NATURAL_HZ = 150e3


def response(damping, frequencies):
    s = 1j * frequencies / NATURAL_HZ
    return 1.0 / (s * s + 2.0 * damping * s + 1.0)


@pytest.mark.parametrize("damping", [0.35, 0.5, 0.65])
def test_the_ac_figures_predict_the_step(damping):
    overshoot = math.exp(-math.pi * damping / math.sqrt(1.0 - damping ** 2))
    print(f"second order of damping {damping}: overshoot {100 * overshoot:.2f}%", flush=True)
    frequencies = np.logspace(2, 7, 101)
    peak_db, corner_hz = loop_run.peaking(frequencies, response(damping, frequencies))
    found, predicted_overshoot, rise = loop_step.prediction(peak_db, corner_hz)
    assert found == pytest.approx(damping, rel=0.03)
    assert predicted_overshoot == pytest.approx(overshoot, rel=0.05)

    # The same system's step, sampled as the transient prints it
    times = np.arange(0.0, 60e-6, 20e-9)
    values = 0.5 + 1e-3 * loop_step.second_order_step(np.clip(times - 10e-6, 0.0, None), damping, NATURAL_HZ)
    measured_overshoot, measured_rise = loop_step.step_figures(times, values, 10e-6)
    assert measured_overshoot == pytest.approx(overshoot, rel=0.02)
    assert measured_rise == pytest.approx(rise, rel=0.02)


def test_a_flat_response_predicts_only_the_rise():
    print("no peaking: damping 1, rise time about 0.35 over the -3 dB frequency", flush=True)
    damping, overshoot, rise = loop_step.prediction(0.0, 100e3)
    assert (damping, overshoot) == (1.0, 0.0)
    assert rise == pytest.approx(0.344 / 100e3, rel=0.01)


@pytest.mark.parametrize("measured,within", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_agreement_within_thirty_percent(measured, within):
    print(f"{measured} against a prediction of 1", flush=True)
    assert loop_step.agree(measured, 1.0) is within


def test_a_step_that_has_not_settled_is_refused():
    print("a line still ringing at the end of the run", flush=True)
    times = np.arange(0.0, 60e-6, 20e-9)
    values = loop_step.second_order_step(np.clip(times - 10e-6, 0.0, None), 0.02, 50e3)
    with pytest.raises(PostError, match="still moves"):
        loop_step.step_figures(times, values, 10e-6)


def test_a_missing_or_garbled_trace_is_refused(tmp_path):
    print("no transient output, then one of three columns", flush=True)
    with pytest.raises(PostError, match="was not written"):
        loop_step.read_trace(tmp_path / "step_k1_v2.txt")
    path = tmp_path / "step_k1_v2.txt"
    path.write_text("\n".join(f"{n}e-6 0.5 0.1" for n in range(30)) + "\n")
    with pytest.raises(PostError, match="not a trace"):
        loop_step.read_trace(path)


def test_the_step_deck_steps_the_line_source():
    print("the 1% step of I2_REF on the small-signal source of i2", flush=True)
    entry = {"ir_ref_na": 32.74, "i1_ref_na": 60.8747, "i2_ref_na": 21.4259, "i3_ref_na": 15.4119,
             "ib_ref_na": 12.1, "neg3": 1.0}
    text = loop_step.step_deck("header.spice", "cells.spice", entry, [], "v2", "k1", 10.0, 60.0, 0.02)
    assert "iac2 i2 0 dc 0 ac 0 pwl(0 0 10u 0 10.01u 0.214259n)" in text
    assert "iac1 i1 0 dc 0 ac 0\n" in text


@pytest.mark.parametrize("final", [0.5, -0.5])
def test_power_up_settling_against_a_hand_calculation(final):
    print(f"a line rising to {final} V with a time constant of 20 us: 1% after 20 us ln 100", flush=True)
    times = np.linspace(0.0, 800.0, 8001)
    trace = final * (1.0 - np.exp(-times / 20.0))
    assert loop_powerup.settling_us(times, trace, final) == pytest.approx(20.0 * math.log(100.0), abs=0.01)


@pytest.mark.parametrize("order", [(0.4, 0.6), (0.6, 0.4)])
def test_power_up_overshoot_sets_the_time(order):
    print(f"a line that passes its final value and comes back: excursions {order}", flush=True)
    times = np.linspace(0.0, 100.0, 1001)
    trace = np.full_like(times, 0.5)
    trace[times < 30.0] = order[0]
    trace[(times >= 30.0) & (times < 50.0)] = order[1]
    assert loop_powerup.settling_us(times, trace, 0.5) == pytest.approx(49.95, abs=0.06)


def test_a_line_that_ends_outside_the_band_is_refused():
    print("a line 2% off its DC value at the end of the run", flush=True)
    times = np.linspace(0.0, 800.0, 801)
    with pytest.raises(PostError, match="outside the band"):
        loop_powerup.settling_us(times, np.full_like(times, 0.51), 0.5)


def test_power_up_needs_a_schematic_run(tmp_path):
    print("a loop run on an extracted row, then one without its operating point", flush=True)
    (tmp_path / "cells.spice").write_text(".subckt gabor_row16 ir vdd vss\nX0 vr v1 v2 v3 sg13_lv_nmos\n.ends\n")
    with pytest.raises(PostError, match="extracted row"):
        loop_powerup.final_values(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt gabor_row16 ir vdd vss\nXE0 a b gabor_engine\n.ends\n")
    with pytest.raises(PostError, match="loop_k1_op.txt was not written"):
        loop_powerup.final_values(tmp_path)


@pytest.mark.parametrize("method", ["trap", "gear"])
def test_the_power_up_deck_takes_its_method(method):
    print(f"the power-up deck integrated by {method}", flush=True)
    entry = {"ir_ref_na": 32.74, "i1_ref_na": 61.22, "i2_ref_na": 21.3617, "i3_ref_na": 15.3517,
             "ib_ref_na": 12.1, "neg3": 1.0}
    study = loop_powerup.load_corner_study()
    text = loop_powerup.powerup_deck(study, "header.spice", entry, 800.0, 16000, 10.0, method)
    lines = text.splitlines()
    assert lines.index(f".options method={method}") < lines.index(".control")
    assert "tran 0.05u 800u 0 0.05u uic" in lines
    assert "{setup}" not in text
