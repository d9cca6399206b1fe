import sys
from pathlib import Path

import numpy as np

from plait import volterra
from plait.datasheet import write_sections
from plait.measure import MeasureError, command, finite_number, point_at, print_figures, read_columns, read_twotone, run_directory, twotone_figures
from plait.model import plane_polynomial
from plait.runs import Runs, corner_list
from plait.source_sweep import fit_coefficients, node_at, point_figures, sweep_point
from plait.trim import swept_peak

NODES = ("rfin", "d1", "outs")
# M1's current leaves D1 for RFIN and M2's leaves OUTS for D1, each a polynomial in its source and drain voltages.
DEVICES = (("m1", (0, 1), 1, 0), ("m2", (1, 2), 2, 1))
SURFACE_COLUMNS = {"m1": ("v(s1c)", "v(d1c)", "i(vm1c)"), "m2": ("v(s2c)", "v(o2c)", "i(vm2c)")}
SURFACE_DEGREE = 5
PAIR_FIGURES = ("calculator_iip3_dbm", "cascode_calculator_iip3_dbm", "m1_iip3_dbm", "m2_iip3_dbm")
PAIR_HEADINGS = {
    "calculator_iip3_dbm": "One-node calculator (dBm)",
    "cascode_calculator_iip3_dbm": "Cascode calculator (dBm)",
    "m1_iip3_dbm": "Transient, M1's drain current (dBm)",
    "m2_iip3_dbm": "Transient, OUTS current (dBm)",
}


# SURFACES
def fit_surface(x, y, current, degree=SURFACE_DEGREE):
    """Taylor coefficients up to third order of the current about the centre of a square grid of x and y."""
    x, y, current = (np.asarray(vector, dtype=float) for vector in (x, y, current))
    centre_x, centre_y = (float(np.min(v) + np.max(v)) / 2 for v in (x, y))
    scale = float(max(np.ptp(x), np.ptp(y))) / 2
    if not scale > 0:
        raise MeasureError("the surface spans no voltage")
    fit = plane_polynomial((x - centre_x) / scale, (y - centre_y) / scale, current, degree)
    return {(j, k): value / scale ** (j + k) for (j, k), value in fit.items() if j + k <= 3}


def impedance_matrices(directory):
    """Node impedance matrices at w, 2w and w1 - w2, column k from the unit current into node k."""
    columns = []
    names = tuple(f"v({name})" for name in NODES)
    for node in NODES:
        frequency, *voltages = read_columns(Path(directory) / f"impedance_{node}.dat", ("frequency",) + names, complex_names=names)
        columns.append(np.stack(voltages, axis=-1))
    matrices = np.stack(columns, axis=-1)
    found = {}
    for name, target in (("w", volterra.TONE), ("2w", 2 * volterra.TONE), ("difference", volterra.SPACING)):
        found[name] = matrices[point_at(frequency, target, str(directory))]
    return found


# HOOK
def figures(directory):
    directory = Path(directory)
    v1, i1 = read_columns(directory / "source_sweep.dat", ("v1", "i1"))
    order = np.argsort(v1)
    table = fit_coefficients(v1[order], i1[order])
    frequency, port = read_columns(directory / "node_ac.dat", ("frequency", "v(rfin)"), complex_names=("v(rfin)",))
    coil = volterra.coil_admittance(frequency)
    node = node_at(frequency, 1 / port - 1 / volterra.PORT_RESISTANCE - coil, directory / "node_ac.dat")
    time, source, m1, m2 = read_twotone(directory / "twotone_cascode.dat", ("time", "v(src)", "i(vm1)", "i(vouts)"))
    # the coil's 1 ohm lifts RFIN, so take the coefficients at the two-tone run's own current
    operating = float(np.mean(m1))
    g1, g2, g3 = (sweep_point(table, operating, name) for name in ("g1", "g2", "g3"))
    ys = volterra.source_admittances(node["capacitance_w"], node["capacitance_2w"])
    found = [
        ("i1_ma", operating * 1e3),
        *point_figures(table, operating, node),
        ("calculator_iip3_dbm", float(volterra.iip3_dbm(g1, g2, g3, ys, volterra.PORT_RESISTANCE))),
        ("m1_iip3_dbm", twotone_figures(time, source, m1, 0, 0)["iip3_dbm"]),
        ("m2_iip3_dbm", twotone_figures(time, source, m2, 0, 0)["iip3_dbm"]),
    ]
    currents = []
    for name, controls, leaves, enters in DEVICES:
        coefficients = fit_surface(*read_columns(directory / f"{name}_surface.dat", SURFACE_COLUMNS[name]))
        found += [(f"{name}_c{j}{k}", coefficients[(j, k)]) for j, k in ((2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3))]
        currents.append(volterra.NonlinearCurrent(controls, leaves, enters, {key: value for key, value in coefficients.items() if sum(key) > 1}))
    impedances = impedance_matrices(directory)
    found.append(("cascode_calculator_iip3_dbm", volterra.network_iip3_dbm(impedances, currents, NODES.index("rfin"), NODES.index("outs"), volterra.PORT_RESISTANCE)))
    return found


def post():
    print_figures(figures(run_directory()))


# REPORT
def read_figures(path):
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if line.strip():
            name, separator, value = line.partition("=")
            if not separator:
                raise MeasureError(f"{path}: line {number}: expected 'name = value', got {line!r}")
            found[name.strip()] = finite_number(value.strip(), f"{path}: line {number}")
    return found


def pair_groups(folder, corners):
    """Runs of the isolated pair swept over vg, grouped by their other settings and ordered by I1."""
    groups = {key: [read_figures(path / "post.log") for path in paths] for key, paths in Runs(folder, "twotone_cascode", corners).groups("vg").items()}
    if not groups:
        raise MeasureError(f"{folder}: no runs of twotone_cascode swept over vg")
    for key, runs in groups.items():
        if len(runs) < 3:
            raise MeasureError(f"{folder}: {' '.join(map(str, key))} holds {len(runs)} runs, a peak needs 3")
        runs.sort(key=lambda run: run["i1_ma"])
    return groups


def setting(key):
    return (f"{key[0]} " + ", ".join(f"{name} {value:g}" for name, value in key[1:])).rstrip()


def pair_peaks(groups):
    lines = []
    for key, runs in groups.items():
        currents = [run["i1_ma"] for run in runs]
        found = []
        for name in PAIR_FIGURES:
            if name in runs[0]:
                current, where = swept_peak(currents, [run[name] for run in runs])
                found.append(f"{name} peak {where} {current:.3f} mA, {max(run[name] for run in runs):.2f} dBm")
        lines.append(f"{setting(key)}: " + "; ".join(found))
    return lines


def pair_tables(groups):
    lines = []
    for key, runs in groups.items():
        lines += [f"{setting(key)}:", "", "| I1 (mA) | " + " | ".join(PAIR_HEADINGS[name] for name in PAIR_FIGURES) + " |", "|---" * (len(PAIR_FIGURES) + 1) + "|"]
        lines += [f"| {run['i1_ma']:.3f} | " + " | ".join(f"{run[name]:.2f}" for name in PAIR_FIGURES) + " |" for run in runs]
        lines.append("")
    return lines


def report(notes, source, corners, run_folder, *run_folders):
    lines = [source, "The twotone_cascode bench at -40 dBm per tone.", ""]
    for folder in (run_folder, *run_folders):
        groups = pair_groups(folder, corner_list(corners))
        lines += [f"Run folder {folder}, peaks:", "", *(f"- {line}" for line in pair_peaks(groups)), "", *pair_tables(groups)]
    write_sections(notes, {"cascode": lines[:-1]})
    print("\n".join(lines))


main = command("plait.cascode", report)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
