import itertools
import sys
from pathlib import Path

import numpy as np

from plait import volterra
from plait.datasheet import save, style, subplots, write_sections
from plait.measure import NOISE_COLUMNS, MeasureError, command, headroom_figures, im3_slope, noise_figures, read_columns, read_twotone, twotone_outputs
from plait.runs import Runs, complete, corner_list
from plait.source_sweep import read_run, sweep_point

MID_CODE = 4
MID_IREF = "100u"
LEVELS = ("30dbm", "40dbm")
SPECIFICATION_LEVEL = "30dbm"
COMPARED_LEVEL = "40dbm"
MOVE_LIMIT = 0.030
SLOPE_TOLERANCE = 0.1


# RUN FOLDERS
def twotone_point(path):
    time, source, rfout, outs, drain, rfin = read_twotone(path)
    return headroom_figures(time, outs, drain, rfout, rfin) | twotone_outputs(time, source, {"stage": outs, "macro": rfout})


def collect(folder, corners, codes, irefs):
    """Two-tone points by corner, code and IREF at both levels, NF at IREF 100 uA, and the source sweep per corner."""
    missing = []
    twotone = {level: Runs(Path(folder) / f"twotone_{level}", "twotone", corners, missing) for level in LEVELS}
    noise = Runs(Path(folder) / "noise", "noise", corners, missing)
    sweep = Runs(Path(folder) / "sweep_m1", "sweep_m1", corners, missing)
    paths = {}
    for corner in corners:
        for code in codes:
            paths.update({(corner, code, iref, level): twotone[level].at(corner, iref=iref, trim_code=code) for iref in irefs for level in LEVELS})
            paths[(corner, code, "noise")] = noise.at(corner, trim_code=code)
        paths[corner] = sweep.at(corner)
    complete(folder, missing)
    points = {}
    for corner, code in itertools.product(corners, codes):
        points.update({(corner, code, iref): {level: twotone_point(paths[(corner, code, iref, level)] / "twotone.dat") for level in LEVELS} for iref in irefs})
        columns = read_columns(paths[(corner, code, "noise")] / "noise.dat", NOISE_COLUMNS)
        points[(corner, code, MID_IREF)]["nf_db"] = noise_figures(*columns)["nf_db"]
    return points, {corner: read_run(paths[corner]) for corner in corners}


# ANALYSIS
def moved(points, corner, codes, irefs):
    reference = points[(corner, MID_CODE, MID_IREF)]
    keys = itertools.product(codes, irefs, LEVELS, ("m1_vds_mean_v", "rfout_mean_v"))
    changes = [(code, iref, level, name, points[(corner, code, iref)][level][name] - reference[level][name]) for code, iref, level, name in keys]
    return [change for change in changes if abs(change[-1]) > MOVE_LIMIT]


def swept_peak(currents, values):
    order = np.argsort(currents)
    currents, values = np.asarray(currents)[order], np.asarray(values)[order]
    best = int(np.argmax(values))
    if best == 0:
        return float(currents[0]), "at or below"
    if best == currents.size - 1:
        return float(currents[-1]), "at or above"
    x, y = currents[best - 1 : best + 2], values[best - 1 : best + 2]
    a, b, _ = np.polyfit(x, y, 2)
    return float(np.clip(-b / (2 * a), x[0], x[-1])), "at"


def nearest_code(code_currents, current):
    return min(code_currents, key=lambda code: abs(code_currents[code] - current))


def slope(point):
    return im3_slope(point[SPECIFICATION_LEVEL], point[COMPARED_LEVEL], "stage")


def corner_summary(points, sweeps, corner, codes, irefs):
    failed = moved(points, corner, codes, irefs)
    bad = {(code, iref) for code, iref, _, _, _ in failed}
    keys = [(code, iref) for code in codes for iref in irefs if (code, iref) not in bad]
    if len(keys) < 3:
        raise MeasureError(f"{corner}: {len(keys)} points keep M1's VDS and RFOUT within {MOVE_LIMIT * 1e3:g} mV")
    summary = {"corner": corner, "moved": failed}
    code_currents = {code: points[(corner, code, MID_IREF)][COMPARED_LEVEL]["i1_ma"] * 1e-3 for code in codes}
    for level in LEVELS:
        currents = [points[(corner, code, iref)][level]["i1_ma"] * 1e-3 for code, iref in keys]
        values = [points[(corner, code, iref)][level]["stage_iip3_dbm"] for code, iref in keys]
        current, where = swept_peak(currents, values)
        summary[level] = {"current": current, "where": where, "code": nearest_code(code_currents, current)}
    peak_key = min(keys, key=lambda key: abs(points[(corner,) + key][COMPARED_LEVEL]["i1_ma"] * 1e-3 - summary[COMPARED_LEVEL]["current"]))
    summary["slope"] = slope(points[(corner,) + peak_key])

    prediction = volterra.predict(sweeps[corner]["table"], sweeps[corner]["node"])
    null, swept = prediction["null_current"], summary[COMPARED_LEVEL]["current"]
    summary.update(prediction=prediction, null_current=null, null_code=nearest_code(code_currents, null), difference=(null - swept) / swept, code_currents=code_currents)
    return summary


# TABLES
def point_table(points, corner, codes, irefs):
    lines = [
        f"{corner}:",
        "",
        "| Code | IREF (uA) | I1 (mA) | VDS of M1 (V) | Mean RFOUT (V) | Stage IIP3 -30 dBm | Stage IIP3 -40 dBm | Macro IIP3 -30 dBm | IM3 slope |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for code in codes:
        for iref in irefs:
            point = points[(corner, code, iref)]
            high, low = point[SPECIFICATION_LEVEL], point[COMPARED_LEVEL]
            lines.append(
                f"| {code} | {iref[:-1]} | {low['i1_ma']:.3f} | {low['m1_vds_mean_v']:.3f} | {low['rfout_mean_v']:.3f} "
                f"| {high['stage_iip3_dbm']:.2f} | {low['stage_iip3_dbm']:.2f} | {high['macro_iip3_dbm']:.2f} | {slope(point):.2f} |"
            )
    return lines


def summary_table(summaries):
    lines = [
        "| Corner | Predicted null (mA) | Code nearest | Swept peak -40 dBm (mA) | Code nearest | Difference | Swept peak -30 dBm (mA) | IM3 slope at the peak |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for summary in summaries:
        low, high = summary[COMPARED_LEVEL], summary[SPECIFICATION_LEVEL]
        lines.append(
            f"| {summary['corner']} | {summary['null_current'] * 1e3:.3f} | {summary['null_code']} "
            f"| {where_text(low)} | {low['code']} | {difference_text(summary)} | {where_text(high)} | {summary['slope']:.2f} |"
        )
    return lines


def difference_text(summary):
    text = f"{100 * summary['difference']:+.1f} %"
    peak = summary[COMPARED_LEVEL]
    # A peak at the end of the sweep bounds the difference from one side only.
    if peak["where"] == "at or below" and summary["difference"] > 0:
        return "at least " + text
    if peak["where"] == "at or above" and summary["difference"] < 0:
        return "at most " + text
    return text


def where_text(peak):
    text = f"{peak['current'] * 1e3:.3f}"
    return text if peak["where"] == "at" else f"{peak['where']} {text}"


def remarks(summaries):
    lines = []
    for summary in summaries:
        corner = summary["corner"]
        low, high = summary[COMPARED_LEVEL], summary[SPECIFICATION_LEVEL]
        if abs(summary["slope"] - 3) > 3 * SLOPE_TOLERANCE:
            lines.append(f"- {corner}: the IM3 slope at the swept peak is {summary['slope']:.2f}, not 3 within 10 %, so the third-order calculator does not apply there.")
        if abs(low["code"] - high["code"]) > 1:
            lines.append(f"- {corner}: the peaks at -30 and -40 dBm lie at codes {high['code']} and {low['code']}, more than one code apart.")
        if low["where"] != "at":
            lines.append(f"- {corner}: the -40 dBm peak lies {low['where']} the sweep's end, {low['current'] * 1e3:.3f} mA.")
        for code, iref, level, name, change in summary["moved"]:
            lines.append(f"- {corner}: code {code} at {iref}A, {level}, {name} moves {change * 1e3:+.1f} mV from code 4, so the point is left out.")
    return lines or [f"- Every point keeps M1's VDS and RFOUT within {MOVE_LIMIT * 1e3:g} mV of code 4, and the IM3 slope at every peak is 3 within 10 %."]


def trim_table(points, sweeps, corners, codes):
    lines = [
        "| Corner | Code | I1 (mA) | g1 (mS) | NF (dB) | Stage IIP3 (dBm) | Macro IIP3 (dBm) | Least VDS of M2 (V) | Setting |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        values = [points[(corner, code, MID_IREF)][SPECIFICATION_LEVEL]["stage_iip3_dbm"] for code in codes]
        best = codes[int(np.argmax(values))]
        for code in codes:
            point = points[(corner, code, MID_IREF)]
            twotone = point[SPECIFICATION_LEVEL]
            g1 = sweep_point(sweeps[corner]["table"], twotone["i1_ma"] * 1e-3, "g1")
            setting = ["specification"] if code == MID_CODE else []
            if code == best:
                setting.append(f"linearity, peak at or below code {code}" if code == codes[0] else "linearity")
            lines.append(
                f"| {corner} | {code} | {twotone['i1_ma']:.3f} | {g1 * 1e3:.1f} | {point['nf_db']:.2f} | {twotone['stage_iip3_dbm']:.2f} "
                f"| {twotone['macro_iip3_dbm']:.2f} | {twotone['m2_vds_min_v']:.3f} | {', '.join(setting)} |"
            )
    return lines


# PLOTS
def plot_sweet_spot(points, summaries, picture, codes, irefs, caption):
    figure, axes = subplots(2, 2, figsize=(9, 7), dpi=100)
    for axis, summary in zip(axes.flat, summaries):
        corner = summary["corner"]
        for level, marker, label in ((SPECIFICATION_LEVEL, "o", "swept, -30 dBm"), (COMPARED_LEVEL, "s", "swept, -40 dBm")):
            swept = [points[(corner, code, iref)][level] for code in codes for iref in irefs]
            axis.plot(*zip(*sorted((point["i1_ma"], point["stage_iip3_dbm"]) for point in swept)), marker + "-", ms=3, label=label)
        prediction = summary["prediction"]
        axis.plot(prediction["current"] * 1e3, prediction["iip3_dbm"], "k-", lw=1, label="calculator, DC polynomial")
        axis.axvline(summary["null_current"] * 1e3, color="k", ls=":", lw=1)
        axis.axvline(summary[COMPARED_LEVEL]["current"] * 1e3, color="C1", ls=":", lw=1)
        low = min(summary["code_currents"].values()) * 1e3
        high = max(summary["code_currents"].values()) * 1e3
        axis.set_xlim(min(low, summary["null_current"] * 1e3) - 0.15, max(high, summary["null_current"] * 1e3) + 0.15)
        axis.set_title(corner, fontsize=9)
        style(axis, "I1 (mA)", "stage IIP3 (dBm)")
    axes[0][0].legend(fontsize=7)
    save(figure, picture, f"Stage IIP3 against I1 over the trim codes and IREF\n{caption}")


def plot_trim(points, picture, corners, codes, caption):
    figure, axes = subplots(2, 2, figsize=(8, 6), dpi=100, sharex=True)
    panels = (
        (axes[0][0], "stage_iip3_dbm", "IIP3 (dBm), stage solid, macro dashed"),
        (axes[0][1], "nf_db", "NF at 915 MHz (dB)"),
        (axes[1][0], "i1_ma", "M1 current I1 (mA)"),
        (axes[1][1], "m2_vds_min_v", "least VDS of M2 (V)"),
    )
    for corner in corners:
        point = [dict(points[(corner, code, MID_IREF)][SPECIFICATION_LEVEL], nf_db=points[(corner, code, MID_IREF)]["nf_db"]) for code in codes]
        for axis, name, _ in panels:
            line = axis.plot(codes, [value[name] for value in point], "o-", ms=3, label=corner)
            if name == "stage_iip3_dbm":
                axis.plot(codes, [value["macro_iip3_dbm"] for value in point], "s--", ms=3, color=line[0].get_color())
    for axis, _, label in panels:
        style(axis, "trim code" if axis in axes[1] else "", label)
        axis.set_xticks(codes)
    axes[0][0].legend(fontsize=7)
    save(figure, picture, f"Trim sweep of the two-tone and noise benches\n{caption}")


# COMMAND LINE
def report(run_folder, datasheet, notes, sweet_spot_picture, trim_picture, source, corners, codes, irefs):
    corners, irefs, codes = corner_list(corners), tuple(irefs.split(",")), tuple(int(code) for code in codes.split(","))
    if MID_CODE not in codes or MID_IREF not in irefs:
        raise MeasureError(f"the sweep needs code {MID_CODE} at IREF {MID_IREF}A, its reference")
    points, sweeps = collect(run_folder, corners, codes, irefs)
    summaries = [corner_summary(points, sweeps, corner, codes, irefs) for corner in corners]
    write_sections(datasheet, {"trim": [source, ""] + trim_table(points, sweeps, corners, codes)})
    write_sections(notes, {"sweetspot": [source, ""] + summary_table(summaries) + [""] + remarks(summaries)})
    plot_sweet_spot(points, summaries, sweet_spot_picture, codes, irefs, source)
    plot_trim(points, trim_picture, corners, codes, source)
    tables = "\n".join("\n".join(point_table(points, corner, codes, irefs)) + "\n" for corner in corners)
    Path(run_folder, "points.md").write_text(tables)
    print(tables)
    failed = [summary["corner"] for summary in summaries if summary["moved"]]
    if failed:
        raise MeasureError(f"M1's VDS or RFOUT moves more than {MOVE_LIMIT * 1e3:g} mV at {', '.join(failed)}")


main = command("plait.trim", report)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
