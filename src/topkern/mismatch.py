"""Mismatch model of the row."""

import math
from dataclasses import dataclass

import numpy as np

from topkern import kernel
from topkern.cells import engine
from topkern.devices import relative_sigma

# Temperatures of the corners, for the weak-inversion gm/ID
CORNER_TEMP_C = {"tt": 27.0, "ss_hot": 85.0, "ff_cold": -20.0}

# Devices of a pixel that move the kernel; NB and the cascodes only move the static outputs
OUTPUT_COPIES = ("PR", "PO")

# Replica chains of gabor_bias: reference, core device, PMOS diode
CHAINS = (("IR", "MR", "PR"), ("I1", "M1", "P1"), ("I2", "M2", "P2"), ("I3", "M3", "P3"))

# Background current of each pixel device as a share of its own pixel's IPE
CURRENT_SHARE = {"MR": "1", "PR": "1", "PO": "1", "M1": "g1", "P1": "g1", "P1C": "g1", "N1D": "g1",
                 "N1L": "g1", "N1R": "g1", "M2": "g2", "P2": "g2", "P2L": "g2", "P2R": "g2", "M3": "g3",
                 "P3": "g3", "P3C": "g3", "N3D": "g3", "N3SA": "g3", "N3SB": "g3"}

SNR_FLOOR_DB = 20.0
SAMPLES = 30
SEED = 1


@dataclass
class Network:
    """The linearised row of one kernel: its matrix, nominal kernel and each device's error paths."""

    coef: kernel.Coefficients
    matrix: np.ndarray
    inverse: np.ndarray
    kernel: np.ndarray
    ideal: np.ndarray
    ipe_na: np.ndarray
    paths: dict
    ib_na: float = 0.0

    @property
    def devices(self):
        return list(self.paths) + list(OUTPUT_COPIES)


def network(coef, ib_na=0.0):
    """The row at the background, where each summing node takes 10 nA of photocurrent and Ib."""
    matrix = kernel.truncated_matrix(coef)
    inverse = np.linalg.inv(matrix)
    ipe = inverse @ np.full(kernel.PIXELS, kernel.BACKGROUND_NA + ib_na)
    return Network(coef, matrix, inverse, inverse[:, kernel.CENTRE].copy(), kernel.ideal_kernel(coef), ipe,
                   kernel._paths(coef), ib_na)


def kernel1_network(calibration=None):
    """Kernel 1's row with the Ib of the calibration that the testbenches run."""
    from topkern.kernel_bench import CALIBRATION, read_calibration

    entry = read_calibration(calibration or CALIBRATION, ("k1",))["k1"]
    return network(kernel.coefficients(entry["lambda"], entry["omega"], entry["c"]), entry["ib_ref_na"])


def tap_change(net, name, pixel):
    """Change of the 16 taps for a unit relative error of one device of one pixel (linear model)."""
    change = np.zeros(kernel.PIXELS)
    if name in net.paths:
        change += kernel._spread(net.inverse, net.kernel, pixel, net.paths[name])

    # Scale the pixel's own output by MR and its output copy
    if name in ("MR", "PO"):
        change[pixel] += net.kernel[pixel]
    elif name == "PR":
        change[pixel] -= net.kernel[pixel]
    return change


def sensitivity(net, name):
    """Squared tap change of one device summed over every pixel: S_i."""
    return float(sum(np.sum(tap_change(net, name, pixel) ** 2) for pixel in range(kernel.PIXELS)))


def chain_change(net, core):
    """Change of the taps for a unit error common to every pixel's core device of one replica chain."""
    return sum(tap_change(net, core, pixel) for pixel in range(kernel.PIXELS))


def device_currents(net):
    """Background current of every pixel device at the centre pixel, in nA."""
    centre = net.ipe_na[kernel.CENTRE]
    ratio = {"1": 1.0, "g1": net.coef.g1, "g2": net.coef.g2, "g3": net.coef.g3}
    return {name: ratio[share] * centre for name, share in CURRENT_SHARE.items()}


def sigmas(net, sizes, kit, temp_c, replica_k=kernel.REPLICA_K):
    """Relative sigma of every pixel device and every replica chain at a temperature.

    A pixel device moves the taps through its small-signal gain, so it takes the incremental sigma.
    A replica chain sets the static bias of the weak-inversion core, so it takes the static sigma.
    """
    kinds = {name: kind for name, kind, *_ in engine.TOPOLOGY}
    currents = device_currents(net)
    found = {}
    for name in net.devices:
        w, l, _, series = sizes[name]
        found[name] = relative_sigma(kit, kinds[name], w, l, currents[name], temp_c, incremental=True,
                                     series=series, name=name)
    chains = {}
    for reference, core, diode in CHAINS:
        current = currents[core]
        core_sigma = relative_sigma(kit, "nmos", *sizes[core][:2], current, temp_c, series=sizes[core][3],
                                    name=core)
        diode_sigma = relative_sigma(kit, "pmos", *sizes[diode][:2], current, temp_c, series=sizes[diode][3],
                                     name=diode)
        chains[reference] = math.hypot(core_sigma, math.sqrt(2.0) * diode_sigma) / replica_k
    return found, chains


@dataclass
class Budget:
    """Expected kernel error energy by device and chain, and the expected SNR."""

    signal: float
    systematic: float
    devices: dict
    chains: dict

    @property
    def noise(self):
        return sum(self.devices.values()) + sum(self.chains.values())

    @property
    def snr_db(self):
        return 10.0 * math.log10(self.signal / (self.systematic + self.noise))

    def shares(self):
        total = self.noise
        return {name: value / total for name, value in {**self.devices, **self.chains}.items()}


def budget(net, sizes, kit, temp_c=CORNER_TEMP_C["ff_cold"], replica_k=kernel.REPLICA_K):
    device_sigma, chain_sigma = sigmas(net, sizes, kit, temp_c, replica_k)
    devices = {name: sensitivity(net, name) * device_sigma[name] ** 2 for name in net.devices}
    chains = {}
    for reference, core, _ in CHAINS:
        change = chain_change(net, core)
        chains[reference] = float(np.sum(change ** 2)) * chain_sigma[reference] ** 2
    return Budget(float(np.sum(net.ideal ** 2)), float(np.sum((net.kernel - net.ideal) ** 2)), devices, chains)


def sample_kernel(net, errors, chain_errors):
    """Taps of one mismatch sample from the network equations.

    errors[name] holds one relative error for each pixel; chain_errors[reference] one for the row.
    The matrix takes every error along its paths, exactly as the linear model does, but the taps come
    from solving it, so second-order terms are kept.
    """
    matrix = net.matrix.copy()
    pixels = kernel.PIXELS
    for name, path in net.paths.items():
        common = next((chain_errors.get(ref, 0.0) for ref, core, _ in CHAINS if core == name), 0.0)
        for pixel in range(pixels):
            error = errors.get(name, np.zeros(pixels))[pixel] + common
            for offset, gain in path:
                row = pixel + offset
                if 0 <= row < pixels:
                    matrix[row, pixel] += gain * error
    impulse = np.zeros(pixels)
    impulse[kernel.CENTRE] = 1.0
    taps = np.linalg.solve(matrix, impulse)
    scale = np.ones(pixels)
    for name, sign in (("MR", 1.0), ("PO", 1.0), ("PR", -1.0)):
        scale += sign * errors.get(name, np.zeros(pixels))
    scale += chain_errors.get("IR", 0.0)
    return taps * scale


def linear_kernel(net, errors, chain_errors):
    """Taps of one mismatch sample from the linear model: the nominal taps plus each error's tap change."""
    taps = net.kernel.copy()
    for name, values in errors.items():
        for pixel, error in enumerate(values):
            taps += error * tap_change(net, name, pixel)
    for reference, core, _ in CHAINS:
        taps += chain_errors.get(reference, 0.0) * chain_change(net, core)
    return taps


def monte_carlo(net, sizes, kit, samples=SAMPLES, seed=SEED, temp_c=CORNER_TEMP_C["ff_cold"],
                replica_k=kernel.REPLICA_K, linear=False):
    """Kernel SNR of seeded mismatch samples of the network equations, or of the linear model."""
    device_sigma, chain_sigma = sigmas(net, sizes, kit, temp_c, replica_k)
    generator = np.random.default_rng(seed)
    solve = linear_kernel if linear else sample_kernel
    results = []
    for _ in range(samples):
        errors = {name: generator.normal(0.0, device_sigma[name], kernel.PIXELS) for name in net.devices}
        chain_errors = {reference: generator.normal(0.0, chain_sigma[reference]) for reference, _, _ in CHAINS}
        results.append(kernel.snr_db(solve(net, errors, chain_errors), net.ideal))
    return np.array(results)


def pass_chance(snr_samples, floor_db=SNR_FLOOR_DB, needed=16, of=SAMPLES):
    """Chance that at least needed of a set of samples reach the floor, from the share in snr_samples."""
    from scipy.stats import binom

    share = float(np.mean(np.asarray(snr_samples) >= floor_db))
    return float(binom.sf(needed - 1, of, share))


def study_tables(sizes, kit, first=None, samples=SAMPLES, seed=SEED, report=print):
    """Print the model's tables of the sizing study for the given sizes (and the first rule's, if given)."""
    net = kernel1_network()
    records = {"chosen": sizes} if first is None else {"first rule": first, "chosen": sizes}
    for label, record in records.items():
        gate = sum(record[name][0] * record[name][1] for name in net.devices)
        report(f"== {label}: {gate:.1f} um2 of gate in the devices that move the kernel")
        for corner, temp in CORNER_TEMP_C.items():
            expected = budget(net, record, kit, temp)
            sampled = monte_carlo(net, record, kit, samples, seed, temp)
            share = float(np.mean(sampled >= SNR_FLOOR_DB))
            report(f"{label} {corner}: expected {expected.snr_db:.2f} dB, {samples} samples seed {seed}: median "
                   f"{np.median(sampled):.2f} dB, 10th to 90th percentile {np.percentile(sampled, 10):.2f} to "
                   f"{np.percentile(sampled, 90):.2f} dB, share at {SNR_FLOOR_DB:g} dB or more {share:.2f}")
        shares = budget(net, record, kit, CORNER_TEMP_C["ff_cold"]).shares()
        report(f"{label} ff_cold noise shares (%): " + " ".join(
            f"{name}={100 * value:.1f}" for name, value in sorted(shares.items(), key=lambda item: -item[1])))
