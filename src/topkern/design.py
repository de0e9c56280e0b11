"""Sizing records in design/."""

import math
import tomllib
from pathlib import Path

DESIGN = Path("design")
KINDS = ("nmos", "pmos")


class RecordError(ValueError):
    """A sizing record that is missing, garbled or incomplete."""


def load_sizes(path, names):
    """Read the sizes of the named devices from a sizing record."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"sizing record {path} does not exist; run `topkern size` to write it") from None
    try:
        record = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"sizing record {path} is not valid TOML: {error}") from None

    devices = record.get("device")
    if not isinstance(devices, dict):
        raise RecordError(f"sizing record {path} has no [device.NAME] tables")
    sizes = {}
    for name in names:
        entry = devices.get(name)
        if not isinstance(entry, dict):
            raise RecordError(f"sizing record {path} has no entry for device {name}")
        try:
            w, l, fingers = entry["w"], entry["l"], entry["fingers"]
        except KeyError as missing:
            raise RecordError(f"sizing record {path}: device {name} lacks {missing.args[0]}") from None
        for key, value in (("w", w), ("l", l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise RecordError(f"sizing record {path}: device {name} has {key} = {value!r}, "
                                  "which is not a positive number of um")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise RecordError(f"sizing record {path}: device {name} has fingers = {fingers!r}, "
                              "which is not a whole number of at least 1")
        series = entry.get("series", 1)
        if isinstance(series, bool) or not isinstance(series, int) or series < 1:
            raise RecordError(f"sizing record {path}: device {name} has series = {series!r}, "
                              "which is not a whole number of at least 1")
        sizes[name] = (float(w), float(l), fingers)
    extra = sorted(set(devices) - set(names))
    if extra:
        raise RecordError(f"sizing record {path} names devices the cell does not have: {', '.join(extra)}")
    return sizes, record


def series_of(record, name):
    """Units in series of a device of a loaded sizing record, 1 where the record gives none."""
    return record["device"][name].get("series", 1)


def write_sizes(path, sizes, header, notes=None):
    """Write a sizing record; sizes maps a device to (w, l, fingers, why) or (w, l, fingers, why, series).

    w, l and fingers are those of one unit; a device of several units in series repeats that unit.
    """
    lines = [f"# {line}" if line else "#" for line in header]
    lines.append("")
    for key, value in (notes or {}).items():
        lines.append(f"{key} = {_toml(value)}")
    if notes:
        lines.append("")
    for name, (w, l, fingers, why, *more) in sizes.items():
        lines.append(f"[device.{name}]")
        lines.append(f"w = {w:g}")
        lines.append(f"l = {l:g}")
        lines.append(f"fingers = {fingers}")
        if more and more[0] > 1:
            lines.append(f"series = {more[0]}")
        if why:
            lines.append(f"why = {_toml(why)}")
        lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)
