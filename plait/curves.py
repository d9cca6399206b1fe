import os
import sys
from pathlib import Path

import numpy as np

from plait.datasheet import save, style, subplots, write_sections
from plait.measure import BAND_HIGH, BAND_LOW, CENTER, NOISE_COLUMNS, MeasureError, command, in_band, noise_figure_db, point_at, read_ac, read_columns, reflection_coefficient
from plait.runs import Runs, complete, corner_list

TABLE_FREQUENCIES = (BAND_LOW, CENTER, BAND_HIGH)
MIN_BAND_POINTS = 10
S11_MAX_DB = -9.0
GAIN_MIN_DB = 10.0
NF_MAX_DB = 5.5


# ONE CORNER
def band_curves(frequency, values, bench):
    frequency = np.asarray(frequency, dtype=float)
    band = in_band(frequency, BAND_LOW, BAND_HIGH, MIN_BAND_POINTS, bench)
    for target in TABLE_FREQUENCIES:
        point_at(frequency, target, bench)
    return frequency[band], [np.asarray(value)[band] for value in values]


def ac_curves(frequency, source, port, output):
    frequency, (source, port, output) = band_curves(frequency, (source, port, output), "ac")
    reflection = np.abs(reflection_coefficient(source, port))
    gain = np.abs(output) / (np.abs(source) / 2)
    if np.any(reflection <= 0) or np.any(gain <= 0):
        raise MeasureError("ac: zero reflection or gain in band")
    return frequency, 20 * np.log10(reflection), 20 * np.log10(gain)


def noise_curve(frequency, inoise):
    frequency, (inoise,) = band_curves(frequency, (inoise,), "noise")
    if np.any(inoise < 0):
        raise MeasureError("noise: spectrum holds a negative density")
    return frequency, noise_figure_db(inoise)


def collect(folder, corners):
    missing = []
    ac, noise = Runs(folder, "ac", corners, missing), Runs(folder, "noise", corners, missing)
    paths = {corner: (ac.at(corner), noise.at(corner)) for corner in corners}
    complete(folder, missing)
    curves = {}
    for corner, (ac_run, noise_run) in paths.items():
        frequency, s11, gain = ac_curves(*read_ac(ac_run / "ac.dat"))
        curves[corner] = {"ac": (frequency, s11, gain), "noise": noise_curve(*read_columns(noise_run / "noise.dat", NOISE_COLUMNS))}
    return curves


# TABLE
def value_at(frequency, values, target):
    return float(values[point_at(frequency, target)])


def table(curves, corners):
    heads = [f"{name} {target / 1e6:g}" for name in ("S11", "Gain", "NF") for target in TABLE_FREQUENCIES]
    lines = ["| Corner | " + " | ".join(heads) + " |", "|---" * (len(heads) + 1) + "|"]
    for corner in corners:
        frequency, s11, gain = curves[corner]["ac"]
        noise_frequency, nf = curves[corner]["noise"]
        shown = ((frequency, s11, ".1f"), (frequency, gain, ".2f"), (noise_frequency, nf, ".2f"))
        cells = [f"{value_at(axis, values, target):{form}}" for axis, values, form in shown for target in TABLE_FREQUENCIES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def section(curves, source, picture, corners):
    head = "Code 4, IREF 100 uA. S11 and gain in dB from the ac bench, NF in dB from the noise bench, at 863, 915 and 928 MHz."
    return [source, head, "", *table(curves, corners), "", f"![S11, gain and NF over the band at the four corners]({picture})"]


# PLOT
def plot(curves, picture, corners, caption):
    figure, axes = subplots(1, 3, figsize=(10, 3.2), dpi=90, sharex=True)
    panels = (
        (axes[0], "S11 (dB)", S11_MAX_DB, "limit"),
        (axes[1], "gain (dB)", GAIN_MIN_DB, "limit"),
        (axes[2], "NF (dB)", NF_MAX_DB, "limit at 915 MHz"),
    )
    for corner in corners:
        frequency, s11, gain = curves[corner]["ac"]
        noise_frequency, nf = curves[corner]["noise"]
        line = axes[0].plot(frequency / 1e6, s11, label=corner)
        axes[1].plot(frequency / 1e6, gain, color=line[0].get_color())
        axes[2].plot(noise_frequency / 1e6, nf, color=line[0].get_color())
    for axis, label, limit, limit_label in panels:
        axis.axhline(limit, color="red", linestyle="--", linewidth=1, label=limit_label)
        style(axis, "frequency (MHz)", label)
    axes[2].axvline(CENTER / 1e6, color="grey", linestyle=":", linewidth=1)
    axes[0].legend(fontsize=7, loc="center right")
    axes[2].legend(fontsize=7)
    save(figure, picture, f"Frequency response at code 4\n{caption}")


# COMMAND LINE
def report(run_folder, picture, datasheet, source, corners):
    corners = corner_list(corners)
    curves = collect(run_folder, corners)
    lines = section(curves, source, os.path.relpath(picture, Path(datasheet).parent), corners)
    write_sections(datasheet, {"curves": lines})
    plot(curves, picture, corners, source)
    print("\n".join(lines))


main = command("plait.curves", report)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
