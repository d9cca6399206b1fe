import pytest

from plait import datasheet, measure, runs
from plait.measure import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


# NUMBERS
@pytest.mark.parametrize("text, value", [("96u", 96e-6), ("6.3246m", 6.3246e-3), ("600n", 600e-9), ("0.0", 0.0), ("9.6e-05", 9.6e-5), ("60n", 60e-9), ("1meg", 1e6), ("20m", 0.02), ("300n", 3e-7), ("1.5", 1.5)])
def test_spice_number(text, value):
    assert measure.spice_number(text) == value


@pytest.mark.parametrize("text", ["9x6", "", "m", "20mv", "1,5", "3e"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(MeasureError, match="not a SPICE number"):
        measure.spice_number(text)


# INPUT COIL
def test_coil_values_from_the_schematic():
    assert measure.coil_values() == (60e-9, 1.0, 5174.0)


def test_coil_without_its_parallel_resistor_fails(tmp_path):
    path = tmp_path / "input_coil.sch"
    path.write_text(measure.COIL_SCHEMATIC.read_text().replace("name=RP", "name=R9"))
    with pytest.raises(MeasureError, match="found L1, RS"):
        measure.coil_values(path)


# RUN FOLDERS
@pytest.mark.parametrize(
    "name, corner, settings",
    [
        ("ss_hot_iref_104u_tone_amplitude_20m_trim_code_3.0_window_start_300n", "ss_hot", {"iref": 104e-6, "tone_amplitude": 20e-3, "trim_code": 3.0, "window_start": 300e-9}),
        ("tt_d1_hold_0.001_load_549.0_vg_0.685_vouts_1.8", "tt", {"d1_hold": 0.001, "load": 549.0, "vg": 0.685, "vouts": 1.8}),
        ("ss_hot_d1_extra_0.5p_vg_0.7", "ss_hot", {"d1_extra": 0.5e-12, "vg": 0.7}),
        ("ff_hot", "ff_hot", {}),
    ],
)
def test_run_settings(name, corner, settings):
    assert runs.run_settings(name, CORNERS) == (corner, pytest.approx(settings))


@pytest.mark.parametrize("name", ["xx_vg_0.7", "tt_vg", "hot_trim_code_1.0", "tt_0.7"])
def test_run_settings_unread(name):
    assert runs.run_settings(name, CORNERS) is None


def test_runs_by_corner_and_settings(tmp_path):
    for name in ("tt_iref_96u_trim_code_3.0", "ss_hot_iref_104u_trim_code_0.0", "tt_iref_100u_trim_code_4.0", "hot_trim_code_1.0"):
        (tmp_path / "spec" / "twotone" / name).mkdir(parents=True)
    found = runs.Runs(tmp_path, "twotone", CORNERS)
    assert found.at("tt", iref="96u", trim_code=3).name == "tt_iref_96u_trim_code_3.0"
    assert found.at("ss_hot", iref=104e-6, trim_code=0).name == "ss_hot_iref_104u_trim_code_0.0"
    assert found.at("tt", trim_code=4).name == "tt_iref_100u_trim_code_4.0"
    assert found.at("ss_hot").name == "ss_hot_iref_104u_trim_code_0.0"
    assert found.at("ss_hot", trim_code=1) is None
    assert found.at("tt", iref="100u", trim_code=3) is None
    assert found.missing == ["twotone ss_hot trim_code 1", "twotone tt iref 100u trim_code 3"]
    with pytest.raises(MeasureError, match="2 runs missing \\(twotone ss_hot trim_code 1, "):
        runs.complete(tmp_path, found.missing)


def test_two_runs_that_fit_fail(tmp_path):
    for name in ("tt_iref_96u_trim_code_3.0", "tt_iref_100u_trim_code_3.0"):
        (tmp_path / "spec" / "twotone" / name).mkdir(parents=True)
    with pytest.raises(MeasureError, match="2 runs of twotone at tt fit"):
        runs.Runs(tmp_path, "twotone", CORNERS).at("tt", trim_code=3)


def test_low_gain_runs_of_the_rows_are_left_out(tmp_path):
    for name in ("tt_gain_level_0_iref_96u_trim_code_0.0", "tt_iref_96u_trim_code_0.0"):
        (tmp_path / "spec" / "twotone" / name).mkdir(parents=True)
    assert runs.Runs(tmp_path, "twotone", CORNERS).at("tt", iref="96u", trim_code=0).name == "tt_iref_96u_trim_code_0.0"


def test_groups_in_the_order_of_the_swept_setting(tmp_path):
    for vg in ("0.71", "0.7", "0.72"):
        (tmp_path / "spec" / "twotone_cascode" / f"tt_load_549.0_vg_{vg}").mkdir(parents=True)
    (tmp_path / "spec" / "twotone_cascode" / "tt_vg_0.7").mkdir()
    groups = runs.Runs(tmp_path, "twotone_cascode", CORNERS).groups("vg")
    assert list(groups) == [("tt",), ("tt", ("load", 549.0))]
    assert [path.name[-4:] for path in groups[("tt", ("load", 549.0))]] == ["_0.7", "0.71", "0.72"]


def test_no_corner_fails():
    with pytest.raises(MeasureError, match="no corner"):
        runs.corner_list(",")


# DOCUMENT BLOCKS
def test_write_sections(tmp_path):
    path = tmp_path / "sheet.md"
    path.write_text("head\n<!-- a:begin -->\nold\n<!-- a:end -->\nmiddle\n<!-- b:begin -->\n<!-- b:end -->\ntail\n")
    datasheet.write_sections(path, {"a": ["new"], "b": ["one", "two"]})
    assert path.read_text() == "head\n<!-- a:begin -->\nnew\n<!-- a:end -->\nmiddle\n<!-- b:begin -->\none\ntwo\n<!-- b:end -->\ntail\n"


@pytest.mark.parametrize("text", ["no markers", "<!-- a:begin -->\nonly the start", "<!-- a:end -->\n<!-- a:begin -->\n", "<!-- a:begin -->\n<!-- a:end -->\n<!-- a:end -->"])
def test_write_sections_without_markers_fails(tmp_path, text):
    path = tmp_path / "sheet.md"
    path.write_text(text)
    with pytest.raises(MeasureError, match="needs one line"):
        datasheet.write_sections(path, {"a": ["new"]})
    assert path.read_text() == text
