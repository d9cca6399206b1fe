import sys

from plait.datasheet import write_sections
from plait.measure import TWOTONE_COLUMNS, MeasureError, available_power_dbm, command, im3_slope, read_twotone, twotone_outputs
from plait.runs import Runs

SETTLED_DB = 0.2
THIRD_ORDER_TOLERANCE = 0.1
FLOOR_CLEARANCE_DB = 6.0
WINDOW_LENGTH = 200e-9
OUTPUTS = ("stage", "macro")


# RUN FOLDERS
def run_folders(folder, corner):
    runs = {
        (settings["tone_amplitude"], settings["window_start"]): path
        for _, settings, path in Runs(folder, "twotone", (corner,)).found
        if settings.keys() == {"tone_amplitude", "window_start"}
    }
    if not runs:
        raise MeasureError(f"{folder}: no twotone run at {corner} with tone_amplitude and window_start")
    return runs


# ONE RUN
def run_point(path):
    time, source, rfout, outs = read_twotone(path, TWOTONE_COLUMNS[:4])
    # The source holds no distortion, so what the measurement reads on it is the floor of the resampling and window alone.
    return twotone_outputs(time, source, {"macro": rfout, "stage": outs, "resampling": source})


def collect(folder, corner="tt"):
    runs = run_folders(folder, corner)
    amplitudes = sorted({amplitude for amplitude, _ in runs}, reverse=True)
    starts = sorted({start for _, start in runs})
    if len(amplitudes) < 2:
        raise MeasureError(f"{folder}: {len(amplitudes)} tone level, a slope needs 2")
    if len(starts) < 2:
        raise MeasureError(f"{folder}: {len(starts)} window start, the settling check needs 2")
    missing = [f"{a:g} V at {s:g} s" for a in amplitudes for s in starts if (a, s) not in runs]
    if missing:
        raise MeasureError(f"{folder}: no run for {', '.join(missing)}")
    points = {key: run_point(run / "twotone.dat") for key, run in runs.items()}
    return amplitudes, starts, points


def collect_floor(folder, corner="tt"):
    runs = run_folders(folder, corner)
    amplitudes = sorted({amplitude for amplitude, _ in runs}, reverse=True)
    if len(amplitudes) < 2:
        raise MeasureError(f"{folder}: {len(amplitudes)} floor level, the floor's slope needs 2")
    floor = {}
    for amplitude in amplitudes:
        start = max(start for level, start in runs if level == amplitude)
        floor[amplitude] = dict(run_point(runs[(amplitude, start)] / "twotone.dat"), start=start)
    return floor


# SETTLED WINDOW
def settled_start(points, amplitude, starts):
    for early, late in zip(starts, starts[1:]):
        moves = [abs(points[(amplitude, late)][name] - points[(amplitude, early)][name]) for name in ("stage_iip3_dbm", "macro_iip3_dbm")]
        if max(moves) < SETTLED_DB:
            return late, early
    raise MeasureError(f"no two window starts at {available_power_dbm(amplitude):.1f} dBm agree within {SETTLED_DB} dB in IIP3")


# SLOPES AND FLOOR
def third_order_dbc(reference, level_dbm, output):
    return reference[f"{output}_im3_dbc"] - 2 * (reference["level_dbm"] - level_dbm)


def floor_line(floor, output, level_dbm):
    high, low = sorted(floor.values(), key=lambda point: point["level_dbm"], reverse=True)[:2]
    per_db = (high[f"{output}_im3_dbc"] - low[f"{output}_im3_dbc"]) / (high["level_dbm"] - low["level_dbm"])
    return high[f"{output}_im3_dbc"] + per_db * (level_dbm - high["level_dbm"]), 1 + per_db


def analyse(amplitudes, starts, points, floor):
    chosen = {amplitude: settled_start(points, amplitude, starts) for amplitude in amplitudes}
    used = [dict(points[(amplitude, chosen[amplitude][0])], level_dbm=available_power_dbm(amplitude)) for amplitude in amplitudes]
    slopes = [{output: im3_slope(high, low, output) for output in OUTPUTS} for high, low in zip(used, used[1:])]
    cubic = [max(abs(value - 3) for value in slope.values()) <= THIRD_ORDER_TOLERANCE for slope in slopes]
    # levels from the top that read third order
    third_order = 1 + (cubic + [False]).index(False)
    if third_order < 2:
        raise MeasureError(
            f"the IM3 slope from {used[0]['level_dbm']:.1f} to {used[1]['level_dbm']:.1f} dBm is not 3 within "
            f"{THIRD_ORDER_TOLERANCE}, so no level reads the small-signal IIP3"
        )
    small_signal = used[third_order - 1]
    floor_points = {}
    for amplitude, point in floor.items():
        point = dict(point, level_dbm=available_power_dbm(amplitude))
        for output in OUTPUTS:
            point[f"{output}_third_order_dbc"] = third_order_dbc(small_signal, point["level_dbm"], output)
            clearance = point[f"{output}_im3_dbc"] - point[f"{output}_third_order_dbc"]
            if clearance < FLOOR_CLEARANCE_DB:
                raise MeasureError(
                    f"the {output} IM3 at {point['level_dbm']:.1f} dBm lies only {clearance:.1f} dB over the third order "
                    f"from {small_signal['level_dbm']:.1f} dBm, so that level does not show the floor"
                )
        floor_points[amplitude] = point
    return {"chosen": chosen, "used": used, "slopes": slopes, "third_order": third_order, "small_signal": small_signal, "floor": floor_points}


# TABLES
def window_text(start):
    return f"{start * 1e9:.0f} to {(start + WINDOW_LENGTH) * 1e9:.0f} ns"


def level_table(amplitudes, starts, points, chosen):
    lines = [
        "| Level per tone (dBm) | Window | Stage IIP3 (dBm) | Macro IIP3 (dBm) | Stage IM3 (dBc) | Macro IM3 (dBc) | Used |",
        "|---|---|---|---|---|---|---|",
    ]
    for amplitude in amplitudes:
        for start in starts:
            point = points[(amplitude, start)]
            used = "yes" if start == chosen[amplitude][0] else ""
            lines.append(
                f"| {available_power_dbm(amplitude):.1f} | {window_text(start)} | {point['stage_iip3_dbm']:.2f} "
                f"| {point['macro_iip3_dbm']:.2f} | {point['stage_im3_dbc']:.1f} | {point['macro_im3_dbc']:.1f} | {used} |"
            )
    return lines


def slope_table(analysis):
    lines = ["| Between (dBm per tone) | Stage slope (dB/dB) | Macro slope (dB/dB) | Lower level reads |", "|---|---|---|---|"]
    for index, (high, low, slope) in enumerate(zip(analysis["used"], analysis["used"][1:], analysis["slopes"])):
        reads = "third order" if index + 1 < analysis["third_order"] else "the floor"
        lines.append(f"| {low['level_dbm']:.1f} to {high['level_dbm']:.1f} | {slope['stage']:.2f} | {slope['macro']:.2f} | {reads} |")
    return lines


def floor_table(analysis):
    reference = analysis["small_signal"]["level_dbm"]
    lines = [
        f"| Level per tone (dBm) | Window | Stage IM3 (dBc) | Macro IM3 (dBc) | Third order from {reference:.1f} dBm, stage and macro (dBc) "
        "| Stage IIP3 read (dBm) | Macro IIP3 read (dBm) |",
        "|---|---|---|---|---|---|---|",
    ]
    for point in sorted(analysis["floor"].values(), key=lambda point: point["level_dbm"], reverse=True):
        lines.append(
            f"| {point['level_dbm']:.1f} | {window_text(point['start'])} | {point['stage_im3_dbc']:.1f} | {point['macro_im3_dbc']:.1f} "
            f"| {point['stage_third_order_dbc']:.1f} and {point['macro_third_order_dbc']:.1f} "
            f"| {point['stage_iip3_dbm']:.2f} | {point['macro_iip3_dbm']:.2f} |"
        )
    return lines


def offset_text(difference):
    return f"{abs(difference):.2f} dB {'above' if difference >= 0 else 'below'}"


def remarks(points, analysis):
    chosen, floor, small, top = analysis["chosen"], analysis["floor"], analysis["small_signal"], analysis["used"][0]
    levels = sorted(floor.values(), key=lambda point: point["level_dbm"], reverse=True)
    line_slopes = {output: floor_line(floor, output, 0.0)[1] for output in OUTPUTS}
    settled = ", ".join(f"{available_power_dbm(amplitude):.0f} dBm from {chosen[amplitude][1] * 1e9:.0f} ns" for amplitude in chosen)
    floor_levels = " and ".join(f"{point['level_dbm']:.0f}" for point in levels)
    lines = [
        f"- Every level is settled from the start given here, since its stage and macro IIP3 move by less than {SETTLED_DB} dB to the next start ({settled}).",
        f"- The bench's floor is what it reads at {floor_levels} dBm per tone, "
        f"where the third-order IM3 lies at least {FLOOR_CLEARANCE_DB:g} dB lower. It falls with a slope of "
        f"{line_slopes['stage']:.2f} at OUTS and {line_slopes['macro']:.2f} at RFOUT, where a third-order product falls with 3, "
        "so it is the simulator's and not the device's.",
    ]
    for index, point in enumerate(analysis["used"][analysis["third_order"] :], start=analysis["third_order"]):
        slope = analysis["slopes"][index - 1]
        line = {output: floor_line(floor, output, point["level_dbm"])[0] for output in OUTPUTS}
        lines.append(
            f"- {point['level_dbm']:.0f} dBm reads the floor. Its IM3 slope to the level above is {slope['stage']:.2f} at OUTS "
            f"and {slope['macro']:.2f} at RFOUT, and the floor's line gives {line['stage']:.1f} and {line['macro']:.1f} dBc there "
            f"against readings of {point['stage_im3_dbc']:.1f} and {point['macro_im3_dbc']:.1f} dBc. "
            f"Its IIP3 readings ({point['stage_iip3_dbm']:.2f} and {point['macro_iip3_dbm']:.2f} dBm) are not the device's."
        )
    lines.append(
        f"- {small['level_dbm']:.0f} dBm keeps a slope of 3 within {THIRD_ORDER_TOLERANCE} to {top['level_dbm']:.0f} dBm, "
        f"so its IIP3 is the small-signal figure, {small['stage_iip3_dbm']:.2f} dBm at OUTS and {small['macro_iip3_dbm']:.2f} dBm at RFOUT. "
        f"The {top['level_dbm']:.0f} dBm figure ({top['stage_iip3_dbm']:.2f} and {top['macro_iip3_dbm']:.2f} dBm) lies "
        f"{offset_text(top['stage_iip3_dbm'] - small['stage_iip3_dbm'])} it at OUTS and "
        f"{offset_text(top['macro_iip3_dbm'] - small['macro_iip3_dbm'])} it at RFOUT."
    )
    resampling = max(point["resampling_im3_dbc"] for point in list(points.values()) + list(floor.values()))
    lines.append(
        f"- The same measurement on the source voltage reads at most {resampling:.0f} dBc, "
        "so the resampling and the window add nothing at these levels."
    )
    return lines


def section(amplitudes, starts, points, floor, source):
    analysis = analyse(amplitudes, starts, points, floor)
    return [
        source,
        "tt, code 4, 910 and 915 MHz.",
        f"Each level ran with the window starting at {', '.join(f'{s * 1e9:.0f}' for s in starts)} ns. "
        f"We use the later of the first two starts whose stage and macro IIP3 agree within {SETTLED_DB} dB.",
        "",
        *level_table(amplitudes, starts, points, analysis["chosen"]),
        "",
        *slope_table(analysis),
        "",
        "The floor levels ran once each, at the window below.",
        "",
        *floor_table(analysis),
        "",
        *remarks(points, analysis),
    ]


# COMMAND LINE
def report(run_folder, floor_folder, datasheet, source):
    amplitudes, starts, points = collect(run_folder)
    lines = section(amplitudes, starts, points, collect_floor(floor_folder), source)
    write_sections(datasheet, {"slope": lines})
    print("\n".join(lines))


main = command("plait.slope", report)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
