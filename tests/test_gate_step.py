"""Gate-line step testbench: overshoot, settling and the files it reads."""

import math

import numpy as np
import pytest

from topkern import gate_step
from topkern.post import PostError

STEP_AT = gate_step.STEP_AT_US * 1e-6
TIMES = np.arange(0.0, 120e-6 + 1e-12, 0.05e-6)


def first_order(change, tau=2e-6, initial=0.3):
    after = np.clip(TIMES - STEP_AT, 0.0, None)
    return initial + change * (1.0 - np.exp(-after / tau))


def second_order(change, zeta=0.5, omega=1e6, initial=0.3):
    after = np.clip(TIMES - STEP_AT, 0.0, None)
    damped = omega * math.sqrt(1.0 - zeta ** 2)
    decay = np.exp(-zeta * omega * after)
    shape = 1.0 - decay * (np.cos(damped * after) + zeta / math.sqrt(1.0 - zeta ** 2) * np.sin(damped * after))
    return initial + change * shape


def write_bench(folder, lines, initial=(0.3, 0.2), final=None, rows=None):
    final = final if final is not None else [value + 5e-3 for value in initial]
    for name, values in (("before", initial), ("after", final)):
        text = "".join(f"v(xdut.{line}) = {value:.9e}\n" for line, value in zip(gate_step.LINES, values))
        (folder / f"gate_step_{name}.txt").write_text(text)
    if rows is None:
        rows = "".join(" ".join(f"{t:.9e} {line[i]:.9e}" for line in lines) + "\n" for i, t in enumerate(TIMES))
    (folder / "gate_step_tran.txt").write_text(rows)


@pytest.mark.parametrize("change", [5e-3, -5e-3])
def test_first_order_line_against_a_hand_calculation(change):
    print(f"a single pole of {change * 1e3:g} mV, tau 2 us: 1% settling is tau ln 100 = 9.21 us, no overshoot",
          flush=True)
    figures = gate_step.line_figures(TIMES, first_order(change), 0.3, 0.3 + change)
    assert figures["settle_us"] == pytest.approx(2.0 * math.log(100.0), rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["step_mv"] == pytest.approx(change * 1e3)


@pytest.mark.parametrize("change", [5e-3, -5e-3])
def test_second_order_overshoot_against_a_hand_calculation(change):
    print(f"a second-order line of {change * 1e3:g} mV, damping 0.5: overshoot exp(-pi 0.5 / sqrt(0.75)) = 16.3%",
          flush=True)
    figures = gate_step.line_figures(TIMES, second_order(change), 0.3, 0.3 + change)
    expected = 100.0 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.2)
    # Envelope exp(-zeta omega t) reaches 1% within ln(100 / sqrt(0.75)) / (zeta omega) = 9.5 us
    assert 5.0 < figures["settle_us"] < 9.6


@pytest.mark.parametrize("order", [(0.5, 0.4), (0.4, 0.5)])
def test_worst_line_in_both_orders(tmp_path, order):
    print(f"two gate lines with damping {order}: the less damped one sets the largest overshoot", flush=True)
    lines = [second_order(5e-3, zeta, initial=start) for zeta, start in zip(order, (0.3, 0.2))]
    write_bench(tmp_path, lines)
    figures = gate_step.gate_step(tmp_path)
    low = gate_step.LINES[order.index(0.4)]
    assert figures["overshoot_max_pct"] == pytest.approx(figures[f"{low}_overshoot_pct"])
    assert figures["overshoot_max_pct"] > max(figures[f"{line}_overshoot_pct"] for line in gate_step.LINES
                                              if line != low)
    assert figures["settle_max_us"] == max(figures[f"{line}_settle_us"] for line in gate_step.LINES)


def test_record_gate_lines_match_the_bench():
    print("the record's NMOS mirrors have the gate lines the bench loads", flush=True)
    assert gate_step.gate_lines() == gate_step.LINES


def test_other_gate_lines_are_refused(monkeypatch):
    print("a bench that loads other nets than the mirrors' gate lines is refused", flush=True)
    monkeypatch.setattr(gate_step, "LINES", ("n1", "n9"))
    with pytest.raises(PostError, match="gate lines are n1, n3"):
        gate_step.gate_lines()


@pytest.mark.parametrize("missing", ["gate_step_before.txt", "gate_step_after.txt", "gate_step_tran.txt"])
def test_missing_file_fails(tmp_path, missing):
    print(f"a bench folder without {missing} fails", flush=True)
    write_bench(tmp_path, [first_order(5e-3), first_order(5e-3, initial=0.2)])
    (tmp_path / missing).unlink()
    with pytest.raises(PostError, match="was not written"):
        gate_step.gate_step(tmp_path)


@pytest.mark.parametrize("rows, message", [
    ("0.0 0.3 0.0\n1e-6 0.3 1e-6 0.2\n", "3 numbers where 4"),
    ("0.0 0.3 0.0 0.2\n1e-6 nan? 1e-6 0.2\n", "not a number"),
    ("0.0 0.3 0.0 0.2\n", "fewer than two"),
])
def test_garbled_transient_fails(tmp_path, rows, message):
    print(f"a garbled transient file fails with '{message}'", flush=True)
    write_bench(tmp_path, [], rows=rows)
    with pytest.raises(PostError, match=message):
        gate_step.gate_step(tmp_path)


def test_dc_print_without_a_line_fails(tmp_path):
    print("a DC print without the n3 line fails", flush=True)
    write_bench(tmp_path, [first_order(5e-3), first_order(5e-3, initial=0.2)])
    (tmp_path / "gate_step_after.txt").write_text("v(xdut.n1) = 3.05e-01\n")
    with pytest.raises(PostError, match=r"no value of v\(xdut.n3\)"):
        gate_step.gate_step(tmp_path)


def test_line_away_from_its_dc_value_before_the_step_fails():
    print("a line 2% of the step away from its DC value before the step fails", flush=True)
    values = first_order(5e-3) + np.where(TIMES < STEP_AT, 0.1e-3, 0.0)
    with pytest.raises(PostError, match="from its DC value"):
        gate_step.line_figures(TIMES, values, 0.3, 0.305)


def test_line_still_moving_at_the_end_fails():
    print("a line with tau 40 us has not settled by 120 us and fails", flush=True)
    with pytest.raises(PostError, match="still outside"):
        gate_step.line_figures(TIMES, first_order(5e-3, tau=40e-6), 0.3, 0.305)


def test_line_that_does_not_move_fails():
    print("a line whose DC value is the same before and after the step fails", flush=True)
    with pytest.raises(PostError, match="does not move the line"):
        gate_step.line_figures(TIMES, np.full_like(TIMES, 0.3), 0.3, 0.3)
