import numpy as np
import pytest

from plait import sweetspot
from plait.measure import MeasureError

G1, G2, G3 = 26e-3, 0.22, 0.78


# HELPERS
def write_sweep(path, current=None, names=("v-sweep", "v1", "i1", "v(xstage.d1)", "v(outs)")):
    sweep = np.arange(-0.1, 0.3 + 1e-9, 0.5e-3)
    v1 = -sweep
    if current is None:
        current = 1.3e-3 + G1 * v1 + G2 * v1**2 + G3 * v1**3
    columns = [sweep, v1, current, np.full(sweep.size, 0.3), np.full(sweep.size, 1.08)]
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_ac(path, capacitance_w=0.5e-12, capacitance_2w=0.45e-12, conductance=25e-3):
    frequency = np.arange(5e6, 1835e6 + 1, 5e6)
    capacitance = np.where(frequency < 1.5e9, capacitance_w, capacitance_2w)
    node = conductance + 2j * np.pi * frequency * capacitance
    port = 1 / (node + 1 / sweetspot.SWEEP_RESISTANCE)
    lines = [" frequency        v(rfin)          v(rfin)"]
    lines += [f"{f: .10e} {p.real: .10e} {p.imag: .10e}" for f, p in zip(frequency, port)]
    path.write_text("\n".join(lines) + "\n")
    return path


# NUMBERS
@pytest.mark.parametrize("text, value", [("96u", 96e-6), ("6.3246m", 6.3246e-3), ("600n", 600e-9), ("0.0", 0.0), ("9.6e-05", 9.6e-5)])
def test_spice_number(text, value):
    assert sweetspot.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled_fails():
    with pytest.raises(MeasureError, match="not a SPICE number"):
        sweetspot.spice_number("9x6")


def test_run_name():
    corner, values = sweetspot.run_name("ss_hot_iref_104u_tone_amplitude_20m_trim_code_3.0_window_start_300n", ("iref", "trim_code", "tone_amplitude", "window_start"))
    assert corner == "ss_hot"
    assert values["iref"] == pytest.approx(104e-6)
    assert values["trim_code"] == 3.0


def test_run_folders_by_code_and_iref(tmp_path):
    for name in ("tt_iref_96u_tone_amplitude_20m_trim_code_3.0_window_start_300n", "ss_hot_iref_104u_tone_amplitude_20m_trim_code_0.0_window_start_300n", "tt_trim_code_3.0"):
        (tmp_path / "spec" / "twotone" / name).mkdir(parents=True)
    runs = sweetspot.run_folders(tmp_path, "twotone", sweetspot.TWOTONE_PARAMETERS, ("iref", "trim_code"))
    assert sorted(runs) == [("ss_hot", pytest.approx(104e-6), 0.0), ("tt", pytest.approx(96e-6), 3.0)]
    assert runs[("tt", 96e-6, 3.0)].name.startswith("tt_iref_96u")


def test_slope_of_close_levels_fails():
    point = {level: {"stage_im3_db": -80.0, "stage_input_dbm": -40.0} for level in sweetspot.LEVELS}
    with pytest.raises(MeasureError, match="too close"):
        sweetspot.slope(point)


def test_slope_known_answer():
    point = {sweetspot.SPECIFICATION_LEVEL: {"stage_im3_db": -60.0, "stage_input_dbm": -30.0}, sweetspot.COMPARED_LEVEL: {"stage_im3_db": -90.0, "stage_input_dbm": -40.0}}
    assert sweetspot.slope(point) == pytest.approx(3.0)


# SOURCE SWEEP
def test_fit_known_answer(tmp_path):
    v1, i1, _ = sweetspot.read_sweep(write_sweep(tmp_path / "sweep_m1.dat"))
    table = sweetspot.fit_coefficients(v1, i1)
    assert sweetspot.sweep_point(table, 1.3e-3, "g1") == pytest.approx(G1, rel=1e-4)
    assert sweetspot.sweep_point(table, 1.3e-3, "g2") == pytest.approx(G2, rel=1e-3)
    assert sweetspot.sweep_point(table, 1.3e-3, "g3") == pytest.approx(G3, rel=1e-3)


def test_sweep_missing_column_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep_m1.dat", names=("v-sweep", "v1", "i2", "v(xstage.d1)", "v(outs)"))
    with pytest.raises(MeasureError, match="missing column i1"):
        sweetspot.read_sweep(path)


def test_sweep_current_not_falling_fails(tmp_path):
    v1 = -np.arange(-0.1, 0.3 + 1e-9, 0.5e-3)
    current = 1.3e-3 + G1 * v1
    current[100] = current[98]
    with pytest.raises(MeasureError, match="line 102: current i1 does not fall"):
        sweetspot.read_sweep(write_sweep(tmp_path / "sweep_m1.dat", current))


def test_sweep_garbled_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep_m1.dat")
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(MeasureError, match="line 2, column .* is not a number"):
        sweetspot.read_sweep(path)


def test_node_figures_known_answer(tmp_path):
    figures = sweetspot.node_figures(write_ac(tmp_path / "sweep_m1_ac.dat"))
    assert figures["capacitance_w"] == pytest.approx(0.5e-12, rel=1e-6)
    assert figures["capacitance_2w"] == pytest.approx(0.45e-12, rel=1e-6)
    assert figures["conductance_w"] == pytest.approx(25e-3, rel=1e-6)


def test_case_file_round_trip(tmp_path):
    v1, i1, _ = sweetspot.read_sweep(write_sweep(tmp_path / "sweep_m1.dat"))
    table = sweetspot.fit_coefficients(v1, i1)
    node = sweetspot.node_figures(write_ac(tmp_path / "sweep_m1_ac.dat"))
    sweetspot.write_case(tmp_path / "case.txt", table, node)
    settings, read = sweetspot.volterra.read_case(tmp_path / "case.txt")
    assert settings["node_capacitance_2w"] == pytest.approx(0.45e-12, rel=1e-4)
    assert read["g3"][np.argmin(np.abs(read["current"] - 1.3e-3))] == pytest.approx(G3, rel=1e-3)


# PEAK
@pytest.mark.parametrize(
    "values, current, where",
    [
        ((1.0, 3.0, 3.0, 1.0), 1.5e-3, "at"),
        ((3.0, 2.0, 1.0, 0.0), 1.0e-3, "at or below"),
        ((0.0, 1.0, 2.0, 3.0), 4.0e-3, "at or above"),
    ],
)
def test_swept_peak(values, current, where):
    found, found_where = sweetspot.swept_peak([1e-3, 2e-3, 3e-3, 4e-3][::-1], values[::-1])
    assert found_where == where
    if where == "at":
        assert found == pytest.approx(2.5e-3)
    else:
        assert found == pytest.approx(current)


# DATASHEET
def test_replace_block():
    begin, end = sweetspot.MARKERS["trim"]
    text = f"head\n{begin}\nold\n{end}\ntail\n"
    assert sweetspot.replace_block(text, "trim", ["new"]) == f"head\n{begin}\nnew\n{end}\ntail\n"


def test_replace_block_without_marker_fails():
    begin, _ = sweetspot.MARKERS["sweetspot"]
    with pytest.raises(MeasureError, match="needs one line"):
        sweetspot.replace_block(f"{begin}\nno end\n", "sweetspot", ["new"])


def test_collect_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="runs missing"):
        sweetspot.collect(tmp_path, ("tt",), (0, 1), ("100u",))


def test_report_without_data_fails(tmp_path, capsys):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("<!-- sweetspot:begin -->\n<!-- sweetspot:end -->\n<!-- trim:begin -->\n<!-- trim:end -->\n")
    assert sweetspot.main(["report", str(tmp_path / "none"), str(tmp_path / "plot.png"), str(datasheet)]) == 1
    assert "runs missing" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()


# CASCODE TERM
def test_fit_surface_known_answer():
    x, y = np.meshgrid(0.3 + np.arange(-20e-3, 20.5e-3, 1e-3), 1.1 + np.arange(-20e-3, 20.5e-3, 1e-3))
    u, v = x - 0.3, y - 1.1
    current = 1.3e-3 - 28e-3 * u + 2.5e-3 * v + 0.21 * u**2 - 0.06 * u * v + 0.4 * u**2 * v - 0.75 * u**3 + 0.01 * v**3 + 3.0 * u**4
    found = sweetspot.fit_surface(x.ravel(), y.ravel(), current.ravel())
    assert found[(1, 0)] == pytest.approx(-28e-3, rel=1e-6)
    assert found[(2, 0)] == pytest.approx(0.21, rel=1e-6)
    assert found[(1, 1)] == pytest.approx(-0.06, rel=1e-6)
    assert found[(2, 1)] == pytest.approx(0.4, rel=1e-6)
    assert found[(3, 0)] == pytest.approx(-0.75, rel=1e-6)
    assert found[(0, 3)] == pytest.approx(0.01, rel=1e-4)
    assert abs(found[(1, 2)]) < 1e-6
    assert (4, 0) not in found


def test_fit_surface_too_few_points_fails():
    with pytest.raises(MeasureError, match="surface points"):
        sweetspot.fit_surface(np.arange(5.0), np.arange(5.0), np.arange(5.0))


# ISOLATED PAIR
@pytest.mark.parametrize(
    "name, corner, settings",
    [
        ("tt_d1_hold_0.001_load_549.0_vg_0.685_vouts_1.8", "tt", {"d1_hold": "0.001", "load": "549.0", "vg": "0.685", "vouts": "1.8"}),
        ("ss_hot_d1_extra_0.5p_vg_0.7", "ss_hot", {"d1_extra": "0.5p", "vg": "0.7"}),
    ],
)
def test_run_settings(name, corner, settings):
    assert sweetspot.run_settings(name) == (corner, settings)


def test_run_settings_unknown_corner():
    assert sweetspot.run_settings("xx_vg_0.7") is None


def write_pair_run(folder, vg, current, figures):
    run = folder / "spec" / "twotone_cascode" / f"tt_load_549.0_vg_{vg}"
    run.mkdir(parents=True)
    run.joinpath("post.log").write_text(f"i1_ma = {current}\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_pair_peaks_known_answer(tmp_path):
    for vg, current, calculator, m2 in ((0.70, 0.8, 3.0, 6.0), (0.71, 0.9, 4.0, 5.0), (0.72, 1.0, 5.0, 4.0), (0.73, 1.1, 4.0, 3.0)):
        write_pair_run(tmp_path, vg, current, {"calculator_iip3_dbm": calculator, "m2_iip3_dbm": m2})
    (line,) = sweetspot.pair_peaks(tmp_path)
    assert line.startswith("tt load 549.0: calculator_iip3_dbm peak at 1.000 mA, 5.00 dBm")
    assert "m2_iip3_dbm peak at or below 0.800 mA, 6.00 dBm" in line


def test_pair_peaks_garbled_fails(tmp_path):
    for vg, current in ((0.70, 0.8), (0.71, 0.9), (0.72, 1.0)):
        write_pair_run(tmp_path, vg, current, {"m2_iip3_dbm": 1.0})
    run = tmp_path / "spec" / "twotone_cascode" / "tt_load_549.0_vg_0.71" / "post.log"
    run.write_text(run.read_text().replace("1.0", "nan"))
    with pytest.raises(MeasureError, match="not finite"):
        sweetspot.pair_peaks(tmp_path)


def test_pair_peaks_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="no runs"):
        sweetspot.pair_peaks(tmp_path)


def test_write_pair_block(tmp_path):
    for vg, current, calculator, m2 in ((0.70, 0.8, 3.0, 6.0), (0.71, 0.9, 4.0, 5.0), (0.72, 1.0, 5.0, 4.0)):
        write_pair_run(tmp_path, vg, current, {name: calculator for name in sweetspot.PAIR_FIGURES[:-1]} | {"m2_iip3_dbm": m2})
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("head\n<!-- cascode:begin -->\nold\n<!-- cascode:end -->\ntail\n")
    assert sweetspot.main(["pair", str(tmp_path), "--datasheet", str(datasheet), "--source", "From a test."]) == 0
    text = datasheet.read_text()
    assert "\nold\n" not in text and text.startswith("head\n") and text.endswith("tail\n")
    assert "| 0.900 | 4.00 | 4.00 | 4.00 | 5.00 |" in text
    assert "m2_iip3_dbm peak at or below 0.800 mA" in text
