import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from plait.measure import (
    MeasureError,
    available_power_dbm,
    function_figures,
    noise_figures,
    read_columns,
    read_twotone,
    resample,
    twotone_figures,
)

# CONSTANTS
CENTER = 915e6
M1_FIT_SPAN = 0.02
FOLLOWER_FIT_SPAN = 0.06
FIT_DEGREE = 3
# Nominal MIM value of the follower's Cc. Only the divider it forms with the gate's load matters at RF.
COUPLING_CAPACITANCE = 3.6e-12
BIAS_RESISTANCE = 50e3
COMPRESSION_LEVEL_DBM = -10.0
P1DB_START_DBM = -30.0
P1DB_STOP_DBM = 10.0
P1DB_STEP_DB = 1.0
NOISE_PROBE = 1e-22
FIFTH_ORDER_ROUNDS = 6
MODELS = ("plait_cg", "plait_follower")
SIMULATION_ERROR = re.compile(r"^\s*error\b|simulation interrupted|no such vector|cannot open", re.IGNORECASE | re.MULTILINE)


# DECKS
def expand(path, seen=()):
    path = Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path}: includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines += expand(path.parent / words[1], seen + (path,))
        else:
            lines.append(line)
    return lines


def deck_text(deck, header, netlist, parameters=(), osdi=(), extra=()):
    # The corner's .param lines must come after the deck's defaults, so the header goes last before .control.
    body = expand(deck)
    control = next((k for k, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if control is None:
        raise MeasureError(f"{deck}: no .control section")
    lines = body[:control]
    lines += [f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    lines += [f".param {name}={value}" for name, value in parameters]
    lines.append(".control")
    lines += [f"pre_osdi {path}" for path in osdi]
    lines += body[control + 1 :]
    return "\n".join(lines) + "\n"


def simulate(directory, name, text):
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or SIMULATION_ERROR.search(text):
        raise MeasureError(f"{deck}: ngspice failed, see {log}")
    return text


def printed(log, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if match is None:
        raise MeasureError(f"{name} was not printed")
    return float(match.group(1))


# FITS
def local_polynomial(x, y, center, span, degree=FIT_DEGREE):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    window = np.abs(x - center) <= span
    if np.count_nonzero(window) < 2 * degree + 2:
        raise MeasureError(f"{np.count_nonzero(window)} sweep points within {span} V of {center:.6g} V")
    return np.polynomial.polynomial.polyfit(x[window] - center, y[window], degree)


def input_stage(sweep, control_voltage):
    # v1 = -v(rfin) with the gate at VG, so g1 is gm + gmb of M1 and D1 moves as M2 lets it.
    v1, i1, drain = (np.asarray(column, dtype=float) for column in sweep)
    g = local_polynomial(v1, i1, control_voltage, M1_FIT_SPAN)
    inside = np.abs(v1 - control_voltage) <= M1_FIT_SPAN
    order = np.argsort(v1)
    cascode_voltage = float(np.interp(control_voltage, v1[order], drain[order]))
    h = local_polynomial(cascode_voltage - drain[inside], i1[inside], 0.0, np.inf)
    if not g[1] > 0 or not h[1] > 0:
        raise MeasureError(f"g1 {g[1]:.4g} or h1 {h[1]:.4g} A/V is not positive")
    return {
        "bias_current": g[0],
        "control_voltage": control_voltage,
        "cascode_voltage": cascode_voltage,
        "g1": g[1],
        "g2": g[2],
        "g3": g[3],
        "h1": h[1],
        "h2": h[2],
        "h3": h[3],
    }


def follower_stage(gate_sweep, output_sweep, gate_voltage, output_voltage):
    vgs, i5 = gate_sweep
    k = local_polynomial(vgs, i5, gate_voltage - output_voltage, FOLLOWER_FIT_SPAN)
    rfout, i5_out, hold = output_sweep
    sink = i5_out - hold
    m = local_polynomial(rfout, sink, output_voltage, FOLLOWER_FIT_SPAN)
    slope = local_polynomial(rfout, i5_out, output_voltage, FOLLOWER_FIT_SPAN)[1]
    if not k[1] > 0:
        raise MeasureError(f"k1 {k[1]:.4g} A/V of M5 is not positive")
    return {
        "gate_voltage": gate_voltage,
        "output_voltage": output_voltage,
        "follower_current": k[0],
        "sink_current": m[0],
        "k1": k[1],
        "k2": k[2],
        "k3": k[3],
        # Holding the gate, a rise of RFOUT takes k1 off through vgs and adds the body and drain terms.
        "kb": slope + k[1],
        "m1": m[1],
        "m2": m[2],
        "m3": m[3],
    }


def linear_parts(stage, follower, ac, port_admittance, frequency=CENTER):
    rfin, source_current, coil_current, drain, outs, gate, rfout = ac
    omega = 2 * math.pi * frequency
    g1, h1 = stage["g1"], stage["h1"]
    # The element draws g1 (-v(rfin)), so whatever else the node takes is capacitance.
    node = (source_current - coil_current) / rfin
    input_capacitance = node.imag / omega
    # D1 seen through M2: h1 + jwC = g1 v(rfin)/v(d1).
    drain_admittance = g1 * rfin / drain
    drain_capacitance = drain_admittance.imag / omega
    load = outs / rfin * (h1 + 1j * omega * drain_capacitance) / (h1 * g1)
    load_admittance = 1 / load
    divider = (gate / outs).real
    gate_capacitance = COUPLING_CAPACITANCE * (1 - divider) / divider
    series = COUPLING_CAPACITANCE * gate_capacitance / (COUPLING_CAPACITANCE + gate_capacitance)
    load_capacitance = load_admittance.imag / omega - series
    ratio = rfout / gate
    output_admittance = (
        follower["k1"] * (1 / ratio - 1) + follower["kb"] - follower["m1"] - port_admittance
    )
    output_capacitance = output_admittance.imag / omega
    parts = {
        "input_capacitance": input_capacitance,
        "drain_capacitance": drain_capacitance,
        "load_resistance": 1 / load_admittance.real,
        "load_capacitance": load_capacitance,
        "gate_capacitance": gate_capacitance,
        "output_capacitance": output_capacitance,
    }
    for name, value in parts.items():
        if not value > 0:
            raise MeasureError(f"{name} is {value:.4g}, the AC run gives no positive value")
    return parts, {
        "input_conductance_ms": 1e3 * (node.real + 0),
        "drain_conductance_ms": 1e3 * (drain_admittance.real - h1),
        "output_conductance_ms": 1e3 * output_admittance.real,
    }


# MODEL CARDS
CG_PARAMETERS = (
    "bias_current", "control_voltage", "cascode_voltage", "g1", "g2", "g3", "g5", "h1", "h2", "h3",
    "input_capacitance", "drain_capacitance", "load_resistance", "load_capacitance", "drain_noise",
)
FOLLOWER_PARAMETERS = (
    "gate_voltage", "output_voltage", "follower_current", "sink_current", "k1", "k2", "k3", "kb",
    "m1", "m2", "m3", "coupling_capacitance", "gate_capacitance", "bias_resistance", "output_capacitance",
)


def model_cards(parameters):
    lines = ["* Model parameters, written by plait.model for this run"]
    for card, module, names in (
        ("plait_cg_model", "plait_cg", CG_PARAMETERS),
        ("plait_follower_model", "plait_follower", FOLLOWER_PARAMETERS),
    ):
        lines.append(f".model {card} {module}")
        lines += [f"+ {name}={parameters[name]:.9g}" for name in names]
    return "\n".join(lines) + "\n"


def tone_amplitude_for(power_dbm):
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


# RUNNER
class Bench:
    def __init__(self, root, directory, header, netlist):
        self.root = Path(root)
        self.directory = Path(directory)
        self.header = header
        self.netlist = netlist
        self.osdi = [self.root / "build" / "osdi" / f"{name}.osdi" for name in MODELS]
        for path in self.osdi:
            if not path.is_file():
                raise MeasureError(f"{path} is missing; run make osdi")

    def deck(self, name):
        return self.root / "benches" / f"{name}.sp"

    def transistors(self, bench, name=None, parameters=()):
        name = name or bench
        text = deck_text(self.deck(bench), self.header, self.netlist, parameters)
        return simulate(self.directory / name, bench, text)

    def model(self, bench, name, parameters=()):
        text = deck_text(
            self.deck(bench), self.header, self.netlist, parameters, self.osdi, [self.directory / "model_parameters.spice"]
        )
        return simulate(self.directory / name, bench, text)


def compression_gain(directory):
    columns = read_columns(directory / "compression.dat", ("time", "v(src)", "v(rfout)"))
    time, source, rfout = resample(columns[0], columns[1:], 10e-12)
    return function_figures(time, source, rfout)["gain_db"]


def twotone_of(directory):
    time, source, rfout, outs, *rest = read_twotone_model(directory / "twotone.dat")
    macro = twotone_figures(time, source, rfout, -math.inf, -math.inf)
    stage = twotone_figures(time, source, outs, -math.inf, -math.inf)
    return macro, stage


def read_twotone_model(path):
    columns = read_columns(path, ("time", "v(src)", "v(rfout)", "v(xlna.outs)"))
    return resample(columns[0], columns[1:], 10e-12)


def transistor_runs(bench):
    directory = bench.directory
    log = bench.transistors("sweep_m1")
    rfin_level = printed(log, "rfin_op")
    sweep = read_columns(directory / "sweep_m1" / "sweep_m1.dat", ("v1", "i1", "v(xstage.d1)"))
    stage = input_stage(sweep, -rfin_level)

    log = bench.transistors("sweep_m5")
    gate_voltage = printed(log, "gate_op")
    output_voltage = printed(log, "rfout_op")
    gate_sweep = read_columns(directory / "sweep_m5" / "sweep_m5_gate.dat", ("vgs", "i5"))
    output_sweep = read_columns(directory / "sweep_m5" / "sweep_m5_rfout.dat", ("v(rfout)", "i5", "ihold"))
    follower = follower_stage(gate_sweep, output_sweep, gate_voltage, output_voltage)

    bench.transistors("model_ac")
    names = ("v(rfin)", "isource", "i(vcoil)", "v(xlna.xstage.d1)", "v(xlna.outs)", "v(xlna.xfollower.fg)", "v(rfout)")
    ac = [column[0] for column in read_columns(directory / "model_ac" / "model_ac.dat", names, names, min_rows=1)]
    bench.transistors("port_ac", parameters=[("rfout_level", f"{output_voltage:.9g}")])
    (port,) = read_columns(directory / "port_ac" / "port_ac.dat", ("iport",), ("iport",), min_rows=1)
    parts, residues = linear_parts(stage, follower, ac, port[0])

    bench.transistors("noise")
    transistor_noise = read_columns(directory / "noise" / "noise.dat", ("frequency", "inoise_spectrum"))
    transistor_nf = noise_figures(*transistor_noise)["nf_db"]

    bench.transistors("twotone")
    time, source, rfout, outs, *_ = read_twotone(directory / "twotone" / "twotone.dat")
    transistor = twotone_figures(time, source, rfout, -math.inf, -math.inf)
    transistor_stage = twotone_figures(time, source, outs, -math.inf, -math.inf)

    level = [("tone_amplitude", f"{tone_amplitude_for(COMPRESSION_LEVEL_DBM):.9g}")]
    bench.transistors("compression", parameters=level)
    transistor_compression = transistor["gain_db"] - compression_gain(directory / "compression")
    parameters = dict(stage, **follower, **parts)
    parameters.update(
        g5=0.0, drain_noise=0.0, coupling_capacitance=COUPLING_CAPACITANCE, bias_resistance=BIAS_RESISTANCE
    )
    measured = {
        "transistor": transistor,
        "transistor_stage": transistor_stage,
        "transistor_noise": transistor_noise,
        "transistor_nf": transistor_nf,
        "transistor_compression": transistor_compression,
        "residues": residues,
    }
    return parameters, measured


def model_runs(bench, parameters, measured):
    directory = bench.directory
    transistor = measured["transistor"]
    transistor_noise = measured["transistor_noise"]
    transistor_compression = measured["transistor_compression"]
    level = [("tone_amplitude", f"{tone_amplitude_for(COMPRESSION_LEVEL_DBM):.9g}")]
    cards = directory / "model_parameters.spice"

    def write():
        cards.write_text(model_cards(parameters))

    write()
    bench.model("model_noise", "model_noise_0")
    quiet = read_columns(directory / "model_noise_0" / "noise.dat", ("frequency", "inoise_spectrum"))
    parameters["drain_noise"] = NOISE_PROBE
    write()
    bench.model("model_noise", "model_noise_1")
    probe = read_columns(directory / "model_noise_1" / "noise.dat", ("frequency", "inoise_spectrum"))
    at = int(np.argmin(np.abs(quiet[0] - CENTER)))
    wanted = transistor_noise[1][at] ** 2 - quiet[1][at] ** 2
    step = probe[1][at] ** 2 - quiet[1][at] ** 2
    if not wanted > 0 or not step > 0:
        raise MeasureError("the model without M1's noise is already as noisy as the transistors")
    parameters["drain_noise"] = NOISE_PROBE * wanted / step
    write()
    bench.model("model_noise", "model_noise")
    model_noise = read_columns(directory / "model_noise" / "noise.dat", ("frequency", "inoise_spectrum"))
    model_nf = noise_figures(*model_noise)["nf_db"]

    bench.model("model_twotone", "model_twotone")
    model, model_stage = twotone_of(directory / "model_twotone")

    def model_compression(g5, name):
        parameters["g5"] = g5
        write()
        bench.model("model_compression", name, level)
        return model["gain_db"] - compression_gain(directory / name)

    # FIFTH ORDER
    # The compression is near linear in g5, so a secant from g5 = 0 settles in a few rounds.
    low, high = 0.0, -0.1 * parameters["g1"] / 0.1**4
    low_value = model_compression(low, "fifth_0")
    high_value = model_compression(high, "fifth_1")
    for round_number in range(FIFTH_ORDER_ROUNDS):
        if high_value == low_value:
            break
        guess = high + (transistor_compression - high_value) * (high - low) / (high_value - low_value)
        low, low_value = high, high_value
        high, high_value = guess, model_compression(guess, f"fifth_{round_number + 2}")
        if abs(high_value - transistor_compression) < 0.02:
            break
    else:
        raise MeasureError(f"g5 gives {high_value:.3g} dB of compression, the transistors {transistor_compression:.3g} dB")
    parameters["g5"] = high
    write()

    # P1DB
    power = P1DB_START_DBM
    previous = None
    p1db = None
    reference = None
    while power <= P1DB_STOP_DBM + 1e-9:
        amplitude = [("tone_amplitude", f"{tone_amplitude_for(power):.9g}")]
        name = f"p1db_{power:+.0f}"
        bench.model("model_compression", name, amplitude)
        gain = compression_gain(directory / name)
        if reference is None:
            reference = gain
        drop = reference - gain
        if drop >= 1.0:
            low_power, low_drop = previous
            p1db = low_power + (1.0 - low_drop) * (power - low_power) / (drop - low_drop)
            break
        previous = (power, drop)
        power += P1DB_STEP_DB
    if p1db is None:
        raise MeasureError(f"no 1 dB compression of the model between {P1DB_START_DBM} and {P1DB_STOP_DBM} dBm")

    figures = {
        "transistor_iip3_dbm": transistor["iip3_dbm"],
        "model_iip3_dbm": model["iip3_dbm"],
        "iip3_error_db": abs(model["iip3_dbm"] - transistor["iip3_dbm"]),
        "transistor_stage_iip3_dbm": measured["transistor_stage"]["iip3_dbm"],
        "model_stage_iip3_dbm": model_stage["iip3_dbm"],
        "transistor_gain_db": transistor["gain_db"],
        "model_gain_db": model["gain_db"],
        "transistor_nf_db": measured["transistor_nf"],
        "model_nf_db": model_nf,
        "transistor_compression_db": transistor_compression,
        "g5": parameters["g5"],
        "p1db_dbm": p1db,
    }
    figures.update(measured["residues"])
    return figures


def run(bench):
    return model_runs(bench, *transistor_runs(bench))


def main():
    try:
        directory = Path(os.environ.get("SIGNOFF_DIR", ""))
        header = os.environ.get("SIGNOFF_HEADER", "")
        netlist = os.environ.get("SIGNOFF_NETLIST", "")
        if not header or not netlist or not directory.is_dir():
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        bench = Bench(Path.cwd(), directory, header, netlist)
        for name, value in run(bench).items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}, not a finite number")
            print("%s = %.6g" % (name, value), flush=True)
    except MeasureError as error:
        print(f"plait.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
