import re
import sys
from pathlib import Path

from plait.datasheet import replace_section
from plait.measure import MeasureError, available_power_dbm, read_twotone, twotone_figures

RUN_NAME = re.compile(r"^(?P<corner>\w+?)_tone_amplitude_(?P<amplitude>[^_]+)_window_start_(?P<start>[^_]+)$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SETTLED_DB = 0.2
WINDOW_LENGTH = 200e-9
SECTION = "slope"


# RUN NAMES
def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number with a SPICE suffix")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def run_folders(folder, corner):
    runs = {}
    for run in sorted(Path(folder, "twotone").glob(f"{corner}_tone_amplitude_*")):
        match = RUN_NAME.match(run.name)
        if not match or match.group("corner") != corner:
            continue
        key = (spice_number(match.group("amplitude")), spice_number(match.group("start")))
        runs[key] = run
    if not runs:
        raise MeasureError(f"{folder}: no twotone run at {corner} with tone_amplitude and window_start")
    return runs


# ONE RUN
def run_point(path):
    time, source, rfout, outs, _, _ = read_twotone(path)
    macro = twotone_figures(time, source, rfout, 0, 0)
    stage = twotone_figures(time, source, outs, 0, 0)
    # The source holds no distortion, so what the same measurement reads on it is the floor of the resampling and window.
    floor = twotone_figures(time, source, source, 0, 0)
    return {
        "macro_iip3_dbm": macro["iip3_dbm"],
        "macro_gain_db": macro["gain_db"],
        "macro_im3_dbc": max(macro["im3_low_dbc"], macro["im3_high_dbc"]),
        "stage_iip3_dbm": stage["iip3_dbm"],
        "stage_gain_db": stage["gain_db"],
        "stage_im3_dbc": max(stage["im3_low_dbc"], stage["im3_high_dbc"]),
        "floor_im3_dbc": max(floor["im3_low_dbc"], floor["im3_high_dbc"]),
        "floor_iip3_dbm": floor["iip3_dbm"],
    }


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


# SETTLED WINDOW
def settled_start(points, amplitude, starts):
    for early, late in zip(starts, starts[1:]):
        moves = [
            abs(points[(amplitude, late)][name] - points[(amplitude, early)][name])
            for name in ("stage_iip3_dbm", "macro_iip3_dbm")
        ]
        if max(moves) < SETTLED_DB:
            return late, early
    raise MeasureError(
        f"no two window starts at {available_power_dbm(amplitude):.1f} dBm agree within {SETTLED_DB} dB in IIP3"
    )


def im3_slope(points, high, low, gain, iip3):
    # IM3 at the output in dB is gain + 3 Pin - 2 IIP3 plus a constant, so the slope follows from the figures.
    delta_power = available_power_dbm(high[0]) - available_power_dbm(low[0])
    if delta_power <= 0:
        raise MeasureError("the tone levels of a slope must differ")
    upper, lower = points[high], points[low]
    delta_im3 = (upper[gain] - lower[gain]) + 3 * delta_power - 2 * (upper[iip3] - lower[iip3])
    return delta_im3 / delta_power


# TABLES
def window_text(start):
    return f"{start * 1e9:.0f} to {(start + WINDOW_LENGTH) * 1e9:.0f} ns"


def tables(amplitudes, starts, points):
    chosen = {amplitude: settled_start(points, amplitude, starts) for amplitude in amplitudes}
    lines = [
        "| Level per tone (dBm) | Window | Stage IIP3 (dBm) | Macro IIP3 (dBm) | Stage IM3 (dBc) "
        "| Macro IM3 (dBc) | Floor IM3 on v(src) (dBc) | Used |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for amplitude in amplitudes:
        for start in starts:
            point = points[(amplitude, start)]
            used = "yes" if start == chosen[amplitude][0] else ""
            lines.append(
                f"| {available_power_dbm(amplitude):.1f} | {window_text(start)} | {point['stage_iip3_dbm']:.2f} "
                f"| {point['macro_iip3_dbm']:.2f} | {point['stage_im3_dbc']:.1f} | {point['macro_im3_dbc']:.1f} "
                f"| {point['floor_im3_dbc']:.1f} | {used} |"
            )
    lines += [
        "",
        "| Between (dBm per tone) | Stage slope (dB/dB) | Macro slope (dB/dB) |",
        "|---|---|---|",
    ]
    for high, low in zip(amplitudes, amplitudes[1:]):
        upper = (high, chosen[high][0])
        lower = (low, chosen[low][0])
        stage = im3_slope(points, upper, lower, "stage_gain_db", "stage_iip3_dbm")
        macro = im3_slope(points, upper, lower, "macro_gain_db", "macro_iip3_dbm")
        lines.append(
            f"| {available_power_dbm(low):.1f} to {available_power_dbm(high):.1f} | {stage:.2f} | {macro:.2f} |"
        )
    return lines, chosen


def section(amplitudes, starts, points, command, commit):
    lines, _ = tables(amplitudes, starts, points)
    head = [
        f"From `{command}` on {commit}, tt, code 4, cg_stage extracted, 910 and 915 MHz.",
        f"Each level ran with the window starting at {', '.join(f'{s * 1e9:.0f}' for s in starts)} ns. "
        f"We use the later of the first two starts whose stage and macro IIP3 agree within {SETTLED_DB} dB.",
        "The floor is what the same measurement reads on the source voltage, so it holds the resampling "
        "and the window but not the simulator's own error.",
        "",
    ]
    return head + lines


# COMMAND LINE
def main(arguments):
    if len(arguments) != 4:
        print("usage: python3 -m plait.slope RUN_FOLDER DATASHEET COMMAND COMMIT", file=sys.stderr)
        return 2
    folder, datasheet, command, commit = arguments
    try:
        amplitudes, starts, points = collect(folder)
        lines = section(amplitudes, starts, points, command, commit)
        path = Path(datasheet)
        path.write_text(replace_section(path.read_text(), SECTION, lines))
    except (MeasureError, OSError) as error:
        print(f"plait.slope: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
