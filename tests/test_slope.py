import math

import numpy as np
import pytest

from plait import slope
from plait.measure import MeasureError

STEP = 10e-12
SAMPLES = 20001
LEVELS = ("20m", "2m")
STARTS = ("300n", "700n")


# HELPERS
def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def write_run(folder, amplitude, start, order=3, im3_scale=1.0):
    # Tones of 0.05 V at RFOUT and 0.07 V at OUTS for 20 mV per tone, IM3 of 50 and 7 uV there.
    ratio = amplitude / 0.02
    time = start + np.arange(SAMPLES) * STEP
    source = tone(time, amplitude, 910e6) + tone(time, amplitude, 915e6, 0.3)
    rfout = 0.58 + ratio * (tone(time, 0.05, 910e6, 1.0) + tone(time, 0.05, 915e6, 2.0))
    rfout += im3_scale * 50e-6 * ratio**order * (tone(time, 1, 905e6, 0.5) + tone(time, 1, 920e6, 0.7))
    outs = 1.05 + ratio * (tone(time, 0.07, 910e6) + tone(time, 0.07, 915e6))
    outs += 7e-6 * ratio**order * (tone(time, 1, 905e6) + tone(time, 1, 920e6))
    columns = (time, source, rfout, outs, np.full(SAMPLES, 0.35), np.full(SAMPLES, 1.3e-3))
    names = ("time", "v(src)", "v(rfout)", "v(xlna.outs)", "v(xlna.xstage.d1)", "v(rfin)")
    folder.mkdir(parents=True)
    np.savetxt(folder / "twotone.dat", np.column_stack(columns), fmt="% .12e", header=" ".join(names), comments=" ")


def write_runs(folder, order=3, unsettled=None, levels=LEVELS, starts=STARTS):
    for level in levels:
        for start in starts:
            scale = 1.3 if (level, start) == unsettled else 1.0
            name = f"tt_tone_amplitude_{level}_window_start_{start}"
            write_run(folder / "twotone" / name, slope.spice_number(level), slope.spice_number(start), order, scale)
    return folder


# NAMES
@pytest.mark.parametrize("text, value", [("20m", 0.02), ("6.3246m", 6.3246e-3), ("300n", 3e-7), ("1.5", 1.5)])
def test_spice_number(text, value):
    assert slope.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "20mv", "m", "1,5", "3e"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(MeasureError, match="SPICE suffix"):
        slope.spice_number(text)


# KNOWN ANSWER
def test_cubic_im3_gives_slope_3(tmp_path):
    amplitudes, starts, points = slope.collect(write_runs(tmp_path))
    assert amplitudes == [0.02, 0.002] and starts == pytest.approx([3e-7, 7e-7])
    high = points[(amplitudes[0], starts[0])]
    assert high["macro_iip3_dbm"] == pytest.approx(0.0, abs=0.01)
    assert high["stage_iip3_dbm"] == pytest.approx(-30 + 20 * math.log10(0.07 / 7e-6) / 2, abs=0.01)
    assert high["floor_im3_dbc"] < -120
    lines, chosen = slope.tables(amplitudes, starts, points)
    assert chosen[0.02] == pytest.approx((7e-7, 3e-7))
    assert lines[-1] == "| -50.0 to -30.0 | 3.00 | 3.00 |"


def test_square_law_im3_gives_slope_2(tmp_path):
    lines, _ = slope.tables(*slope.collect(write_runs(tmp_path, order=2)))
    assert lines[-1] == "| -50.0 to -30.0 | 2.00 | 2.00 |"


def test_unsettled_first_pair_uses_later_start(tmp_path):
    starts = ("300n", "700n", "1100n")
    amplitudes, found, points = slope.collect(write_runs(tmp_path, unsettled=("2m", "300n"), starts=starts))
    assert slope.settled_start(points, 0.002, found) == pytest.approx((1.1e-6, 7e-7))
    assert slope.settled_start(points, 0.02, found) == pytest.approx((7e-7, 3e-7))


# GARBLED INPUT
def test_no_settled_window_fails(tmp_path):
    amplitudes, starts, points = slope.collect(write_runs(tmp_path, unsettled=("2m", "700n")))
    with pytest.raises(MeasureError, match="no two window starts at -50.0 dBm"):
        slope.tables(amplitudes, starts, points)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no twotone run at tt"):
        slope.collect(tmp_path)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, levels=("20m",))
    write_run(tmp_path / "twotone" / "tt_tone_amplitude_2m_window_start_300n", 0.002, 3e-7)
    with pytest.raises(MeasureError, match="no run for 0.002 V at 7e-07 s"):
        slope.collect(tmp_path)


def test_one_level_fails(tmp_path):
    with pytest.raises(MeasureError, match="1 tone level"):
        slope.collect(write_runs(tmp_path, levels=("20m",)))


def test_main_writes_section(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n<!-- slope:begin -->\n<!-- slope:end -->\n")
    assert slope.main([str(write_runs(tmp_path / "run")), str(sheet), "make slope", "abc1234"]) == 0
    text = sheet.read_text()
    assert "`make slope` on abc1234" in text and "| -50.0 to -30.0 | 3.00 | 3.00 |" in text
    assert "| -30.0 | 700 to 900 ns |" in text
    capsys.readouterr()


def test_main_garbled_data_fails(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("<!-- slope:begin -->\n<!-- slope:end -->\n")
    folder = write_runs(tmp_path / "run")
    path = folder / "twotone" / "tt_tone_amplitude_2m_window_start_700n" / "twotone.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    assert slope.main([str(folder), str(sheet), "make slope", "abc"]) == 1
    assert "not a number" in capsys.readouterr().err
    assert sheet.read_text() == "<!-- slope:begin -->\n<!-- slope:end -->\n"
