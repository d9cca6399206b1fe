import math

import numpy as np
import pytest

from plait import trim
from plait.measure import MeasureError
from test_source_sweep import write_ac, write_sweep

STEP = 10e-12
SAMPLES = 20001
CORNERS = ("tt", "ss_hot")
CODES = (3, 4, 5)
BOLTZMANN = 1.380649e-23


# HELPERS
def write_columns(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = " ".join(f"{name:<18}" for name, _ in columns)
    np.savetxt(path, np.column_stack([vector for _, vector in columns]), fmt="% .10e", header=names, comments=" ")


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def write_twotone(path, amplitude=0.02, im3=50e-6, stage_im3=10e-6, rfin_level=1.2e-3, outs_level=1.2):
    time = 50e-9 + np.arange(SAMPLES) * STEP
    source = tone(time, amplitude, 910e6) + tone(time, amplitude, 915e6, 0.3)
    fundamental = tone(time, 2.5 * amplitude, 910e6, 1.0) + tone(time, 2.5 * amplitude, 915e6, 2.0)
    # third order, so the products fall 3 dB for each dB of the tones
    scale = (amplitude / 0.02) ** 3
    rfout = 0.45 + fundamental + tone(time, scale * im3, 905e6) + tone(time, scale * im3, 920e6)
    outs = outs_level + fundamental + tone(time, scale * stage_im3, 905e6) + tone(time, scale * stage_im3, 920e6)
    columns = [("time", time), ("v(src)", source), ("v(rfout)", rfout), ("v(xlna.outs)", outs), ("v(xlna.xstage.d1)", np.full(time.shape, 0.3)), ("v(rfin)", np.full(time.shape, rfin_level))]
    write_columns(path / "twotone.dat", columns)


def write_noise(path, nf_db):
    density = math.sqrt((10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * 290 * 50)
    write_columns(path / "noise.dat", [("frequency", np.array([905e6, 915e6, 925e6])), ("inoise_spectrum", np.full(3, density))])


def write_trim(folder, stage_im3=None, skip=()):
    for corner in CORNERS:
        for code in CODES:
            for level, (amplitude, start) in (("30dbm", ("20m", "300n")), ("40dbm", ("6.3246m", "600n"))):
                if (corner, code, level) in skip:
                    continue
                name = f"{corner}_iref_100u_tone_amplitude_{amplitude}_trim_code_{code}.0_window_start_{start}"
                im3 = 10e-6 if stage_im3 is None else stage_im3[(corner, code)]
                write_twotone(folder / f"twotone_{level}" / "spec" / "twotone" / name, float(amplitude[:-1]) * 1e-3, stage_im3=im3, rfin_level=(0.8 + 0.1 * code) * 1e-3)
            write_noise(folder / "noise" / "spec" / "noise" / f"{corner}_trim_code_{code}.0", 5.0 - 0.1 * code)
        write_sweep(folder / "sweep_m1" / "spec" / "sweep_m1" / corner / "sweep_m1.dat")
        write_ac(folder / "sweep_m1" / "spec" / "sweep_m1" / corner / "sweep_m1_ac.dat")
    return folder


@pytest.fixture(scope="module")
def trim_folder(tmp_path_factory):
    falling = {(corner, code): 10e-6 * 2 ** (code - 3) for corner in CORNERS for code in CODES}
    return write_trim(tmp_path_factory.mktemp("trim"), stage_im3=falling)


# ONE POINT
def test_twotone_point_known_answer(tmp_path):
    write_twotone(tmp_path, im3=50e-6, stage_im3=5e-6, rfin_level=1.2e-3, outs_level=1.0)
    point = trim.twotone_point(tmp_path / "twotone.dat")
    # -30 dBm per tone, IM3 60 dBc under 50 mV at RFOUT and 80 dBc at OUTS
    assert point["macro_iip3_dbm"] == pytest.approx(0.0, abs=0.01)
    assert point["stage_iip3_dbm"] == pytest.approx(10.0, abs=0.01)
    assert point["i1_ma"] == pytest.approx(1.2 * (1 + 1 / 5174 + 1 / 50), rel=1e-4)
    assert point["m2_vds_min_v"] == pytest.approx(1.0 - 0.3 - 0.1, abs=2e-3)


# RUN FOLDERS
def test_collect_reads_every_corner_and_code(trim_folder):
    points, sweeps = trim.collect(trim_folder, CORNERS, CODES, ("100u",))
    assert sorted(points) == [(corner, code, "100u") for corner in sorted(CORNERS) for code in CODES]
    assert points[("ss_hot", 5, "100u")]["40dbm"]["i1_ma"] == pytest.approx(1.3 * (1 + 1 / 5174 + 1 / 50), rel=1e-4)
    assert points[("tt", 4, "100u")]["nf_db"] == pytest.approx(4.6, abs=1e-6)
    assert sorted(sweeps) == sorted(CORNERS)


def test_collect_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="runs missing"):
        trim.collect(tmp_path, ("tt",), (0, 1), ("100u",))


def test_collect_missing_run_fails(tmp_path):
    write_trim(tmp_path, skip=(("ss_hot", 5, "40dbm"),))
    with pytest.raises(MeasureError, match="1 runs missing \\(twotone ss_hot iref 100u trim_code 5\\)"):
        trim.collect(tmp_path, CORNERS, CODES, ("100u",))


def test_collect_garbled_data_fails(tmp_path):
    write_trim(tmp_path)
    path = tmp_path / "noise" / "spec" / "noise" / "tt_trim_code_4.0" / "noise.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="not a number"):
        trim.collect(tmp_path, CORNERS, CODES, ("100u",))


# ANALYSIS
def test_slope_of_close_levels_fails():
    point = {level: {"stage_im3_dbc": -40.0, "stage_gain_db": 0.0, "stage_input_dbm": -40.0} for level in trim.LEVELS}
    with pytest.raises(MeasureError, match="too close"):
        trim.slope(point)


def test_slope_known_answer():
    point = {trim.SPECIFICATION_LEVEL: {"stage_im3_dbc": -31.0, "stage_gain_db": 1.0, "stage_input_dbm": -30.0}, trim.COMPARED_LEVEL: {"stage_im3_dbc": -50.0, "stage_gain_db": 0.0, "stage_input_dbm": -40.0}}
    assert trim.slope(point) == pytest.approx(3.0)


@pytest.mark.parametrize(
    "values, current, where",
    [
        ((1.0, 3.0, 3.0, 1.0), 1.5e-3, "at"),
        ((3.0, 2.0, 1.0, 0.0), 1.0e-3, "at or below"),
        ((0.0, 1.0, 2.0, 3.0), 4.0e-3, "at or above"),
    ],
)
def test_swept_peak(values, current, where):
    found, found_where = trim.swept_peak([1e-3, 2e-3, 3e-3, 4e-3][::-1], values[::-1])
    assert found_where == where
    assert found == pytest.approx(2.5e-3 if where == "at" else current)


# COMMAND LINE
def arguments(tmp_path, folder):
    for name in ("datasheet.md", "notes.md"):
        (tmp_path / name).write_text("head\n<!-- trim:begin -->\n<!-- trim:end -->\n<!-- sweetspot:begin -->\n<!-- sweetspot:end -->\ntail\n")
    pictures = [str(tmp_path / "sweet_spot.png"), str(tmp_path / "trim_sweep.png")]
    return [str(folder), str(tmp_path / "datasheet.md"), str(tmp_path / "notes.md"), *pictures, "From a test.", ",".join(CORNERS), ",".join(map(str, CODES)), "100u"]


def test_main_without_data_fails(tmp_path, capsys):
    assert trim.main(arguments(tmp_path, tmp_path / "none")) == 1
    assert "runs missing" in capsys.readouterr().err
    assert not (tmp_path / "sweet_spot.png").exists()


def test_main_writes_both_blocks_and_pictures(tmp_path, trim_folder, monkeypatch):
    # The calculator has its own tests; here it gives a fixed null.
    prediction = {"current": np.array([1e-3, 1.2e-3, 1.4e-3]), "iip3_dbm": np.array([1.0, 2.0, 1.0]), "null_current": 1.2e-3}
    monkeypatch.setattr(trim.volterra, "predict", lambda table, node: prediction)
    assert trim.main(arguments(tmp_path, trim_folder)) == 0
    sheet = (tmp_path / "datasheet.md").read_text()
    assert "<!-- trim:begin -->\nFrom a test.\n" in sheet
    assert "| ss_hot | 3 | 1.122 | 22.9 | 4.70 | 6.99 | -0.00 | 0.800 | linearity, peak at or below code 3 |" in sheet
    assert "| tt | 4 | 1.224 | 24.7 | 4.60 | 3.98 | -0.00 | 0.800 | specification |" in sheet
    notes = (tmp_path / "notes.md").read_text()
    assert "| tt | 1.200 | 4 | at or below 1.122 | 3 | at least +6.9 % | at or below 1.122 | 3.00 |" in notes
    assert (tmp_path / "sweet_spot.png").stat().st_size > 0 and (tmp_path / "trim_sweep.png").stat().st_size > 0
    assert "| 5 | 100 | 1.326 |" in (trim_folder / "points.md").read_text()


def test_main_needs_the_reference_code(tmp_path, capsys):
    options = arguments(tmp_path, tmp_path)
    options[7] = "0,1,2"
    assert trim.main(options) == 1
    assert "needs code 4" in capsys.readouterr().err
