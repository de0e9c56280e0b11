"""Settling model of the row."""

import math
from pathlib import Path
from dataclasses import dataclass

import numpy as np

from topkern import kernel
from topkern.devices import NMOS_SPECIFIC_NA, SLOPE

# Gate capacitance per gate area at tt, from ngspice operating points of 10/10 um devices near 28 nA
# (weak inversion) and of a 2.24/11.2 um NMOS diode at 55 nA (moderate inversion), in fF/um2
GATE_FF_UM2 = {"nmos": 1.7, "pmos": 3.3, "nmos_mirror": 3.5}

# Wiring on each node in fF: the summing node carries its links to four neighbours
WIRE_FF = {"s": 50.0, "gate": 5.0}

NODES = ("s", "gr", "g1", "g2", "g3", "n1", "n3")
BAND = 0.01
POINTS = 4000


class SettlingError(ValueError):
    """A response that cannot be judged."""


@dataclass
class RowModel:
    """C dx/dt = -G x + B u of the row's node voltages, and the output currents y = D x."""

    capacitance: np.ndarray
    conductance: np.ndarray
    inputs: np.ndarray
    outputs: np.ndarray

    def poles(self):
        """Time constants of the modes in s, slowest first."""
        rates = np.linalg.eigvals(self.conductance / self.capacitance[:, None])
        return np.sort(1.0 / rates.real)[::-1]


def thermal_voltage(temp_c):
    return 1.380649e-23 * (273.15 + temp_c) / 1.602176634e-19


def wiring_from_netlist(path):
    """Capacitance in fF on every node of the model in an extracted row, by (node, pixel).

    Every capacitor of the netlist counts in full on each net it touches, coupling ones included.
    """
    import re

    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"{path} does not exist")
    totals = {}
    for line in path.read_text().splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise SettlingError(f"{path}: cannot read the capacitor line {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise SettlingError(f"{path}: cannot read the value of {line!r}") from None
        for net in fields[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + value * 1e15
    wiring = {}
    for pixel in range(kernel.PIXELS):
        for node in NODES:
            net = f"s{pixel}" if node == "s" else f"xe{pixel}_{node}"
            if net not in totals:
                raise SettlingError(f"{path} has no capacitance on net {net}")
            wiring[(node, pixel)] = totals[net]
    if not re.search(r"^c", path.read_text(), re.I | re.M):
        raise SettlingError(f"{path} holds no capacitors")
    return wiring


def row_model(coef, sizes, temp_c=27.0, background_na=kernel.BACKGROUND_NA, ib_na=0.0, wiring=None):
    """Linearised row at the uniform background: every node a capacitance, every device a transconductance.

    sizes gives W and L of each device as the models see it (a series device as one of its total L),
    as kernel.engine_sizes does.
    wiring gives the wiring capacitance in fF by (node, pixel), as wiring_from_netlist reads it; without
    it every node gets the estimate of WIRE_FF.
    """
    pixels = kernel.PIXELS
    ut = thermal_voltage(temp_c)
    inverse = np.linalg.inv(kernel.truncated_matrix(coef))
    ipe = inverse @ np.full(pixels, background_na + ib_na) * 1e-9
    g1, g2, g3 = coef.g1, coef.g2, coef.g3
    minus = coef.s3 < 0

    def area(*names):
        return sum(sizes[name][0] * sizes[name][1] for name in names)

    def mirror_gm(current, name):
        w, l, *_ = sizes[name]
        ic = current * 1e9 / (NMOS_SPECIFIC_NA * w / l)
        return current / (SLOPE["nmos"] * ut) * 2.0 / (1.0 + math.sqrt(1.0 + 4.0 * ic))

    def pmos_gm(current):
        return current / (SLOPE["pmos"] * ut)

    gates = {
        "s": GATE_FF_UM2["nmos"] * area("MR", "M1", "M2", "M3"),
        "gr": GATE_FF_UM2["pmos"] * area("PR", "PO"),
        "g1": GATE_FF_UM2["pmos"] * area("P1", "P1C"),
        "g2": GATE_FF_UM2["pmos"] * area("P2", "P2L", "P2R"),
        "g3": GATE_FF_UM2["pmos"] * area("P3", "P3C"),
        "n1": GATE_FF_UM2["nmos_mirror"] * area("N1D", "N1L", "N1R"),
        "n3": GATE_FF_UM2["nmos_mirror"] * area("N3D", "N3SA", "N3SB"),
    }

    def wire(node, pixel):
        if wiring is not None:
            return wiring[(node, pixel)]
        return WIRE_FF["s"] if node == "s" else WIRE_FF["gate"]
    size = len(NODES) * pixels
    capacitance = np.zeros(size)
    conductance = np.zeros((size, size))
    inputs = np.zeros((size, pixels))
    outputs = np.zeros((pixels, size))

    def index(node, pixel):
        return NODES.index(node) * pixels + pixel

    for n in range(pixels):
        u = ipe[n]
        for node in NODES:
            capacitance[index(node, n)] = (gates[node] + wire(node, n)) * 1e-15
        s = index("s", n)

        # Summing node: the core's source transconductance, and the photocurrent sunk from it
        conductance[s, s] += (1.0 + g1 + g2 + g3) * u / ut
        inputs[s, n] = -1.0

        # PMOS diodes of the core paths
        for node, ratio in (("gr", 1.0), ("g1", g1), ("g2", g2), ("g3", g3)):
            conductance[index(node, n), index(node, n)] += pmos_gm(ratio * u)
            conductance[index(node, n), s] -= ratio * u / ut

        # N1D diode fed by P1C; N1L and N1R sink from the neighbours' summing nodes
        n1 = index("n1", n)
        conductance[n1, n1] += mirror_gm(g1 * u, "N1D")
        conductance[n1, index("g1", n)] += pmos_gm(g1 * u)
        for neighbour in (n - 1, n + 1):
            if 0 <= neighbour < pixels:
                conductance[index("s", neighbour), n1] += mirror_gm(g1 * u, "N1L")

        # P2L and P2R source into the second neighbours' summing nodes
        for neighbour in (n - 2, n + 2):
            if 0 <= neighbour < pixels:
                conductance[index("s", neighbour), index("g2", n)] += pmos_gm(g2 * u)

        # N3D diode fed by P3C; with the minus sign N3SA and N3SB sink from the own summing node
        n3 = index("n3", n)
        conductance[n3, n3] += mirror_gm(g3 * u, "N3D")
        conductance[n3, index("g3", n)] += pmos_gm(g3 * u)
        if minus:
            conductance[s, n3] += 2.0 * mirror_gm(g3 * u, "N3SA")

        # Output copy PO of PR's current
        outputs[n, index("gr", n)] = -pmos_gm(u)
    return RowModel(capacitance, conductance, inputs, outputs)


def step_response(model, step, times):
    """Output changes after an input step at t = 0 from the settled row, one row a time point."""
    rates = model.conductance / model.capacitance[:, None]
    values, vectors = np.linalg.eig(-rates)
    final = np.linalg.solve(model.conductance, model.inputs @ step)
    weights = np.linalg.solve(vectors, -final)
    states = (vectors @ (weights[:, None] * np.exp(np.outer(values, times)))).real + final[:, None]
    return (model.outputs @ states).T


def settling_time(times, outputs, final, band=BAND):
    """Last time at which any output lies outside band times the largest final change from its final value,
    interpolated between the two time points around it as ngspice's meas ... when does.

    outputs holds one row a time point and one column an output, final the final change of each output.
    A response still outside the band at its last point has not settled and is refused.
    """
    times = np.asarray(times, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    final = np.asarray(final, dtype=float)
    if outputs.ndim != 2 or outputs.shape[0] != len(times) or outputs.shape[1] != len(final) or len(times) < 2:
        raise SettlingError(f"a response of {outputs.shape} points does not match {len(times)} times and "
                            f"{len(final)} outputs")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(final))):
        raise SettlingError("the response holds a value that is not a number")
    scale = np.max(np.abs(final))
    if scale == 0.0:
        raise SettlingError("no output changes, so the settling band is empty")
    limit = band * scale
    error = outputs - final
    outside = np.any(np.abs(error) > limit, axis=1)
    if outside[-1]:
        raise SettlingError(f"an output is still outside the {100 * band:g}% band at the last point, "
                            f"{times[-1] * 1e6:.1f} us")
    if not outside.any():
        return float(times[0])

    # Interpolate each late output's crossing of the band edge between the two points around it
    last = np.nonzero(outside)[0][-1]
    before, after = error[last], error[last + 1]
    late = np.abs(before) > limit
    edge = np.sign(before[late]) * limit
    share = np.max((before[late] - edge) / (before[late] - after[late]))
    return float(times[last] + share * (times[last + 1] - times[last]))


def model_settling_us(coef, sizes, temp_c=85.0, ib_na=0.0, pixel=kernel.CENTRE, step_na=5.0, span_us=None,
                      wiring=None):
    """1% settling time in us of the linearised row after a step into one pixel, or into every pixel
    when pixel is None."""
    model = row_model(coef, sizes, temp_c, ib_na=ib_na, wiring=wiring)
    span = span_us or 50.0 * model.poles()[0] * 1e6
    times = np.linspace(0.0, span * 1e-6, POINTS)
    step = np.zeros(kernel.PIXELS)
    if pixel is None:
        step[:] = step_na * 1e-9
    else:
        step[pixel] = step_na * 1e-9
    response = step_response(model, step, times)
    final = model.outputs @ np.linalg.solve(model.conductance, model.inputs @ step)
    return settling_time(times, response, final) * 1e6
