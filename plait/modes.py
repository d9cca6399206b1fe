import math
import sys
from functools import partial

import numpy as np

from plait.measure import MeasureError, command, print_figures, read_columns, run_directory

# CONSTANTS
TONE = 915e6
WINDOW_PERIODS = 18  # 19.7 ns, the whole periods nearest 20 ns
WINDOW = WINDOW_PERIODS / TONE
SETTLE_BAND_DB = 0.5
SETTLED_SPREAD_DB = 0.1
OFF_CURRENT_UA = 10.0
OFF_READ_WINDOW = 100e-9
EDGE_GUARD = 2e-9  # the pins have 1 ns edges
GAIN_STEP_MIN_DB = 3.0
MODE_COLUMNS = ("time", "v(src)", "v(rfout)", "v(en)", "v(gain)", "i_vdd", "i_iref")
GATE_READ_V = 0.01
# Gate, source and drain of the signal path's devices and of bias_gen's devices on its outputs and their replicas,
# by the mode deck's node names. None is VSS, the bench's ground.
GATE_DEVICES = {
    "stage": {
        "m1": ("xlna.xstage.vg", "rfin", "xlna.xstage.d1"),
        "m2": ("xlna.vcas", "xlna.xstage.d1", "xlna.outs"),
        "m3": ("xlna.irep", None, "xlna.xstage.n34"),
        "m4": ("xlna.vcas", "xlna.xstage.n34", "xlna.irep"),
        "ms": ("gain", "vdd", "xlna.xstage.sw"),
    },
    "follower": {
        "m5": ("xlna.xfollower.fg", "rfout", "vdd"),
        "m6": ("xlna.vbf", None, "rfout"),
        "mec": ("en", "xlna.outs", "xlna.xfollower.fg"),
    },
    "bias": {
        "mp1": ("xlna.xbias.pt", "vdd", "xlna.irep"),
        "mdr": ("xlna.xbias.enb", None, "xlna.irep"),
        "mdc": ("xlna.xbias.enb", None, "xlna.vcas"),
        "mdb": ("xlna.xbias.enb", None, "xlna.vbf"),
        "mq1": ("xlna.xbias.pf", "vdd", "xlna.xbias.vcasr"),
        "mq4": ("xlna.xbias.pt", "vdd", "xlna.xbias.vcasr"),
        "mcr": ("xlna.xbias.vcasr", "xlna.xbias.ncr", "xlna.xbias.vcasr"),
        "mq2": ("xlna.xbias.pv", "vdd", "xlna.xbias.vfgr"),
        "mfr": ("xlna.xbias.vfgr", "xlna.xbias.nfr", "xlna.xbias.vfgr"),
        "mef": ("en", None, "xlna.xbias.nfs"),
        "mq3": ("xlna.xbias.pf", "vdd", "xlna.xbias.vbfr"),
        "mbr": ("xlna.xbias.vbfr", None, "xlna.xbias.vbfr"),
    },
}
GATE_COLUMNS = tuple(dict.fromkeys(f"v({node})" for block in GATE_DEVICES.values() for terminals in block.values() for node in terminals if node))


# SUPPLY CURRENT
def supply_current_ua(current_vdd, current_iref):
    # Both sources deliver current into the macro; a supply that takes current back counts by its size too.
    vdd = -np.asarray(current_vdd, dtype=float)
    iref = np.asarray(current_iref, dtype=float)
    return 1e6 * (np.abs(vdd) + np.abs(iref))


def sleep_figures(current_vdd, current_iref, rfout):
    vdd = -1e6 * float(np.mean(np.asarray(current_vdd, dtype=float)))
    iref = 1e6 * float(np.mean(np.asarray(current_iref, dtype=float)))
    level = float(np.mean(np.asarray(rfout, dtype=float)))
    return {"sleep_ua": abs(vdd) + abs(iref), "sleep_vdd_ua": vdd, "sleep_iref_ua": iref, "rfout_sleep_v": level}


# GATE VOLTAGES
def read_to_step(value):
    return round(value / GATE_READ_V) * GATE_READ_V


def gate_figures(columns):
    """Largest gate-source or gate-drain voltage of each block's devices, and of the signal path's, read to 10 mV."""
    supply = np.asarray(columns["v(vdd)"], dtype=float)
    voltage = {None: np.zeros_like(supply)}
    voltage.update((name[2:-1], np.asarray(values, dtype=float)) for name, values in columns.items())
    figures = {}
    for block, devices in GATE_DEVICES.items():
        figures[f"gate_{block}_v"] = max(
            float(np.max(np.abs(voltage[gate] - voltage[terminal])))
            for gate, *terminals in devices.values()
            for terminal in terminals
        )
    figures["gate_signal_v"] = max(figures["gate_stage_v"], figures["gate_follower_v"])
    return {name: read_to_step(value) for name, value in figures.items()}


# EDGES
def crossings(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    low, high = float(np.min(signal)), float(np.max(signal))
    if not high - low > 0.5:
        raise MeasureError(f"mode pin swings only {high - low:.3g} V, so it has no edges")
    above = signal > (low + high) / 2
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = ((low + high) / 2 - signal[index]) / (signal[index + 1] - signal[index])
        edges.append((float(time[index] + fraction * (time[index + 1] - time[index])), bool(above[index + 1])))
    return edges


def mode_edges(time, enable, gain):
    enable_edges = crossings(time, enable)
    gain_edges = crossings(time, gain)
    if [rising for _, rising in enable_edges] != [False, True]:
        raise MeasureError(f"EN must fall once and then rise once, found {len(enable_edges)} edges")
    if [rising for _, rising in gain_edges] != [False, True]:
        raise MeasureError(f"GAIN must fall once and then rise once, found {len(gain_edges)} edges")
    edges = [enable_edges[0][0], enable_edges[1][0], gain_edges[0][0], gain_edges[1][0]]
    if edges != sorted(edges):
        raise MeasureError("EN must fall and rise before GAIN falls and rises")
    return edges


# GAIN IN WINDOWS
def window_amplitude(time, signal, start):
    inside = (time >= start) & (time < start + WINDOW)
    if np.count_nonzero(inside) < 4 * WINDOW_PERIODS:
        raise MeasureError(f"window at {start * 1e9:.1f} ns holds {np.count_nonzero(inside)} points")
    times = time[inside] - start
    values = signal[inside]
    # A bias that still moves inside a window would leak into the tone's bin, so its line comes off first.
    slope, offset = np.polyfit(times, values, 1)
    residue = values - (slope * times + offset)
    phase = 2 * np.pi * TONE * times
    return 2 * float(np.abs(np.mean(residue * np.exp(-1j * phase))))


def window_gains(time, source, output, start, stop):
    count = int(math.floor((stop - start) / WINDOW + 1e-9))
    if count < 2:
        raise MeasureError(f"{(stop - start) * 1e9:.1f} ns from {start * 1e9:.1f} ns holds fewer than two windows")
    gains = []
    for index in range(count):
        begin = start + index * WINDOW
        source_amplitude = window_amplitude(time, source, begin)
        if not source_amplitude > 0:
            raise MeasureError(f"no source tone in the window at {begin * 1e9:.1f} ns")
        output_amplitude = window_amplitude(time, output, begin)
        if not output_amplitude > 0:
            raise MeasureError(f"no output tone in the window at {begin * 1e9:.1f} ns")
        gains.append(20 * math.log10(output_amplitude / (source_amplitude / 2)))
    return np.array(gains)


def settled_gain(gains):
    last, before = float(gains[-1]), float(gains[-2])
    if abs(last - before) > SETTLED_SPREAD_DB:
        raise MeasureError(f"gain still moves {last - before:+.3f} dB between the last two windows")
    return last


def settling_time(gains, settled):
    outside = np.flatnonzero(np.abs(np.asarray(gains) - settled) > SETTLE_BAND_DB)
    last_outside = int(outside[-1]) if outside.size else -1
    # The time is read at the end of the first window from which every window stays in the band.
    return (last_outside + 2) * WINDOW


# TURN-OFF
def turnoff_time(time, current_ua, start, stop):
    inside = (time >= start) & (time < stop)
    times, currents = time[inside], current_ua[inside]
    if times.size < 2:
        raise MeasureError("no time points while EN is low")
    high = np.flatnonzero(currents >= OFF_CURRENT_UA)
    if high.size and high[-1] == times.size - 1:
        raise MeasureError(f"supply current is still {currents[-1]:.3g} uA when EN rises")
    if not high.size:
        return 0.0
    return float(times[high[-1] + 1] - start)


def mode_figures(time, source, output, enable, gain, current_vdd, current_iref):
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    off, on, low, high = mode_edges(time, enable, gain)
    current_ua = supply_current_ua(current_vdd, current_iref)

    figures = {}
    on_gains = window_gains(time, source, output, time[0], off)
    figures["gain_on_db"] = float(on_gains[-1])

    figures["turnoff_ns"] = 1e9 * turnoff_time(time, current_ua, off, on - EDGE_GUARD)
    last = (time >= on - OFF_READ_WINDOW) & (time < on - EDGE_GUARD)
    if not np.any(last):
        raise MeasureError("no time points in the last 100 ns of power-down")
    figures["off_current_ua"] = float(np.mean(current_ua[last]))

    turnon_gains = window_gains(time, source, output, on, low)
    settled_on = settled_gain(turnon_gains)
    figures["gain_turnon_db"] = settled_on
    figures["turnon_ns"] = 1e9 * settling_time(turnon_gains, settled_on)
    yield from figures.items()

    low_gains = window_gains(time, source, output, low, high)
    settled_low = settled_gain(low_gains)
    high_gains = window_gains(time, source, output, high, time[-1])
    settled_high = settled_gain(high_gains)
    step = settled_high - settled_low
    # Without a gain switch in the core the gain does not move, and there is no settling to read.
    if step < GAIN_STEP_MIN_DB:
        raise MeasureError(f"GAIN low lowers the gain by {step:.3f} dB, under {GAIN_STEP_MIN_DB} dB")
    yield "gain_step_db", step
    yield "gain_fall_settle_ns", 1e9 * settling_time(low_gains, settled_low)
    yield "gain_rise_settle_ns", 1e9 * settling_time(high_gains, settled_high)


def _mode(directory):
    columns = read_columns(directory / "mode.dat", MODE_COLUMNS + GATE_COLUMNS)
    yield from gate_figures(dict(zip(GATE_COLUMNS, columns[len(MODE_COLUMNS):]))).items()
    yield from mode_figures(*columns[: len(MODE_COLUMNS)])


def _sleep(directory):
    columns = read_columns(directory / "sleep.dat", ("i_vdd", "i_iref", "v(rfout)"))
    yield from sleep_figures(*columns).items()


BENCHES = {"mode": _mode, "sleep": _sleep}


def post(bench):
    print_figures(BENCHES[bench](run_directory()))


main = command("plait.modes", {bench: partial(post, bench) for bench in BENCHES})

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
