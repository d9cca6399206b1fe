import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from plait import measure
from plait.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
STEP = 10e-12
SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 50


# HELPERS
def write_wrdata(path, columns):
    names = []
    values = []
    for name, vector in columns:
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            values += [vector.real, vector.imag]
        else:
            names.append(name)
            values.append(vector)
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def two_tone(samples=20001, step=STEP, start=0.0, im3_low=50e-6, im3_high=25e-6):
    time = start + np.arange(samples) * step
    source = tone(time, 0.02, 910e6) + tone(time, 0.02, 915e6, 0.3)
    output = (
        0.3
        + tone(time, 0.05, 910e6, 1.0)
        + tone(time, 0.05, 915e6, 2.0)
        + tone(time, im3_low, 905e6, 0.5)
        + tone(time, im3_high, 920e6, 0.7)
        + tone(time, 0.01, 1825e6)
    )
    return time, source, output


def band_sweep(frequency, impedance, gain=4.0):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.broadcast_to(np.asarray(impedance, dtype=complex), frequency.shape)
    gain = np.broadcast_to(np.asarray(gain, dtype=float), frequency.shape)
    source = np.full(frequency.shape, 0.8 * np.exp(0.2j))
    port = source * impedance / (impedance + 50)
    output = gain * source / 2 * np.exp(0.4j)
    return frequency, source, port, output


def reflection_db(impedance):
    return 20 * math.log10(abs((impedance - 50) / (impedance + 50)))


def run(bench, directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = measure.main([bench])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


IN_BAND = np.arange(863, 929) * 1e6
WIDE = np.concatenate(([800e6], IN_BAND, [1000e6]))


# READER
def test_reader_complex_and_case(tmp_path):
    path = write_wrdata(
        tmp_path / "ac.dat",
        [("frequency", [1e6, 2e6]), ("S_1_1", np.array([0.5 - 0.1j, 0.25 + 0.3j])), ("i_port1", [1.0, 2.0])],
    )
    data = measure.read_wrdata(path, complex_names=("s_1_1",))
    assert np.allclose(data["s_1_1"], [0.5 - 0.1j, 0.25 + 0.3j])
    assert np.allclose(data["frequency"], [1e6, 2e6])
    assert not np.iscomplexobj(data["i_port1"])


def test_reader_single_row_needs_permission(tmp_path):
    path = tmp_path / "dc.dat"
    path.write_text(" index i_port1 i_port2\n 0.0 1e-9 -2e-9\n")
    with pytest.raises(MeasureError, match="at least 2"):
        measure.read_wrdata(path)
    assert measure.read_wrdata(path, min_rows=1)["i_port2"][0] == -2e-9


def test_reader_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize(
    "text, complex_names, message",
    [
        ("", (), "empty"),
        ("  \n\n", (), "empty"),
        (" time v(x)\n", (), "0 data rows"),
        (" time v(x)\n 0 1\n 1\n", (), "line 3 has 1 entries"),
        (" time v(x)\n 0 1\n 1 2 3\n", (), "line 3 has 3 entries"),
        (" time v(x)\n 0 1\n 1 abc\n", (), "not a number"),
        (" time v(x)\n 0 nan\n 1 2\n", (), "not finite"),
        (" time v(x)\n 0 1\n 1 -inf\n", (), "not finite"),
        (" 0 1\n 1 2\n 2 3\n", (), "wr_vecnames"),
        (" time v(x)\n 0 1\n\n 1 2\n", (), "line 3 has 0 entries"),
        (" f v(a) v(b) v(b)\n 0 1 2 3\n 1 1 2 3\n", ("v(a)", "v(b)"), "v\\(a\\) must fill two adjacent"),
        (" f v(a) v(b) v(a)\n 0 1 2 3\n 1 1 2 3\n", ("v(a)",), "v\\(a\\) must fill two adjacent"),
        (" f v(a) v(a)\n 0 1 2\n 1 1 2\n", ("v(b)",), "v\\(b\\) is missing"),
        (" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n", (), "time appears 2 times"),
    ],
)
def test_reader_refuses_garbled(tmp_path, text, complex_names, message):
    path = tmp_path / "bench.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, complex_names=complex_names)


def test_read_columns_names_missing(tmp_path):
    path = write_wrdata(tmp_path / "idle.dat", [("time", [0, 1]), ("i_vdd", [1, 2])])
    with pytest.raises(MeasureError, match="missing column i_iref"):
        measure.read_columns(path, ("i_vdd", "i_iref"))


# TWO TONE
GAIN_DB = 20 * math.log10(0.05 / 0.01)
INPUT_DBM = 10 * math.log10(0.01**2 / 100 / 1e-3)


def test_twotone_known_answer():
    figures = measure.twotone_figures(*two_tone(), 9, -12)
    assert INPUT_DBM == pytest.approx(-30, abs=1e-9)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(INPUT_DBM + 20 * math.log10(0.05 / 50e-6) / 2, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["im3_low_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(20 * math.log10(25e-6 / 0.05), abs=0.01)
    assert figures["mc_pass"] == 1


@pytest.mark.parametrize("im3_low, im3_high", [(50e-6, 25e-6), (25e-6, 50e-6)])
def test_twotone_reports_worse_side(im3_low, im3_high):
    figures = measure.twotone_figures(*two_tone(im3_low=im3_low, im3_high=im3_high), 9, -12)
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.01)


def test_twotone_drops_closing_sample_only():
    closed = measure.twotone_figures(*two_tone(samples=20001, start=50e-9), 9, -12)
    open_ended = measure.twotone_figures(*two_tone(samples=20000, start=50e-9), 9, -12)
    assert closed["iip3_dbm"] == pytest.approx(open_ended["iip3_dbm"], abs=1e-9)
    assert measure.periodic_window(two_tone(samples=20001)[0], 200e-9, 920e6) == 20000
    assert measure.periodic_window(two_tone(samples=20000)[0], 200e-9, 920e6) == 20000


@pytest.mark.parametrize("samples", [19950, 20002, 20050])
def test_twotone_partial_window_fails(samples):
    with pytest.raises(MeasureError, match="whole number"):
        measure.twotone_figures(*two_tone(samples=samples), 9, -12)


def test_twotone_nonuniform_grid_fails():
    time, source, output = two_tone()
    time[5000] += 1e-3 * STEP
    with pytest.raises(MeasureError, match="not uniform"):
        measure.twotone_figures(time, source, output, 9, -12)


def test_twotone_coarse_step_fails():
    with pytest.raises(MeasureError, match="too coarse"):
        measure.twotone_figures(*two_tone(samples=201, step=1e-9), 9, -12)


def test_twotone_zero_im3_fails(monkeypatch):
    amplitude = measure.tone_amplitude

    def silent_high_side(time, signal, frequency):
        return 0.0 if frequency == 920e6 else amplitude(time, signal, frequency)

    monkeypatch.setattr(measure, "tone_amplitude", silent_high_side)
    with pytest.raises(MeasureError, match="IM3"):
        measure.twotone_figures(*two_tone(), 9, -12)


@pytest.mark.parametrize(
    "gain_min_db, iip3_min_dbm, expected",
    [(9, -12, 1), (GAIN_DB + 0.1, -12, 0), (9, 0.1, 0), (GAIN_DB + 0.1, 0.1, 0), (13.9, -0.1, 1)],
)
def test_twotone_mismatch_pass(gain_min_db, iip3_min_dbm, expected):
    assert measure.twotone_figures(*two_tone(), gain_min_db, iip3_min_dbm)["mc_pass"] == expected


def test_mismatch_pass_bars_inclusive():
    assert measure.mismatch_pass(9.0, -12.0, 9.0, -12.0) == 1
    assert measure.mismatch_pass(8.99, -11.0, 9.0, -12.0) == 0
    assert measure.mismatch_pass(10.0, -12.01, 9.0, -12.0) == 0


def stage_nodes(time):
    outs = 1.2 + 0.2 * np.cos(2 * np.pi * 910e6 * time)
    drain = 0.35 + 0.01 * np.cos(2 * np.pi * 915e6 * time)
    rfout = 0.5 + 0.05 * np.cos(2 * np.pi * 915e6 * time)
    rfin = np.full(time.shape, 1.2e-3) + 0.01 * np.cos(2 * np.pi * 910e6 * time)
    return outs, drain, rfout, rfin


def twotone_columns(time, source, output):
    outs, drain, rfout, rfin = stage_nodes(time)
    return [
        ("time", time),
        ("v(src)", source),
        ("v(rfout)", output),
        ("v(xlna.outs)", outs),
        ("v(xlna.xstage.d1)", drain),
        ("v(rfin)", rfin),
    ]


def write_twotone(path, start=50e-9, drop=()):
    columns = twotone_columns(*two_tone(start=start))
    write_wrdata(path / "twotone.dat", [column for column in columns if column[0] not in drop])


def test_twotone_command(tmp_path, monkeypatch, capsys):
    write_twotone(tmp_path)
    monkeypatch.setenv("SIGNOFF_MC_GAIN_MIN_DB", "9")
    monkeypatch.setenv("SIGNOFF_MC_IIP3_MIN_DBM", "-12")
    code, out, err = run("twotone", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    figures = figures_of(out)
    assert list(figures) == [
        "gain_db",
        "iip3_dbm",
        "mc_pass",
        "im3_low_dbc",
        "im3_high_dbc",
        "stage_gain_db",
        "stage_iip3_dbm",
        "m2_vds_min_v",
        "m1_vds_mean_v",
        "rfout_min_v",
        "rfout_mean_v",
        "i1_ma",
    ]
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["mc_pass"] == 1
    assert figures["m2_vds_min_v"] == pytest.approx(1.2 - 0.2 - 0.35 - 0.01, abs=1e-3)


@pytest.mark.parametrize("column", ["v(xlna.outs)", "v(xlna.xstage.d1)", "v(rfin)"])
def test_twotone_command_missing_node_fails(tmp_path, monkeypatch, capsys, column):
    write_twotone(tmp_path, drop=(column,))
    monkeypatch.setenv("SIGNOFF_MC_GAIN_MIN_DB", "9")
    monkeypatch.setenv("SIGNOFF_MC_IIP3_MIN_DBM", "-12")
    code, out, err = run("twotone", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert column in err


# RESAMPLING
def uneven_two_tone(seed=3, longest=5e-12):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.02 * longest, longest, size=int(400e-9 / longest))
    time = 300e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 500e-9 + 1e-15]
    time[-1] = 500e-9
    source = tone(time, 0.02, 910e6) + tone(time, 0.02, 915e6, 0.3)
    output = (
        0.3
        + tone(time, 0.05, 910e6, 1.0)
        + tone(time, 0.05, 915e6, 2.0)
        + tone(time, 50e-6, 905e6, 0.5)
        + tone(time, 25e-6, 920e6, 0.7)
    )
    return time, source, output


def test_resample_uneven_points_known_answer():
    time, source, output = uneven_two_tone()
    grid, source_grid, output_grid = measure.resample(time, (source, output), 10e-12)
    assert grid.size == 20001
    assert np.allclose(np.diff(grid), 10e-12, rtol=1e-9, atol=0)
    exact = 0.3 + tone(grid, 0.05, 910e6, 1.0) + tone(grid, 0.05, 915e6, 2.0)
    exact += tone(grid, 50e-6, 905e6, 0.5) + tone(grid, 25e-6, 920e6, 0.7)
    assert np.max(np.abs(output_grid - exact)) < 2e-7
    figures = measure.twotone_figures(grid, source_grid, output_grid, 9, -12)
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(20 * math.log10(25e-6 / 0.05), abs=0.02)


def test_resample_beats_linear_interpolation():
    time, source, output = uneven_two_tone()
    grid = measure.resample(time, (output,), 10e-12)[0]
    exact = 0.3 + tone(grid, 0.05, 910e6, 1.0) + tone(grid, 0.05, 915e6, 2.0)
    exact += tone(grid, 50e-6, 905e6, 0.5) + tone(grid, 25e-6, 920e6, 0.7)
    cubic_error = np.max(np.abs(measure.resample(time, (output,), 10e-12)[1] - exact))
    linear_error = np.max(np.abs(np.interp(grid, time, output) - exact))
    # linear interpolation errs by a tenth of the 920 MHz product
    assert linear_error > 0.1 * 25e-6 > 10 * cubic_error


def test_resample_even_points_unchanged():
    time, source, output = two_tone()
    grid, source_grid, output_grid = measure.resample(time, (source, output), STEP)
    assert np.allclose(grid, time, rtol=0, atol=1e-18)
    assert np.allclose(output_grid, output, rtol=0, atol=1e-12)


def test_resample_repeated_time_point_keeps_last():
    time = np.array([0.0, 1.0, 2.0, 2.0, 3.0, 4.0]) * 1e-11
    signal = np.array([0.0, 1.0, 5.0, 2.0, 3.0, 4.0])
    grid, resampled = measure.resample(time, (signal,), 1e-11)
    assert np.allclose(resampled, [0.0, 1.0, 2.0, 3.0, 4.0])


@pytest.mark.parametrize(
    "time, message",
    [
        (np.array([0.0, 1.0, 3.0, 2.0, 4.0]) * 1e-11, "time falls at row 4"),
        (np.array([0.0, 1.0, 2.0]) * 1e-11, "3 distinct time points"),
        (np.array([0.0, 1.0, 1.0, 1.0, 2.0]) * 1e-11, "3 distinct time points"),
        (np.array([0.0, 1.0, 2.0, 3.0, 5.5]) * 1e-11, "2.5e-11 s apart"),
    ],
)
def test_resample_bad_time_fails(time, message):
    with pytest.raises(MeasureError, match=message):
        measure.resample(time, (np.ones(time.size),), 1e-11)


def test_twotone_command_uneven_points(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "twotone.dat", twotone_columns(*uneven_two_tone()))
    monkeypatch.setenv("SIGNOFF_MC_GAIN_MIN_DB", "9")
    monkeypatch.setenv("SIGNOFF_MC_IIP3_MIN_DBM", "-12")
    code, out, err = run("twotone", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figures_of(out)["iip3_dbm"] == pytest.approx(0.0, abs=0.01)


# HEADROOM
def test_headroom_known_answer():
    time = np.arange(20001) * STEP
    outs, drain, rfout, rfin = stage_nodes(time)
    figures = measure.headroom_figures(time, outs, drain, rfout, rfin)
    assert figures["m2_vds_min_v"] == pytest.approx(0.64, abs=1e-3)
    assert figures["m1_vds_mean_v"] == pytest.approx(0.35 - 1.2e-3, abs=1e-5)
    assert figures["rfout_min_v"] == pytest.approx(0.45, abs=1e-4)
    assert figures["rfout_mean_v"] == pytest.approx(0.5, abs=1e-5)
    # 1.2 mV across 1 ohm, 5174 ohm and the 50 ohm port
    assert figures["i1_ma"] == pytest.approx(1.2 * (1 + 1 / 5174 + 1 / 50), rel=1e-4)


def test_headroom_least_vds_is_at_the_trough():
    time = np.arange(20001) * STEP
    outs, drain, rfout, rfin = stage_nodes(time)
    dip = np.zeros(time.shape)
    dip[5000] = 0.3
    deeper = measure.headroom_figures(time, outs - dip, drain, rfout, rfin)
    swapped = measure.headroom_figures(time, drain, outs, rfout, rfin)
    # at 50 ns OUTS is at its trough (1.0 V) and the 915 MHz drain term is zero
    assert deeper["m2_vds_min_v"] == pytest.approx(1.0 - 0.3 - 0.35, abs=1e-6)
    assert swapped["m2_vds_min_v"] < -0.6


def test_headroom_negative_current_fails():
    time = np.arange(20001) * STEP
    outs, drain, rfout, rfin = stage_nodes(time)
    with pytest.raises(MeasureError, match="M1 current"):
        measure.headroom_figures(time, outs, drain, rfout, -rfin)


def test_headroom_partial_window_fails():
    time = np.arange(15001) * STEP
    outs, drain, rfout, rfin = stage_nodes(time)
    with pytest.raises(MeasureError, match="whole number"):
        measure.headroom_figures(time, outs, drain, rfout, rfin)


@pytest.mark.parametrize("value", [None, "", "nine"])
def test_twotone_bar_missing_or_garbled_fails(tmp_path, monkeypatch, capsys, value):
    write_twotone(tmp_path)
    monkeypatch.setenv("SIGNOFF_MC_GAIN_MIN_DB", "9")
    if value is None:
        monkeypatch.delenv("SIGNOFF_MC_IIP3_MIN_DBM", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_MC_IIP3_MIN_DBM", value)
    code, out, err = run("twotone", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert "SIGNOFF_MC_IIP3_MIN_DBM" in err


# FUNCTION
def test_function_known_gain():
    time = np.arange(20001) * STEP
    source = tone(time, 0.02, 915e6, 0.4)
    output = 0.9 + tone(time, 0.063, 915e6, 2.1) + tone(time, 0.004, 1830e6)
    figures = measure.function_figures(time, source, output)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.063 / 0.01), abs=0.01)


def test_function_dead_output_fails():
    time = np.arange(20001) * STEP
    with pytest.raises(MeasureError, match="output tone"):
        measure.function_figures(time, tone(time, 0.02, 915e6), np.zeros(time.shape))


# AC
def test_ac_known_reflection_and_gain():
    figures = measure.ac_figures(*band_sweep(WIDE, 60 + 5j, gain=4.0))
    assert figures["s11_db"] == pytest.approx(reflection_db(60 + 5j), abs=0.01)
    assert figures["s11_db"] == pytest.approx(-19.867, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)


@pytest.mark.parametrize("edge", [863e6, 928e6])
def test_ac_worst_reflection_at_either_edge(edge):
    impedance = np.where(WIDE == edge, 80.0, 55.0)
    impedance = np.where((WIDE < 863e6) | (WIDE > 928e6), 200.0, impedance)
    figures = measure.ac_figures(*band_sweep(WIDE, impedance))
    assert figures["s11_db"] == pytest.approx(reflection_db(80.0), abs=0.01)


def test_ac_gain_at_center_and_band_minimum():
    gain = np.interp(WIDE, [800e6, 863e6, 928e6, 1000e6], [1.0, 3.0, 5.0, 7.0])
    figures = measure.ac_figures(*band_sweep(WIDE, 60.0, gain=gain))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0 + 2.0 * 52 / 65), abs=0.01)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)


@pytest.mark.parametrize(
    "frequency, message",
    [
        (np.arange(864, 929) * 1e6, "863"),
        (np.arange(863, 928) * 1e6, "928"),
        (IN_BAND[::-1], "increase"),
        (np.arange(863, 929, 5) * 1e6, "915"),
        (np.array([800e6, 863e6, 1000e6]), "1 points"),
    ],
)
def test_ac_bad_sweep_fails(frequency, message):
    with pytest.raises(MeasureError, match=message):
        measure.ac_figures(*band_sweep(frequency, 60.0))


def test_ac_command(tmp_path, monkeypatch, capsys):
    frequency, source, port, output = band_sweep(WIDE, 60 + 5j, gain=4.0)
    write_wrdata(
        tmp_path / "ac.dat",
        [("frequency", frequency), ("v(src)", source), ("v(rfin)", port), ("v(rfout)", output)],
    )
    code, out, err = run("ac", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    figures = figures_of(out)
    assert figures["s11_db"] == pytest.approx(reflection_db(60 + 5j), abs=0.01)
    assert figures["gain_db"] == pytest.approx(12.0412, abs=0.01)


def test_ac_command_complex_written_once_fails(tmp_path, monkeypatch, capsys):
    frequency, source, port, output = band_sweep(WIDE, 60.0)
    write_wrdata(
        tmp_path / "ac.dat",
        [("frequency", frequency), ("v(src)", source), ("v(rfin)", port.real), ("v(rfout)", output)],
    )
    code, out, err = run("ac", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert "v(rfin)" in err


# GAIN STEP
def write_ac(path, impedance, gain):
    frequency, source, port, output = band_sweep(WIDE, impedance, gain=gain)
    write_wrdata(path, [("frequency", frequency), ("v(src)", source), ("v(rfin)", port), ("v(rfout)", output)])


def test_gain_step_known_answer(tmp_path, monkeypatch, capsys):
    write_ac(tmp_path / "ac_full.dat", 50.0, 6.0)
    write_ac(tmp_path / "ac_low.dat", 60 + 5j, 3.0)
    code, out, err = run("ac_low", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    figures = figures_of(out)
    assert figures["gain_step_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert figures["s11_low_db"] == pytest.approx(reflection_db(60 + 5j), abs=0.01)


def test_gain_step_swapped_modes_give_negative_step(tmp_path, monkeypatch, capsys):
    write_ac(tmp_path / "ac_full.dat", 50.0, 3.0)
    write_ac(tmp_path / "ac_low.dat", 50.0, 6.0)
    code, out, err = run("ac_low", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figures_of(out)["gain_step_db"] == pytest.approx(-20 * math.log10(2.0), abs=0.01)


@pytest.mark.parametrize("missing", ["ac_full.dat", "ac_low.dat"])
def test_gain_step_missing_mode_fails(tmp_path, monkeypatch, capsys, missing):
    for name in ("ac_full.dat", "ac_low.dat"):
        if name != missing:
            write_ac(tmp_path / name, 50.0, 4.0)
    code, out, err = run("ac_low", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert missing in err


# NOISE
FREQUENCY_NOISE = np.array([900e6, 915e6, 930e6])


def test_noise_source_alone_is_3db():
    inoise = np.array([1e-9, math.sqrt(SOURCE_NOISE), 1e-9])
    assert measure.noise_figures(FREQUENCY_NOISE, inoise)["nf_db"] == pytest.approx(3.0103, abs=1e-4)


def test_noise_doubled_density():
    inoise = np.array([1e-9, math.sqrt(2 * SOURCE_NOISE), 1e-9])
    assert measure.noise_figures(FREQUENCY_NOISE, inoise)["nf_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)


def test_noise_band_grid_reads_915_mhz():
    frequency = np.linspace(863e6, 928e6, 66)
    factor = 1 + (frequency - 863e6) / 65e6
    inoise = np.sqrt((factor - 1) * SOURCE_NOISE)
    assert measure.noise_figures(frequency, inoise)["nf_db"] == pytest.approx(10 * math.log10(1 + 52 / 65), abs=1e-6)


def test_noise_without_center_fails():
    with pytest.raises(MeasureError, match="915"):
        measure.noise_figures([900e6, 914.99e6, 930e6], [1e-9, 1e-9, 1e-9])


# STABILITY
def test_mu_bilateral_real():
    assert measure.edwards_sinsky_mu(0.5, 3.0, 0.05, 0.4) == pytest.approx(0.75 / 0.525, rel=1e-9)


def test_mu_bilateral_complex_uses_conjugate():
    expected = 0.75 / (0.15 + math.sqrt(0.3**2 + 0.075**2))
    assert measure.edwards_sinsky_mu(0.5j, 3.0, 0.05, 0.4) == pytest.approx(expected, rel=1e-9)


def test_mu_unstable_input():
    mu = measure.edwards_sinsky_mu(1.2, 3.0, 0.05, 0.4)
    assert mu == pytest.approx(-0.44 / 0.154, rel=1e-9)
    assert mu < 1


def stability_sweep():
    frequency = np.logspace(7, 11, 41)
    s11 = np.full(frequency.shape, 0.3 + 0j)
    s11[frequency == frequency[20]] = 0.5
    s11[0] = 1.2
    constant = np.ones(frequency.shape, dtype=complex)
    return frequency, s11, 3.0 * constant, 0.05 * constant, 0.4 * constant


def test_stability_least_mu_in_band():
    assert measure.stability_figures(*stability_sweep())["mu_min"] == pytest.approx(0.75 / 0.525, rel=1e-6)


def test_stability_matched_unilateral_fails():
    frequency = np.logspace(8, 10, 21)
    zero = np.zeros(frequency.shape, dtype=complex)
    assert np.all(np.isinf(measure.edwards_sinsky_mu(zero, zero + 3, zero, zero)))
    with pytest.raises(MeasureError, match="finite"):
        measure.stability_figures(frequency, zero, zero + 3, zero, zero)


def test_stability_too_few_points_fails():
    frequency, s11, s21, s12, s22 = stability_sweep()
    keep = (frequency < 1e8) | (frequency > 2.1e9)
    with pytest.raises(MeasureError, match="need 10"):
        measure.stability_figures(frequency[keep], s11[keep], s21[keep], s12[keep], s22[keep])


def test_port_dc_limit():
    figures = measure.port_dc_figures([0.2e-6], [-0.5e-6])
    assert figures == pytest.approx({"port1_dc_ua": 0.2, "port2_dc_ua": -0.5})
    measure.check_port_dc(figures)
    for current in (1.5e-6, -1.5e-6):
        with pytest.raises(MeasureError, match="exceeds"):
            measure.check_port_dc(measure.port_dc_figures([0.0], [current]))


def write_stability(directory, port2_current, names=("S_1_1", "S_2_1", "S_1_2", "S_2_2")):
    frequency, *parameters = stability_sweep()
    write_wrdata(directory / "stability.dat", [("frequency", frequency)] + list(zip(names, parameters)))
    currents = [("index", [0.0]), ("i_port1", [3e-9]), ("i_port2", [port2_current])]
    write_wrdata(directory / "stability_dc.dat", currents)


def test_stability_command(tmp_path, monkeypatch, capsys):
    write_stability(tmp_path, -4e-9, names=("s_1_1", "S_2_1", "s_1_2", "S_2_2"))
    code, out, err = run("stability", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    figures = figures_of(out)
    assert figures["port1_dc_ua"] == pytest.approx(0.003)
    assert figures["port2_dc_ua"] == pytest.approx(-0.004)
    assert figures["mu_min"] == pytest.approx(1.42857, abs=1e-5)


def test_stability_command_port_dc_fails(tmp_path, monkeypatch, capsys):
    write_stability(tmp_path, 2e-6)
    code, out, err = run("stability", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "mu_min" not in out
    assert figures_of(out)["port2_dc_ua"] == pytest.approx(2.0)
    assert "port2_dc_ua" in err


# IDLE
def test_idle_known_current():
    ripple = 1e-5 * np.sin(np.linspace(0, 2 * np.pi, 101))
    assert measure.idle_figures(-5e-3 + ripple, np.full(101, -1e-4))["idd_ma"] == pytest.approx(5.1, abs=1e-3)
    assert measure.idle_figures(np.full(3, -5e-3), np.full(3, 1e-4))["idd_ma"] == pytest.approx(4.9, abs=1e-9)


def test_idle_reversed_current_fails():
    with pytest.raises(MeasureError, match="positive"):
        measure.idle_figures(np.full(3, 5e-3), np.full(3, -1e-4))


# COMMAND LINE
def test_command_line_module(tmp_path):
    currents = [("time", [0.0, 1e-9]), ("i_vdd", [-5e-3, -5e-3]), ("i_iref", [-1e-4, -1e-4])]
    write_wrdata(tmp_path / "idle.dat", currents)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "plait.measure", "idle"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout == "idd_ma = 5.1\n"


def test_command_line_missing_file(tmp_path, monkeypatch, capsys):
    code, out, err = run("noise", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert "noise.dat: file not found" in err


def test_command_line_refuses_unknown_bench(capsys):
    assert measure.main(["model"]) == 2
    assert "usage" in capsys.readouterr().err


def test_command_line_needs_run_directory(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["idle"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
