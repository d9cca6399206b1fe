import json
import math

import numpy as np
import pytest

from plait import longruns
from plait.measure import MeasureError

STEP = 10e-12


# HELPERS
def compressing(knee_dbm, gain_db=15.7):
    # The drop in dB grows with the input power, as a third-order term gives below the knee.
    return lambda level: gain_db - 10 ** ((level - knee_dbm) / 10)


def sweep(gain_at):
    calls = []

    def counted(level):
        calls.append(level)
        return gain_at(level)

    levels, gains = longruns.compression_sweep(counted)
    return levels, gains, calls


def quiet(levels):
    return [0.02] * len(levels)


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def two_tones(length, start=500e-9, products=None):
    time = start + np.arange(int(round(length / STEP)) + 1) * STEP
    source = tone(time, 0.02, 910e6) + tone(time, 0.02, 915e6, 0.3)
    output = 0.56 + tone(time, 0.06, 910e6, 1.0) + tone(time, 0.06, 915e6, 2.0)
    for frequency, amplitude in (products or {}).items():
        output += tone(time, amplitude, frequency, 0.4)
    return time, source, output


def datasheet(path):
    path.write_text(
        "# Sheet\n\n<!-- compression:begin -->\nold\n<!-- compression:end -->\n\n"
        "<!-- spectrum:begin -->\nold\n<!-- spectrum:end -->\n"
    )
    return path


# P1DB
def test_sweep_stops_three_steps_past_the_crossing():
    levels, gains, calls = sweep(compressing(-7.4))
    assert levels[0] == -45.0
    assert np.all(np.diff(levels) == 1.0)
    crossed = next(k for k, gain in enumerate(gains) if gains[0] - gain > 1.0)
    assert len(levels) == crossed + 4
    assert calls == levels


def test_p1db_interpolates_the_crossing():
    levels, gains, _ = sweep(compressing(-7.4))
    assert longruns.p1db(levels, gains) == pytest.approx(-7.4, abs=0.1)


def test_p1db_is_exact_on_a_straight_drop():
    levels = [-45.0, -44.0, -43.0, -42.0]
    gains = [15.0, 14.8, 14.2, 13.6]
    # The drop crosses 1 dB between -43 (0.8) and -42 (1.4).
    assert longruns.p1db(levels, gains) == pytest.approx(-43 + 0.2 / 0.6, abs=1e-12)


def test_p1db_references_the_first_level_through_expansion():
    levels = list(np.arange(-45.0, -35.0))
    gains = [15.0, 15.1, 15.3, 15.4, 15.2, 14.6, 14.2, 13.8, 13.0, 12.0]
    # The drop crosses 1 dB between -39 (0.8) and -38 (1.2).
    assert longruns.p1db(levels, gains) == pytest.approx(-38.5, abs=1e-12)


def test_no_crossing_by_ten_dbm_fails():
    levels, gains, calls = sweep(lambda level: 15.7 - 0.005 * (level + 45))
    assert levels[-1] == 10.0
    assert calls == levels
    with pytest.raises(MeasureError, match=r"no 1 dB compression by \+10 dBm, the gain fell 0.28 dB at \+10 dBm"):
        longruns.p1db(levels, gains)


def test_crossing_past_ten_dbm_fails():
    levels = list(np.arange(-45.0, 14.0))
    gains = [15.0] * (len(levels) - 2) + [14.5, 13.5]
    with pytest.raises(MeasureError, match="no 1 dB compression"):
        longruns.p1db(levels, gains)


def test_rise_after_the_least_gain():
    assert longruns.rise_after_least([15.6, 15.0, 14.4, 14.35, 14.46]) == pytest.approx(0.11, abs=1e-12)
    assert longruns.rise_after_least([15.6, 15.0, 14.4]) == 0.0


def test_p1db_needs_rising_levels():
    with pytest.raises(MeasureError, match="two levels"):
        longruns.p1db([-45.0], [15.0])
    with pytest.raises(MeasureError, match="two levels"):
        longruns.p1db([-45.0, -46.0], [15.0, 13.0])


# COMPRESSION TABLE
def test_compression_table_reads_back(tmp_path):
    levels, gains, _ = sweep(compressing(-7.4))
    figures = {"model_bench_p1db_dbm": -7.2, "p1db_dbm": longruns.p1db(levels, gains)}
    path = tmp_path / "compression.json"
    path.write_text(longruns.compression_text("tt", levels, gains, quiet(levels), figures))
    table = longruns.read_compression(path)
    assert table["corner"] == "tt"
    assert table["failed"] is None
    assert table["levels"] == levels
    assert table["gains"] == pytest.approx(gains, abs=1e-4)
    assert table["figures"]["p1db_dbm"] == pytest.approx(figures["p1db_dbm"], abs=1e-4)


def test_failed_compression_table_keeps_its_rows(tmp_path):
    levels, gains, _ = sweep(lambda level: 15.7)
    path = tmp_path / "compression.json"
    path.write_text(longruns.compression_text("ss_hot", levels, gains, quiet(levels), {}, "no 1 dB compression by +10 dBm"))
    table = longruns.read_compression(path)
    assert table["failed"] == "no 1 dB compression by +10 dBm"
    assert len(table["levels"]) == 56


@pytest.mark.parametrize(
    "text, message",
    [
        ('{"corner": "tt", "rows": [[-45, 15, 0.02], [-44, 14.9, 0.02]], "figures": {}, "failed": null}', "no p1db_dbm"),
        ('{"corner": "tt", "rows": [[-45, 15, 0.02], [-44, "fifteen", 0.02]], "figures": {"p1db_dbm": -44}, "failed": null}', "unread row 2"),
        ('{"rows": [[-45, 15, 0.02], [-44, 13, 0.02]], "figures": {"p1db_dbm": -44.5}, "failed": null}', "no corner"),
        ('{"corner": "tt", "rows": [[-45, 15, 0.02], [-44, 13, 0.02]], "figures": {"p1db_dbm": -44.0}, "failed": null}', "against -44.5000"),
        ('{"corner": "tt", "rows": [[-45, 15, 0.02], [-44, 13, 0.5]], "figures": {"p1db_dbm": -44.5}, "failed": null}', "not periodic"),
        ('{"corner": "tt", "rows": [[-45, 15]], "figures": {}, "failed": null}', "unread row 1"),
        ('{"corner": "tt", "rows": [[-45, NaN, 0.02]], "figures": {}, "failed": null}', "unread row 1"),
        ('corner tt\n-45 15 0.02\n', "unread table"),
    ],
)
def test_compression_table_faults(tmp_path, text, message):
    path = tmp_path / "compression.json"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        longruns.read_compression(path)


def test_periodic_check_names_the_levels():
    longruns.periodic_check([-45.0, -44.0], [0.02, 0.09])
    with pytest.raises(MeasureError, match=r"at -16, -15 dBm, up to 4.70 of the tone"):
        longruns.periodic_check([-17.0, -16.0, -15.0], [0.02, 4.6, 4.7])


def test_off_harmonics_of_a_clean_tone_with_drift_is_small():
    time = 300e-9 + np.arange(20001) * STEP
    output = 0.56 + tone(time, 0.3, 915e6) + tone(time, 0.03, 1830e6, 0.2) + 0.01 * (time - time[0]) / 200e-9
    assert longruns.off_harmonics(time, output) < 1e-3


def test_off_harmonics_finds_a_subharmonic():
    time = 300e-9 + np.arange(20001) * STEP
    output = 0.56 + tone(time, 0.3, 915e6) + tone(time, 0.09, 457.5e6, 0.2)
    assert longruns.off_harmonics(time, output) == pytest.approx(0.3, rel=0.05)


def test_off_harmonics_needs_whole_periods():
    time = 300e-9 + np.arange(20001) * STEP
    with pytest.raises(MeasureError, match="not a whole number"):
        longruns.off_harmonics(time, tone(time, 0.3, 912e6), frequency=912e6)


def test_failed_sweep_records_the_broken_levels(tmp_path):
    levels = [-17.0, -16.0, -15.0]
    path = tmp_path / "compression.json"
    path.write_text(longruns.compression_text("ss_cold", levels, [16.0, 15.9, 15.5], [0.02, 4.6, 4.7], {}, "RFOUT is not periodic"))
    table = longruns.read_compression(path)
    assert table["residues"] == [0.02, 4.6, 4.7]
    assert table["failed"] == "RFOUT is not periodic"


def test_missing_compression_table(tmp_path):
    with pytest.raises(MeasureError, match="no table"):
        longruns.read_compression(tmp_path / "compression.json")


# SPECTRUM
def test_spectrum_reads_each_product_in_the_long_window():
    products = {905e6: 60e-6, 920e6: 30e-6, 900e6: 0.6e-6, 925e6: 0.3e-6, 5e6: 6e-3, 1820e6: 60e-6, 1825e6: 1.2e-4, 1830e6: 6e-6}
    time, source, output = two_tones(2000e-9, products=products)
    rows, window = longruns.spectrum(time, source, output)
    assert window["length"] == pytest.approx(2000e-9, rel=1e-9)
    assert window["level_dbm"] == pytest.approx(-30.0, abs=1e-6)
    longruns.check_window(window, ("500n", "2000n"), "model")
    found = dict(zip([frequency for _, frequency in longruns.PRODUCTS], rows))
    assert found[910e6][0] == pytest.approx(0.06, rel=1e-6)
    assert found[915e6][1] == pytest.approx(0.0, abs=1e-4)
    for frequency, amplitude in products.items():
        assert found[frequency][1] == pytest.approx(20 * math.log10(amplitude / 0.06), abs=0.05)
    assert max(row[2] for row in rows if row[0] < 0.01) < -150


def test_spectrum_of_the_short_window():
    time, source, output = two_tones(200e-9, start=300e-9, products={905e6: 60e-6, 920e6: 60e-6})
    rows, window = longruns.spectrum(time, source, output)
    assert window["length"] == pytest.approx(200e-9, rel=1e-9)
    longruns.check_window(window, ("300n", "200n"), "transistor")
    assert rows[2][1] == pytest.approx(-60.0, abs=0.01)


def test_off_grid_bins_of_the_long_window():
    time, source, output = two_tones(2000e-9, products={905e6: 60e-6})
    output = output + tone(time, 600e-6, 457.5e6)
    rows, window = longruns.spectrum(time, source, output)
    assert window["off_grid_dbc"] == pytest.approx(-40.0, abs=0.05)
    rows, window = longruns.spectrum(*two_tones(200e-9, start=300e-9))
    assert window["off_grid_dbc"] == -math.inf


def test_spectrum_table_needs_the_off_grid_line(tmp_path):
    time, source, output = two_tones(200e-9)
    rows, _ = longruns.spectrum(time, source, output)
    path = tmp_path / "spectrum.json"
    path.write_text(longruns.spectrum_text("tt", rows, rows, [0.0] * len(rows)))
    with pytest.raises(MeasureError, match="no model_off_grid_dbc"):
        longruns.read_spectrum(path)


def test_settling_compares_the_first_and_last_200_ns():
    time, source, output = two_tones(2000e-9, products={905e6: 60e-6, 920e6: 60e-6, 900e6: 1e-6, 925e6: 1e-6})
    # An IM3 at 905 MHz that decays with 300 ns reads high only in the first window.
    output = output + tone(time, 60e-6, 905e6, 0.4) * np.exp(-(time - time[0]) / 300e-9)
    moved = longruns.settling(time, source, output)
    assert len(moved) == len(longruns.PRODUCTS)
    assert moved[2] > 3.0
    assert abs(moved[3]) < 0.01
    with pytest.raises(MeasureError, match="no two windows"):
        longruns.settling(time[:30000], source[:30000], output[:30000])


def test_spectrum_needs_whole_periods():
    time, source, output = two_tones(2050e-9)
    with pytest.raises(MeasureError, match="whole number"):
        longruns.spectrum(time[:-3000], source[:-3000], output[:-3000])


def test_spectrum_table_reads_back(tmp_path):
    time, source, output = two_tones(200e-9, products={905e6: 60e-6, 920e6: 60e-6, 5e6: 1e-3})
    rows, _ = longruns.spectrum(time, source, output)
    path = tmp_path / "spectrum.json"
    path.write_text(longruns.spectrum_text("tt", rows, rows, [0.0] * len(rows), -150.0))
    table = longruns.read_spectrum(path)
    assert table["failed"] is None
    assert [row[1] for row in table["rows"]] == [frequency / 1e6 for _, frequency in longruns.PRODUCTS]
    assert table["rows"][2][4] == pytest.approx(-60.0, abs=0.01)
    assert table["windows"]["model_window"] == ("1000n", "2000n")
    assert table["model_off_grid_dbc"] == -150.0


def test_spectrum_table_with_a_product_missing_fails(tmp_path):
    time, source, output = two_tones(200e-9, products={905e6: 60e-6})
    rows, _ = longruns.spectrum(time, source, output)
    table = json.loads(longruns.spectrum_text("tt", rows, rows, [0.0] * len(rows), -150.0))
    table["rows"] = [row for row in table["rows"] if row[:2] != ["IM5", 900]]
    path = tmp_path / "spectrum.json"
    path.write_text(json.dumps(table))
    with pytest.raises(MeasureError, match="the products are"):
        longruns.read_spectrum(path)


@pytest.mark.parametrize(
    "window, message",
    [
        ({"start": 1000e-9, "length": 200e-9, "level_dbm": -30.0}, "expected 2000 ns"),
        ({"start": 300e-9, "length": 2000e-9, "level_dbm": -30.0}, "starts at 300.0 ns, expected 1000 ns"),
        ({"start": 1000e-9, "length": 2000e-9, "level_dbm": -40.0}, "expected -30 dBm"),
    ],
)
def test_window_is_checked(window, message):
    with pytest.raises(MeasureError, match=message):
        longruns.check_window(window, ("1000n", "2000n"), "model")


def test_times_are_in_ns():
    assert longruns.nanoseconds("1000n") == 1000.0
    with pytest.raises(MeasureError, match="not a time in ns"):
        longruns.nanoseconds("2u")


# REPORT
def test_compression_report_keeps_failed_corners(tmp_path):
    folder = tmp_path / "run"
    for corner, knee in (("tt", -7.4), ("ss_cold", -8.0)):
        levels, gains, _ = sweep(compressing(knee))
        figures = {"model_bench_p1db_dbm": knee + 0.2, "model_bench_iip3_error_db": 0.3, "p1db_dbm": longruns.p1db(levels, gains)}
        (folder / "spec" / "compression" / corner).mkdir(parents=True)
        (folder / "spec" / "compression" / corner / "compression.json").write_text(longruns.compression_text(corner, levels, gains, quiet(levels), figures))
    levels, gains, _ = sweep(lambda level: 15.0)
    (folder / "spec" / "compression" / "ss_hot").mkdir(parents=True)
    (folder / "spec" / "compression" / "ss_hot" / "compression.json").write_text(
        longruns.compression_text(
            "ss_hot", levels, gains, quiet(levels), {}, "no 1 dB compression by +10 dBm, the gain fell 0.00 dB at +10 dBm"
        )
    )
    sheet = datasheet(tmp_path / "datasheet.md")
    picture = tmp_path / "compression.png"
    with pytest.raises(MeasureError, match="compression failed at ss_hot, ff_hot"):
        longruns.report("compression", folder, sheet, "From `make compression` on abc1234.", ("tt", "ss_cold", "ss_hot", "ff_hot"), picture)
    text = sheet.read_text()
    assert "From `make compression` on abc1234" in text
    assert "| tt | 15.70 |" in text
    assert "| ss_hot | 15.00 | 15.00 | 15.00 | 15.00 |  | 0.00 | 0.02 |  |  | failed: no 1 dB compression by +10 dBm" in text
    assert "| ff_hot |" in text and "no table" in text
    assert "<!-- spectrum:begin -->\nold\n" in text
    assert picture.stat().st_size > 1000


def test_spectrum_report_names_the_run(tmp_path):
    folder = tmp_path / "run"
    time, source, output = two_tones(200e-9, products={905e6: 60e-6, 920e6: 60e-6})
    rows, _ = longruns.spectrum(time, source, output)
    (folder / "spec" / "spectrum" / "tt").mkdir(parents=True)
    (folder / "spec" / "spectrum" / "tt" / "spectrum.json").write_text(longruns.spectrum_text("tt", rows, rows, [0.0] * len(rows), -150.0))
    sheet = datasheet(tmp_path / "datasheet.md")
    longruns.report("spectrum", folder, sheet, "From `make spectrum` on abc1234.", ("tt",))
    text = sheet.read_text()
    assert "From `make spectrum` on abc1234" in text
    assert "| IM3 | 905 | -60.0 | -60.0 |" in text
    assert "| 0.00 |" in text
    assert "off the 5 MHz grid is -150.0 dBc" in text
    assert "| tone | 910 | 60.00 mV | 60.00 mV |" in text


def test_report_of_a_corner_in_the_wrong_folder_fails(tmp_path):
    folder = tmp_path / "run"
    levels, gains, _ = sweep(compressing(-7.4))
    (folder / "spec" / "compression" / "tt").mkdir(parents=True)
    (folder / "spec" / "compression" / "tt" / "compression.json").write_text(
        longruns.compression_text("ss_cold", levels, gains, quiet(levels), {"p1db_dbm": longruns.p1db(levels, gains)})
    )
    sheet = datasheet(tmp_path / "datasheet.md")
    with pytest.raises(MeasureError, match="failed at tt"):
        longruns.report("compression", folder, sheet, "From `make compression` on abc1234.", ("tt",), tmp_path / "c.png")
    assert "holds corner ss_cold" in sheet.read_text()


# COMMAND LINE
def test_commands_need_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert longruns.main(["compression"]) == 1
    assert "is not set" in capsys.readouterr().err


def test_unknown_arguments_print_the_usage(capsys):
    assert longruns.main(["report", "compression", "folder"]) == 2
    assert longruns.main(["compression", "extra"]) == 2
    assert "usage" in capsys.readouterr().err
