from pathlib import Path

import numpy as np

from plait import volterra
from plait.measure import MeasureError, point_at, print_figures, read_columns, run_directory

SWEEP_RESISTANCE = 0.98
SWEEP_COLUMNS = ("v1", "i1", "v(xstage.d1)", "v(outs)")
# A fifth-degree fit over 20 mV either side keeps g3 clear of the fourth- and fifth-order terms and smooths the solver's tolerance.
FIT_HALF_WIDTH = 20e-3
FIT_DEGREE = 5
CURRENT_RANGE = (0.3e-3, 3.0e-3)


# SOURCE SWEEP
def read_sweep(path):
    v1, i1, drain, outs = read_columns(path, SWEEP_COLUMNS)
    # rows run up in vsweep, so the current falls from row to row
    steps = np.diff(i1)
    if np.any(steps >= 0):
        row = int(np.argmax(steps >= 0)) + 3
        raise MeasureError(f"{path}: line {row}: current i1 does not fall as the source rises")
    order = np.argsort(v1)
    return v1[order], i1[order], drain[order]


def fit_coefficients(v1, i1, current_range=CURRENT_RANGE):
    """g1 to g3 at every sweep point whose current lies in current_range (None keeps every point)."""
    step = float(np.median(np.diff(v1)))
    half = int(round(FIT_HALF_WIDTH / step))
    if v1.size < 2 * half + 3:
        raise MeasureError(f"{v1.size} sweep points, a fit needs {2 * half + 3}")
    rows = []
    for index in range(half, v1.size - half):
        if current_range and not current_range[0] <= i1[index] <= current_range[1]:
            continue
        window = slice(index - half, index + half + 1)
        coefficients = np.polyfit(v1[window] - v1[index], i1[window], FIT_DEGREE)[::-1]
        rows.append((i1[index], coefficients[1], coefficients[2], coefficients[3]))
    if len(rows) < 3:
        where = f" from {current_range[0]*1e3:g} to {current_range[1]*1e3:g} mA" if current_range else ""
        raise MeasureError(f"the sweep holds {len(rows)} points{where}")
    current, g1, g2, g3 = (np.array(column) for column in zip(*rows))
    return {"current": current, "g1": g1, "g2": g2, "g3": g3}


def sweep_point(table, current, name):
    if not table["current"][0] <= current <= table["current"][-1]:
        raise MeasureError(f"{current * 1e3:.4g} mA lies outside the fitted sweep")
    return float(np.interp(current, table["current"], table[name]))


# NODE
def node_at(frequency, admittance, path):
    """Capacitance and conductance of a node admittance at w and 2w."""
    figures = {}
    for name, target in (("w", volterra.TONE), ("2w", 2 * volterra.TONE)):
        index = point_at(frequency, target, str(path))
        figures[f"capacitance_{name}"] = admittance[index].imag / (2 * np.pi * target)
        figures[f"conductance_{name}"] = admittance[index].real
    return figures


def node_figures(path):
    """Admittance of RFIN with M1, less the 0.98 ohm of the sweep source, at w and 2w of the ac run."""
    frequency, port = read_columns(path, ("frequency", "v(rfin)"), complex_names=("v(rfin)",))
    if np.any(port == 0):
        raise MeasureError(f"{path}: v(rfin) is zero at some frequency")
    return node_at(frequency, 1 / port - 1 / SWEEP_RESISTANCE, path)


def read_run(folder):
    """Fitted coefficients and node figures of one run of the sweep_m1 bench."""
    return {"table": fit_coefficients(*read_sweep(Path(folder) / "sweep_m1.dat")[:2]), "node": node_figures(Path(folder) / "sweep_m1_ac.dat")}


# HOOK
def post():
    directory = run_directory()
    v1, i1, _ = read_sweep(directory / "sweep_m1.dat")
    table = fit_coefficients(v1, i1)
    node = node_figures(directory / "sweep_m1_ac.dat")
    operating = i1[int(np.argmin(np.abs(v1)))]
    print_figures([("i1_fit_ma", operating * 1e3), *point_figures(table, operating, node)])


def point_figures(table, current, node):
    """The fitted coefficients at a current, and the node's capacitance and conductance."""
    g1, g2, g3 = (sweep_point(table, current, name) for name in ("g1", "g2", "g3"))
    return [
        ("g1_ms", g1 * 1e3),
        ("g2_a_per_v2", g2),
        ("g3_a_per_v3", g3),
        ("node_capacitance_pf", node["capacitance_w"] * 1e12),
        ("node_capacitance_2w_pf", node["capacitance_2w"] * 1e12),
        ("input_conductance_ms", node["conductance_w"] * 1e3),
    ]
