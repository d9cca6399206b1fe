import itertools
import sys
from pathlib import Path

import numpy as np

from plait.measure import CENTER as TONE
from plait.measure import COIL_INDUCTANCE, COIL_PARALLEL_RESISTANCE, finite_number
from plait.measure import COIL_RESISTANCE as COIL_SERIES_RESISTANCE
from plait.measure import SOURCE_RESISTANCE as PORT_RESISTANCE
from plait.measure import TONE_SPACING as SPACING

MILLIWATT = 1e-3

# INPUT UNITS
UNITS = {
    "ohm": ("resistance", 1.0), "kohm": ("resistance", 1e3),
    "nh": ("inductance", 1e-9), "uh": ("inductance", 1e-6),
    "pf": ("capacitance", 1e-12), "ff": ("capacitance", 1e-15),
    "hz": ("frequency", 1.0), "khz": ("frequency", 1e3), "mhz": ("frequency", 1e6), "ghz": ("frequency", 1e9),
    "s": ("conductance", 1.0), "ms": ("conductance", 1e-3), "us": ("conductance", 1e-6),
    "a": ("current", 1.0), "ma": ("current", 1e-3), "ua": ("current", 1e-6),
    "a/v^2": ("second order", 1.0), "ma/v^2": ("second order", 1e-3),
    "a/v^3": ("third order", 1.0), "ma/v^3": ("third order", 1e-3),
    "v": ("voltage", 1.0), "mv": ("voltage", 1e-3),
}
SETTINGS = {
    "port_resistance": "resistance",
    "coil_inductance": "inductance",
    "coil_series_resistance": "resistance",
    "coil_parallel_resistance": "resistance",
    "node_capacitance": "capacitance",
    "node_capacitance_2w": "capacitance",
    "control_conductance": "conductance",
    "tone": "frequency",
    "spacing": "frequency",
}
COLUMNS = {"current": "current", "g1": "conductance", "g2": "second order", "g3": "third order"}
RESISTANCES = ("port_resistance", "coil_series_resistance", "coil_parallel_resistance")


class VolterraError(ValueError):
    pass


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


def iip3_watts(g1, g2, g3, ys, rs, gc=0.0):
    h1, upper, lower = _products(g1, g2, g3, ys, rs, gc)
    with np.errstate(divide="ignore"):
        return np.abs(h1) / np.maximum(np.abs(upper), np.abs(lower)) / (6 * rs)


def iip3_dbm(g1, g2, g3, ys, rs, gc=0.0):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(iip3_watts(g1, g2, g3, ys, rs, gc) / MILLIWATT)


def null_ratio(g1, ys, gc=0.0):
    """g1 g3 / g2^2 at the null of the upper product, complex."""
    _, ys_2w, ys_difference = _split(ys)
    return (2 / 3) * g1 * (2 / (ys_difference + g1 + gc) + 1 / (ys_2w + g1 + gc))


# SWEET SPOT
def _quadratic(x, y, grid):
    return sum(
        y[j] * np.prod([(grid - x[k]) / (x[j] - x[k]) for k in range(3) if k != j], axis=0) for j in range(3)
    )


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
    fine = np.maximum(
        np.abs(_quadratic(current[near], (upper / h1)[near], grid)),
        np.abs(_quadratic(current[near], (lower / h1)[near], grid)),
    )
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
        return sum(value * (a[p] * b[q] + a[q] * b[p]) / 2 for (p, q), value in self._order(2))

    def _order(self, order):
        return [(factors, value) for factors, value in self.terms if len(factors) == order]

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
    _, _, _, lower = network_kernels(impedances, currents, input_node, output_node, rs, lower=True)
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(abs(h1) / max(abs(upper), abs(lower)) / (6 * rs) / MILLIWATT))


# SOURCE ADMITTANCE
def coil_admittance(frequency, inductance, series_resistance, parallel_resistance):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (series_resistance + 1j * omega * inductance) + 1 / parallel_resistance


def source_admittances(
    node_capacitance,
    port_resistance=PORT_RESISTANCE,
    inductance=COIL_INDUCTANCE,
    series_resistance=COIL_SERIES_RESISTANCE,
    parallel_resistance=COIL_PARALLEL_RESISTANCE,
    tone=TONE,
    spacing=SPACING,
    node_capacitance_2w=None,
):
    """Ys at w, 2w and w1 - w2; the node capacitance at 2w may differ, and at w1 - w2 it is that at w."""
    frequency = np.array([tone, 2 * tone, spacing])
    coil = coil_admittance(frequency, inductance, series_resistance, parallel_resistance)
    capacitance = np.array([node_capacitance, node_capacitance if node_capacitance_2w is None else node_capacitance_2w, node_capacitance])
    return 1 / port_resistance + coil + 2j * np.pi * frequency * capacitance


# INPUT FILE
def _number(text, where):
    return finite_number(text, where, VolterraError)


def _scale(unit, dimension, where):
    found = UNITS.get(unit.lower())
    if found is None:
        raise VolterraError(f"{where}: unknown unit {unit!r}")
    if found[0] != dimension:
        raise VolterraError(f"{where}: unit {unit!r} is a {found[0]}, expected a {dimension}")
    return found[1]


def read_case(path):
    """Settings as 'name value unit' lines, then a table whose header names columns as name(unit)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise VolterraError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise VolterraError(f"{path}: cannot read ({error})") from None
    settings = {}
    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        where = f"{path}: line {number}"
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if header is None and "(" not in text:
            if len(fields) != 3:
                raise VolterraError(f"{where}: expected 'name value unit', got {text!r}")
            name, value, unit = fields
            if name not in SETTINGS:
                raise VolterraError(f"{where}: unknown setting {name!r}")
            if name in settings:
                raise VolterraError(f"{where}: {name} is set twice")
            settings[name] = (_number(value, where) * _scale(unit, SETTINGS[name], where), where)
        elif header is None:
            header = [_column(field, where) for field in fields]
            names = [name for name, _, _ in header]
            missing = [name for name in COLUMNS if name not in names]
            if missing:
                raise VolterraError(f"{where}: missing column {', '.join(missing)}; found {', '.join(names)}")
        else:
            if len(fields) != len(header):
                raise VolterraError(f"{where}: {len(fields)} entries, the header names {len(header)}")
            rows.append((number, [_number(field, f"{where}, column {name}") * scale for field, (name, scale, _) in zip(fields, header)]))
    if header is None:
        raise VolterraError(f"{path}: no table of {', '.join(COLUMNS)}")
    if len(rows) < 3:
        raise VolterraError(f"{path}: {len(rows)} table rows, at least 3 needed")
    for name in RESISTANCES:
        if name in settings and not settings[name][0] > 0:
            raise VolterraError(f"{settings[name][1]}: {name} is {settings[name][0]:g} ohm, it must be positive")
    for name in ("coil_inductance", "node_capacitance", "node_capacitance_2w", "tone", "spacing"):
        if name in settings and settings[name][0] < 0:
            raise VolterraError(f"{settings[name][1]}: {name} is negative")
    if "node_capacitance" not in settings:
        raise VolterraError(f"{path}: node_capacitance is not set")

    names = [name for name, _, _ in header]
    table = {name: np.array([values[names.index(name)] for _, values in rows]) for name in COLUMNS}
    for (number, _), step in zip(rows[1:], np.diff(table["current"])):
        if step <= 0:
            raise VolterraError(f"{path}: line {number}: current does not rise from the row before")
    return {name: value for name, (value, _) in settings.items()}, table


def _column(field, where):
    if not field.endswith(")") or "(" not in field:
        raise VolterraError(f"{where}: column {field!r} needs its unit, as name(unit)")
    name, unit = field[:-1].split("(", 1)
    if name not in COLUMNS:
        return name, 1.0, unit
    return name, _scale(unit, COLUMNS[name], where), unit


def predict(path):
    settings, table = read_case(path)
    rs = settings.get("port_resistance", PORT_RESISTANCE)
    ys = source_admittances(
        settings["node_capacitance"],
        rs,
        settings.get("coil_inductance", COIL_INDUCTANCE),
        settings.get("coil_series_resistance", COIL_SERIES_RESISTANCE),
        settings.get("coil_parallel_resistance", COIL_PARALLEL_RESISTANCE),
        settings.get("tone", TONE),
        settings.get("spacing", SPACING),
        settings.get("node_capacitance_2w"),
    )
    gc = settings.get("control_conductance", 0.0)
    arguments = (table["g1"], table["g2"], table["g3"], ys, rs, gc)
    iip3 = iip3_dbm(*arguments)
    try:
        null = sweet_spot(table["current"], *arguments)
    except ValueError as error:
        raise VolterraError(f"{path}: {error}") from None
    return {"current": table["current"], "iip3_dbm": iip3, "null_current": null, "ys": ys}


# COMMAND LINE
def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m plait.volterra CASE_FILE", file=sys.stderr)
        return 2
    try:
        result = predict(arguments[0])
    except VolterraError as error:
        print(f"plait.volterra: {error}", file=sys.stderr)
        return 1
    print("current(mA) iip3(dBm)")
    for current, iip3 in zip(result["current"], result["iip3_dbm"]):
        print(f"{1e3 * current:.4f} {iip3:.2f}")
    print(f"null_current_ma = {1e3 * result['null_current']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
