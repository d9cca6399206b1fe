import itertools

import numpy as np

from plait.measure import CENTER as TONE
from plait.measure import COIL_INDUCTANCE, COIL_PARALLEL_RESISTANCE, MeasureError
from plait.measure import COIL_RESISTANCE as COIL_SERIES_RESISTANCE
from plait.measure import SOURCE_RESISTANCE as PORT_RESISTANCE
from plait.measure import TONE_SPACING as SPACING

MILLIWATT = 1e-3


# KERNELS
def _split(ys):
    ys = np.asarray(ys, dtype=complex)
    if ys.shape[-1:] != (3,):
        raise ValueError(f"ys needs a last axis of length 3 (w, 2w, w1 - w2), got shape {ys.shape}")
    return ys[..., 0], ys[..., 1], ys[..., 2]


def kernels(g1, g2, g3, ys, rs, gc=0.0):
    """H1, H2(w, w), H2(w1, -w2) and H3(w1, w1, -w2) of the drain current against the open-circuit port voltage."""
    ys_w, ys_2w, ys_difference = _split(ys)
    g1, g2, g3 = (np.asarray(value, dtype=float) for value in (g1, g2, g3))
    y_w = ys_w + g1 + gc
    y_2w = ys_2w + g1 + gc
    y_difference = ys_difference + g1 + gc

    # control voltage v = -v(RFIN), driven by v_port / Rs into the node
    v1 = -1 / (rs * y_w)
    v2_sum = -g2 * v1 * v1 / y_2w
    v2_difference = -g2 * v1 * np.conj(v1) / y_difference
    bracket = g3 - (2 / 3) * g2**2 * (2 / y_difference + 1 / y_2w)
    v3 = -v1 * v1 * np.conj(v1) * bracket / y_w

    # The device's nonlinear current returns through the source admittance alone, so above first order the drain carries -(Ys + gc) v.
    h1 = g1 * v1
    h2_sum = -(ys_2w + gc) * v2_sum
    h2_difference = -(ys_difference + gc) * v2_difference
    h3 = -(ys_w + gc) * v3
    return h1, h2_sum, h2_difference, h3


# INTERCEPT
def _products(g1, g2, g3, ys, rs, gc):
    ys_w, ys_2w, ys_difference = _split(ys)
    h1, _, _, upper = kernels(g1, g2, g3, ys, rs, gc)
    # The lower product 2w1 - w2 sees Y at w2 - w1, the conjugate, and the bench reads the larger product.
    lower_ys = np.stack([ys_w, ys_2w, np.conj(ys_difference)], axis=-1)
    _, _, _, lower = kernels(g1, g2, g3, lower_ys, rs, gc)
    return h1, upper, lower


def iip3_dbm(g1, g2, g3, ys, rs, gc=0.0):
    return intercept_dbm(*_products(g1, g2, g3, ys, rs, gc), rs)


def intercept_dbm(h1, upper, lower, rs):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.abs(h1) / np.maximum(np.abs(upper), np.abs(lower)) / (6 * rs) / MILLIWATT)


def null_ratio(g1, ys, gc=0.0):
    """g1 g3 / g2^2 at the null of the upper product, complex."""
    _, ys_2w, ys_difference = _split(ys)
    return (2 / 3) * g1 * (2 / (ys_difference + g1 + gc) + 1 / (ys_2w + g1 + gc))


# SWEET SPOT
def _quadratic(x, y, grid):
    return sum(y[j] * np.prod([(grid - x[k]) / (x[j] - x[k]) for k in range(3) if k != j], axis=0) for j in range(3))


def sweet_spot(current, g1, g2, g3, ys, rs, gc=0.0):
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < 3:
        raise ValueError("the sweep needs at least 3 bias points")
    if np.any(np.diff(current) <= 0):
        raise ValueError("the bias current must rise from point to point")
    h1, upper, lower = (np.broadcast_to(value, current.shape) for value in _products(g1, g2, g3, ys, rs, gc))
    distortion = np.maximum(np.abs(upper), np.abs(lower)) / np.abs(h1)
    dips = [
        index
        for index in range(1, current.size - 1)
        if distortion[index] <= min(distortion[index - 1], distortion[index + 1])
        and distortion[index] < max(distortion[index - 1], distortion[index + 1])
    ]
    if not dips:
        raise ValueError("the sweep holds no interior peak of IIP3 (no interior minimum of |H3/H1|)")
    index = min(dips, key=lambda dip: distortion[dip])
    # Interpolate each product's complex H3/H1, which passes through a real null, rather than IIP3 in dB, which is infinite there.
    near = slice(index - 1, index + 2)
    grid = np.linspace(current[index - 1], current[index + 1], 2001)
    fine = np.maximum(np.abs(_quadratic(current[near], (upper / h1)[near], grid)), np.abs(_quadratic(current[near], (lower / h1)[near], grid)))
    return float(grid[np.argmin(fine)])


# NETWORK OF SEVERAL NODES
class NonlinearCurrent:
    """Device current from node leaves to node enters, a polynomial of orders 2 and 3 in the voltages of controls.

    The linear part belongs to the network's impedance matrix. None stands for ground.
    """

    def __init__(self, controls, leaves, enters, coefficients):
        self.controls = tuple(controls)
        self.leaves = leaves
        self.enters = enters
        self.terms = []
        for exponents, value in coefficients.items():
            if len(exponents) != len(self.controls):
                raise ValueError(f"exponents {exponents} do not match {len(self.controls)} controls")
            order = sum(exponents)
            if order not in (2, 3):
                raise ValueError(f"exponents {exponents} are of order {order}; only orders 2 and 3 are read")
            factors = tuple(index for index, power in enumerate(exponents) for _ in range(power))
            self.terms.append((factors, complex(value)))

    def second(self, a, b):
        a, b = a[list(self.controls)], b[list(self.controls)]
        return sum(value * (a[p] * b[q] + a[q] * b[p]) / 2 for (p, q), value in (term for term in self.terms if len(term[0]) == 2))

    def third(self, first, second):
        """Current at (fa, fb, fc) from the first-order voltages at each and the second-order ones at fb+fc, fa+fc, fa+fb."""
        firsts = [vector[list(self.controls)] for vector in first]
        seconds = [vector[list(self.controls)] for vector in second]
        total = 0j
        for factors, value in self.terms:
            if len(factors) == 3:
                total += value * np.mean([np.prod([firsts[order[k]][factors[k]] for k in range(3)]) for order in itertools.permutations(range(3))])
            else:
                p, q = factors
                total += value * np.mean([firsts[i][p] * seconds[i][q] + firsts[i][q] * seconds[i][p] for i in range(3)])
        return total

    def inject(self, current, size):
        vector = np.zeros(size, dtype=complex)
        if self.enters is not None:
            vector[self.enters] += current
        if self.leaves is not None:
            vector[self.leaves] -= current
        return vector


def network_kernels(impedances, currents, input_node, output_node, rs, lower=False):
    """First-, second- and third-order voltages at the output node against the open-circuit port voltage.

    impedances holds the node impedance matrices at w, 2w and w1 - w2, with every device's linear part in them.
    The port drives input_node through rs. lower takes the product 2w2 - w1, whose difference frequency is negative.
    """
    z_w, z_2w, z_difference = (np.asarray(impedances[name], dtype=complex) for name in ("w", "2w", "difference"))
    if lower:
        z_difference = np.conj(z_difference)
    size = z_w.shape[0]
    drive = np.zeros(size, dtype=complex)
    drive[input_node] = 1 / rs
    v1 = z_w @ drive
    v1_conjugate = np.conj(v1)
    v2_sum = z_2w @ sum(current.inject(current.second(v1, v1), size) for current in currents)
    v2_difference = z_difference @ sum(current.inject(current.second(v1, v1_conjugate), size) for current in currents)
    first = (v1, v1, v1_conjugate)
    second = (v2_difference, v2_difference, v2_sum)
    v3 = z_w @ sum(current.inject(current.third(first, second), size) for current in currents)
    return v1[output_node], v2_sum[output_node], v2_difference[output_node], v3[output_node]


def network_iip3_dbm(impedances, currents, input_node, output_node, rs):
    h1, _, _, upper = network_kernels(impedances, currents, input_node, output_node, rs)
    lower = network_kernels(impedances, currents, input_node, output_node, rs, lower=True)[3]
    return float(intercept_dbm(h1, upper, lower, rs))


# SOURCE ADMITTANCE
def coil_admittance(frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (COIL_SERIES_RESISTANCE + 1j * omega * COIL_INDUCTANCE) + 1 / COIL_PARALLEL_RESISTANCE


def source_admittances(node_capacitance, node_capacitance_2w=None):
    """Ys at w, 2w and w1 - w2; the node capacitance at 2w may differ, and at w1 - w2 it is that at w."""
    frequency = np.array([TONE, 2 * TONE, SPACING])
    capacitance = np.array([node_capacitance, node_capacitance if node_capacitance_2w is None else node_capacitance_2w, node_capacitance])
    return 1 / PORT_RESISTANCE + coil_admittance(frequency) + 2j * np.pi * frequency * capacitance


def predict(table, node):
    """IIP3 over a fitted source sweep and the current of its null, with the port, the coil and the node at w and 2w."""
    arguments = (table["g1"], table["g2"], table["g3"], source_admittances(node["capacitance_w"], node["capacitance_2w"]), PORT_RESISTANCE)
    try:
        null = sweet_spot(table["current"], *arguments)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    return {"current": table["current"], "iip3_dbm": iip3_dbm(*arguments), "null_current": null}
