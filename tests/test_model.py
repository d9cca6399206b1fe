import math

import numpy as np
import pytest

from plait import model
from plait.measure import MeasureError

OMEGA = 2 * math.pi * model.CENTER


# HELPERS
M1 = {(0, 0): 1.3e-3, (1, 0): 26e-3, (0, 1): 1.7e-3, (2, 0): 0.22, (1, 1): 0.026, (3, 0): 0.8, (2, 1): 0.12}
M2 = {(0, 0): 1.3e-3, (1, 0): 27e-3, (0, 1): 1.2e-3, (2, 0): 0.23, (1, 1): 0.017, (3, 0): 0.87, (2, 1): 0.09}


def polynomial(terms, x, y):
    return sum(value * x**m * y**n for (m, n), value in terms.items())


def stage_plane(control=-0.0013, drain=0.3, outs=1.08):
    v1, level = np.meshgrid(np.arange(-0.04, 0.0401, 0.004) + control, np.arange(-0.2, 0.2001, 0.02) + outs)
    v, o = v1.ravel() - control, level.ravel() - outs
    # Both devices carry one current, so solve M1 and M2 for D1 by Newton steps.
    d = np.zeros_like(v)
    for _ in range(60):
        miss = polynomial(M1, v, d) - polynomial(M2, -d, o - d)
        slope = (polynomial(M1, v, d + 1e-7) - polynomial(M2, -d - 1e-7, o - d - 1e-7) - miss) / 1e-7
        d -= miss / slope
    return v1.ravel(), polynomial(M1, v, d), drain + d, level.ravel()


def follower_plane(k=(5e-3, 40e-3, -8e-3, 0.05, 0.02, 0.01, -0.1), m=(5e-3, 2e-3, -0.01)):
    gate, rfout = np.meshgrid(np.arange(1.32, 1.62, 0.01), np.arange(0.44, 0.74, 0.01))
    gate, rfout = gate.ravel(), rfout.ravel()
    u, w = gate - rfout - 0.88, rfout - 0.59
    i5 = k[0] + k[1] * u + k[2] * w + k[3] * u * u + k[4] * u * w + k[5] * w * w + k[6] * u**3
    sink = m[0] + m[1] * w + m[2] * w * w
    return gate, rfout, i5, i5 - sink


# KNOWN ANSWERS
def test_input_stage_recovers_both_polynomials():
    stage = model.input_stage(stage_plane(), -0.0013, 0.3, 1.08)
    assert stage["control_voltage"] == pytest.approx(-0.0013, abs=1e-12)
    assert stage["bias_current"] == pytest.approx(1.3e-3, rel=1e-6)
    for name, key in (("g1", (1, 0)), ("a01", (0, 1)), ("g2", (2, 0)), ("a11", (1, 1)), ("g3", (3, 0)), ("a21", (2, 1))):
        assert stage[name] == pytest.approx(M1[key], rel=1e-4)
    for name, key in (("h1", (1, 0)), ("b01", (0, 1)), ("h2", (2, 0)), ("b11", (1, 1)), ("h3", (3, 0)), ("b21", (2, 1))):
        assert stage[name] == pytest.approx(M2[key], rel=1e-4)
    assert stage["a03"] == pytest.approx(0.0, abs=1e-6)


def test_follower_stage_separates_body_term_and_sink():
    follower = model.follower_stage(follower_plane(), 1.47, 0.59)
    assert follower["k10"] == pytest.approx(40e-3, rel=1e-6)
    assert follower["k01"] == pytest.approx(-8e-3, rel=1e-6)
    assert follower["k11"] == pytest.approx(0.02, rel=1e-6)
    assert follower["k30"] == pytest.approx(-0.1, rel=1e-6)
    assert follower["k03"] == pytest.approx(0.0, abs=1e-9)
    assert follower["follower_current"] == pytest.approx(5e-3, rel=1e-9)
    assert follower["sink_current"] == pytest.approx(5e-3, rel=1e-9)
    assert follower["m1"] == pytest.approx(2e-3, rel=1e-6)
    assert follower["m2"] == pytest.approx(-0.01, rel=1e-6)


def gate_nodes(frequency, outs, rfout, coupling=3.6e-12, source=100e-15, ground=120e-15, conductance=30e-6):
    omega = 2 * math.pi * frequency
    gate = (1j * omega * (coupling * outs + source * rfout)) / (1j * omega * (coupling + source + ground) + conductance)
    return outs, gate, rfout


def test_gate_network_recovers_the_bias_conductance():
    network = model.gate_network(3.6e-12, gate_nodes(5e6, 1.0, 0.8), gate_nodes(model.CENTER, 2.0 - 3.0j, 1.6 - 2.5j))
    assert network["gate_source_capacitance"] == pytest.approx(100e-15, rel=1e-6)
    assert network["gate_capacitance"] == pytest.approx(120e-15, rel=1e-6)
    assert network["bias_conductance"] == pytest.approx(30e-6, rel=1e-6)


def follower_nodes(delivered, coupling=3.6e-12, source=100e-15, ground=120e-15, conductance=30e-6, output=300e-15):
    """OUTS, the follower's gate and RFOUT for a current delivered into OUTS, with RL and the pole of 600 ohm and 400 fF."""
    port = 4e-3 + 5e-3j
    load = 1 / 600 + 1j * OMEGA * 400e-15
    matrix = np.array(
        [
            [load + 1j * OMEGA * coupling, -1j * OMEGA * coupling, 0],
            [-1j * OMEGA * coupling, 1j * OMEGA * (coupling + source + ground) + conductance, -1j * OMEGA * source],
            [0, -40e-3 - 1j * OMEGA * source, 40e-3 + 8e-3 + 2e-3 + port + 1j * OMEGA * (output + source)],
        ]
    )
    outs, gate, rfout = np.linalg.solve(matrix, [delivered, 0, 0])
    return outs, gate, rfout, port


def test_linear_parts_recover_the_capacitances():
    stage = {"g1": 26e-3, "h1": 27e-3, "a01": 0.0, "b01": 0.0}
    follower = {"k10": 40e-3, "k01": -8e-3, "m1": 2e-3}
    rfin = 0.44 + 0.0j
    drain = 26e-3 * rfin / (27e-3 + 1j * OMEGA * 1e-12)
    outs, gate, rfout, port = follower_nodes(27e-3 * drain)
    source_current = 26e-3 * rfin + 1j * OMEGA * 500e-15 * rfin + 0.002
    parts, _ = model.linear_parts(
        stage, follower, (rfin, source_current, 0.002, drain, outs, gate, rfout), port, gate_nodes(5e6, 1.0, 0.8), 3.6e-12
    )
    assert parts["input_capacitance"] == pytest.approx(500e-15, rel=1e-6)
    assert parts["drain_capacitance"] == pytest.approx(1e-12, rel=1e-6)
    assert parts["load_resistance"] == pytest.approx(600, rel=1e-6)
    assert parts["load_capacitance"] == pytest.approx(400e-15, rel=1e-6)
    assert parts["gate_source_capacitance"] == pytest.approx(100e-15, rel=1e-4)
    assert parts["output_capacitance"] == pytest.approx(300e-15, rel=1e-4)


def test_drain_feedback_enters_the_load():
    stage = {"g1": 26e-3, "h1": 27e-3, "a01": 1.7e-3, "b01": 1.2e-3}
    follower = {"k10": 40e-3, "k01": -8e-3, "m1": 2e-3}
    rfin = 0.44 + 0.0j
    # D1 and OUTS depend on each other through b01, so iterate the pair to a fixed point.
    outs = 3.0 - 2.0j
    for _ in range(200):
        drain = (26e-3 * rfin + 1.2e-3 * outs) / (27e-3 + 1.2e-3 + 1.7e-3 + 1j * OMEGA * 1e-12)
        outs, gate, rfout, port = follower_nodes((27e-3 + 1.2e-3) * drain - 1.2e-3 * outs)
    source_current = 26e-3 * rfin - 1.7e-3 * drain + 1j * OMEGA * 400e-15 * rfin
    parts, _ = model.linear_parts(
        stage, follower, (rfin, source_current, 0.0, drain, outs, gate, rfout), port, gate_nodes(5e6, 1.0, 0.8), 3.6e-12
    )
    assert parts["drain_capacitance"] == pytest.approx(1e-12, rel=1e-6)
    assert parts["input_capacitance"] == pytest.approx(400e-15, rel=1e-6)
    assert parts["load_resistance"] == pytest.approx(600, rel=1e-4)
    assert parts["load_capacitance"] == pytest.approx(400e-15, rel=1e-3)


def test_tone_amplitude_for_minus_30_dbm_is_20_mv():
    assert model.tone_amplitude_for(-30) == pytest.approx(0.02, rel=1e-9)


def test_deck_puts_corner_after_deck_defaults(tmp_path):
    deck = tmp_path / "bench.sp"
    (tmp_path / "part.inc").write_text("r1 a 0 1k\n")
    deck.write_text("* title\n.include part.inc\n.param vdd=1.8\n.control\nop\n.endc\n.end\n")
    text = model.deck_text(deck, "/h.spice", "/n.spice", [("level", "2")], ["/m.osdi"])
    lines = text.splitlines()
    assert lines.index(".param vdd=1.8") < lines.index(".include /h.spice") < lines.index(".control")
    assert "r1 a 0 1k" in lines
    assert lines[lines.index(".control") + 1] == "pre_osdi /m.osdi"


# GARBLED INPUTS
def test_sweep_too_short_fails():
    v1, current, drain, outs = stage_plane()
    with pytest.raises(MeasureError):
        model.input_stage((v1[:5], current[:5], drain[:5], outs[:5]), -0.0013, 0.3, 1.08)


def test_falling_current_fails():
    v1, current, drain, outs = stage_plane()
    with pytest.raises(MeasureError):
        model.input_stage((v1, -current, drain, outs), -0.0013, 0.3, 1.08)


def test_negative_capacitance_fails():
    stage = {"g1": 26e-3, "h1": 27e-3, "a01": 0.0, "b01": 0.0}
    follower = {"k10": 40e-3, "k01": -8e-3, "m1": 2e-3}
    ac = (0.44, 0.0114, 0.0, 0.44, 2.0 + 3.0j, 1.9 + 2.8j, 1.5 + 2.0j)
    with pytest.raises(MeasureError):
        model.linear_parts(stage, follower, ac, 0.0, gate_nodes(5e6, 1.0, 0.8), 3.6e-12)


def test_deck_without_control_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        model.deck_text(deck, "/h.spice", "/n.spice")


def test_missing_print_fails():
    with pytest.raises(MeasureError):
        model.printed("gate_op = 1.2\n", "rfout_op")


# CHARGE AT OUTS
def write_outs_charge(folder, capacitance):
    for index, level in enumerate(model.OUTS_CHARGE_LEVELS):
        current = -1.9e-3 - 1j * OMEGA * capacitance(level)
        folder.joinpath(f"outs_charge_{index}.dat").write_text(
            f" frequency i(vhold) i(vhold)\n {model.CENTER:.10e} {current.real:.10e} {current.imag:.10e}\n"
        )


def test_outs_charge_known_answer(tmp_path):
    write_outs_charge(tmp_path, lambda level: 350e-15 - 48e-15 * level + 25e-15 * level**2)
    found = model.outs_charge(tmp_path)
    assert found["outs_c1"] == pytest.approx(-48e-15, rel=1e-6)
    assert found["outs_c2"] == pytest.approx(25e-15, rel=1e-6)


def test_outs_charge_negative_capacitance_fails(tmp_path):
    write_outs_charge(tmp_path, lambda level: -1e-15)
    with pytest.raises(MeasureError, match="not positive"):
        model.outs_charge(tmp_path)


def test_outs_charge_missing_level_fails(tmp_path):
    write_outs_charge(tmp_path, lambda level: 350e-15)
    tmp_path.joinpath("outs_charge_3.dat").unlink()
    with pytest.raises(MeasureError):
        model.outs_charge(tmp_path)


# COMPARED RUN
class FakeBench:
    """Writes each model run's data from the parameter file, as the model would."""

    def __init__(self, directory):
        self.directory = directory
        self.twotone_clips = {}

    def parameter(self, name):
        return float((self.directory / "model_parameters.spice").read_text().split(f"{name}=")[1].split()[0])

    def write(self, name, file, columns):
        (self.directory / name).mkdir()
        table = np.column_stack([vector for _, vector in columns])
        np.savetxt(self.directory / name / file, table, fmt="% .10e", header=" ".join(n for n, _ in columns), comments=" ")

    def model(self, bench, name, parameters=()):
        time, clip = np.linspace(0, 200e-9, 12501), self.parameter("clip_current")
        tones = np.cos(2 * np.pi * 910e6 * time) + np.cos(2 * np.pi * 915e6 * time)
        if bench == "model_noise":
            density = np.full(3, np.sqrt(1e-18 + 1e3 * self.parameter("drain_noise")))
            self.write(name, "noise.dat", [("frequency", np.array([905e6, 915e6, 925e6])), ("inoise_spectrum", density)])
        elif bench == "model_twotone":
            self.twotone_clips[name] = clip
            # The clip's fifth order adds to the IM3.
            output = 10 ** (16.0 / 20) * 0.01 * tones + 50e-6 * (1 + 1e-3 / clip) * np.cos(2 * np.pi * 905e6 * time)
            self.write(name, "twotone.dat", [("time", time), ("v(src)", 0.02 * tones), ("v(rfout)", output), ("v(xlna.outs)", output)])
        else:
            amplitude = float(dict(parameters)["tone_amplitude"])
            drop_db = (1e-3 * amplitude / model.tone_amplitude_for(model.COMPRESSION_LEVEL_DBM) / clip) ** 4
            source = amplitude * np.cos(2 * np.pi * 915e6 * time)
            self.write(name, "compression.dat", [("time", time), ("v(src)", source), ("v(rfout)", 10 ** ((16.0 - drop_db) / 20) * source / 2)])


def test_compared_two_tone_runs_on_the_delivered_clip(tmp_path):
    names = model.CG_PARAMETERS + model.FOLLOWER_PARAMETERS
    parameters = dict.fromkeys(names, 1.0) | {"bias_current": 1.3e-3, "clip_current": model.NO_CLIP, "drain_noise": 0.0}
    transistor = {"iip3_dbm": 0.0, "gain_db": 16.0}
    measured = {
        "transistor": transistor,
        "transistor_stage": transistor,
        "transistor_noise": (np.array([905e6, 915e6, 925e6]), np.full(3, 2e-9)),
        "transistor_nf": 4.0,
        "transistor_compression": 0.45,
        "residues": {},
    }
    bench = FakeBench(tmp_path)
    figures = model.model_runs(bench, parameters, measured)
    delivered = bench.parameter("clip_current")
    assert figures["clip_current_ma"] == pytest.approx(1e3 * delivered)
    assert delivered == pytest.approx(1e-3 / 0.45**0.25, rel=0.02)
    assert bench.twotone_clips == {"model_twotone_unclipped": model.NO_CLIP, "model_twotone": delivered}
    # The compared IM3 carries the clip's share, 1 + 1e-3/clip over 1 + 1e-3 at no clip.
    assert figures["model_iip3_dbm"] < -0.5
