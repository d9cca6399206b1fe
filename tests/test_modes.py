import math

import numpy as np
import pytest

from plait import modes
from plait.measure import MeasureError

STEP = 20e-12
VDD = 1.8
SOURCE = 0.02
GAIN_ON_DB = 16.0
GAIN_LOW_DB = 10.0
EDGES = (40e-9, 240e-9, 640e-9, 1040e-9)
STOP = 1440e-9


def amplitude(gain_db):
    return SOURCE / 2 * 10 ** (gain_db / 20)


def pin(time, fall, rise):
    return np.interp(time, [0, fall, fall + 1e-9, rise, rise + 1e-9, STOP], [VDD, VDD, 0, 0, VDD, VDD])


def sequence(gain_low_db=GAIN_LOW_DB, turnon_delay=100e-9, off_tau=20e-9):
    off, on, low, high = EDGES
    time = np.arange(0, STOP + STEP / 2, STEP)
    envelope = np.full(time.size, amplitude(GAIN_ON_DB))
    envelope[(time >= off) & (time < on + turnon_delay)] = 0
    envelope[(time >= low + 50e-9) & (time < high + 30e-9)] = amplitude(gain_low_db)
    source = SOURCE * np.sin(2 * np.pi * modes.TONE * time)
    output = 0.5 + envelope * np.sin(2 * np.pi * modes.TONE * time + 0.3)
    current = np.where(time < off, 6e-3, 6e-3 * np.exp(-(time - off) / off_tau))
    current[time >= on] = 6e-3
    current_iref = np.where((time < off) | (time >= on), 100e-6, 0.0)
    return time, source, output, pin(time, off, on), pin(time, low, high), -current, current_iref


# SLEEP
def test_sleep_adds_both_currents():
    figures = modes.sleep_figures([-0.2e-6, -0.4e-6], [0.5e-6, 0.7e-6], [1.5, 1.6])
    assert figures["sleep_ua"] == pytest.approx(0.9)
    assert figures["sleep_vdd_ua"] == pytest.approx(0.3)
    assert figures["sleep_iref_ua"] == pytest.approx(0.6)
    assert figures["rfout_sleep_v"] == pytest.approx(1.55)


def test_sleep_counts_a_current_taken_back_by_its_size():
    assert modes.sleep_figures([0.3e-6], [0.6e-6], [1.5])["sleep_ua"] == pytest.approx(0.9)
    assert modes.sleep_figures([-0.3e-6], [-0.6e-6], [1.5])["sleep_ua"] == pytest.approx(0.9)


def test_sleep_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        list(modes._sleep(tmp_path))
    (tmp_path / "sleep.dat").write_text("time i_vdd i_iref v(rfout)\n0 1e-9 oops 1.5\n1e-9 1e-9 1e-9 1.5\n")
    with pytest.raises(MeasureError):
        list(modes._sleep(tmp_path))
    (tmp_path / "sleep.dat").write_text("time i_vdd i_iref\n0 1e-9 1e-9\n1e-9 1e-9 1e-9\n")
    with pytest.raises(MeasureError):
        list(modes._sleep(tmp_path))


# WINDOWS
def test_window_gain_known_answer_with_a_drifting_bias():
    time = np.arange(0, 200e-9, STEP)
    source = SOURCE * np.sin(2 * np.pi * modes.TONE * time)
    output = 0.4 + 2e6 * time + amplitude(20.0) * np.cos(2 * np.pi * modes.TONE * time)
    gains = modes.window_gains(time, source, output, 0.0, 200e-9)
    assert len(gains) == 10
    assert gains == pytest.approx(np.full(10, 20.0), abs=0.05)


def test_window_gain_needs_two_windows():
    time = np.arange(0, 30e-9, STEP)
    with pytest.raises(MeasureError):
        modes.window_gains(time, np.sin(time), np.sin(time), 0.0, 30e-9)


def test_settling_time_reads_the_last_window_outside_the_band():
    window = modes.WINDOW
    assert modes.settling_time([-30.0, 10.0, 15.8, 16.0, 16.0], 16.0) == pytest.approx(3 * window)
    assert modes.settling_time([16.0, 16.0, 16.0], 16.0) == pytest.approx(window)
    # an overshoot after a window in the band counts, in either order of the two misses
    assert modes.settling_time([15.0, 16.0, 16.7, 16.1, 16.0], 16.0) == pytest.approx(4 * window)
    assert modes.settling_time([17.0, 16.0, 15.3, 16.1, 16.0], 16.0) == pytest.approx(4 * window)


def test_settled_gain_must_have_stopped_moving():
    assert modes.settled_gain(np.array([10.0, 16.0, 16.05])) == pytest.approx(16.05)
    with pytest.raises(MeasureError):
        modes.settled_gain(np.array([10.0, 15.6, 16.0]))


# EDGES AND TURN-OFF
def test_edges_in_order():
    time, _, _, enable, gain, _, _ = sequence()
    edges = modes.mode_edges(time, enable, gain)
    assert edges == pytest.approx([edge + 0.5e-9 for edge in EDGES], abs=STEP)


def test_edges_out_of_order_or_missing_fail():
    time, _, _, enable, gain, _, _ = sequence()
    with pytest.raises(MeasureError):
        modes.mode_edges(time, gain, enable)
    with pytest.raises(MeasureError):
        modes.mode_edges(time, np.full(time.size, VDD), gain)
    with pytest.raises(MeasureError):
        modes.mode_edges(time, VDD - enable, gain)


def test_turnoff_known_answer():
    time = np.arange(0, 400e-9, STEP)
    current = 6000 * np.exp(-time / 20e-9)
    expected = 20e-9 * math.log(600)
    assert modes.turnoff_time(time, current, 0.0, 400e-9) == pytest.approx(expected, abs=2 * STEP)


def test_turnoff_still_on_at_the_end_fails():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(MeasureError):
        modes.turnoff_time(time, np.full(time.size, 50.0), 0.0, 100e-9)


# WHOLE SEQUENCE
def test_mode_known_answer():
    figures = dict(modes.mode_figures(*sequence()))
    window = modes.WINDOW
    assert figures["gain_on_db"] == pytest.approx(GAIN_ON_DB, abs=0.01)
    assert figures["gain_turnon_db"] == pytest.approx(GAIN_ON_DB, abs=0.01)
    # the decay starts at the edge, half a nanosecond before the pin crosses half the supply
    assert figures["turnoff_ns"] == pytest.approx(1e9 * 20e-9 * math.log(600) - 0.5, abs=0.1)
    assert figures["off_current_ua"] < 10
    # the tone returns 100 ns after EN, inside the sixth window
    assert figures["turnon_ns"] == pytest.approx(1e9 * 7 * window, abs=0.01)
    assert figures["gain_step_db"] == pytest.approx(GAIN_ON_DB - GAIN_LOW_DB, abs=0.01)
    assert figures["gain_fall_settle_ns"] == pytest.approx(1e9 * 4 * window, abs=0.01)
    assert figures["gain_rise_settle_ns"] == pytest.approx(1e9 * 3 * window, abs=0.01)


def test_mode_without_a_gain_step_fails():
    with pytest.raises(MeasureError):
        dict(modes.mode_figures(*sequence(gain_low_db=GAIN_ON_DB)))


def test_mode_not_settled_at_the_end_fails():
    with pytest.raises(MeasureError):
        dict(modes.mode_figures(*sequence(turnon_delay=395e-9)))


def test_mode_still_drawing_current_fails():
    with pytest.raises(MeasureError):
        dict(modes.mode_figures(*sequence(off_tau=200e-9)))


def test_mode_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        list(modes._mode(tmp_path))
    names = list(dict.fromkeys(modes.MODE_COLUMNS + modes.GATE_COLUMNS))
    row = " ".join(["1.0"] * len(names))
    (tmp_path / "mode.dat").write_text(" ".join(names) + "\n" + row.replace("1.0", "nan", 1) + "\n" + row + "\n")
    with pytest.raises(MeasureError):
        list(modes._mode(tmp_path))
    short = [name for name in names if name != "v(xlna.xfollower.fg)"]
    (tmp_path / "mode.dat").write_text(" ".join(short) + "\n" + " ".join(["1.0"] * len(short)) + "\n" + " ".join(["1.0"] * len(short)) + "\n")
    with pytest.raises(MeasureError):
        list(modes._mode(tmp_path))


# GATE VOLTAGES
def gate_columns(size=200):
    """Working levels at 1.8 V."""
    levels = {
        "vdd": VDD, "rfin": 0.0, "rfout": 0.5, "gain": VDD, "en": VDD, "xlna.outs": 1.1, "xlna.irep": 0.75,
        "xlna.vcas": 1.2, "xlna.vbf": 0.7, "xlna.vfg": 1.1, "xlna.xstage.vg": 0.75, "xlna.xstage.d1": 0.35,
        "xlna.xstage.n34": 0.3, "xlna.xstage.sw": 1.4, "xlna.xfollower.fg": 1.1, "xlna.xbias.pt": 1.0,
        "xlna.xbias.enb": 0.0, "xlna.xbias.pf": 1.0, "xlna.xbias.pv": 1.2, "xlna.xbias.vcasr": 1.2,
        "xlna.xbias.ncr": 0.5, "xlna.xbias.vfgr": 1.1, "xlna.xbias.nfr": 0.5, "xlna.xbias.nfs": 0.0,
        "xlna.xbias.vbfr": 0.7,
    }
    columns = {f"v({node})": np.full(size, level) for node, level in levels.items()}
    return {name: columns[name] for name in modes.GATE_COLUMNS}


def test_gate_columns_cover_every_terminal():
    assert "v(xlna.xfollower.fg)" in modes.GATE_COLUMNS and "v(vdd)" in modes.GATE_COLUMNS
    assert not any(name == "v(None)" for name in modes.GATE_COLUMNS)


def test_gate_voltages_known_answer():
    columns = gate_columns()
    figures = modes.gate_figures(columns)
    # M4's gate against its source and M5's against its drain
    assert figures["gate_stage_v"] == pytest.approx(0.9)
    assert figures["gate_follower_v"] == pytest.approx(0.7)
    assert figures["gate_signal_v"] == pytest.approx(0.9)
    columns["v(xlna.xfollower.fg)"][120] = -0.72
    figures = modes.gate_figures(columns)
    # M5's gate 0.72 V below VSS with its drain at VDD
    assert figures["gate_follower_v"] == pytest.approx(2.52)
    assert figures["gate_signal_v"] == pytest.approx(2.52)
    assert figures["gate_stage_v"] == pytest.approx(0.9)


def test_gate_voltages_read_the_source_side_too():
    columns = gate_columns()
    columns["v(rfout)"][30] = 1.7
    columns["v(xlna.xfollower.fg)"][30] = -0.1
    assert modes.gate_figures(columns)["gate_follower_v"] == pytest.approx(1.9)


def test_gate_voltages_take_the_worst_in_either_order():
    for first, second in ((2.3, 2.1), (2.1, 2.3)):
        columns = gate_columns()
        columns["v(xlna.xfollower.fg)"][50] = VDD - first
        columns["v(xlna.xstage.sw)"][150] = VDD - second
        figures = modes.gate_figures(columns)
        assert figures["gate_follower_v"] == pytest.approx(first)
        assert figures["gate_stage_v"] == pytest.approx(second)
        assert figures["gate_signal_v"] == pytest.approx(max(first, second))


def test_gate_voltages_keep_the_bias_out_of_the_signal_path():
    columns = gate_columns()
    columns["v(xlna.xbias.pt)"][10] = VDD + 0.3
    columns["v(xlna.xbias.vcasr)"][10] = 0.0
    figures = modes.gate_figures(columns)
    assert figures["gate_bias_v"] == pytest.approx(VDD + 0.3)
    assert figures["gate_signal_v"] == pytest.approx(0.9)


def test_gate_voltages_are_read_to_ten_millivolts():
    columns = {name: values * 1.98 / VDD for name, values in gate_columns().items()}
    # a gate at VSS with its drain at VDD reads the supply
    columns["v(xlna.vcas)"][:] = 2e-6
    columns["v(xlna.outs)"][:] = 1.98 + 3e-3
    assert modes.gate_figures(columns)["gate_stage_v"] == pytest.approx(1.98)
    columns["v(xlna.outs)"][:] = 1.98 + 6e-3
    assert modes.gate_figures(columns)["gate_stage_v"] == pytest.approx(1.99)


def test_gate_voltages_need_every_terminal():
    columns = gate_columns()
    del columns["v(xlna.xfollower.fg)"]
    with pytest.raises(KeyError):
        modes.gate_figures(columns)
