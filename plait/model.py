import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from plait.measure import CENTER, NOISE_COLUMNS, TWOTONE_COLUMNS, MeasureError, command, environment, function_figures, noise_figures, point_at, print_figures, read_columns, read_twotone, run_directory, twotone_figures

# CONSTANTS
M1_FIT_SPAN = 0.04
FOLLOWER_GATE_SPAN = 0.10
FOLLOWER_OUTPUT_SPAN = 0.15
FIT_DEGREE = 3
OUTS_CHARGE_LEVELS = (-0.1, -0.05, 0.0, 0.05, 0.1)
DIFFERENCE = 5e6
# The transistors compress 0.4 dB here at tt, enough to read and still short of the clipping that no fifth order holds.
COMPRESSION_LEVEL_DBM = -13.0
P1DB_START_DBM = -30.0
# The long compression run starts lower, and steps past P1dB.
START_DBM = -45.0
STOP_DBM = 10.0
STEP_DB = 1.0
COMPRESSION_DB = 1.0
PAST_STEPS = 3
NOISE_PROBE = 1e-22
NO_CLIP = 1.0
CLIP_DOUBLINGS = 24
CLIP_HALVINGS = 10
CLIP_TOLERANCE_DB = 0.02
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
def plane_polynomial(x, y, z, degree=FIT_DEGREE):
    """Least-squares z = sum c[m, n] x^m y^n over m + n <= degree."""
    terms = [(m, n) for m in range(degree + 1) for n in range(degree + 1 - m)]
    if x.size < 2 * len(terms):
        raise MeasureError(f"{x.size} points for a fit of {len(terms)} terms")
    matrix = np.stack([x**m * y**n for m, n in terms], axis=1)
    solution, *_ = np.linalg.lstsq(matrix, z, rcond=None)
    return dict(zip(terms, solution))


def input_stage(plane, control_voltage, drain_voltage, outs_voltage):
    # v = -v(RFIN) with the gate at VG, d the drain of M1 and e the drain-source of M2, all from the operating point.
    v1, i1, drain, outs = (np.asarray(column, dtype=float) for column in plane)
    v = v1 - control_voltage
    d = drain - drain_voltage
    e = outs - drain - (outs_voltage - drain_voltage)
    inside = np.abs(v) <= M1_FIT_SPAN
    a = plane_polynomial(v[inside], d[inside], i1[inside])
    # VCAS holds at DC, so M2's gate-source voltage is -d and its body term folds into h.
    b = plane_polynomial(-d[inside], e[inside], i1[inside])
    if not a[(1, 0)] > 0 or not b[(1, 0)] > 0:
        raise MeasureError(f"g1 {a[(1, 0)]:.4g} or h1 {b[(1, 0)]:.4g} A/V is not positive")
    stage = {
        "bias_current": a[(0, 0)],
        "control_voltage": control_voltage,
        "drain_voltage": drain_voltage,
        "outs_voltage": outs_voltage,
        "g1": a[(1, 0)], "g2": a[(2, 0)], "g3": a[(3, 0)],
        "h1": b[(1, 0)], "h2": b[(2, 0)], "h3": b[(3, 0)],
    }
    stage.update({f"a{m}{n}": value for (m, n), value in a.items() if n})
    stage.update({f"b{m}{n}": value for (m, n), value in b.items() if n})
    return stage


def follower_stage(plane, gate_voltage, output_voltage):
    # u is the gate-source voltage of M5 and w the level of RFOUT, both from the operating point.
    gate, rfout, i5, hold = (np.asarray(column, dtype=float) for column in plane)
    u = gate - rfout - (gate_voltage - output_voltage)
    w = rfout - output_voltage
    inside = (np.abs(u) <= FOLLOWER_GATE_SPAN) & (np.abs(w) <= FOLLOWER_OUTPUT_SPAN)
    k = plane_polynomial(u[inside], w[inside], i5[inside])
    # RFOUT is held, so what M5 gives and the hold does not take is the sink's current.
    m = np.polynomial.polynomial.polyfit(w[inside], (i5 - hold)[inside], FIT_DEGREE)
    if not k[(1, 0)] > 0:
        raise MeasureError(f"k10 {k[(1, 0)]:.4g} A/V of M5 is not positive")
    follower = {"gate_voltage": gate_voltage, "output_voltage": output_voltage}
    follower["follower_current"] = k[(0, 0)]
    follower["sink_current"] = m[0]
    follower.update({f"k{a}{b}": value for (a, b), value in k.items() if a + b})
    follower.update({f"m{n}": m[n] for n in range(1, FIT_DEGREE + 1)})
    return follower


def gate_network(coupling, difference, center):
    """Gate-source capacitance, gate capacitance and bias conductance of M5 from the gate's KCL at two frequencies."""
    rows, right = [], []
    for frequency, (outs, gate, rfout) in ((DIFFERENCE, difference), (CENTER, center)):
        omega = 2 * math.pi * frequency
        columns = [1j * omega * (rfout - gate), -1j * omega * gate, -gate]
        target = -1j * omega * coupling * (outs - gate)
        for part in (np.real, np.imag):
            rows.append([part(value) for value in columns])
            right.append(part(target))
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    return dict(zip(("gate_source_capacitance", "gate_capacitance", "bias_conductance"), solution))


def linear_parts(stage, follower, ac, port_admittance, difference, coupling, frequency=CENTER):
    rfin, source_current, coil_current, drain, outs, gate, rfout = ac
    omega = 2 * math.pi * frequency
    g1, h1, a01, b01 = stage["g1"], stage["h1"], stage["a01"], stage["b01"]
    # KCL at D1 with M1 and M2 linearised: (g1 v(rfin) + b01 v(outs)) = (h1 + b01 + a01 + jwC) v(d1).
    drain_admittance = (g1 * rfin + b01 * outs) / drain - (h1 + b01 + a01)
    drain_capacitance = drain_admittance.imag / omega
    model_drain = (g1 * rfin + b01 * outs) / (h1 + b01 + a01 + 1j * omega * drain_capacitance)
    # The element takes g1 v(rfin) - a01 v(d1) from RFIN, so whatever else the node takes is capacitance.
    node = (source_current - coil_current - g1 * rfin + a01 * drain) / rfin
    input_capacitance = node.imag / omega
    network = gate_network(coupling, difference, (outs, gate, rfout))
    # What M2 delivers into OUTS, with D1 as the model's own node, less what Cc takes to the follower's gate, goes into RL and the pole.
    delivered_stage = (h1 + b01) * model_drain - b01 * outs
    load_admittance = delivered_stage / outs - 1j * omega * coupling * (1 - gate / outs)
    delivered = (
        follower["k10"] * (gate - rfout) + follower["k01"] * rfout - follower["m1"] * rfout
        - port_admittance * rfout + 1j * omega * network["gate_source_capacitance"] * (gate - rfout)
    )
    output_admittance = delivered / rfout
    parts = {
        "input_capacitance": input_capacitance,
        "drain_capacitance": drain_capacitance,
        "load_resistance": 1 / load_admittance.real,
        "load_capacitance": load_admittance.imag / omega,
        "coupling_capacitance": coupling,
        "output_capacitance": output_admittance.imag / omega,
        **network,
    }
    for name, value in parts.items():
        if not value > 0:
            raise MeasureError(f"{name} is {value:.4g}, the AC run gives no positive value")
    return parts, {
        "input_conductance_ms": 1e3 * node.real,
        "drain_conductance_ms": 1e3 * drain_admittance.real,
        "output_conductance_ms": 1e3 * output_admittance.real,
    }


# COMPRESSION
def compression_sweep(gain_at, start=START_DBM, stop=STOP_DBM, step=STEP_DB, past=PAST_STEPS):
    """Gain at each level until it has fallen more than 1 dB under the first, then past more levels."""
    levels, gains, crossed = [], [], None
    for count in itertools.count():
        level = start + count * step
        if (level > stop + 1e-9) if crossed is None else (count > crossed + past):
            return levels, gains
        levels.append(level)
        gains.append(gain_at(level))
        if crossed is None and gains[0] - gains[-1] > COMPRESSION_DB:
            crossed = count


def p1db(levels, gains, stop=STOP_DBM):
    levels = np.asarray(levels, dtype=float)
    drops = gains[0] - np.asarray(gains, dtype=float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("the compression needs at least two levels that rise")
    over = np.flatnonzero(drops > COMPRESSION_DB)
    if over.size == 0 or levels[over[0]] > stop + 1e-9:
        reached = levels[levels <= stop + 1e-9][-1]
        drop = drops[levels <= stop + 1e-9][-1]
        raise MeasureError(f"no 1 dB compression by {stop:+.0f} dBm, the gain fell {drop:.2f} dB at {reached:+.0f} dBm")
    high = over[0]
    low = high - 1
    share = (COMPRESSION_DB - drops[low]) / (drops[high] - drops[low])
    return float(levels[low] + share * (levels[high] - levels[low]))


# MODEL CARDS
CG_PARAMETERS = (
    "bias_current", "control_voltage", "drain_voltage", "outs_voltage",
    "g1", "g2", "g3", "a01", "a11", "a02", "a21", "a12", "a03", "clip_current",
    "h1", "h2", "h3", "b01", "b11", "b02", "b21", "b12", "b03",
    "input_capacitance", "drain_capacitance", "load_resistance", "load_capacitance", "outs_c1", "outs_c2", "drain_noise",
)
FOLLOWER_PARAMETERS = (
    "gate_voltage", "output_voltage", "follower_current", "sink_current",
    "k10", "k01", "k20", "k11", "k02", "k30", "k21", "k12", "k03", "m1", "m2", "m3",
    "coupling_capacitance", "gate_source_capacitance", "gate_capacitance", "bias_conductance", "output_capacitance",
)


def clip_current(strength):
    return strength**-0.25 if strength > 0 else NO_CLIP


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
    def __init__(self, root, directory, header, netlist, corner=""):
        self.corner = corner
        self.root = Path(root)
        self.directory = Path(directory)
        self.header = header
        self.netlist = netlist
        self.osdi = [self.root / "build" / "osdi" / f"{name}.osdi" for name in MODELS]
        for path in self.osdi:
            if not path.is_file():
                raise MeasureError(f"{path} is missing; run make osdi")

    def transistors(self, bench, parameters=()):
        return simulate(self.directory / bench, bench, deck_text(self.root / "benches" / f"{bench}.sp", self.header, self.netlist, parameters))

    def model(self, bench, name, parameters=()):
        cards = [self.directory / "model_parameters.spice"]
        return simulate(self.directory / name, bench, deck_text(self.root / "benches" / f"{bench}.sp", self.header, self.netlist, parameters, self.osdi, cards))


def compression_gain(directory):
    return function_figures(*read_twotone(directory / "compression.dat", TWOTONE_COLUMNS[:3]))["gain_db"]


def twotone_of(directory):
    """Macro and stage figures of a two-tone run, on the model or on the transistors."""
    time, source, rfout, outs = read_twotone(directory / "twotone.dat", TWOTONE_COLUMNS[:4])
    return tuple(twotone_figures(time, source, output, -math.inf, -math.inf) for output in (rfout, outs))


def outs_charge(folder):
    """dC/dV and half of d2C/dV2 of the capacitance at OUTS, from its AC current at each held level."""
    capacitances = []
    for index, _ in enumerate(OUTS_CHARGE_LEVELS):
        frequency, current = read_columns(Path(folder) / f"outs_charge_{index}.dat", ("frequency", "i(vhold)"), ("i(vhold)",), min_rows=1)
        # The source's current leaves OUTS, so the node's capacitance is minus its imaginary part over omega.
        capacitances.append(-current[0].imag / (2 * math.pi * frequency[0]))
    capacitance = np.asarray(capacitances)
    if not np.all(capacitance > 0):
        raise MeasureError(f"capacitance at OUTS of {', '.join(f'{value:.3g}' for value in capacitance)} F is not positive")
    _, outs_c1, outs_c2 = np.polynomial.polynomial.polyfit(OUTS_CHARGE_LEVELS, capacitance, 2)
    return {"outs_c1": outs_c1, "outs_c2": outs_c2}


def transistor_runs(bench):
    directory = bench.directory
    log = bench.transistors("sweep_stage")
    plane = read_columns(directory / "sweep_stage" / "sweep_stage.dat", ("v1", "i1", "v(xstage.d1)", "v(outs)"))
    stage = input_stage(plane, -printed(log, "rfin_op"), printed(log, "d1_op"), printed(log, "outs_op"))
    stage.update(outs_charge(directory / "sweep_stage"))

    log = bench.transistors("sweep_m5")
    gate_voltage = printed(log, "gate_op")
    output_voltage = printed(log, "rfout_op")
    plane = read_columns(directory / "sweep_m5" / "sweep_m5_plane.dat", ("v(gate)", "v(rfout)", "i5", "ihold"))
    follower = follower_stage(plane, gate_voltage, output_voltage)

    bench.transistors("model_ac")
    names = ("v(rfin)", "isource", "i(vcoil)", "v(xlna.xstage.d1)", "v(xlna.outs)", "v(xlna.xfollower.fg)", "v(rfout)", "iunit")
    *ac, unit = [column[0] for column in read_columns(directory / "model_ac" / "model_ac.dat", names, names, min_rows=1)]
    coupling = unit.imag / (2 * math.pi * CENTER)
    names = ("v(xlna.outs)", "v(xlna.xfollower.fg)", "v(rfout)")
    difference = [column[0] for column in read_columns(directory / "model_ac" / "model_ac_difference.dat", names, names, min_rows=1)]
    bench.transistors("port_ac", parameters=[("rfout_level", f"{output_voltage:.9g}")])
    (port,) = read_columns(directory / "port_ac" / "port_ac.dat", ("iport",), ("iport",), min_rows=1)
    parts, residues = linear_parts(stage, follower, ac, port[0], difference, coupling)

    bench.transistors("noise")
    transistor_noise = read_columns(directory / "noise" / "noise.dat", NOISE_COLUMNS)
    transistor_nf = noise_figures(*transistor_noise)["nf_db"]

    bench.transistors("twotone")
    transistor, transistor_stage = twotone_of(directory / "twotone")

    level = [("tone_amplitude", f"{tone_amplitude_for(COMPRESSION_LEVEL_DBM):.9g}")]
    bench.transistors("compression", parameters=level)
    transistor_compression = transistor["gain_db"] - compression_gain(directory / "compression")
    shared = set(stage) & set(follower) | (set(stage) | set(follower)) & set(parts)
    if shared:
        raise MeasureError(f"parameters named twice: {', '.join(sorted(shared))}")
    parameters = dict(stage, **follower, **parts)
    parameters.update(clip_current=NO_CLIP, drain_noise=0.0)
    measured = dict(transistor=transistor, transistor_stage=transistor_stage, transistor_noise=transistor_noise, transistor_nf=transistor_nf,
                    transistor_compression=transistor_compression, residues=residues)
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

    def model_noise(name):
        write()
        bench.model("model_noise", name)
        return read_columns(directory / name / "noise.dat", NOISE_COLUMNS)

    quiet = model_noise("model_noise_0")
    parameters["drain_noise"] = NOISE_PROBE
    probe = model_noise("model_noise_1")
    at = point_at(quiet[0], CENTER)
    wanted = transistor_noise[1][at] ** 2 - quiet[1][at] ** 2
    step = probe[1][at] ** 2 - quiet[1][at] ** 2
    if not wanted > 0 or not step > 0:
        raise MeasureError("the model without M1's noise is already as noisy as the transistors")
    parameters["drain_noise"] = NOISE_PROBE * wanted / step
    model_nf = noise_figures(*model_noise("model_noise"))["nf_db"]

    # The clip search takes its small-signal gain at no clip; the compared two-tone runs after it.
    bench.model("model_twotone", "model_twotone_unclipped")
    reference_gain = twotone_of(directory / "model_twotone_unclipped")[0]["gain_db"]

    def model_compression(strength, name):
        parameters["clip_current"] = clip_current(strength)
        write()
        bench.model("model_compression", name, level)
        return reference_gain - compression_gain(directory / name)

    # CLIP
    # The compression grows with 1/clip^4, so bracket the transistors' figure by doubling it, then halve the bracket.
    if not transistor_compression > 0:
        raise MeasureError(f"the transistors compress {transistor_compression:.3g} dB at {COMPRESSION_LEVEL_DBM} dBm")
    runs = iter(range(1000))
    low, low_value = 0.0, model_compression(0.0, f"clip_{next(runs)}")
    if low_value >= transistor_compression:
        raise MeasureError(f"the model compresses {low_value:.3g} dB with no clip, the transistors {transistor_compression:.3g} dB")
    high = (4 * parameters["bias_current"]) ** -4
    for _ in range(CLIP_DOUBLINGS):
        high_value = model_compression(high, f"clip_{next(runs)}")
        if high_value >= transistor_compression:
            break
        low, low_value, high = high, high_value, 2 * high
    else:
        raise MeasureError(f"a clip of {clip_current(high) * 1e3:.3g} mA gives {high_value:.3g} dB of compression, the transistors {transistor_compression:.3g} dB")
    for _ in range(CLIP_HALVINGS):
        middle = (low + high) / 2
        value = model_compression(middle, f"clip_{next(runs)}")
        if value < transistor_compression:
            low, low_value = middle, value
        else:
            high, high_value = middle, value
        if high_value - low_value < CLIP_TOLERANCE_DB:
            break
    high = low + (transistor_compression - low_value) * (high - low) / (high_value - low_value)
    parameters["clip_current"] = clip_current(high)
    write()

    # COMPARED RUN
    bench.model("model_twotone", "model_twotone")
    model, model_stage = twotone_of(directory / "model_twotone")

    # P1DB
    def gain_at(power):
        name = f"p1db_{power:+.0f}"
        bench.model("model_compression", name, [("tone_amplitude", f"{tone_amplitude_for(power):.9g}")])
        return compression_gain(directory / name)

    p1db_dbm = p1db(*compression_sweep(gain_at, start=P1DB_START_DBM, past=0))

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
        "clip_current_ma": 1e3 * parameters["clip_current"],
        "p1db_dbm": p1db_dbm,
    }
    figures.update(measured["residues"])
    return figures


def run(bench):
    return model_runs(bench, *transistor_runs(bench))


def environment_bench():
    return Bench(Path.cwd(), run_directory(), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("SIGNOFF_CORNER"))


main = command("plait.model", lambda: print_figures(run(environment_bench()).items()))

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
