import math

import numpy as np
import pytest

from plait import slope
from plait.measure import MeasureError, spice_number

STEP = 10e-12
SAMPLES = 20001
LEVELS = ("20m", "6.3246m", "2m")
STARTS = ("300n", "700n")
FLOOR_LEVELS = ("632.46u", "200u")
FLOOR_DBC = -92.0
STAGE_FLOOR_OFFSET_DB = -20.0


# HELPERS
def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def products(time, amplitude, phase=0.0):
    return tone(time, amplitude, 905e6, phase) + tone(time, amplitude, 920e6, phase)


def write_run(folder, amplitude, start, order=3, im3_scale=1.0, floor_dbc=FLOOR_DBC):
    # Tones of 0.05 V at RFOUT and 0.07 V at OUTS for 20 mV per tone, IM3 of 50 and 7 uV there (-60 and -80 dBc).
    # The floor keeps its level in dBc and sits in quadrature with the IM3, so the two add in power.
    ratio = amplitude / 0.02
    time = start + np.arange(SAMPLES) * STEP
    source = tone(time, amplitude, 910e6) + tone(time, amplitude, 915e6, 0.3)
    rfout = 0.58 + ratio * (tone(time, 0.05, 910e6, 1.0) + tone(time, 0.05, 915e6, 2.0))
    rfout += im3_scale * products(time, 50e-6 * ratio**order)
    outs = 1.05 + ratio * (tone(time, 0.07, 910e6) + tone(time, 0.07, 915e6))
    outs += products(time, 7e-6 * ratio**order)
    if floor_dbc is not None:
        rfout += products(time, 0.05 * ratio * 10 ** (floor_dbc / 20), np.pi / 2)
        outs += products(time, 0.07 * ratio * 10 ** ((floor_dbc + STAGE_FLOOR_OFFSET_DB) / 20), np.pi / 2)
    columns = (time, source, rfout, outs, np.full(SAMPLES, 0.35), np.full(SAMPLES, 1.3e-3))
    names = ("time", "v(src)", "v(rfout)", "v(xlna.outs)", "v(xlna.xstage.d1)", "v(rfin)")
    folder.mkdir(parents=True)
    np.savetxt(folder / "twotone.dat", np.column_stack(columns), fmt="% .12e", header=" ".join(names), comments=" ")


def write_runs(folder, order=3, unsettled=None, levels=LEVELS, starts=STARTS, floor_dbc=FLOOR_DBC):
    for level in levels:
        for start in starts:
            scale = 1.3 if (level, start) == unsettled else 1.0
            name = f"tt_tone_amplitude_{level}_window_start_{start}"
            path = folder / "spec" / "twotone" / name
            write_run(path, spice_number(level), spice_number(start), order, scale, floor_dbc)
    return folder


def write_floor(folder, levels=FLOOR_LEVELS, floor_dbc=FLOOR_DBC):
    return write_runs(folder, levels=levels, starts=("700n",), floor_dbc=floor_dbc)


def analysis(folder, floor_folder):
    amplitudes, starts, points = slope.collect(folder)
    return slope.analyse(amplitudes, starts, points, slope.collect_floor(floor_folder))


# KNOWN ANSWER
def test_cubic_im3_known_answer(tmp_path):
    amplitudes, starts, points = slope.collect(write_runs(tmp_path / "run", floor_dbc=None))
    assert amplitudes == pytest.approx([0.02, 0.0063246, 0.002]) and starts == pytest.approx([3e-7, 7e-7])
    high = points[(amplitudes[0], starts[0])]
    assert high["macro_iip3_dbm"] == pytest.approx(0.0, abs=0.01)
    assert high["stage_iip3_dbm"] == pytest.approx(-30 + 20 * math.log10(0.07 / 7e-6) / 2, abs=0.01)
    assert high["macro_im3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert high["resampling_im3_dbc"] < -120


def test_floor_known_answer(tmp_path):
    result = analysis(write_runs(tmp_path / "run"), write_floor(tmp_path / "floor"))
    assert result["chosen"][0.02] == pytest.approx((7e-7, 3e-7))
    # -80 and -92 dBc add in power to -79.73 dBc at -40 dBm, and -100 and -92 dBc to -91.36 dBc at -50 dBm.
    assert [slope["macro"] for slope in result["slopes"]] == pytest.approx([2.973, 2.163], abs=0.005)
    assert result["third_order"] == 2
    assert result["small_signal"]["level_dbm"] == pytest.approx(-40.0, abs=1e-3)
    floor = result["floor"][min(result["floor"], key=lambda amplitude: abs(amplitude - 2e-4))]
    assert floor["macro_im3_dbc"] == pytest.approx(FLOOR_DBC, abs=0.01)
    assert floor["macro_third_order_dbc"] == pytest.approx(-79.73 - 60, abs=0.01)
    line, slope_db = slope.floor_line(result["floor"], "macro", -50.0)
    assert line == pytest.approx(FLOOR_DBC, abs=0.02) and slope_db == pytest.approx(1.0, abs=0.01)


def test_square_law_im3_fails(tmp_path):
    with pytest.raises(MeasureError, match="not 3 within 0.1, so no level reads the small-signal IIP3"):
        analysis(write_runs(tmp_path / "run", order=2), write_floor(tmp_path / "floor"))


def test_unsettled_first_pair_uses_later_start(tmp_path):
    starts = ("300n", "700n", "1100n")
    amplitudes, found, points = slope.collect(write_runs(tmp_path, unsettled=("2m", "300n"), starts=starts, floor_dbc=None))
    assert slope.settled_start(points, 0.002, found) == pytest.approx((1.1e-6, 7e-7))
    assert slope.settled_start(points, 0.02, found) == pytest.approx((7e-7, 3e-7))


# GARBLED INPUT
def test_no_settled_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="no two window starts at -50.0 dBm"):
        analysis(write_runs(tmp_path / "run", unsettled=("2m", "700n"), floor_dbc=None), write_floor(tmp_path / "floor"))


def test_floor_level_without_floor_fails(tmp_path):
    with pytest.raises(MeasureError, match="at -60.0 dBm lies only .* so that level does not show the floor"):
        analysis(write_runs(tmp_path / "run"), write_floor(tmp_path / "floor", floor_dbc=None))


def test_one_floor_level_fails(tmp_path):
    with pytest.raises(MeasureError, match="1 floor level"):
        slope.collect_floor(write_floor(tmp_path, levels=("200u",)))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no twotone run at tt"):
        slope.collect(tmp_path)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, levels=("20m",))
    write_run(tmp_path / "spec" / "twotone" / "tt_tone_amplitude_2m_window_start_300n", 0.002, 3e-7)
    with pytest.raises(MeasureError, match="no run for 0.002 V at 7e-07 s"):
        slope.collect(tmp_path)


def test_one_level_fails(tmp_path):
    with pytest.raises(MeasureError, match="1 tone level"):
        slope.collect(write_runs(tmp_path, levels=("20m",)))


def test_main_writes_section(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n<!-- slope:begin -->\n<!-- slope:end -->\n")
    arguments = [str(write_runs(tmp_path / "run")), str(write_floor(tmp_path / "floor")), str(sheet), "From `make slope` on abc1234."]
    assert slope.main(arguments) == 0
    text = sheet.read_text()
    assert "`make slope` on abc1234" in text
    assert "| -50.0 to -40.0 | 2.16 | 2.16 | the floor |" in text
    assert "| -30.0 | 700 to 900 ns |" in text and "| -70.0 | 700 to 900 ns | -112.0 | -92.0 |" in text
    assert "- -50 dBm reads the floor." in text and "- -40 dBm keeps a slope of 3" in text
    capsys.readouterr()


def test_main_garbled_data_fails(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("<!-- slope:begin -->\n<!-- slope:end -->\n")
    folder = write_runs(tmp_path / "run")
    path = folder / "spec" / "twotone" / "tt_tone_amplitude_2m_window_start_700n" / "twotone.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    assert slope.main([str(folder), str(write_floor(tmp_path / "floor")), str(sheet), "From `make slope` on abc."]) == 1
    assert "not a number" in capsys.readouterr().err
    assert sheet.read_text() == "<!-- slope:begin -->\n<!-- slope:end -->\n"


def test_main_missing_floor_fails(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("<!-- slope:begin -->\n<!-- slope:end -->\n")
    assert slope.main([str(write_runs(tmp_path / "run")), str(tmp_path / "floor"), str(sheet), "From `make slope` on abc."]) == 1
    assert "no twotone run at tt" in capsys.readouterr().err
