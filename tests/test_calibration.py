"""Calibration tests."""

import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from topkern import calibration, kernel
from topkern.calibration import TOLERANCE, correct, fit, off_target

ROOT = Path(__file__).parent.parent
TAGS = ["k1", "k2", "k3", "k4", "k1p"]


def response(a0, a1, a2):
    """Outputs of the 16-pixel row for a unit input at the centre pixel."""
    matrix = kernel.truncated_matrix(SimpleNamespace(a0=a0, a1=a1, a2=a2))
    return np.linalg.inv(matrix)[:, kernel.CENTRE]


@dataclass
class Network:
    """Row whose programmed ratios reach the network through path gains it does not show."""

    g1_gain: float = 0.95
    g2_gain: float = 1.03
    g3_gain: float = 0.97
    a0_offset: float = 0.02

    def taps(self, ratios):
        g1, g2, s3g3 = ratios
        g1, g2, s3g3 = g1 * self.g1_gain, g2 * self.g2_gain, s3g3 * self.g3_gain
        return response(1.0 + g1 + g2 + s3g3 + self.a0_offset, -g1, g2)

    def expected(self, coef):
        return (coef.g1 / self.g1_gain, coef.g2 / self.g2_gain,
                (coef.s3g3 - self.a0_offset) / self.g3_gain)


@pytest.mark.parametrize("tag", TAGS)
def test_fit_recovers_the_coefficients(tag):
    print(f"fit of the exact response of {tag}", flush=True)
    coef = kernel.coefficients(*kernel.PAPER[tag])
    taps = np.linalg.inv(kernel.truncated_matrix(coef))[:, kernel.CENTRE]
    fitted = fit(taps)
    for found, wanted in zip(fitted, (coef.a0, coef.a1, coef.a2)):
        assert found == pytest.approx(wanted, abs=1e-9)


@pytest.mark.parametrize("pixel", [0, 1, 14, 15])
def test_fit_reaches_the_end_taps(pixel):
    print(f"fit with tap {pixel} moved", flush=True)
    coef = kernel.coefficients(*kernel.PAPER["k1"])
    taps = np.linalg.inv(kernel.truncated_matrix(coef))[:, kernel.CENTRE]
    taps[pixel] += 1e-3
    fitted = fit(taps)
    assert max(abs(found - wanted) for found, wanted in zip(fitted, (coef.a0, coef.a1, coef.a2))) > 1e-6


def test_correct_takes_one_step():
    print("one correction step by hand", flush=True)
    found = correct((2.0, 1.0, -0.5), (3.0, -2.0, 1.0), (3.1, -1.9, 1.05))
    assert found == pytest.approx((2.0 * 2.0 / 1.9, 1.0 / 1.05, -0.6), rel=1e-12)


@pytest.mark.parametrize("tag", TAGS)
def test_calibration_finds_the_path_gains(tag):
    coef = kernel.coefficients(*kernel.PAPER[tag])
    target = (coef.a0, coef.a1, coef.a2)
    network = Network()
    ratios = (coef.g1, coef.g2, coef.s3g3)

    # Correct four times with the synthetic response in place of the testbench
    for step in range(1, 5):
        fitted = fit(network.taps(ratios))
        print(f"{tag} step {step}: {off_target(target, fitted) * 100:.4f}% off target", flush=True)
        ratios = correct(ratios, target, fitted)

    for found, wanted in zip(ratios, network.expected(coef)):
        assert found == pytest.approx(wanted, rel=TOLERANCE)
    assert off_target(target, fit(network.taps(ratios))) < TOLERANCE


@pytest.mark.parametrize("offset,signs", [(0.02, {"k1": 1, "k4": 1, "k1p": 0}),
                                          (0.1, {"k1": 1, "k4": 1, "k1p": 1})])
def test_calibrate_writes_the_converged_set(offset, signs, tmp_path, monkeypatch):
    print(f"calibrate against a row with an a0 offset of {offset}", flush=True)
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "engine.toml", tmp_path / "design" / "engine.toml")
    monkeypatch.chdir(tmp_path)
    network = Network(a0_offset=offset)
    runs = []

    def measure(state, report):
        runs.append(len(runs) + 1)
        return {tag: network.taps(entry["ratios"]) for tag, entry in state.items()}

    monkeypatch.setattr(calibration, "measure", measure)
    state, refused = calibration.calibrate(report=lambda line: print(line, flush=True))
    assert refused == {}
    assert len(runs) < calibration.ATTEMPTS

    # Check the record against the gains the row hides
    tables = tomllib.loads((tmp_path / "design" / "calibration.toml").read_text())["kernel"]
    assert sorted(tables) == sorted(TAGS)
    for tag, entry in tables.items():
        coef = kernel.coefficients(*kernel.PAPER[tag])
        g1, g2, s3g3 = network.expected(coef)
        assert entry["g1"] == pytest.approx(g1, rel=TOLERANCE)
        assert entry["g2"] == pytest.approx(g2, rel=TOLERANCE)
        assert entry["neg3"] == (1 if s3g3 < 0 else 0)

        # Hold g3 to the share of a0 that the calibration's tolerance leaves it
        written = (entry["g1"], entry["g2"], -entry["g3"] if entry["neg3"] else entry["g3"])
        assert off_target((coef.a0, coef.a1, coef.a2), fit(network.taps(written))) <= TOLERANCE
        assert abs(written[2] - s3g3) * network.g3_gain <= TOLERANCE * coef.a0 + 1e-6
        assert entry["fit_off_pct"] <= TOLERANCE * 100
        assert entry["runs"] == len(runs)
        assert entry["i1_ref_na"] == pytest.approx(entry["g1"] * entry["ir_ref_na"], abs=1e-4)
        assert entry["i3_ref_na"] == pytest.approx(entry["g3"] * entry["ir_ref_na"], abs=1e-4)
    for tag, sign in signs.items():
        assert tables[tag]["neg3"] == sign, tag


@pytest.mark.parametrize("errors,worst", [
    ((0.01, -0.002, 0.005), 0.01),
    ((0.005, -0.002, 0.01), 0.01),
    ((0.002, -0.03, 0.001), 0.03),
    ((-0.001, 0.004, -0.002), 0.004),
])
def test_off_target_takes_the_worst(errors, worst):
    print(f"relative errors {errors}", flush=True)
    target = (3.037, -1.843, 0.658)
    fitted = tuple(value * (1 + error) for value, error in zip(target, errors))
    assert off_target(target, fitted) == pytest.approx(worst, rel=1e-9)
