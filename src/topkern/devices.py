"""Device facts."""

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
