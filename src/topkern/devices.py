"""Device facts."""

import math

from topkern.process import sigma_beta_pct, sigma_length_pct, sigma_vt_mv, sigma_width_pct

# Specific current of sg13_lv_nmos per square at tt, where gm/ID falls to 0.92 of its weak-inversion value
NMOS_SPECIFIC_NA = 800.0

# Highest inversion coefficient of the four core devices
CORE_IC_MAX = 0.1

# Specific current of sg13_lv_pmos per square at tt, from the gm/ID of a 2/4 um diode on the kit's nominal
# models at 15 nA to 60 nA (238 to 267 nA, benches/mirror_pairs.py --slope); the same run gives 783 to 823 nA
# for the NMOS value
PMOS_SPECIFIC_NA = 250.0
SPECIFIC_NA = {"nmos": NMOS_SPECIFIC_NA, "pmos": PMOS_SPECIFIC_NA}

# Weak-inversion slope factors
SLOPE = {"nmos": 1.3, "pmos": 1.4}


def thermal_voltage_mv(temp_c):
    return 1e3 * 1.380649e-23 * (273.15 + temp_c) / 1.602176634e-19


def relative_sigma(kit, kind, w, l, current_na=None, temp_c=-20.0, incremental=False, series=1, name=None):
    """Relative current sigma of one device with every term that the kit draws for each instance.

    w is the device's total width and l its total length; a device of `series` units in series is that many
    instances. The threshold term goes through gm/ID, which with a current follows the moderate-inversion
    interpolation 2 / (1 + sqrt(1 + 4 IC)) / (n U_T). incremental gives the sigma of the small-signal gain
    instead, where the threshold term takes d(gm)/dI = 1 / sqrt(1 + 4 IC) / (n U_T); the mobility, W and L
    terms scale the current at every level, so they count in full in both.
    """
    model = f"sg13_lv_{kind}"
    vt_mv = sigma_vt_mv(kit, model, w, l, name)
    terms = [sigma_beta_pct(kit, model, w, l, name) / 100.0,
             sigma_width_pct(kit, model, w, series, name) / 100.0,
             sigma_length_pct(kit, model, l, series, name) / 100.0]

    # Take the threshold term through gm/ID at the device's own current
    gm_per_current = 1.0 / (SLOPE[kind] * thermal_voltage_mv(temp_c))
    if current_na is not None:
        ic = current_na / (SPECIFIC_NA[kind] * w / l)
        root = math.sqrt(1.0 + 4.0 * ic)
        gm_per_current *= 1.0 / root if incremental else 2.0 / (1.0 + root)
    terms.append(vt_mv * gm_per_current)
    return math.sqrt(sum(term * term for term in terms))
