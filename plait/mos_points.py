import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from plait import volterra
from plait.datasheet import save, style, subplots, write_sections
from plait.measure import BOLTZMANN, CENTER, MeasureError, command, point_at, read_ac, reflection_coefficient
from plait.runs import Runs, complete
from plait.source_sweep import SWEEP_RESISTANCE, fit_coefficients, node_figures, read_sweep, sweep_point

CHARGE = 1.602176634e-19
THERMAL_VOLTAGE = BOLTZMANN * 300.15 / CHARGE
PORT_RESISTANCE = volterra.PORT_RESISTANCE
BETAS = (5.0, 100.0, math.inf)
EXPONENTIAL_CURRENTS = np.linspace(0.05e-3, 1.0e-3, 400)
DEVICE = "M1"


# EXPONENTIAL DEVICE
def exponential_coefficients(current):
    return current / THERMAL_VOLTAGE, current / (2 * THERMAL_VOLTAGE**2), current / (6 * THERMAL_VOLTAGE**3)


def reflection_db(conductance, resistance=PORT_RESISTANCE):
    reflection = abs((1 - resistance * conductance) / (1 + resistance * conductance))
    if reflection == 0:
        raise MeasureError(f"{conductance * 1e3:g} mS matches the port exactly, so S11 has no value in dB")
    return 20 * math.log10(reflection)


def exponential_point(beta):
    g1, g2, g3 = exponential_coefficients(EXPONENTIAL_CURRENTS)
    resistive = np.full(3, 1 / PORT_RESISTANCE, dtype=complex)
    found = volterra.sweet_spot(EXPONENTIAL_CURRENTS, g1, g2, g3, resistive, PORT_RESISTANCE, gc=g1 / beta)
    transconductance = found / THERMAL_VOLTAGE
    # The base current of an HBT loads the port too, so its input conductance is g1 (1 + 1/beta).
    conductance = transconductance * (1 + 1 / beta)
    return {
        "beta": beta,
        "current": found,
        "closed_form": THERMAL_VOLTAGE / (PORT_RESISTANCE * (2 - 1 / beta)),
        "g1": transconductance,
        "conductance": conductance,
        "s11_db": reflection_db(conductance),
    }


# SOURCE SWEEP OF M1
def local_coefficients(v1, i1):
    table = fit_coefficients(v1, i1, current_range=None)
    g1, g2, g3 = table["g1"], table["g2"], table["g3"]
    if np.any(g1 <= 0) or np.any(g2 == 0):
        raise MeasureError("the sweep holds a point with g1 at or below zero or g2 of zero")
    return table | {"ratio": g1 * g3 / g2**2}


def operating_current(v1, i1):
    # vsweep at 0 is the operating point, where v1 = -v(RFIN) = -0.98 ohm times i1.
    balance = v1 + SWEEP_RESISTANCE * i1
    if not balance[0] < 0 < balance[-1]:
        raise MeasureError("the sweep does not hold the operating point, v(RFIN) = 0.98 ohm times i1")
    return float(np.interp(0.0, balance, i1))


def first_crossing(current, ratio, needed):
    """Lowest current where the device's g1 g3 / g2^2 falls to the real part of what the source needs."""
    excess = np.asarray(ratio) - np.real(needed)
    below = np.flatnonzero(excess <= 0)
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the device's g1 g3 / g2^2 never falls from above to the value the source needs")
    index = below[0]
    share = excess[index - 1] / (excess[index - 1] - excess[index])
    return float(current[index - 1] + share * (current[index] - current[index - 1]))


def port_alone_at_difference(ys):
    changed = np.array(ys, dtype=complex)
    changed[2] = 1 / PORT_RESISTANCE + 1 / volterra.COIL_PARALLEL_RESISTANCE
    return changed


def device_width(schematic):
    text = Path(schematic).read_text()
    match = re.search(rf"\{{name={DEVICE}\b[^}}]*?\bW=([0-9.]+)", text)
    if not match:
        raise MeasureError(f"{schematic}: no width for {DEVICE}")
    return float(match.group(1)) * 1e-6


def s11_at_center(path):
    frequency, source, port, _ = read_ac(path)
    index = point_at(frequency, CENTER, str(path))
    return 20 * math.log10(abs(reflection_coefficient(source[index : index + 1], port[index : index + 1])[0]))


def device_points(sweep_folder, ac_folder, schematic):
    sweep_folder = Path(sweep_folder)
    v1, i1, _ = read_sweep(sweep_folder / "sweep_m1.dat")
    table = local_coefficients(v1, i1)
    node = node_figures(sweep_folder / "sweep_m1_ac.dat")
    ys = volterra.source_admittances(node["capacitance_w"], node["capacitance_2w"])
    port_alone = port_alone_at_difference(ys)

    current = operating_current(v1, i1)
    g1, g2, g3 = (sweep_point(table, current, name) for name in ("g1", "g2", "g3"))
    width = device_width(schematic)
    coil_crossing = first_crossing(table["current"], table["ratio"], volterra.null_ratio(table["g1"], ys))
    port_crossing = first_crossing(table["current"], table["ratio"], volterra.null_ratio(table["g1"], port_alone))
    return {
        "current": current,
        "g1": g1,
        "ratio": g1 * g3 / g2**2,
        "over_g1": current / g1,
        "weak_current": float(table["current"][0]),
        "weak_over_g1": float(table["current"][0] / table["g1"][0]),
        "weak_ratio": float(table["ratio"][0]),
        "capacitance": node["capacitance_w"],
        "s11_db": s11_at_center(Path(ac_folder) / "ac.dat"),
        "difference_impedance": 2 / (ys[2] + g1),
        "double_impedance": 1 / (ys[1] + g1),
        "port_difference_impedance": 2 / (port_alone[2] + g1),
        "needed": complex(volterra.null_ratio(g1, ys)),
        "needed_port_alone": complex(volterra.null_ratio(g1, port_alone)),
        "width": width,
        "coil_crossing": coil_crossing,
        "coil_crossing_g1": sweep_point(table, coil_crossing, "g1"),
        "port_crossing": port_crossing,
        "port_crossing_g1": sweep_point(table, port_crossing, "g1"),
        "port_crossing_s11_db": reflection_db(sweep_point(table, port_crossing, "g1")),
        "table": table,
        "ys": ys,
        "port_alone": port_alone,
    }


# TEXT
def complex_text(value, unit=""):
    sign = "+" if value.imag >= 0 else "-"
    return f"{value.real:.2f} {sign} j{abs(value.imag):.2f}{unit}"


def beta_text(beta):
    return "infinite" if math.isinf(beta) else f"{beta:g}"


def section(exponential, device, source, picture):
    d = device
    density = 1 / d["width"]
    ideal = exponential[-1]
    worst = max(abs(point["current"] - point["closed_form"]) for point in exponential)
    lines = [
        f"{source} The calculator is plait/volterra.py, and M1's figures come from the sweep_m1 bench "
        "(source sweep of M1) and the ac bench, at tt and code 4.",
        "",
        "An exponential device from a resistive 50 ohm port (the HBT case), by the calculator:",
        "",
        "| beta | Sweet spot, calculator (mA) | VT / (Rs (2 - 1/beta)) (mA) | g1 (mS) | Input conductance (mS) | S11 (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for point in exponential:
        lines.append(
            f"| {beta_text(point['beta'])} | {point['current'] * 1e3:.4f} | {point['closed_form'] * 1e3:.4f} "
            f"| {point['g1'] * 1e3:.2f} | {point['conductance'] * 1e3:.2f} | {point['s11_db']:.1f} |"
        )
    lines += [
        "",
        f"M1 ({d['width'] * 1e6:g} um) at tt against the exponential device:",
        "",
        "| Point | M1 | Exponential device or resistive port |",
        "|---|---|---|",
        f"| I1 (mA) | {d['current'] * 1e3:.3f} at code 4 | {ideal['current'] * 1e3:.3f} at its sweet spot |",
        f"| I1/g1 (mV) | {d['over_g1'] * 1e3:.1f} | {d['weak_over_g1'] * 1e3:.1f} for M1 at {d['weak_current'] * 1e6:.2f} uA, "
        f"the low end of the sweep (VT is {THERMAL_VOLTAGE * 1e3:.1f}) |",
        f"| g1 g3 / g2^2 | {d['ratio']:.3f} | 2/3, and {d['weak_ratio']:.3f} for M1 at {d['weak_current'] * 1e6:.2f} uA |",
        f"| g1 (mS), S11 at 915 MHz (dB) | {d['g1'] * 1e3:.1f}, {d['s11_db']:.1f} from the ac bench "
        f"| {ideal['g1'] * 1e3:.1f}, {ideal['s11_db']:.1f} |",
        f"| 2/Y(w1 - w2) (ohm) | {complex_text(d['difference_impedance'])} "
        f"| {complex_text(d['port_difference_impedance'])} with the port alone at 5 MHz |",
        f"| 1/Y(2w) (ohm) | {complex_text(d['double_impedance'])} | |",
        f"| g1 g3 / g2^2 that the null needs at M1's g1 | {complex_text(d['needed'])} "
        f"| {complex_text(d['needed_port_alone'])} with the port alone at 5 MHz |",
        f"| Lowest I1 where M1's ratio meets the need (mA) | {d['coil_crossing'] * 1e3:.3f} "
        f"({d['coil_crossing'] * density:.2f} uA/um, g1 {d['coil_crossing_g1'] * 1e3:.1f} mS) "
        f"| {d['port_crossing'] * 1e3:.3f} ({d['port_crossing'] * density:.2f} uA/um, g1 {d['port_crossing_g1'] * 1e3:.1f} mS) "
        "with the port alone at 5 MHz |",
        "",
        f"- Gate current is zero. The base current of an HBT loads the port and enters the cancellation, so its sweet spot "
        f"is VT / (Rs (2 - 1/beta)). That closed form holds for a linear control-terminal conductance, g1/beta, which is how "
        f"the calculator takes the base current, and the calculator finds it within {worst * 1e9:.0f} nA at each beta above. "
        f"A MOS has no gate current, so the term is 2, and an exponential device would sit at g1 = 1/(2 Rs) = "
        f"{ideal['g1'] * 1e3:.1f} mS, 100 ohm against the 50 ohm port, for S11 of {ideal['s11_db']:.1f} dB.",
        f"- The drain current is exponential only in weak inversion. Seen from the source, an exponential device keeps "
        f"I1/g1 constant and g1 g3 / g2^2 at 2/3. M1 comes near that only at the low end of its sweep. At code 4 I1/g1 is "
        f"{d['over_g1'] / d['weak_over_g1']:.2f} times its weak-inversion value and g1 g3 / g2^2 has fallen to "
        f"{d['ratio']:.2f}, so M1 runs in moderate inversion and its g2 and g3 are not an exponential's.",
        f"- The sweet spot becomes a current density set against the 50 ohm source. At code 4 g1 is {d['g1'] * 1e3:.1f} mS "
        f"and S11 is {d['s11_db']:.1f} dB, so g1 near 20 mS holds the match. The null needs g1 g3 / g2^2 equal to "
        "(2/3) g1 (2/Y(w1 - w2) + 1/Y(2w)), which the port, the coil and the node set. M1's own ratio falls as its "
        f"inversion rises, that is with I1 per um of width, and first meets the need at {d['coil_crossing'] * 1e3:.2f} mA "
        f"({d['coil_crossing'] * density:.2f} uA/um), {abs(d['coil_crossing'] - d['current']) * 1e3:.2f} mA "
        f"{'above' if d['coil_crossing'] >= d['current'] else 'below'} code 4.",
        f"- The coil's reactance at the difference frequency enters the cancellation. At 5 MHz the "
        f"{volterra.COIL_INDUCTANCE * 1e9:g} nH coil nearly shorts RFIN, so 2/Y(w1 - w2) is "
        f"{complex_text(d['difference_impedance'], ' ohm')} against 1/Y(2w) of {abs(d['double_impedance']):.1f} ohm, "
        f"and the null needs {d['needed'].real:.2f} where the port alone at 5 MHz would need {d['needed_port_alone'].real:.2f}. "
        f"Without the short M1 would meet the need only at {d['port_crossing'] * 1e3:.2f} mA, where g1 of "
        f"{d['port_crossing_g1'] * 1e3:.1f} mS alone would give S11 of {d['port_crossing_s11_db']:.1f} dB.",
        "",
        f"![I1/g1 and g1 g3 / g2^2 of M1 against I1 at tt]({picture})",
    ]
    return lines


# PLOT
def plot(device, picture, caption):
    table = device["table"]
    current = table["current"] * 1e3
    figure, axes = subplots(1, 2, figsize=(9, 3.4), dpi=90)
    axes[0].semilogx(current, table["current"] / table["g1"] * 1e3, label="M1, source sweep")
    axes[0].axhline(THERMAL_VOLTAGE * 1e3, color="grey", linestyle="--", linewidth=1, label="VT")
    axes[0].set_ylabel("I1/g1 (mV)", fontsize=8)
    axes[1].semilogx(current, table["ratio"], label="M1, source sweep")
    axes[1].semilogx(current, volterra.null_ratio(table["g1"], device["ys"]).real, label="needed, coil at 5 MHz")
    axes[1].semilogx(current, volterra.null_ratio(table["g1"], device["port_alone"]).real, label="needed, port alone at 5 MHz")
    axes[1].axhline(2 / 3, color="grey", linestyle="--", linewidth=1, label="exponential device")
    axes[1].set_ylabel("g1 g3 / g2^2", fontsize=8)
    axes[1].set_ylim(-0.2, 1.2)
    for axis in axes:
        axis.axvline(device["current"] * 1e3, color="black", linestyle=":", linewidth=1)
        style(axis, "I1 (mA), code 4 dotted")
        axis.legend(fontsize=7)
    save(figure, picture, f"M1 at tt\n{caption}")


# COMMAND LINE
def report(run_folder, schematic, picture, notes, source):
    missing = []
    sweep, ac = Runs(run_folder, "sweep_m1", ("tt",), missing).at("tt"), Runs(run_folder, "ac", ("tt",), missing).at("tt")
    complete(run_folder, missing)
    device = device_points(sweep, ac, schematic)
    lines = section([exponential_point(beta) for beta in BETAS], device, source, os.path.relpath(picture, Path(notes).parent))
    write_sections(notes, {"mos": lines})
    plot(device, picture, source)
    print("\n".join(lines))


main = command("plait.mos_points", report)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
