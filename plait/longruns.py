import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from plait.datasheet import save, style, subplots, write_sections
from plait.measure import CENTER, TONE_SPACING, TONES, TWOTONE_COLUMNS, MeasureError, available_power_dbm, command, decibels, read_twotone, spice_number, tone_amplitude, whole_periods
from plait.model import COMPRESSION_DB, compression_gain, compression_sweep, environment_bench, p1db, run, tone_amplitude_for
from plait.runs import Runs, corner_list

# CONSTANTS
# Periodic runs of the model held at most 0.013 of the tone off its harmonics, and the least subharmonic seen 0.31.
OFF_HARMONIC_LIMIT = 0.1
SPECTRUM_LEVEL_DBM = -30.0
# The long window starts at 1000 ns because the model's IM5 at tt still moved 0.8 dB between 200 ns windows from 500 and 900 ns.
SPECTRUM_START = "1000n"
SPECTRUM_LENGTH = "2000n"
TRANSISTOR_WINDOW = ("300n", "200n")
PRODUCTS = (
    ("tone", 910e6),
    ("tone", 915e6),
    ("IM3", 905e6),
    ("IM3", 920e6),
    ("IM5", 900e6),
    ("IM5", 925e6),
    ("difference", 5e6),
    ("second harmonic", 1820e6),
    ("sum", 1825e6),
    ("second harmonic", 1830e6),
)
COMPRESSION_TABLE = "compression.json"
SPECTRUM_TABLE = "spectrum.json"
SETTLING_WINDOW = 200e-9
LEVEL_TOLERANCE_DB = 0.01
SHOWN_LEVELS_DBM = (-45.0, -30.0, -20.0, -10.0)


# COMPRESSION
def off_harmonics(time, output, frequency=CENTER):
    """RMS of the output off the harmonics of the tone, less its mean and linear drift, over the tone's amplitude."""
    time, output = whole_periods(time, frequency, output)
    time = time - time[0]
    output = output - np.polyval(np.polyfit(time, output, 1), time)
    spectrum = np.fft.rfft(output)
    periods = frequency * time.size * (time[1] - time[0])
    tone = int(round(periods))
    if tone < 1 or abs(periods - tone) > 1e-6:
        raise MeasureError(f"the window holds {periods:.6g} periods of {frequency / 1e6:g} MHz, not a whole number")
    harmonic = np.zeros(spectrum.size, dtype=bool)
    harmonic[::tone] = True
    return float(np.sqrt(np.sum(np.abs(spectrum[~harmonic]) ** 2)) / np.abs(spectrum[tone]))


def periodic_check(levels, residues):
    bad = [level for level, residue in zip(levels, residues) if not residue <= OFF_HARMONIC_LIMIT]
    if bad:
        raise MeasureError(
            f"RFOUT is not periodic with the tone at {', '.join(f'{level:g}' for level in bad)} dBm, "
            f"up to {max(residues):.2f} of the tone off its harmonics"
        )


def compression_text(corner, levels, gains, residues, figures, failure=None):
    rows = [[level, round(gain, 4), round(residue, 4)] for level, gain, residue in zip(levels, gains, residues)]
    figures = {name: round(value, 4) for name, value in figures.items()}
    return json.dumps({"corner": corner, "rows": rows, "figures": figures, "failed": failure}) + "\n"


def read_table(path, row_length, labels=0):
    """A corner's table as the command wrote it, each row of row_length entries, the first labels of them names."""
    path = Path(path)
    try:
        table = json.loads(path.read_text(), parse_constant=lambda name: float("nan"))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no table") from None
    except ValueError as error:
        raise MeasureError(f"{path}: unread table ({error})") from None
    if not isinstance(table, dict) or not isinstance(table.get("corner"), str):
        raise MeasureError(f"{path}: no corner")
    table.setdefault("failed", None)
    for number, row in enumerate(table.get("rows", []), 1):
        named = all(isinstance(value, str) for value in row[:labels])
        if len(row) != row_length or not named or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in row[labels:]):
            raise MeasureError(f"{path}: unread row {number} {row!r}")
    return table


def read_compression(path):
    table = read_table(path, 3)
    table["levels"], table["gains"], table["residues"] = (list(column) for column in zip(*table["rows"])) if table["rows"] else ([], [], [])
    table.setdefault("figures", {})
    if table["failed"] is None:
        if "p1db_dbm" not in table["figures"]:
            raise MeasureError(f"{path}: no p1db_dbm and no failed line")
        periodic_check(table["levels"], table["residues"])
        found = p1db(table["levels"], table["gains"])
        if abs(found - table["figures"]["p1db_dbm"]) > 1e-3:
            raise MeasureError(f"{path}: p1db_dbm {table['figures']['p1db_dbm']} against {found:.4f} from its rows")
    return table


# SPECTRUM
def spectrum(time, source, output):
    highest = max(frequency for _, frequency in PRODUCTS)
    time, source, output = whole_periods(time, highest, source, output)
    count = time.size
    tones = [tone_amplitude(time, output, frequency) for frequency in TONES]
    source_tones = [tone_amplitude(time, source, frequency) for frequency in TONES]
    if not min(tones) > 0 or not min(source_tones) > 0:
        raise MeasureError("a tone is missing from the source or the output")
    fundamental = float(np.mean(tones))
    source_fundamental = float(np.mean(source_tones))
    rows = []
    for _, frequency in PRODUCTS:
        amplitude = tone_amplitude(time, output, frequency)
        floor = tone_amplitude(time, source, frequency)
        if not amplitude > 0:
            raise MeasureError(f"the product at {frequency / 1e6:g} MHz is exactly zero")
        rows.append((amplitude, decibels(amplitude / fundamental), decibels(floor / source_fundamental)))
    window = {
        "start": float(time[0]),
        "length": count * float(time[1] - time[0]),
        "level_dbm": available_power_dbm(source_fundamental),
        "off_grid_dbc": off_grid(output, count * float(time[1] - time[0])) - decibels(fundamental),
    }
    return rows, window


def off_grid(output, length):
    """Largest bin off the 5 MHz grid of the tones and products, in dBV, or minus infinity where every bin is on it."""
    bins = int(round(TONE_SPACING * length))
    magnitude = np.abs(np.fft.rfft(output - np.mean(output))) * 2 / len(output)
    off = np.arange(magnitude.size) % bins != 0
    return decibels(float(np.max(magnitude[off]))) if np.any(off) else -math.inf


def settling(time, source, output, length=SETTLING_WINDOW):
    """Each product in the first 200 ns of the window less the same in the last 200 ns, in dB."""
    time = np.asarray(time, dtype=float)
    count = int(round(length / (time[1] - time[0])))
    if 2 * count > time.size:
        raise MeasureError(f"{time.size} samples hold no two windows of {length * 1e9:.0f} ns")
    first, _ = spectrum(time[:count], source[:count], output[:count])
    last, _ = spectrum(time[-count:], source[-count:], output[-count:])
    return [early[1] - late[1] for early, late in zip(first, last)]


def spectrum_text(corner, model, transistor, moved=None, off_grid_dbc=None, failure=None):
    table = {"corner": corner, "windows": {"model_window": [SPECTRUM_START, SPECTRUM_LENGTH], "transistor_window": list(TRANSISTOR_WINDOW)}}
    table.update(level_dbm=SPECTRUM_LEVEL_DBM, failed=failure, rows=[])
    if off_grid_dbc is not None:
        table["model_off_grid_dbc"] = round(off_grid_dbc, 2)
    for (name, frequency), ours, theirs, move in zip(PRODUCTS, model or [], transistor or [], moved or []):
        table["rows"].append([name, frequency / 1e6, ours[0], theirs[0], *(round(value, 2) for value in (ours[1], theirs[1], ours[2], theirs[2], move))])
    return json.dumps(table) + "\n"


def read_spectrum(path):
    table = read_table(path, 9, labels=1)
    table["windows"] = {name: tuple(window) for name, window in table.get("windows", {}).items()}
    if table["failed"] is None:
        expected = [(name, frequency / 1e6) for name, frequency in PRODUCTS]
        found = [(row[0], row[1]) for row in table["rows"]]
        if found != expected:
            raise MeasureError(f"{path}: the products are {found}, expected {expected}")
        if "model_off_grid_dbc" not in table:
            raise MeasureError(f"{path}: no model_off_grid_dbc")
    return table


# COMMANDS
def run_compression():
    bench = environment_bench()
    corner = bench.corner
    table = bench.directory / COMPRESSION_TABLE
    levels, gains, residues, figures = [], [], [], {}
    try:
        fit = run(bench)
        figures = {name: fit[name] for name in ("iip3_error_db", "transistor_compression_db", "p1db_dbm")}
        figures = {f"model_bench_{name}": value for name, value in figures.items()}

        def gain_at(level):
            name = f"level_{level:+03.0f}"
            bench.model("model_compression", name, [("tone_amplitude", f"{tone_amplitude_for(level):.9g}")])
            gain = compression_gain(bench.directory / name)
            residue = off_harmonics(*read_twotone(bench.directory / name / "compression.dat", ("time", "v(rfout)")))
            levels.append(level)
            gains.append(gain)
            residues.append(residue)
            print(f"{level:+5.0f} dBm  {gain:8.4f} dB  drop {gains[0] - gain:7.4f} dB  off harmonics {residue:.4f}", flush=True)
            return gain

        compression_sweep(gain_at)
        periodic_check(levels, residues)
        figures["p1db_dbm"] = p1db(levels, gains)
    except MeasureError as error:
        table.write_text(compression_text(corner, levels, gains, residues, figures, str(error)))
        raise
    table.write_text(compression_text(corner, levels, gains, residues, figures))
    print(f"reference_gain_db = {gains[0]:.6g}")
    print(f"p1db_dbm = {figures['p1db_dbm']:.6g}")


def run_spectrum():
    bench = environment_bench()
    corner = bench.corner
    table = bench.directory / SPECTRUM_TABLE
    try:
        run(bench)
        level = f"{tone_amplitude_for(SPECTRUM_LEVEL_DBM):.9g}"
        window = [("tone_amplitude", level), ("window_start", SPECTRUM_START), ("window_length", SPECTRUM_LENGTH)]
        bench.model("model_twotone", "spectrum_twotone", window)
        time, source, rfout = read_twotone(bench.directory / "spectrum_twotone" / "twotone.dat", TWOTONE_COLUMNS[:3])
        model, window = spectrum(time, source, rfout)
        check_window(window, (SPECTRUM_START, SPECTRUM_LENGTH), "model")
        model_off_grid = window["off_grid_dbc"]
        moved = settling(time, source, rfout)
        # The transistor twotone of transistor_runs keeps its deck's own level and window, so check them.
        time, source, rfout = read_twotone(bench.directory / "twotone" / "twotone.dat", TWOTONE_COLUMNS[:3])
        transistor, window = spectrum(time, source, rfout)
        check_window(window, TRANSISTOR_WINDOW, "transistor")
    except MeasureError as error:
        table.write_text(spectrum_text(corner, None, None, failure=str(error)))
        raise
    table.write_text(spectrum_text(corner, model, transistor, moved, model_off_grid))
    print(table.read_text(), end="")
    for (name, frequency), row in zip(PRODUCTS, model):
        print(f"model_{frequency / 1e6:g}_mhz_dbc = {row[1]:.6g}")


def check_window(window, wanted, which):
    start, length = (nanoseconds(text) * 1e-9 for text in wanted)
    if abs(window["length"] - length) > 1e-3 * length:
        raise MeasureError(f"the {which} window is {window['length'] * 1e9:.1f} ns, expected {length * 1e9:.0f} ns")
    if abs(window["start"] - start) > 1e-3 * length:
        raise MeasureError(f"the {which} window starts at {window['start'] * 1e9:.1f} ns, expected {start * 1e9:.0f} ns")
    if abs(window["level_dbm"] - SPECTRUM_LEVEL_DBM) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"the {which} tones are {window['level_dbm']:.3f} dBm, expected {SPECTRUM_LEVEL_DBM:g} dBm")


def nanoseconds(text):
    if not text.endswith("n"):
        raise MeasureError(f"{text!r} is not a time in ns")
    return spice_number(text) * 1e9


# REPORT
def corner_tables(folder, bench, name, reader, corners):
    tables = {}
    runs = Runs(folder, bench, corners)
    for corner in corners:
        run = runs.at(corner)
        path = Path(folder, "spec", bench, corner) / name if run is None else run / name
        try:
            tables[corner] = reader(path)
        except MeasureError as error:
            tables[corner] = {"failed": str(error), "corner": corner}
        if tables[corner].get("corner") != corner:
            tables[corner] = {"failed": f"{path} holds corner {tables[corner].get('corner')}", "corner": corner}
    return tables


def gain_at_level(table, level):
    return next((f"{gain:.2f}" for found, gain in zip(table.get("levels", []), table.get("gains", [])) if abs(found - level) < 1e-6), "")


def rise_after_least(gains):
    least = int(np.argmin(gains))
    return float(gains[-1] - gains[least])


def compression_section(tables, source, picture):
    lines = [
        f"{source} Code 4, IREF 100 uA. Each corner fits the Verilog-A model to its transistors "
        "as the model bench does, then runs one 915 MHz tone on the model from -45 dBm "
        "in 1 dB steps until the gain has fallen more than 1 dB, and three steps past.",
        "Gain in dB from the available port voltage to RFOUT over 300 to 500 ns. P1dB is the input level, "
        "interpolated, where the gain is 1 dB under its value at -45 dBm. The rise is the gain at the last level "
        "less the least gain of the run. Off the harmonics is the RMS of RFOUT off the harmonics of 915 MHz, "
        f"less its mean and drift, over the tone, at the worst level. A level over {OFF_HARMONIC_LIMIT:g} gives no "
        "periodic response and fails the corner. The model bench's own P1dB, against its gain at -30 dBm, "
        "and its IIP3 error against the transistors are beside it.",
        "",
        "| Corner | " + " | ".join(f"Gain at {level:g} dBm" for level in SHOWN_LEVELS_DBM)
        + " | P1dB (dBm) | Rise after the least gain (dB) | Most off the harmonics | Model bench P1dB (dBm) "
        "| Model IIP3 error (dB) | Result |",
        "|---" * (len(SHOWN_LEVELS_DBM) + 7) + "|",
    ]
    for corner, table in tables.items():
        cells = [gain_at_level(table, level) for level in SHOWN_LEVELS_DBM]
        figures = table.get("figures", {})
        cells += [
            f"{figures['p1db_dbm']:.2f}" if "p1db_dbm" in figures and not table["failed"] else "",
            f"{rise_after_least(table['gains']):.2f}" if table.get("gains") else "",
            f"{max(table['residues']):.2f}" if table.get("residues") else "",
            f"{figures['model_bench_p1db_dbm']:.2f}" if "model_bench_p1db_dbm" in figures else "",
            f"{figures['model_bench_iip3_error_db']:.2f}" if "model_bench_iip3_error_db" in figures else "",
            f"failed: {table['failed']}" if table["failed"] else "done",
        ]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", f"![Gain against input level on the model, P1dB marked]({picture})"]
    return lines


def spectrum_section(tables, source):
    lines = [
        f"{source} Code 4, IREF 100 uA, 910 and 915 MHz at {SPECTRUM_LEVEL_DBM:g} dBm per tone. "
        "Each corner fits the Verilog-A model to its transistors as the model bench does.",
        f"The model runs a window of {nanoseconds(SPECTRUM_LENGTH):.0f} ns from {nanoseconds(SPECTRUM_START):.0f} ns "
        "(500 kHz resolution), the transistors' own twotone deck a window of "
        f"{nanoseconds(TRANSISTOR_WINDOW[1]):.0f} ns from {nanoseconds(TRANSISTOR_WINDOW[0]):.0f} ns "
        "(5 MHz resolution), both at RFOUT. Products are in dBc against the mean of the two tones. "
        "The floor is what the same measurement reads on the source voltage, which holds no distortion. "
        "The settling column is the model's product in the first 200 ns of its window less the same in the last 200 ns.",
    ]
    for corner, table in tables.items():
        lines += ["", f"{corner}:", ""]
        if table["failed"]:
            lines.append(f"failed: {table['failed']}")
            continue
        lines += [
            "| Product | Frequency (MHz) | Model, 2 us (dBc) | Transistors, 200 ns (dBc) "
            "| Floor, 2 us (dBc) | Floor, 200 ns (dBc) | Model settling (dB) |",
            "|---|---|---|---|---|---|---|",
        ]
        for name, frequency, model_v, transistor_v, model_dbc, transistor_dbc, model_floor, transistor_floor, move in table["rows"]:
            if name == "tone":
                cells = [f"{1e3 * model_v:.2f} mV", f"{1e3 * transistor_v:.2f} mV", "", "", f"{move:.2f}"]
            else:
                cells = [f"{model_dbc:.1f}", f"{transistor_dbc:.1f}", f"{model_floor:.1f}", f"{transistor_floor:.1f}", f"{move:.2f}"]
            lines.append(f"| {name} | {frequency:g} | " + " | ".join(cells) + " |")
        lines += ["", f"The largest bin of the model's window off the 5 MHz grid is {table['model_off_grid_dbc']:.1f} dBc."]
    return lines


def plot_compression(tables, picture, caption):
    figure, axis = subplots(figsize=(5.5, 3.4), dpi=90)
    for corner, table in tables.items():
        if not table.get("levels"):
            continue
        label = corner if not table["failed"] else f"{corner} (failed)"
        line = axis.plot(table["levels"], table["gains"], marker=".", markersize=3, label=label)
        broken = [(level, gain) for level, gain, residue in zip(table["levels"], table["gains"], table["residues"])
                  if not residue <= OFF_HARMONIC_LIMIT]
        if broken:
            axis.plot(*zip(*broken), linestyle="none", marker="x", color=line[0].get_color())
        if not table["failed"]:
            at = table["figures"]["p1db_dbm"]
            axis.plot([at], [table["gains"][0] - COMPRESSION_DB], marker="o", color=line[0].get_color(), fillstyle="none")
    style(axis, "input level, available (dBm)", "gain to RFOUT (dB)")
    if axis.lines:
        axis.legend(fontsize=7)
    axis.set_title(f"Model gain at 915 MHz, P1dB circled, not periodic crossed\n{caption}", fontsize=8)
    save(figure, picture)


def report(kind, folder, datasheet, source, corners, picture=None):
    if kind == "compression":
        tables = corner_tables(folder, "compression", COMPRESSION_TABLE, read_compression, corners)
        lines = compression_section(tables, source, os.path.relpath(picture, Path(datasheet).parent))
    else:
        tables = corner_tables(folder, "spectrum", SPECTRUM_TABLE, read_spectrum, corners)
        lines = spectrum_section(tables, source)
    write_sections(datasheet, {kind: lines})
    if picture:
        plot_compression(tables, picture, source.rstrip("."))
    print("\n".join(lines))
    failed = [corner for corner, table in tables.items() if table["failed"]]
    if failed:
        raise MeasureError(f"{kind} failed at {', '.join(failed)}")


def report_compression(run_folder, datasheet, source, corners, picture):
    report("compression", run_folder, datasheet, source, corner_list(corners), picture)


def report_spectrum(run_folder, datasheet, source, corners):
    report("spectrum", run_folder, datasheet, source, corner_list(corners))


# COMMAND LINE
main = command("plait.longruns", {"compression": run_compression, "spectrum": run_spectrum, "report": {"compression": report_compression, "spectrum": report_spectrum}})

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
