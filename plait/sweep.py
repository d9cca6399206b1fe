import sys
from pathlib import Path

import numpy as np

from plait.measure import MeasureError, read_columns, twotone_figures

# The coil's 1 ohm winding carries the drain current of M1, so the DC level of RFIN reads it.
COIL_RESISTANCE = 1.0


def sweep_point(path):
    time, source, output, stage_output, rfin = read_columns(
        path, ("time", "v(src)", "v(rfout)", "v(xlna.outs)", "v(rfin)")
    )
    whole = twotone_figures(time, source, output, 0, 0)
    stage = twotone_figures(time, source, stage_output, 0, 0)
    current_ma = 1e3 * float(np.mean(rfin)) / COIL_RESISTANCE
    return current_ma, whole["iip3_dbm"], stage["iip3_dbm"], whole["gain_db"]


def collect(folder):
    points = []
    for run in Path(folder).glob("twotone/tt_trim_code_*"):
        if "sample" in run.name:
            continue
        code = int(float(run.name.rsplit("_", 1)[1]))
        points.append((code,) + sweep_point(run / "twotone.dat"))
    points.sort()
    if len(points) < 2:
        raise MeasureError(f"{folder}: fewer than 2 trim codes found")
    return points


def plot(points, picture):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes, currents, whole, stage, _ = zip(*points)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(currents, stage, "o-", label="stage, at OUTS")
    axes.plot(currents, whole, "s-", label="whole macro, at RFOUT")
    for code, current, value in zip(codes, currents, stage):
        axes.annotate(str(code), (current, value), textcoords="offset points", xytext=(0, 5), fontsize=7)
    axes.set_xlabel("M1 drain current (mA), trim code marked")
    axes.set_ylabel("IIP3 (dBm)")
    axes.set_title("Two-tone IIP3 against M1 current, tt, schematic", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m plait.sweep RUN_FOLDER PICTURE", file=sys.stderr)
        return 2
    try:
        points = collect(arguments[0])
    except MeasureError as error:
        print(f"plait.sweep: {error}", file=sys.stderr)
        return 1
    print("| Trim code | I1 (mA) | Stage IIP3 (dBm) | Macro IIP3 (dBm) | Gain (dB) |")
    print("|---|---|---|---|---|")
    for code, current, whole, stage, gain in points:
        print(f"| {code} | {current:.3f} | {stage:.2f} | {whole:.2f} | {gain:.2f} |")
    plot(points, arguments[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
