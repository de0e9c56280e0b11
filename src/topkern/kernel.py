"""Kernel step."""

import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm

from topkern.cells import bias, engine
from topkern.design import load_sizes, series_of
from topkern.devices import CORE_IC_MAX, NMOS_SPECIFIC_NA as SPECIFIC_NA, relative_sigma, thermal_voltage_mv
from topkern.process import load_kit

PIXELS = 16
CENTRE = PIXELS // 2
HIGH_NA = 15.0
BACKGROUND_NA = 10.0
TABLE_FLOOR_NA = 2.0
CLIP_NA = 0.5

# Realisability bounds
RATIO_MIN = 0.02
RATIO_MAX = {"g1": 4.0, "g2": 4.0, "g3": 2.0}
EIGEN_SHARE = 0.05
CURRENT_MAX_NA = 400.0
CORE = ("MR", "M1", "M2", "M3")
IB_STEPS = 1000
IB_GIVE_UP_NA = 1e4

# False-clip chance over 16 outputs, 4 kernels, 3 corners and 30 mismatch samples
CLIP_CHANCE = 0.01
JUDGED = 16 * 4 * 3 * 30
CLIP_Z = float(norm.isf(CLIP_CHANCE / JUDGED))

# Mismatch at ff_cold
COLD_C = -20.0
THERMAL_VOLTAGE_MV = thermal_voltage_mv(COLD_C)
NMOS_MIRRORS = ("N1D", "N1L", "N1R", "N3D", "N3SA", "N3SB", "NB")

PAPER = {
    "k1": (0.496, 0.9, 1.0),
    "k2": (0.449, 1.1, 0.6),
    "k3": (0.496, 1.3, 0.8),
    "k4": (0.449, 1.5, 0.8),
    "k1p": (0.496, 0.9, 0.5),
}


class KernelError(ValueError):
    """A kernel that the row cannot hold, or a step that cannot finish."""

    def __init__(self, message, bound=None):
        super().__init__(message)
        self.bound = bound


@dataclass(frozen=True)
class Coefficients:
    lam: float
    omega: float
    c: float
    r: float
    m: float
    theta: float
    k: float
    a0: float
    a1: float
    a2: float

    @property
    def phi(self):
        return -self.theta

    @property
    def g1(self):
        return -self.a1

    @property
    def g2(self):
        return self.a2

    @property
    def s3g3(self):
        return self.a0 - 1.0 - self.g1 - self.g2

    @property
    def g3(self):
        return abs(self.s3g3)

    @property
    def s3(self):
        return -1 if self.s3g3 < 0 else 1

    @property
    def dc_gain(self):
        return 1.0 / (self.a0 + 2.0 * self.a1 + 2.0 * self.a2)

    @property
    def label(self):
        return f"lambda {self.lam:g}, omega {self.omega:g}, C {self.c:g}"


def _refuse(label, bound, detail):
    raise KernelError(f"kernel ({label}) is not realisable: {detail}", bound)


def coefficients(lam, omega, c):
    """Network coefficients of the kernel C exp(-lambda |n|) cos(omega |n| + phi)."""
    label = f"lambda {lam:g}, omega {omega:g}, C {c:g}"
    if not (math.isfinite(omega) and 0.0 < omega < math.pi / 2):
        _refuse(label, "omega",
                f"omega is {omega:.10g}, outside the open range from 0 to pi/2 ({math.pi / 2:.10g})")
    if not (math.isfinite(lam) and lam > 0.0):
        _refuse(label, "lambda", f"lambda is {lam:.10g}, not above its limit 0")
    if not (math.isfinite(c) and c > 0.0):
        _refuse(label, "C", f"C is {c:.10g}, not above its limit 0")

    # Autocorrelation of r^k sin((k+1) omega) / sin(omega), as M r^n cos(omega n - theta)
    r = math.exp(-lam)
    rotation = complex(math.cos(omega), math.sin(omega))
    phasor = -1j * rotation / (math.sin(omega) * (1.0 - r * r) * (1.0 - r * r * rotation ** 2))
    m = abs(phasor)
    theta = -math.atan2(phasor.imag, phasor.real)

    k = m / c
    a2 = k * r * r
    a1 = -2.0 * k * r * math.cos(omega) * (1.0 + r * r)
    a0 = k * (1.0 + 4.0 * r * r * math.cos(omega) ** 2 + r ** 4)
    return Coefficients(lam, omega, c, r, m, theta, k, a0, a1, a2)


def truncated_matrix(coef, pixels=PIXELS):
    matrix = np.diag(np.full(pixels, coef.a0))
    for offset, value in ((1, coef.a1), (2, coef.a2)):
        matrix += np.diag(np.full(pixels - offset, value), offset)
        matrix += np.diag(np.full(pixels - offset, value), -offset)
    return matrix


def closed_form(coef, n):
    """Impulse response of the unbounded row at distance n."""
    n = np.abs(np.asarray(n, dtype=float))
    return coef.m / coef.k * coef.r ** n * np.cos(coef.omega * n - coef.theta)


def ideal_kernel(coef, pixels=PIXELS):
    n = np.abs(np.arange(pixels) - pixels // 2)
    return coef.c * np.exp(-coef.lam * n) * np.cos(coef.omega * n + coef.phi)


def row_response(coef, pixels):
    """Outputs of a row of the given length for a unit input at its centre pixel."""
    impulse = np.zeros(pixels)
    impulse[pixels // 2] = 1.0
    return np.linalg.solve(truncated_matrix(coef, pixels), impulse)


def closed_form_error(coef, pixels=401):
    n = np.arange(pixels) - pixels // 2
    return float(np.max(np.abs(row_response(coef, pixels) - closed_form(coef, n))))


def snr_db(measured, ideal):
    return 10.0 * math.log10(np.sum(ideal ** 2) / np.sum((measured - ideal) ** 2))


def worst_pattern(inverse, output, high_na=HIGH_NA):
    """Input that drives one output lowest: the high level wherever its row of H is negative."""
    return np.where(np.asarray(inverse)[output] < 0.0, high_na, 0.0)


def bias_current(inverse, floor_na, high_na=HIGH_NA):
    """Ib that holds every output at the floor under its worst pattern; returns (Ib, binding output)."""
    inverse = np.asarray(inverse)
    gain = inverse.sum(axis=1)
    if gain.min() <= 0.0:
        output = int(np.argmin(gain))
        raise KernelError(f"output {output} falls as Ib rises (uniform gain {gain[output]:.4g}), "
                          "so no Ib holds it at the floor", "Ib")
    negative = np.where(inverse < 0.0, inverse, 0.0).sum(axis=1)
    return largest((floor_na - high_na * negative) / gain)


def floor_na(sigma_na, z=CLIP_Z):
    return CLIP_NA + z * sigma_na


def supply_current(coef, ipe_na):
    """Supply-current model of every pixel, each branch from VDD counted once."""
    return (2.0 + 2.0 * coef.g1 + 3.0 * coef.g2 + 2.0 * coef.g3) * np.asarray(ipe_na)


def largest(values):
    """Largest value and its index."""
    # Round first, so mirror-image pixels tie and the lower index wins
    index = int(np.argmax(np.round(values, 9)))
    return float(values[index]), index


def core_inversion(coef, ipe_na, sizes):
    """Largest inversion coefficient of the core devices and the device that has it."""
    ratios = {"MR": 1.0, "M1": coef.g1, "M2": coef.g2, "M3": coef.g3}
    worst = None
    for name in CORE:
        w, l, *_ = sizes[name]
        ic = ratios[name] * ipe_na / (SPECIFIC_NA * w / l)
        if worst is None or ic > worst[0]:
            worst = (ic, name)
    return worst


def engine_sizes(record=engine.RECORD):
    """W, L, fingers and units in series of each engine device as the models see it: L is a series device's
    total L, and each of its units draws its own mismatch."""
    names = [entry[0] for entry in engine.TOPOLOGY]
    sizes, loaded = load_sizes(record, names)
    return {name: (w, l * series_of(loaded, name), fingers, series_of(loaded, name))
            for name, (w, l, fingers) in sizes.items()}


def device_sigma(kit, kind, w, l, current_na=None, series=1, name=None):
    """Static relative current sigma of one device at ff_cold; with a current, in moderate inversion."""
    return relative_sigma(kit, kind, w, l, current_na, COLD_C, series=series, name=name)


def _paths(coef):
    """Entries of A moved by a unit relative error of each device of pixel n, as (offset, gain)."""
    g1, g2, g3 = coef.g1, coef.g2, coef.g3
    left1, right1 = [(-1, -g1)], [(1, -g1)]
    copies1 = left1 + right1
    copies2 = [(-2, g2), (2, g2)]
    paths = {
        "MR": [(0, 1.0)],
        "M1": [(0, g1)] + copies1,
        "P1": [(-1, g1), (1, g1)],
        "P1C": copies1,
        "N1D": [(-1, g1), (1, g1)],
        "N1L": left1,
        "N1R": right1,
        "M2": [(0, g2)] + copies2,
        "P2": [(-2, -g2), (2, -g2)],
        "P2L": [(-2, g2)],
        "P2R": [(2, g2)],
        "M3": [(0, coef.s3 * g3)],
    }

    # Take the N3S copies only with the minus sign, because the switch opens them otherwise
    if coef.s3 < 0:
        paths.update({"P3": [(0, 2.0 * g3)], "P3C": [(0, -2.0 * g3)], "N3D": [(0, 2.0 * g3)],
                      "N3SA": [(0, -g3)], "N3SB": [(0, -g3)]})
    return paths


def _spread(inverse, ipe, pixel, path):
    """Output change for a unit relative error on one pixel's path: -H dA y."""
    change = np.zeros(len(ipe))
    for offset, gain in path:
        row = pixel + offset
        if 0 <= row < len(ipe):
            change -= inverse[:, row] * gain * ipe[pixel]
    return change


def output_sigma(coef, inverse, ib_na, sizes, kit):
    """Static sigma of every output at the uniform background, in nA."""
    pixels = len(inverse)
    ipe = inverse @ np.full(pixels, BACKGROUND_NA + ib_na)
    paths = _paths(coef)
    kinds = {name: kind for name, kind, *_ in engine.TOPOLOGY}
    device_current = {"N1D": coef.g1, "N1L": coef.g1, "N1R": coef.g1,
                      "N3D": coef.g3, "N3SA": coef.g3, "N3SB": coef.g3}

    # Sum the per-pixel errors
    variance = np.zeros(pixels)
    for pixel in range(pixels):
        for name in list(paths) + ["PR", "PO", "NB"]:
            w, l, _, series = sizes[name]
            current = None
            if name in NMOS_MIRRORS:
                current = ib_na if name == "NB" else device_current[name] * ipe[pixel]
            sigma = device_sigma(kit, kinds[name], w, l, current, series, name)
            change = np.zeros(pixels)
            if name in paths:
                change += _spread(inverse, ipe, pixel, paths[name])
            if name in ("MR", "PO", "PR"):
                change[pixel] += (-1.0 if name == "PR" else 1.0) * ipe[pixel]
            if name == "NB":
                change += inverse[:, pixel] * ib_na
            variance += (sigma * change) ** 2

    # Add each replica chain as one error common to the row
    unit = bias.UNITS["pmos_mirror"]
    for prefix, _, _, pin in bias.LINES:
        replica, core = pin.upper(), bias.CORES[prefix]
        sigma = math.hypot(device_sigma(kit, "nmos", *sizes[core][:2], series=sizes[core][3], name=core),
                           math.sqrt(2.0) * device_sigma(kit, "pmos", *sizes[unit][:2], series=sizes[unit][3],
                                                         name=unit)) / bias.REPLICA_K
        change = sum(_spread(inverse, ipe, pixel, paths[core]) for pixel in range(pixels))
        if replica == "IR":
            change = change + ipe
        variance += (sigma * change) ** 2

    # Take NB's replica as its own array, which is smaller than the core lines'
    units = sum(1 for _, _, _, gate, _, role in bias.replica_topology() if gate == "vb" and role == "nmos_mirror")
    sigma = device_sigma(kit, "nmos", *sizes["NB"][:2], ib_na, sizes["NB"][3], "NB") / math.sqrt(units)
    variance += (sigma * inverse.sum(axis=1) * ib_na) ** 2
    return np.sqrt(variance)


@dataclass
class Design:
    name: str
    coef: Coefficients
    matrix: np.ndarray
    inverse: np.ndarray
    eigen_min: float
    eigen_limit: float
    floor_na: float
    ib_na: float
    ib_output: int
    sigma_na: np.ndarray | None
    ipe_na: np.ndarray
    current_na: np.ndarray
    current_max_na: float
    current_pixel: int
    core_ic: float
    core_device: str

    @property
    def kernel(self):
        return self.inverse[:, CENTRE]

    @property
    def background_na(self):
        return self.inverse @ np.full(PIXELS, BACKGROUND_NA + self.ib_na)


def _check_ratios(coef):
    for name in ("g1", "g2", "g3"):
        value = getattr(coef, name)
        if value < RATIO_MIN:
            _refuse(coef.label, name, f"ratio {name} is {value:.4g}, below its limit {RATIO_MIN:g}")
        if value > RATIO_MAX[name]:
            _refuse(coef.label, name, f"ratio {name} is {value:.4g}, above its limit {RATIO_MAX[name]:g}")


def needed_ib(coef, inverse, ib_na, sizes, kit):
    """Ib that the rule asks for when the floor comes from the sigma at the given Ib."""
    sigma = output_sigma(coef, inverse, ib_na, sizes, kit)
    floor = floor_na(float(sigma.max()))
    return bias_current(inverse, floor)[0], floor, sigma


def settle_floor(coef, inverse, sizes, kit):
    """Find the Ib whose own background sigma gives the floor it was set for; returns (floor, sigma)."""
    start, _ = bias_current(inverse, CLIP_NA)
    ib = start
    for _ in range(IB_STEPS):
        needed, floor, sigma = needed_ib(coef, inverse, ib, sizes, kit)
        if abs(needed - ib) < 1e-6:
            return floor, sigma
        if needed > IB_GIVE_UP_NA:
            break
        ib = needed

    # Report the gain of the loop, because a gain of 1 or more means no Ib meets the rule
    first, floor, sigma = needed_ib(coef, inverse, start, sizes, kit)
    gain = needed_ib(coef, inverse, start + 1.0, sizes, kit)[0] - first
    raise KernelError(f"kernel ({coef.label}): no Ib meets the rule with the sigma-based floor, because "
                      f"each nA of Ib raises the needed Ib by {gain:.3f} nA (at Ib {start:.2f} nA the "
                      f"largest sigma is {sigma.max():.2f} nA and the floor {floor:.2f} nA)", "floor")


def design(lam, omega, c, floor=TABLE_FLOOR_NA, sigma_from_sizing=False, sizes=None, kit=None,
           name="custom", record=engine.RECORD):
    """Realise a kernel on the 16-pixel row, or raise KernelError naming the first bound it breaks."""
    coef = coefficients(lam, omega, c)
    _check_ratios(coef)

    # Refuse a mode that a 5% copy error could make regenerative
    matrix = truncated_matrix(coef)
    eigen_min = float(np.linalg.eigvalsh(matrix).min())
    eigen_limit = EIGEN_SHARE * 2.0 * (coef.g1 + coef.g2 + coef.g3)
    if eigen_min < eigen_limit:
        _refuse(coef.label, "eigenvalue", f"smallest eigenvalue of the truncated matrix is {eigen_min:.4g}, "
                f"below its limit {eigen_limit:.4g} (5% of 2 (g1 + g2 + g3))")
    inverse = np.linalg.inv(matrix)

    if sizes is None:
        sizes = engine_sizes(record)
    sigma = None
    if sigma_from_sizing:
        floor, sigma = settle_floor(coef, inverse, sizes, kit or load_kit())
    ib, ib_output = bias_current(inverse, floor)

    # Judge the current and the core's inversion at a uniform 15 nA input
    ipe = inverse @ np.full(PIXELS, HIGH_NA + ib)
    current = supply_current(coef, ipe)
    current_max, pixel = largest(current)

    # Judge the row's current over its 16 pixels, as the current figure is defined
    current_mean = float(current.mean())
    if current_mean > CURRENT_MAX_NA:
        _refuse(coef.label, "current", f"supply current per pixel (row current over {PIXELS}) is "
                f"{current_mean:.1f} nA, above its limit {CURRENT_MAX_NA:g} nA (Ib {ib:.2f} nA, "
                f"largest pixel {pixel} at {current_max:.1f} nA)")
    core_ic, core_device = core_inversion(coef, float(ipe.max()), sizes)
    if core_ic > CORE_IC_MAX:
        _refuse(coef.label, "inversion", f"core inversion coefficient of {core_device} is {core_ic:.4f}, "
                f"above its limit {CORE_IC_MAX:g} (Ib {ib:.2f} nA)")

    return Design(name, coef, matrix, inverse, eigen_min, eigen_limit, floor, ib, ib_output, sigma,
                  ipe, current, current_max, pixel, core_ic, core_device)


def references(result):
    """Reference currents of one kernel, with IR_REF at the centre pixel's background IPE."""
    coef = result.coef
    ir = round(float(result.background_na[CENTRE]), 2)
    return {
        "ir_ref_na": ir,
        "i1_ref_na": round(coef.g1 * ir, 4),
        "i2_ref_na": round(coef.g2 * ir, 4),
        "i3_ref_na": round(coef.g3 * ir, 4),
        "ib_ref_na": math.ceil(result.ib_na * 100.0) / 100.0,
        "neg3": 1 if coef.s3 < 0 else 0,
        "g1": round(coef.g1, 6),
        "g2": round(coef.g2, 6),
        "g3": round(coef.g3, 6),
    }


def write_references(path, results):
    lines = ["# Reference currents of the kernels",
             "# Generated by topkern.kernel (topkern kernel); never edit it, "
             "change the kernel and regenerate.",
             ""]
    for result in results:
        coef = result.coef
        lines.append(f"[kernel.{result.name}]")
        lines.append(f"lambda = {coef.lam!r}")
        lines.append(f"omega = {coef.omega!r}")
        lines.append(f"c = {coef.c!r}")
        for key, value in references(result).items():
            lines.append(f"{key} = {value!r}")
        lines.append(f"floor_na = {round(result.floor_na, 4)!r}")
        if result.sigma_na is not None:
            lines.append(f"sigma_na = {round(float(result.sigma_na.max()), 4)!r}")
            lines.append(f"z = {round(CLIP_Z, 4)!r}")
        lines.append("")

    # Write beside the target and rename, so a failed run leaves the old file whole
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write("\n".join(lines))
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def summary(results):
    rows = [
        ("lambda", lambda d: f"{d.coef.lam:g}"),
        ("omega", lambda d: f"{d.coef.omega:g}"),
        ("C", lambda d: f"{d.coef.c:g}"),
        ("a0", lambda d: f"{d.coef.a0:.3f}"),
        ("a1", lambda d: f"{d.coef.a1:.3f}"),
        ("a2", lambda d: f"{d.coef.a2:.3f}"),
        ("g1", lambda d: f"{d.coef.g1:.3f}"),
        ("g2", lambda d: f"{d.coef.g2:.3f}"),
        ("s3 g3", lambda d: f"{d.coef.s3g3:+.3f}"),
        ("phi (rad)", lambda d: f"{d.coef.phi:.3f}"),
        ("M", lambda d: f"{d.coef.m:.4f}"),
        ("K", lambda d: f"{d.coef.k:.4f}"),
        ("DC gain", lambda d: f"{d.coef.dc_gain:.3f}"),
        ("smallest eigenvalue", lambda d: f"{d.eigen_min:.4f}"),
        ("eigenvalue limit", lambda d: f"{d.eigen_limit:.4f}"),
        ("closed-form error", lambda d: f"{closed_form_error(d.coef):.1e}"),
        ("row SNR (dB)", lambda d: f"{snr_db(d.kernel, ideal_kernel(d.coef)):.1f}"),
        ("sigma max (nA)", lambda d: "-" if d.sigma_na is None else f"{d.sigma_na.max():.3f}"),
        ("floor (nA)", lambda d: f"{d.floor_na:.3f}"),
        ("Ib (nA)", lambda d: f"{d.ib_na:.2f}"),
        ("Ib binding output", lambda d: f"{d.ib_output}"),
        ("IPE max at 15 nA (nA)", lambda d: f"{d.ipe_na.max():.1f}"),
        ("current max (nA)", lambda d: f"{d.current_max_na:.1f}"),
        ("current max pixel", lambda d: f"{d.current_pixel}"),
        ("current mean (nA)", lambda d: f"{d.current_na.mean():.1f}"),
        ("core IC max", lambda d: f"{d.core_ic:.4f} {d.core_device}"),
    ]
    rows += [(key, lambda d, key=key: f"{references(d)[key]:g}") for key in
             ("ir_ref_na", "i1_ref_na", "i2_ref_na", "i3_ref_na", "ib_ref_na", "neg3")]
    width = max(len(label) for label, _ in rows)
    column = max(12, *(len(d.name) + 2 for d in results))
    lines = [" " * width + "".join(f"{d.name:>{column}}" for d in results)]
    for label, cell in rows:
        lines.append(f"{label:<{width}}" + "".join(f"{cell(d):>{column}}" for d in results))
    return "\n".join(lines)


def pixel_table(result):
    ideal = ideal_kernel(result.coef)
    lines = [f"{result.name}: per pixel",
             f"{'pixel':>5} {'n':>3} {'h(n)':>8} {'row':>8} {'IPE 10 nA':>10} {'IPE 15 nA':>10} "
             f"{'current':>8} {'sigma':>7}"]
    background = result.background_na
    for pixel in range(PIXELS):
        sigma = "-" if result.sigma_na is None else f"{result.sigma_na[pixel]:.3f}"
        lines.append(f"{pixel:>5} {pixel - CENTRE:>3} {ideal[pixel]:>8.4f} {result.kernel[pixel]:>8.4f} "
                     f"{background[pixel]:>10.2f} {result.ipe_na[pixel]:>10.2f} "
                     f"{result.current_na[pixel]:>8.1f} {sigma:>7}")
    return "\n".join(lines)


def command(args):
    """Run `topkern kernel`; exits 1 when a kernel is refused."""
    given = (args.lam, args.omega, args.c)
    if args.paper and given != (None, None, None) or not args.paper and None in given:
        raise SystemExit("topkern kernel: give --lambda, --omega and --c, or --paper alone")
    floor = TABLE_FLOOR_NA if args.floor_na is None else args.floor_na
    if floor < CLIP_NA:
        raise SystemExit(f"topkern kernel: --floor-na {floor:g} lies below the {CLIP_NA:g} nA clipping level")
    kernels = PAPER if args.paper else {"custom": given}

    # Read the sizing record and the kit once for every kernel
    sizes = engine_sizes(args.record or engine.RECORD)
    kit = load_kit() if args.sigma_from_sizing else None

    results, refused = [], []
    for name, (lam, omega, c) in kernels.items():
        try:
            results.append(design(lam, omega, c, floor=floor,
                                  sigma_from_sizing=args.sigma_from_sizing, sizes=sizes, kit=kit,
                                  name=name))
        except KernelError as error:
            refused.append(f"{name}: {error}" if args.paper else str(error))

    if results:
        print(summary(results))
        for result in results:
            print()
            print(pixel_table(result))
    if args.sigma_from_sizing:
        print(f"\nfloor = {CLIP_NA:g} nA + z sigma, z = {CLIP_Z:.3f} "
              f"(chance {CLIP_CHANCE:g} over {JUDGED} judged outputs), U_T = {THERMAL_VOLTAGE_MV:.2f} mV")
    if refused:
        for line in refused:
            print(f"topkern kernel: {line}", file=sys.stderr)
        raise SystemExit(1)
    if args.out:
        write_references(args.out, results)
        print(f"wrote {args.out}")
