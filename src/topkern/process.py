"""Kit facts."""

from __future__ import annotations

import functools
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

MISMATCH_LIB = Path("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
TECH_JSON = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")

# Map each device to its mismatch parameter prefix
DEVICES = {
    "sg13_lv_nmos": "sg13g2_lv_nmos",
    "sg13_lv_pmos": "sg13g2_lv_pmos",
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Pelgrom:
    avt_mv_um: float
    abeta_pct_um: float
    dw_nm: float
    dl_nm: float


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    pelgrom: dict[str, Pelgrom]
    rules: dict[str, float]

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def klayout_path(self) -> Path:
        return self.root / "libs.tech" / "klayout"


def load_kit(name: str = "ihp-sg13g2", pdk_root: str | os.PathLike | None = None) -> Kit:
    # Read PDK_ROOT outside the cache, so a changed value is seen
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError(f"PDK_ROOT is not set, so kit {name} cannot be found")
    return _load_kit(name, Path(pdk_root).resolve())


@functools.cache
def _load_kit(name: str, pdk_root: Path) -> Kit:
    root = pdk_root / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found: {root} is not a folder")

    pelgrom = {device: _read_pelgrom(name, root / MISMATCH_LIB, prefix)
               for device, prefix in DEVICES.items()}
    rules = _read_rules(name, root / TECH_JSON)
    return Kit(name=name, root=root, pelgrom=pelgrom, rules=rules)


def _read_text(kit_name: str, path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise KitError(f"kit {kit_name} is missing {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"kit {kit_name}: cannot read {path} ({error})") from None


def _read_param(kit_name: str, path: Path, text: str, param: str) -> float:
    # Find the .param line, ignoring case as SPICE does
    pattern = rf"^[ \t]*\.param[ \t]+{re.escape(param)}[ \t]*=[ \t]*([^\s;$]+)"
    found = re.findall(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise KitError(f"kit {kit_name}: parameter {param} is missing from {path}")
    if len(found) > 1:
        raise KitError(f"kit {kit_name}: parameter {param} is defined {len(found)} times in {path}")

    # Reject SPICE suffixes and expressions, because the kit gives plain numbers
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"kit {kit_name}: parameter {param} in {path} has unusable value {found[0]!r}")
    return value


def _read_pelgrom(kit_name: str, path: Path, prefix: str) -> Pelgrom:
    text = _read_text(kit_name, path)

    # Convert V·um to mV·um, fraction·um to %·um, and m to nm
    return Pelgrom(
        avt_mv_um=_read_param(kit_name, path, text, f"{prefix}_delvto_mm") * 1e3,
        abeta_pct_um=_read_param(kit_name, path, text, f"{prefix}_factuo_mm") * 1e2,
        dw_nm=_read_param(kit_name, path, text, f"{prefix}_dw_mm") * 1e9,
        dl_nm=_read_param(kit_name, path, text, f"{prefix}_dl_mm") * 1e9,
    )


def _read_rules(kit_name: str, path: Path) -> dict[str, float]:
    try:
        params = json.loads(_read_text(kit_name, path))["techParams"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"kit {kit_name}: garbled {path} ({error!r})") from None
    if not isinstance(params, dict):
        raise KitError(f"kit {kit_name}: garbled {path} (techParams is not an object)")

    # Keep JSON numbers only, because the string entries are device defaults such as "0.99u"
    return {key: float(value) for key, value in params.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


def _pelgrom(kit: Kit, device: str) -> Pelgrom:
    try:
        return kit.pelgrom[device]
    except KeyError:
        raise KitError(f"kit {kit.name} has no mismatch data for device {device}") from None


def _label(device: str, name: str | None) -> str:
    return f"device {name} ({device})" if name else f"device {device}"


def _positive(value: float, what: str, device: str, name: str | None) -> float:
    if not value > 0:
        raise ValueError(f"{_label(device, name)}: {what} = {value} um is not a positive size")
    return value


def _units(series: int, device: str, name: str | None) -> int:
    if isinstance(series, bool) or not isinstance(series, int) or series < 1:
        raise ValueError(f"{_label(device, name)}: series = {series!r} is not a whole number of at least 1")
    return series


def _area_um2(w_um: float, l_um: float, device: str, name: str | None = None) -> float:
    return _positive(w_um, "W", device, name) * _positive(l_um, "L", device, name)


def sigma_vt_mv(kit: Kit, device: str, w_um: float, l_um: float, name: str | None = None) -> float:
    return _pelgrom(kit, device).avt_mv_um / math.sqrt(_area_um2(w_um, l_um, device, name))


def sigma_beta_pct(kit: Kit, device: str, w_um: float, l_um: float, name: str | None = None) -> float:
    return _pelgrom(kit, device).abeta_pct_um / math.sqrt(_area_um2(w_um, l_um, device, name))


def sigma_width_pct(kit: Kit, device: str, w_um: float, series: int = 1, name: str | None = None) -> float:
    """Relative current sigma from the kit's W draw, which takes an instance's whole W once.

    The fingers of one instance share that draw; the units of a series stack are instances of their own, so
    their draws average over the stack.
    """
    w_um = _positive(w_um, "W", device, name)
    return 100.0 * _pelgrom(kit, device).dw_nm * 1e-3 / w_um / math.sqrt(_units(series, device, name))


def sigma_length_pct(kit: Kit, device: str, l_um: float, series: int = 1, name: str | None = None) -> float:
    """Relative current sigma from the kit's L draw; l_um is the total L of a stack of series units."""
    l_um = _positive(l_um, "L", device, name)
    units = _units(series, device, name)
    return 100.0 * _pelgrom(kit, device).dl_nm * 1e-3 * units / l_um / math.sqrt(units)

# Model range of sg13_lv_nmos and sg13_lv_pmos used by the descriptions
MOS_LENGTH_UM = (0.13, 10.0)
MOS_FINGER_WIDTH_UM = (0.15, 10.0)
