"""Kernels bench post script."""

import math
import re
import tomllib
from pathlib import Path

import numpy as np

from topkern import kernel
from topkern.records import NUMBER, PostError

TAGS = ("k1", "k2", "k3", "k4", "k1p")
ROW_TAGS = ("k1", "k2", "k3", "k4")
SUFFIX = {"k1": "1", "k2": "2", "k3": "3", "k4": "4", "k1p": "1p"}
KEYS = ("lambda", "omega", "c", "ir_ref_na", "i1_ref_na", "i2_ref_na", "i3_ref_na", "ib_ref_na", "neg3")
CALIBRATION = Path("design/calibration.toml")

# Columns of the sweep file, each vector after its own copy of the sweep value
VECTORS = 2 + kernel.PIXELS
COLUMNS = 2 * VECTORS
POINTS = (1.0, 2.0, 3.0)
T_TOLERANCE = 1e-6
STEP_NA = kernel.HIGH_NA - kernel.BACKGROUND_NA

# An output at or below 1 pA is off
OFF_NA = 1e-3

# A mismatch sample has left the intended state beyond this factor; the nominal row is held to 2
SAMPLE_STATE_FACTOR = 5.0


def sweep_file(folder, tag):
    return Path(folder) / f"kernels_{tag}.txt"


def read_sweep(path):
    """Rows of t, the 16 output currents and the supply current, in V and A."""
    return read_columns(path)[1]


def read_columns(path, columns=COLUMNS):
    """The sweep or time values of a wrdata file, and its rows of vectors.

    Each vector is written after its own copy of the sweep value, so a file of t, the 16 outputs and
    the supply has COLUMNS numbers a line.
    """
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} was not written by the bench")
    rows, scale = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise PostError(f"{path}:{number}: {len(fields)} numbers where {columns} were expected")
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise PostError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise PostError(f"{path}:{number}: {field!r} is not a finite number")
            values.append(value)

        # Keep each vector and drop the sweep value written before it
        rows.append(values[1::2])
        scale.append(values[0])
    if not rows:
        raise PostError(f"{path} holds no rows")
    return np.array(scale), np.array(rows)


def point(sweep, t, path):
    """The row of the sweep at control voltage t."""
    distance = np.abs(sweep[:, 0] - t)
    index = int(np.argmin(distance))
    if distance[index] > T_TOLERANCE:
        raise PostError(f"{path} has no point at t = {t:g} (nearest is {sweep[index, 0]:.9g})")
    return sweep[index]


def read_calibration(path=CALIBRATION, tags=TAGS):
    """Each kernel's table from the calibration file, as floats."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing; run the calibration step")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path} cannot be read: {error}") from None
    tables = data.get("kernel")
    found = {}
    for tag in tags:
        table = tables.get(tag) if isinstance(tables, dict) else None
        if not isinstance(table, dict):
            raise PostError(f"{path} has no [kernel.{tag}] table")
        for key in KEYS:
            if key not in table:
                raise PostError(f"{path}: [kernel.{tag}] has no {key}")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PostError(f"{path}: {key} of [kernel.{tag}] is {value!r}, not a number")
        found[tag] = {key: float(table[key]) for key in KEYS}
    return found


def network(entry, tag="kernel"):
    """Ideal coefficients of one kernel and the inverse of its truncated matrix."""
    try:
        coef = kernel.coefficients(entry["lambda"], entry["omega"], entry["c"])
        inverse = np.linalg.inv(kernel.truncated_matrix(coef))
    except (kernel.KernelError, np.linalg.LinAlgError) as error:
        raise PostError(f"{tag} has no model: {error}") from None
    return coef, inverse


def model_outputs(inverse, ib_na):
    """Modelled outputs in nA at t = 1, 2 and 3."""
    background = np.full(kernel.PIXELS, kernel.BACKGROUND_NA + ib_na)
    impulse = background.copy()
    impulse[kernel.CENTRE] += STEP_NA
    uniform = np.full(kernel.PIXELS, kernel.HIGH_NA + ib_na)
    return {1.0: inverse @ background, 2.0: inverse @ impulse, 3.0: inverse @ uniform}


def check_state(tag, measured, models, source):
    """Largest factor between an output and the model at the three points; above 2 the row has left its state.

    An output at or below OFF_NA counts as OFF_NA, so that a pixel that is off gives a large factor.
    """
    worst = 1.0
    for t in POINTS:
        for output, (value, expected) in enumerate(zip(measured[t], models[t])):
            if expected <= 0.0:
                raise PostError(f"{source}: output {output} of {tag} at t = {t:g}: the model gives "
                                f"{expected:.4g} nA, so the state cannot be judged")
            ratio = max(value, OFF_NA) / expected
            worst = max(worst, ratio, 1.0 / ratio)
    return worst


def kernel_snr_db(measured, ideal):
    measured, ideal = np.asarray(measured, dtype=float), np.asarray(ideal, dtype=float)
    error = float(np.sum((measured - ideal) ** 2))
    if error == 0.0:
        raise PostError("the measured kernel equals the ideal exactly, so its SNR has no value")
    return 10.0 * math.log10(float(np.sum(ideal ** 2)) / error)


def tag_figures(tag, sweep, entry, source):
    """SNR, measured taps, current per pixel and static error of one kernel."""
    coef, inverse = network(entry, tag)
    models = model_outputs(inverse, entry["ib_ref_na"])
    rows = {t: point(sweep, t, source) for t in POINTS}
    measured = {t: row[1:1 + kernel.PIXELS] * 1e9 for t, row in rows.items()}
    state = check_state(tag, measured, models, source)

    taps = (measured[2.0] - measured[1.0]) / STEP_NA
    try:
        snr = kernel_snr_db(taps, kernel.ideal_kernel(coef))
    except PostError as error:
        raise PostError(f"{source}: {error}") from None
    return {
        "snr_db": snr,
        "taps": taps,
        "ipix_na": -rows[3.0][-1] * 1e9 / kernel.PIXELS,
        "static_error_pct": float(np.max(np.abs(measured[1.0] / models[1.0] - 1.0))) * 100.0,
        "state_factor": state,
    }


def snr_floor(text):
    """SIGNOFF_SNR_FLOOR_DB as a number."""
    if text is None:
        raise PostError("SIGNOFF_SNR_FLOOR_DB is not set; the row's at = { snr_floor_db = ... } sets it")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PostError(f"SIGNOFF_SNR_FLOOR_DB is {text!r}, not a number")
    return value


def calibrated_tags(path=CALIBRATION):
    """Kernels 1 to 4 always; the plus-sign case only where the calibration step could realise it."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError):
        return TAGS
    tables = data.get("kernel")
    if isinstance(tables, dict) and "k1p" not in tables:
        return ROW_TAGS
    return TAGS


def kernels(folder, calibration=CALIBRATION, floor_text=None):
    """Figures of the kernels bench, in print order."""
    tags = calibrated_tags(calibration)
    entries = read_calibration(calibration, tags)
    results = {}
    for tag in tags:
        path = sweep_file(folder, tag)
        results[tag] = tag_figures(tag, read_sweep(path), entries[tag], path.name)

    figures = {f"snr{SUFFIX[tag]}_db": results[tag]["snr_db"] for tag in tags}
    if floor_text is not None:
        figures["snr1_ok"] = int(figures["snr1_db"] >= snr_floor(floor_text))
    figures["ipix_max_na"] = max(results[tag]["ipix_na"] for tag in ROW_TAGS)
    figures.update({f"ipix_{tag}_na": results[tag]["ipix_na"] for tag in tags})
    figures.update({f"static_error_{tag}_pct": results[tag]["static_error_pct"] for tag in tags})
    figures["state_factor_max"] = max(results[tag]["state_factor"] for tag in tags)
    for tag in ROW_TAGS:
        for pixel, tap in enumerate(results[tag]["taps"]):
            figures[f"tap{SUFFIX[tag]}_{pixel:02d}"] = float(tap)
    return figures


def mismatch_sample(folder, entry, floor_text, tag="k1"):
    """Figures of one mismatch sample of one kernel; the sample passes only inside the floor and the state factor."""
    floor = snr_floor(floor_text)
    path = sweep_file(folder, tag)
    found = tag_figures(tag, read_sweep(path), entry, path.name)
    suffix = SUFFIX[tag]
    in_state = found["state_factor"] <= SAMPLE_STATE_FACTOR
    return {
        f"snr{suffix}_db": found["snr_db"],
        f"snr{suffix}_ok": int(found["snr_db"] >= floor and in_state),
        "state_ok": int(in_state),
        "state_factor": found["state_factor"],
        "ipix_na": found["ipix_na"],
        "static_error_pct": found["static_error_pct"],
    }


def read_taps(path):
    """Kernel taps printed by a kernels run ('tapK_NN = value'), by kernel and pixel."""

    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} does not exist")
    taps = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("tap"):
            continue
        match = re.fullmatch(rf"tap(\w+?)_(\d\d) = ({NUMBER})", line.strip())
        if not match:
            raise PostError(f"{path}:{number}: cannot read {line.strip()!r}")
        taps.setdefault(match.group(1), {})[int(match.group(2))] = float(match.group(3))
    if not taps:
        raise PostError(f"{path} holds no kernel taps")
    for suffix, found in taps.items():
        if sorted(found) != list(range(kernel.PIXELS)):
            raise PostError(f"{path}: kernel {suffix} has taps for {len(found)} of {kernel.PIXELS} pixels")
    return taps


def tap_differences(first, second):
    """Largest tap difference of each kernel between two runs, in dB of the second run's tap.

    Returns kernel suffix to (dB, pixel, first tap, second tap); a tap that changes sign counts as infinite.
    """
    a, b = read_taps(first), read_taps(second)
    if sorted(a) != sorted(b):
        raise PostError(f"{first} and {second} hold taps of different kernels")
    worst = {}
    for suffix in sorted(a):
        found = []
        for pixel in range(kernel.PIXELS):
            x, y = a[suffix][pixel], b[suffix][pixel]
            db = 20.0 * math.log10(abs(x) / abs(y)) if x * y > 0 else math.inf
            found.append((abs(db), pixel, db, x, y))
        _, pixel, db, x, y = max(found)
        worst[suffix] = (db, pixel, x, y)
    return worst
