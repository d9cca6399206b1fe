import math

import numpy as np
import pytest

from plait import model
from plait.measure import MeasureError

OMEGA = 2 * math.pi * model.CENTER


# HELPERS
def m1_sweep(g=(1.3e-3, 26e-3, 0.22, 0.8), h=(27e-3, 0.23, 0.87)):
    v1 = np.arange(0.1, -0.3, -0.5e-3)
    current = sum(c * (v1 - 0.0013) ** n for n, c in enumerate(g))
    # D1 falls as M2 needs more gate-source voltage, so invert h by Newton steps.
    rise = np.zeros_like(current)
    for _ in range(50):
        rise -= (sum(c * rise ** (n + 1) for n, c in enumerate(h)) - (current - g[0])) / sum(
            (n + 1) * c * rise**n for n, c in enumerate(h)
        )
    return v1, current, 0.3 - rise


def follower_sweeps():
    vgs = np.arange(0.63, 1.13, 1e-3)
    gate_current = 5e-3 + 40e-3 * (vgs - 0.88) + 0.05 * (vgs - 0.88) ** 2 - 0.1 * (vgs - 0.88) ** 3
    rfout = np.arange(0.34, 0.84, 1e-3)
    follower = 5e-3 - 40e-3 * (rfout - 0.59) + 8e-3 * (rfout - 0.59)
    sink = 5e-3 + 2e-3 * (rfout - 0.59) - 0.01 * (rfout - 0.59) ** 2
    return (vgs, gate_current), (rfout, follower, follower - sink)


# KNOWN ANSWERS
def test_input_stage_recovers_both_polynomials():
    stage = model.input_stage(m1_sweep(), 0.0013)
    assert stage["control_voltage"] == pytest.approx(0.0013, abs=1e-9)
    assert stage["bias_current"] == pytest.approx(1.3e-3, rel=1e-6)
    assert stage["g1"] == pytest.approx(26e-3, rel=1e-4)
    assert stage["g2"] == pytest.approx(0.22, rel=1e-3)
    assert stage["g3"] == pytest.approx(0.8, rel=0.02)
    assert stage["h1"] == pytest.approx(27e-3, rel=1e-3)
    assert stage["h2"] == pytest.approx(0.23, rel=0.02)


def test_follower_stage_separates_body_term_and_sink():
    follower = model.follower_stage(*follower_sweeps(), 1.47, 0.59)
    assert follower["k1"] == pytest.approx(40e-3, rel=1e-3)
    assert follower["k2"] == pytest.approx(0.05, rel=0.01)
    assert follower["kb"] == pytest.approx(8e-3, rel=1e-3)
    assert follower["sink_current"] == pytest.approx(5e-3, rel=1e-6)
    assert follower["m1"] == pytest.approx(2e-3, rel=1e-3)
    assert follower["m2"] == pytest.approx(-0.01, rel=1e-3)


def test_linear_parts_recover_the_capacitances():
    stage = {"g1": 26e-3, "h1": 27e-3}
    follower = {"k1": 40e-3, "kb": 8e-3, "m1": 2e-3}
    rfin = 0.44 + 0.0j
    drain = 26e-3 * rfin / (27e-3 + 1j * OMEGA * 1e-12)
    load = 1 / (1 / 600 + 1j * OMEGA * 400e-15)
    outs = load * 27e-3 * drain
    gate = 0.95 * outs
    port = 4e-3 + 5e-3j
    rfout = gate * 40e-3 / (40e-3 - 8e-3 + 2e-3 + port + 1j * OMEGA * 300e-15)
    source_current = 26e-3 * rfin + 1j * OMEGA * 500e-15 * rfin + 0.002
    parts, _ = model.linear_parts(stage, follower, (rfin, source_current, 0.002, drain, outs, gate, rfout), port)
    assert parts["input_capacitance"] == pytest.approx(500e-15, rel=1e-6)
    assert parts["drain_capacitance"] == pytest.approx(1e-12, rel=1e-6)
    assert parts["load_resistance"] == pytest.approx(600, rel=1e-6)
    series = parts["gate_capacitance"] * 3.6e-12 / (parts["gate_capacitance"] + 3.6e-12)
    assert parts["load_capacitance"] + series == pytest.approx(400e-15, rel=1e-6)
    assert parts["output_capacitance"] == pytest.approx(300e-15, rel=1e-6)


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
    v1, current, drain = m1_sweep()
    with pytest.raises(MeasureError):
        model.input_stage((v1[:5], current[:5], drain[:5]), 0.5)


def test_falling_current_fails():
    v1, current, drain = m1_sweep()
    with pytest.raises(MeasureError):
        model.input_stage((v1, -current, drain), 0.0013)


def test_negative_capacitance_fails():
    stage = {"g1": 26e-3, "h1": 27e-3}
    follower = {"k1": 40e-3, "kb": 8e-3, "m1": 2e-3}
    ac = (0.44, 0.0114, 0.0, 0.44, 2.0 + 3.0j, 1.9 + 2.8j, 1.5 + 2.0j)
    with pytest.raises(MeasureError):
        model.linear_parts(stage, follower, ac, 0.0)


def test_deck_without_control_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        model.deck_text(deck, "/h.spice", "/n.spice")


def test_missing_print_fails():
    with pytest.raises(MeasureError):
        model.printed("gate_op = 1.2\n", "rfout_op")
