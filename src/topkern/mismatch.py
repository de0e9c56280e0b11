"""Mismatch model of the row."""

import argparse
import functools
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from topkern import kernel
from topkern.cells import bias, engine
from topkern.design import load_sizes
from topkern.devices import relative_sigma

# Temperatures of the corners, for the weak-inversion gm/ID
CORNER_TEMP_C = {"tt": 27.0, "ss_hot": 85.0, "ff_cold": -20.0}

# Devices of a pixel that move the kernel; NB and the cascodes only move the static outputs
OUTPUT_COPIES = ("PR", "PO")

# Replica chains of gabor_bias: reference, core device, gate line
CHAINS = tuple((pin.upper(), bias.CORES[prefix], line) for prefix, _, line, pin in bias.LINES)

# Row-wide quantities that gabor_bias drives
QUANTITIES = ("vr", "v1", "v2", "v3", "vb", "vc", "vcp", "vs")

# Diode of IB_REF that the servos' copies mirror
IB_DIODE = "BP"

# Model terms below this share of the kernel's energy are reported but not judged against the computed
# share; it is a twentieth of gabor_bias's bound, where a 30% miss moves the total by 1.5% of the bound
SHARE_FLOOR = 5e-5
SHARE_TOLERANCE = 0.30
SHARE_PATH = "build/bias_share/{corner}/{kernel}/share.json"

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
    references_na: dict = field(default_factory=dict)

    @property
    def devices(self):
        return list(self.paths) + list(OUTPUT_COPIES)


def network(coef, ib_na=0.0, references_na=None):
    """The row at the background, where each summing node takes 10 nA of photocurrent and Ib.

    Without references, each line's reference is its core device's current at the centre pixel.
    """
    matrix = kernel.truncated_matrix(coef)
    inverse = np.linalg.inv(matrix)
    ipe = inverse @ np.full(kernel.PIXELS, kernel.BACKGROUND_NA + ib_na)
    net = Network(coef, matrix, inverse, inverse[:, kernel.CENTRE].copy(), kernel.ideal_kernel(coef), ipe,
                  kernel._paths(coef), ib_na)
    currents = device_currents(net)
    net.references_na = references_na or {reference: currents[core] for reference, core, _ in CHAINS}
    return net


def kernel_network(tag="k1", calibration=None):
    """One kernel's row with the Ib and reference currents of the calibration that the testbenches run."""
    from topkern.kernel_bench import CALIBRATION, read_calibration

    entry = read_calibration(calibration or CALIBRATION, (tag,))[tag]
    references = {reference: entry[f"{reference.lower()}_ref_na"] for reference, _, _ in CHAINS}
    return network(kernel.coefficients(entry["lambda"], entry["omega"], entry["c"]), entry["ib_ref_na"],
                   references)


def kernel1_network(calibration=None):
    return kernel_network("k1", calibration)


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


def sigmas(net, sizes, kit, temp_c, replica_k=bias.REPLICA_K):
    """Relative sigma of every pixel device and every replica chain at a temperature.

    A pixel device moves the taps through its small-signal gain, so it takes the incremental sigma.
    A replica chain sets the static bias of the weak-inversion core, so it takes the static sigma: its
    core array and its PMOS diode and copy arrays are each replica_k squared of the engine's units.
    """
    kinds = {name: kind for name, kind, *_ in engine.TOPOLOGY}
    currents = device_currents(net)
    found = {}
    for name in net.devices:
        w, l, _, series = sizes[name]
        found[name] = relative_sigma(kit, kinds[name], w, l, currents[name], temp_c, incremental=True,
                                     series=series, name=name)
    chains = {}
    unit = bias.UNITS["pmos_array"]
    for reference, core, _ in CHAINS:
        current = currents[core]
        core_sigma = relative_sigma(kit, "nmos", *sizes[core][:2], current, temp_c, series=sizes[core][3],
                                    name=core)
        pmos_w, pmos_l = (size * bias.ARRAY_SCALE for size in sizes[unit][:2])
        pmos_sigma = relative_sigma(kit, "pmos", pmos_w, pmos_l, current, temp_c, series=sizes[unit][3],
                                    name=unit)
        chains[reference] = math.hypot(core_sigma, math.sqrt(2.0) * pmos_sigma) / replica_k
    return found, chains


@dataclass(frozen=True)
class Servo:
    """Balance of one core line's servo: the standing current of its mirror and the copies that set it.

    copies holds (name, current in nA, relative sigma, sign), the sign +1 for a copy into the line and -1
    for one into the pin. A servo with no standing current carries no error into its reference.
    """

    reference_na: float
    standing_na: float = 0.0
    mirror_sigma: float = 0.0
    copies: tuple = ()

    def shift(self, mirror_error=0.0, copy_errors=None):
        """Relative change of the line's reference for a gain error of the mirror and errors of its copies.

        The mirror must sink the pull-up's current from the line, so a gain high by e balances the line with
        e times the standing current less in the pin, and the replica then takes that much less current.
        """
        copy_errors = copy_errors or {}
        change = -mirror_error * self.standing_na
        for name, current, _, sign in self.copies:
            change += sign * copy_errors.get(name, 0.0) * current
        return change / self.reference_na

    @property
    def sigma(self):
        terms = [self.mirror_sigma * self.standing_na] + [sigma * current for _, current, sigma, _ in self.copies]
        return math.hypot(*terms) / self.reference_na


@functools.cache
def bias_sizes(record=bias.RECORD):
    """Sizes of gabor_bias's own devices from its record."""
    sizes, _ = load_sizes(record, bias.OWN_NAMES)
    return sizes


def servos(net, sizes, kit, temp_c, record=bias.RECORD):
    """Servo of each core line from gabor_bias's own devices, with its copies' currents from IB_REF.

    A line whose servo has no mirror and no copies of IB_REF gets a servo without standing current.
    """
    own = bias_sizes(record)
    roles = {name: role for name, *_, role in bias.replica_topology()}
    diode_w, diode_l, _, diode_series = sizes[bias.UNITS.get(roles[IB_DIODE], roles[IB_DIODE])]
    diode_l /= diode_series

    found = {}
    for prefix, _, _, pin in bias.LINES:
        reference = pin.upper()

        # Copies of IB_REF into the pin and into the line
        copies = []
        for suffix, sign in (("I", -1.0), ("J", 1.0)):
            name = f"{prefix}{suffix}"
            if name in own:
                w, l, _ = own[name]
                current = net.ib_na * (w / l) / (diode_w / diode_l)
                sigma = relative_sigma(kit, "pmos", w, l, current, temp_c, name=name)
                copies.append((name, current, sigma, sign))

        # Mirror that balances the pull-up's current
        standing = next((current for name, current, _, sign in copies if sign > 0), 0.0)
        mirror = [f"{prefix}N", f"{prefix}M"]
        mirror_sigma = 0.0
        if standing > 0.0 and all(name in own for name in mirror):
            mirror_sigma = math.hypot(*(relative_sigma(kit, "nmos", *own[name][:2], standing, temp_c, name=name)
                                        for name in mirror))
        found[reference] = Servo(net.references_na[reference], standing, mirror_sigma, tuple(copies))
    return found


@dataclass
class Budget:
    """Expected kernel error energy by device, replica chain and servo, and the expected SNR."""

    signal: float
    systematic: float
    devices: dict
    chains: dict
    servos: dict = field(default_factory=dict)

    @property
    def noise(self):
        return sum(self.devices.values()) + sum(self.chains.values()) + sum(self.servos.values())

    @property
    def snr_db(self):
        return 10.0 * math.log10(self.signal / (self.systematic + self.noise))

    def shares(self):
        total = self.noise
        servos = {f"{reference} servo": value for reference, value in self.servos.items()}
        return {name: value / total for name, value in {**self.devices, **self.chains, **servos}.items()}

    def bias_terms(self):
        """gabor_bias's energy over sum h^2 for each row-wide quantity."""
        terms = {quantity: 0.0 for quantity in QUANTITIES}
        for reference, _, line in CHAINS:
            terms[line] = (self.chains[reference] + self.servos.get(reference, 0.0)) / self.signal

        # vb adds one current at every node, and vc, vcp and vs move only drain and source voltages, which
        # the model's ideal mirrors ignore, so those four lines take no term
        return terms


def budget(net, sizes, kit, temp_c=CORNER_TEMP_C["ff_cold"], replica_k=bias.REPLICA_K, record=bias.RECORD):
    device_sigma, chain_sigma = sigmas(net, sizes, kit, temp_c, replica_k)
    servo = servos(net, sizes, kit, temp_c, record)
    devices = {name: sensitivity(net, name) * device_sigma[name] ** 2 for name in net.devices}
    chains, servo_energy = {}, {}
    for reference, core, _ in CHAINS:
        energy = float(np.sum(chain_change(net, core) ** 2))
        chains[reference] = energy * chain_sigma[reference] ** 2
        servo_energy[reference] = energy * servo[reference].sigma ** 2
    return Budget(float(np.sum(net.ideal ** 2)), float(np.sum((net.kernel - net.ideal) ** 2)), devices, chains,
                  servo_energy)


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
                replica_k=bias.REPLICA_K, linear=False, record=bias.RECORD):
    """Kernel SNR of seeded mismatch samples of the network equations, or of the linear model."""
    device_sigma, chain_sigma = sigmas(net, sizes, kit, temp_c, replica_k)

    # Draw each line's replica and servo errors as one, so that a seed deals the same numbers to the rest
    servo = servos(net, sizes, kit, temp_c, record)
    chain_sigma = {reference: math.hypot(value, servo[reference].sigma) for reference, value in chain_sigma.items()}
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


def bias_terms(net, sizes, kit, corner="tt", replica_k=bias.REPLICA_K, record=bias.RECORD):
    """gabor_bias's model terms at a corner, as energy over sum h^2 for each row-wide quantity."""
    if corner not in CORNER_TEMP_C:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNER_TEMP_C)}")
    return budget(net, sizes, kit, CORNER_TEMP_C[corner], replica_k, record).bias_terms()


class ShareError(ValueError):
    """A computed share that is missing, garbled or lacks a quantity."""


def read_share(path):
    """Computed share of each row-wide quantity from a share.json of the bias share run."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ShareError(f"computed share {path} does not exist; run the bias share first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ShareError(f"computed share {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ShareError(f"computed share {path} is not a JSON object")

    # Take the quantities from their own table where the file has one
    table = data.get("quantities", data)
    if not isinstance(table, dict):
        raise ShareError(f"computed share {path}: quantities is not a JSON object")
    shares = {}
    for quantity in QUANTITIES:
        entry = table.get(quantity)
        if not isinstance(entry, dict) or "share" not in entry:
            raise ShareError(f"computed share {path} has no share for {quantity}")
        value = entry["share"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ShareError(f"computed share {path}: share of {quantity} is {value!r}, not a number of 0 or more")
        shares[quantity] = float(value)
    return shares


@dataclass
class TermCheck:
    quantity: str
    model: float
    computed: float
    judged: bool

    @property
    def ratio(self):
        if self.computed > 0.0:
            return self.model / self.computed
        return math.inf if self.model > 0.0 else math.nan

    @property
    def miss(self):
        return abs(self.ratio - 1.0) if self.judged else 0.0

    @property
    def passed(self):
        return not self.judged or self.miss <= SHARE_TOLERANCE


def compare_terms(terms, computed, floor=SHARE_FLOOR):
    """Each model term against its computed share; a term is judged where either reaches the floor.

    Returns the checks in quantity order and the judged check that misses by the most, or None.
    """
    checks = []
    for quantity in QUANTITIES:
        if quantity not in terms:
            raise ShareError(f"the model has no term for {quantity}")
        model, share = terms[quantity], computed[quantity]
        checks.append(TermCheck(quantity, model, share, max(model, share) >= floor))
    judged = [check for check in checks if check.judged]
    worst = max(judged, key=lambda check: check.miss) if judged else None
    return checks, worst


def compare_share(terms, path, floor=SHARE_FLOOR, report=print):
    """Report the model's gabor_bias terms against a computed share.json; True where every judged term holds."""
    checks, worst = compare_terms(terms, read_share(path), floor)
    report(f"model against {path}, judged within {100 * SHARE_TOLERANCE:g}% where either reaches {floor:g}")
    report("quantity  model      computed   ratio   verdict")
    for check in checks:
        verdict = ("within" if check.passed else "outside") if check.judged else "below floor"
        report(f"{check.quantity:8s}  {check.model:.6f}   {check.computed:.6f}   {check.ratio:6.3f}  {verdict}")
    model, computed = sum(terms[quantity] for quantity in QUANTITIES), sum(check.computed for check in checks)
    report(f"{'total':8s}  {model:.6f}   {computed:.6f}")
    if worst is None:
        report("no term reaches the floor")
        return True
    report(f"worst: {worst.quantity} at a ratio of {worst.ratio:.3f}")
    return all(check.passed for check in checks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m topkern.mismatch",
                                     description="gabor_bias's model terms for a calibrated kernel")
    parser.add_argument("--kernel", default="k1", help="calibrated kernel tag (k1 to k4)")
    parser.add_argument("--corner", action="append", choices=list(CORNER_TEMP_C),
                        help="corner to report, again for more (all three where none is given)")
    parser.add_argument("--record", default=engine.RECORD, help="engine sizing record")
    parser.add_argument("--compare", action="store_true", help="compare with the computed share of each corner")
    parser.add_argument("--share", default=SHARE_PATH,
                        help="computed share file, {corner} and {kernel} standing for the corner and kernel")
    args = parser.parse_args(argv)

    from topkern.process import load_kit

    kit = load_kit()
    net = kernel_network(args.kernel)
    sizes = kernel.engine_sizes(args.record)
    passed = True
    for corner in args.corner or list(CORNER_TEMP_C):
        found = budget(net, sizes, kit, CORNER_TEMP_C[corner])
        terms = found.bias_terms()

        # Print the replica and servo parts of each line, then the quantities
        print(f"== {args.kernel} {corner}: model terms (energy over sum h^2), replica K {bias.REPLICA_K}")
        for reference, _, line in CHAINS:
            print(f"{line}: replica {found.chains[reference] / found.signal:.6f} "
                  f"servo {found.servos[reference] / found.signal:.6f}")
        print(" ".join(f"{quantity}={value:.6f}" for quantity, value in terms.items()))
        print(f"gabor_bias total {sum(terms.values()):.6f}")
        n1 = sum(found.devices[name] for name in ("N1D", "N1L", "N1R")) / found.signal
        print(f"N1 (N1D, N1L, N1R) {n1:.6f}; all devices, chains and servos {found.noise / found.signal:.6f}")
        if args.compare:
            try:
                passed &= compare_share(terms, args.share.format(corner=corner, kernel=args.kernel))
            except ShareError as error:
                print(f"topkern.mismatch: {error}", file=sys.stderr)
                return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
