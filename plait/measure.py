import inspect
import math
import os
import re
import sys
from decimal import Decimal
from functools import partial
from pathlib import Path

import numpy as np

# CONSTANTS
SOURCE_RESISTANCE = 50.0
BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
FREQUENCY_TOLERANCE = 1.0
BAND_LOW = 863e6
BAND_HIGH = 928e6
CENTER = 915e6
TONES = (910e6, 915e6)
IM3_LOW = 905e6
IM3_HIGH = 920e6
TONE_SPACING = 5e6
TWOTONE_STEP = 10e-12
TWOTONE_COLUMNS = ("time", "v(src)", "v(rfout)", "v(xlna.outs)", "v(xlna.xstage.d1)", "v(rfin)")
STEP_SPREAD_LIMIT = 1e-6
WINDOW_TOLERANCE = 1e-3
STABILITY_LOW = 0.1e9
STABILITY_HIGH = 10e9
STABILITY_MIN_POINTS = 10
PORT_DC_LIMIT_UA = 1.0
SPARAMETERS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
AC_COLUMNS = ("frequency", "v(src)", "v(rfin)", "v(rfout)")
NOISE_COLUMNS = ("frequency", "inoise_spectrum")


SUFFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
SPICE_NUMBER = re.compile(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?")
COIL_SCHEMATIC = Path(__file__).resolve().parent.parent / "xschem" / "input_coil.sch"


class MeasureError(Exception):
    pass


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(Decimal(match.group(1)).scaleb(SUFFIXES.get(match.group(2) or "", 0)))


# INPUT COIL
def coil_values(path=COIL_SCHEMATIC):
    """Inductance, winding and parallel resistance of the bench's input coil, from its schematic."""
    values = dict(re.findall(r"\{name=(L1|RS|RP) value=(\S+)", Path(path).read_text()))
    if sorted(values) != ["L1", "RP", "RS"]:
        raise MeasureError(f"{path}: expected L1, RS and RP with their values, found {', '.join(values) or 'none'}")
    return tuple(spice_number(values[name]) for name in ("L1", "RS", "RP"))


COIL_INDUCTANCE, COIL_RESISTANCE, COIL_PARALLEL_RESISTANCE = coil_values()


# READER
def print_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}, not a finite number")
        print("%s = %.6g" % (name, value), flush=True)


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_wrdata(path, complex_names=(), min_rows=2):
    """Vectors of an ngspice wrdata file by lower-case name, those in complex_names from two adjacent columns."""
    path = Path(path)
    try:
        lines = path.read_text().rstrip().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [name.lower() for name in lines[0].split()]
    if not header:
        raise MeasureError(f"{path}: first line is blank, expected vector names")
    for name in header:
        if SPICE_NUMBER.fullmatch(name):
            raise MeasureError(f"{path}: header holds the number {name}; write the file with wr_vecnames set")

    positions = {}
    for index, name in enumerate(header):
        positions.setdefault(name, []).append(index)
    wanted = {name.lower() for name in complex_names}
    for name in sorted(wanted):
        found = positions.get(name)
        if found is None:
            raise MeasureError(f"{path}: complex vector {name} is missing from the header")
        if len(found) != 2 or found[1] != found[0] + 1:
            columns = ", ".join(str(index + 1) for index in found)
            raise MeasureError(f"{path}: complex vector {name} must fill two adjacent columns, header has it in column {columns}")
    for name, found in positions.items():
        if len(found) > 1 and name not in wanted:
            raise MeasureError(f"{path}: {name} appears {len(found)} times in the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} entries, the header names {len(header)}")
        rows.append([finite_number(field, f"{path}: line {number}, column {name}") for name, field in zip(header, fields)])
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    table = np.array(rows)
    return {name: table[:, found[0]] + 1j * table[:, found[1]] if name in wanted else table[:, found[0]] for name, found in positions.items()}


def read_columns(path, names, complex_names=(), min_rows=2):
    data = read_wrdata(path, complex_names, min_rows)
    missing = [name for name in names if name.lower() not in data]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}; found {', '.join(data)}")
    return [data[name.lower()] for name in names]


# HELPERS
def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def _require_positive(value, label):
    if not value > 0:
        raise MeasureError(f"{label} is {value:.6g}, expected a positive value")
    return value


def in_band(frequency, low, high, need, where=""):
    """Points from low to high on a rising frequency axis, at least need of them."""
    prefix = f"{where}: " if where else ""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{prefix}frequency does not increase from row to row")
    band = (frequency >= low - FREQUENCY_TOLERANCE) & (frequency <= high + FREQUENCY_TOLERANCE)
    if np.count_nonzero(band) < need:
        raise MeasureError(f"{prefix}{np.count_nonzero(band)} points in {low / 1e6:g} to {high / 1e6:g} MHz, need {need}")
    return band


def point_at(frequency, target, where=""):
    index = int(np.argmin(np.abs(np.asarray(frequency) - target)))
    if abs(frequency[index] - target) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"{where}: no point at {target / 1e6:g} MHz" if where else f"no point at {target / 1e6:g} MHz")
    return index


# TIME DOMAIN
def _whole_periods(span, period, step):
    periods = round(span / period)
    return periods >= 1 and abs(span - periods * period) <= WINDOW_TOLERANCE * step


def resample(time, signals, step):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError(f"time falls at row {int(np.argmax(steps < 0)) + 2}")
    # A breakpoint can be written twice; keep its last value.
    keep = np.append(steps > 0, True)
    time = time[keep]
    signals = [signal[keep] for signal in signals]
    if time.size < 4:
        raise MeasureError(f"{time.size} distinct time points, at least 4 needed")
    widest = float(np.max(np.diff(time)))
    if widest > 2 * step:
        raise MeasureError(f"time points {widest:.3g} s apart, more than twice the step of {step:.3g} s")
    count = int(math.floor((time[-1] - time[0]) / step + 1e-6)) + 1
    grid = time[0] + np.arange(count) * step
    first = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, time.size - 4)
    weights = []
    for j in range(4):
        weight = np.ones(count)
        for k in range(4):
            if k != j:
                weight *= (grid - time[first + k]) / (time[first + j] - time[first + k])
        weights.append(weight)
    return [grid] + [sum(weights[j] * signal[first + j] for j in range(4)) for signal in signals]


def read_twotone(path, columns=TWOTONE_COLUMNS):
    # ngspice's linearize interpolates linearly, which near the null is larger than the IM3, so the deck writes its own time points.
    time, *signals = read_columns(path, columns)
    return resample(time, signals, TWOTONE_STEP)


def periodic_window(time, period, highest_frequency):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("fewer than 2 time points")
    steps = np.diff(time)
    step = float(steps.mean())
    if not step > 0:
        raise MeasureError("time does not increase")
    spread = float(steps.max() - steps.min()) / step
    if spread >= STEP_SPREAD_LIMIT:
        raise MeasureError(f"time step is not uniform (relative spread {spread:.3g}); linearize the vectors")
    if highest_frequency >= 0.5 / step:
        raise MeasureError(f"time step {step:.6g} s is too coarse for {highest_frequency:.6g} Hz")
    count = time.size
    # Drop the closing sample that linearize writes at the window end, else the window is one step too long.
    if _whole_periods((count - 1) * step, period, step):
        count -= 1
    if not _whole_periods(count * step, period, step):
        raise MeasureError(f"window of {count} steps of {step:.6g} s is not a whole number of {period:.6g} s periods")
    return count


def whole_periods(time, highest_frequency, *signals):
    """The time and the signals cut to a whole number of periods of the tone spacing."""
    count = periodic_window(time, 1 / TONE_SPACING, highest_frequency)
    return [np.asarray(vector, dtype=float)[:count] for vector in (time, *signals)]


def tone_amplitude(time, signal, frequency):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    centered = signal - signal.mean()
    phase = 2 * np.pi * frequency * (time - time[0])
    return 2 * float(np.abs(np.mean(centered * np.exp(-1j * phase))))


def available_power_dbm(open_circuit_amplitude):
    available = open_circuit_amplitude / 2
    return 10 * math.log10(available**2 / (2 * SOURCE_RESISTANCE) / 1e-3)


def mismatch_pass(gain_db, iip3_dbm, gain_min_db, iip3_min_dbm):
    return 1 if gain_db >= gain_min_db and iip3_dbm >= iip3_min_dbm else 0


def twotone_figures(time, source, output, gain_min_db, iip3_min_dbm):
    time, source, output = whole_periods(time, IM3_HIGH, source, output)
    source_tones = [tone_amplitude(time, source, frequency) for frequency in TONES]
    output_tones = [tone_amplitude(time, output, frequency) for frequency in TONES]
    for frequency, amplitude in zip(TONES, source_tones):
        _require_positive(amplitude, f"source tone at {frequency:.6g} Hz")
    for frequency, amplitude in zip(TONES, output_tones):
        _require_positive(amplitude, f"output tone at {frequency:.6g} Hz")
    im3_low = tone_amplitude(time, output, IM3_LOW)
    im3_high = tone_amplitude(time, output, IM3_HIGH)
    if im3_low == 0 or im3_high == 0:
        raise MeasureError("an IM3 product is exactly zero, so IIP3 cannot be measured")

    source_amplitude = float(np.mean(source_tones))
    fundamental = float(np.mean(output_tones))
    gain_db = decibels(fundamental / (source_amplitude / 2))
    iip3_dbm = available_power_dbm(source_amplitude) + decibels(fundamental / max(im3_low, im3_high)) / 2
    return {
        "gain_db": gain_db,
        "iip3_dbm": iip3_dbm,
        "mc_pass": mismatch_pass(gain_db, iip3_dbm, gain_min_db, iip3_min_dbm),
        "im3_low_dbc": decibels(im3_low / fundamental),
        "im3_high_dbc": decibels(im3_high / fundamental),
    }


def twotone_outputs(time, source, outputs):
    """Gain, IIP3, the worse IM3 and the input level per tone of each named output."""
    point = {}
    for name, output in outputs.items():
        figures = twotone_figures(time, source, output, 0, 0)
        worst = max(figures["im3_low_dbc"], figures["im3_high_dbc"])
        point.update({f"{name}_gain_db": figures["gain_db"], f"{name}_iip3_dbm": figures["iip3_dbm"], f"{name}_im3_dbc": worst})
        point[f"{name}_input_dbm"] = figures["iip3_dbm"] + worst / 2
    return point


def im3_slope(high, low, output):
    """IM3 slope at an output between two levels, each a point of twotone_outputs."""
    step = high[f"{output}_input_dbm"] - low[f"{output}_input_dbm"]
    if step < 1.0:
        raise MeasureError(f"the two tone levels lie {step:.2f} dB apart, too close for an IM3 slope")
    # IM3 at the output in dB is its level in dBc plus the fundamental's.
    return 1 + (high[f"{output}_im3_dbc"] - low[f"{output}_im3_dbc"] + high[f"{output}_gain_db"] - low[f"{output}_gain_db"]) / step


def source_current_ma(rfin):
    # M1's source current returns through the coil's winding, its parallel loss resistor and the port.
    level = float(np.mean(np.asarray(rfin, dtype=float)))
    conductance = 1 / COIL_RESISTANCE + 1 / COIL_PARALLEL_RESISTANCE + 1 / SOURCE_RESISTANCE
    return 1e3 * level * conductance


def headroom_figures(time, outs, drain, rfout, rfin):
    _, outs, drain, rfout, rfin = whole_periods(time, IM3_HIGH, outs, drain, rfout, rfin)
    current_ma = _require_positive(source_current_ma(rfin), "M1 current in mA from the level of RFIN")
    return {
        "m2_vds_min_v": float(np.min(outs - drain)),
        "m1_vds_mean_v": float(np.mean(drain - rfin)),
        "rfout_min_v": float(np.min(rfout)),
        "rfout_mean_v": float(np.mean(rfout)),
        "i1_ma": current_ma,
    }


def function_figures(time, source, output):
    time, source, output = whole_periods(time, CENTER, source, output)
    source_amplitude = _require_positive(tone_amplitude(time, source, CENTER), "source tone")
    output_amplitude = _require_positive(tone_amplitude(time, output, CENTER), "output tone")
    return {"gain_db": decibels(output_amplitude / (source_amplitude / 2))}


def idle_figures(current_vdd, current_iref):
    supply = -(np.asarray(current_vdd, dtype=float) + np.asarray(current_iref, dtype=float))
    idd_ma = 1e3 * float(np.mean(supply))
    _require_positive(idd_ma, "supply current in mA")
    return {"idd_ma": idd_ma}


# SMALL SIGNAL
def reflection_coefficient(source, port):
    source = np.asarray(source, dtype=complex)
    port = np.asarray(port, dtype=complex)
    if np.any(source == 0):
        raise MeasureError("source voltage is zero at some frequency")
    # Use 2 v(rfin)/v(src) - 1, equal to (Zin - 50)/(Zin + 50), so an open input does not divide by zero.
    return 2 * port / source - 1


def ac_figures(frequency, source, port, output):
    frequency = np.asarray(frequency, dtype=float)
    source = np.asarray(source, dtype=complex)
    output = np.asarray(output, dtype=complex)
    band = in_band(frequency, BAND_LOW, BAND_HIGH, 2)
    point_at(frequency, BAND_LOW)
    point_at(frequency, BAND_HIGH)
    reflection = np.abs(reflection_coefficient(source[band], np.asarray(port)[band]))
    worst = _require_positive(float(reflection.max()), "largest reflection in band")

    gain = np.abs(output[band]) / (np.abs(source[band]) / 2)
    _require_positive(float(gain.min()), "least gain in band")
    center = point_at(frequency, CENTER)
    center_gain = abs(output[center]) / (abs(source[center]) / 2)
    return {"s11_db": decibels(worst), "gain_db": decibels(center_gain), "gain_min_db": decibels(float(gain.min()))}


def gain_step_figures(full, low):
    return {
        "gain_full_db": full["gain_db"],
        "gain_low_db": low["gain_db"],
        "gain_step_db": full["gain_db"] - low["gain_db"],
        "s11_low_db": low["s11_db"],
    }


def noise_figures(frequency, inoise):
    frequency = np.asarray(frequency, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    in_band(frequency, CENTER, CENTER, 0)
    if np.any(inoise < 0):
        raise MeasureError("noise spectrum holds a negative density")
    return {"nf_db": float(noise_figure_db(inoise[point_at(frequency, CENTER)]))}


def noise_figure_db(density):
    return 10 * np.log10(1 + np.asarray(density) ** 2 / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE))


# STABILITY
def edwards_sinsky_mu(s11, s21, s12, s22):
    s11, s21, s12, s22 = (np.asarray(value, dtype=complex) for value in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    # zero denominator gives inf
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / denominator


def stability_figures(frequency, s11, s21, s12, s22):
    frequency = np.asarray(frequency, dtype=float)
    band = in_band(frequency, STABILITY_LOW, STABILITY_HIGH, STABILITY_MIN_POINTS)
    mu = edwards_sinsky_mu(s11, s21, s12, s22)[band]
    undefined = np.isnan(mu)
    if np.any(undefined):
        raise MeasureError(f"mu is undefined at {frequency[band][undefined][0]:.6g} Hz")
    mu_min = float(mu.min())
    if not math.isfinite(mu_min):
        raise MeasureError(f"least mu is {mu_min}, not a finite number")
    return {"mu_min": mu_min}


def port_dc_figures(current_port1, current_port2):
    figures = {}
    for name, current in (("port1_dc_ua", current_port1), ("port2_dc_ua", current_port2)):
        current = np.atleast_1d(np.asarray(current, dtype=float))
        figures[name] = 1e6 * float(current[np.argmax(np.abs(current))])
    return figures


def check_port_dc(figures):
    for name, value in figures.items():
        if abs(value) > PORT_DC_LIMIT_UA:
            raise MeasureError(f"{name} = {value:.6g} exceeds {PORT_DC_LIMIT_UA:g} uA, so the S-parameters describe a different operating point")


# COMMAND LINE
def environment(name):
    text = os.environ.get(name, "").strip()
    if not text:
        raise MeasureError(f"environment variable {name} is not set")
    return text


def run_directory():
    directory = Path(environment("SIGNOFF_DIR"))
    if not directory.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {directory} is not a directory")
    return directory


def _twotone(directory):
    gain_min_db = finite_number(environment("SIGNOFF_MC_GAIN_MIN_DB"), "SIGNOFF_MC_GAIN_MIN_DB")
    iip3_min_dbm = finite_number(environment("SIGNOFF_MC_IIP3_MIN_DBM"), "SIGNOFF_MC_IIP3_MIN_DBM")
    time, source, rfout, outs, drain, rfin = read_twotone(directory / "twotone.dat")
    yield from twotone_figures(time, source, rfout, gain_min_db, iip3_min_dbm).items()

    # stage alone, at OUTS
    stage = twotone_figures(time, source, outs, gain_min_db, iip3_min_dbm)
    yield "stage_gain_db", stage["gain_db"]
    yield "stage_iip3_dbm", stage["iip3_dbm"]

    yield from headroom_figures(time, outs, drain, rfout, rfin).items()


def read_ac(path):
    return read_columns(path, AC_COLUMNS, complex_names=AC_COLUMNS[1:])


def _function(directory):
    return function_figures(*read_columns(directory / "function.dat", ("time", "v(src)", "v(rfout)"))).items()


def _ac(directory):
    return ac_figures(*read_ac(directory / "ac.dat")).items()


def _ac_low(directory):
    return gain_step_figures(*(ac_figures(*read_ac(directory / name)) for name in ("ac_full.dat", "ac_low.dat"))).items()


def _noise(directory):
    return noise_figures(*read_columns(directory / "noise.dat", NOISE_COLUMNS)).items()


def _stability(directory):
    currents = read_columns(directory / "stability_dc.dat", ("i_port1", "i_port2"), min_rows=1)
    ports = port_dc_figures(*currents)
    yield from ports.items()
    check_port_dc(ports)
    columns = read_columns(directory / "stability.dat", ("frequency",) + SPARAMETERS, complex_names=SPARAMETERS)
    yield from stability_figures(*columns).items()


def _idle(directory):
    return idle_figures(*read_columns(directory / "idle.dat", ("i_vdd", "i_iref"))).items()


BENCHES = {
    "twotone": _twotone,
    "function": _function,
    "ac": _ac,
    "ac_low": _ac_low,
    "noise": _noise,
    "stability": _stability,
    "idle": _idle,
}


def post(bench):
    print_figures(BENCHES[bench](run_directory()))


def command(program, choices):
    """A module's command line, which runs the report the first arguments choose. Wrong arguments give 2 and the usage, a failure 1 and one line."""

    def main(arguments):
        arguments, words, report = list(arguments), [program], choices
        while isinstance(report, dict) and arguments[:1] and arguments[0] in report:
            words.append(arguments.pop(0))
            report = report[words[-1]]
        try:
            inspect.signature(report).bind(*arguments)
        except TypeError:
            print("usage: " + "\n       ".join(f"python3 -m {line}" for line in usage(report, words)), file=sys.stderr)
            return 2
        try:
            report(*arguments)
        except (MeasureError, OSError, ValueError) as error:
            print(f"{' '.join(words)}: {error}", file=sys.stderr)
            return 1
        return 0

    return main


def usage(report, words):
    if isinstance(report, dict):
        return [line for name, choice in report.items() for line in usage(choice, words + [name])]
    names = []
    for parameter in inspect.signature(report).parameters.values():
        name = parameter.name.upper()
        names.append(f"[{name}...]" if parameter.kind == parameter.VAR_POSITIONAL else name if parameter.default is parameter.empty else f"[{name}]")
    return [" ".join(words + names)]


main = command("plait.measure", {bench: partial(post, bench) for bench in BENCHES})

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
