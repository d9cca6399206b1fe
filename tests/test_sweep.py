import math

import numpy as np
import pytest

from plait import sweep
from plait.measure import MeasureError

STEP = 10e-12
SAMPLES = 20001
CORNERS = ("tt", "ss_hot")
CODES = (0, 1, 2)
BOLTZMANN = 1.380649e-23


# HELPERS
def write_columns(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = " ".join(f"{name:<18}" for name, _ in columns)
    table = np.column_stack([vector for _, vector in columns])
    np.savetxt(path, table, fmt="% .10e", header=names, comments=" ")


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def write_twotone(path, im3=50e-6, stage_im3=10e-6, rfin_level=1.2e-3, outs_level=1.2):
    time = 50e-9 + np.arange(SAMPLES) * STEP
    source = tone(time, 0.02, 910e6) + tone(time, 0.02, 915e6, 0.3)
    fundamental = tone(time, 0.05, 910e6, 1.0) + tone(time, 0.05, 915e6, 2.0)
    rfout = 0.45 + fundamental + tone(time, im3, 905e6) + tone(time, im3, 920e6)
    outs = outs_level + fundamental + tone(time, stage_im3, 905e6) + tone(time, stage_im3, 920e6)
    drain = np.full(time.shape, 0.3)
    rfin = np.full(time.shape, rfin_level)
    columns = [
        ("time", time),
        ("v(src)", source),
        ("v(rfout)", rfout),
        ("v(xlna.outs)", outs),
        ("v(xlna.xstage.d1)", drain),
        ("v(rfin)", rfin),
    ]
    write_columns(path / "twotone.dat", columns)


def write_noise(path, nf_db):
    density = math.sqrt((10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * 290 * 50)
    frequency = np.array([905e6, 915e6, 925e6])
    write_columns(path / "noise.dat", [("frequency", frequency), ("inoise_spectrum", np.full(3, density))])


def write_sweep(folder, stage_im3=None, skip=()):
    for corner in CORNERS:
        for code in CODES:
            if (corner, code) in skip:
                continue
            name = f"{corner}_trim_code_{code}.0"
            im3 = 10e-6 if stage_im3 is None else stage_im3[(corner, code)]
            write_twotone(folder / "twotone" / name, stage_im3=im3, rfin_level=(0.8 + 0.1 * code) * 1e-3)
            write_noise(folder / "noise" / name, 5.0 - 0.1 * code)
    return folder


def fake_points(values):
    return {(corner, code): {"stage_iip3_dbm": value} for (corner, code), value in values.items()}


# ONE POINT
def test_twotone_point_known_answer(tmp_path):
    write_twotone(tmp_path, im3=50e-6, stage_im3=5e-6, rfin_level=1.2e-3, outs_level=1.0)
    point = sweep.twotone_point(tmp_path / "twotone.dat")
    # -30 dBm per tone, IM3 60 dBc under 50 mV at RFOUT and 80 dBc at OUTS
    assert point["macro_iip3_dbm"] == pytest.approx(0.0, abs=0.01)
    assert point["stage_iip3_dbm"] == pytest.approx(10.0, abs=0.01)
    assert point["gain_db"] == pytest.approx(20 * math.log10(0.05 / 0.01), abs=0.01)
    assert point["i1_ma"] == pytest.approx(1.2 * (1 + 1 / 5174 + 1 / 50), rel=1e-4)
    assert point["m2_vds_min_v"] == pytest.approx(1.0 - 0.3 - 0.1, abs=2e-3)


def test_noise_point_known_answer(tmp_path):
    write_noise(tmp_path, 4.3)
    assert sweep.noise_point(tmp_path / "noise.dat") == pytest.approx(4.3, abs=1e-6)


# RUN FOLDER
def test_collect_reads_every_corner_and_code(tmp_path):
    points = sweep.collect(write_sweep(tmp_path), CORNERS, CODES)
    assert sorted(points) == [(corner, code) for corner in sorted(CORNERS) for code in CODES]
    assert points[("ss_hot", 2)]["i1_ma"] == pytest.approx(1.0 * (1 + 1 / 5174 + 1 / 50), rel=1e-4)
    assert points[("tt", 1)]["nf_db"] == pytest.approx(4.9, abs=1e-6)


def test_collect_reads_corner_names_with_underscores(tmp_path):
    write_sweep(tmp_path)
    runs = sweep.run_folders(tmp_path, "twotone")
    assert ("ss_hot", 0) in runs and ("hot", 0) not in runs


def test_collect_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no twotone or noise run"):
        sweep.collect(tmp_path, CORNERS, CODES)


def test_collect_missing_run_fails(tmp_path):
    write_sweep(tmp_path, skip=(("ss_hot", 1),))
    with pytest.raises(MeasureError, match="2 runs missing .*ss_hot code 1"):
        sweep.collect(tmp_path, CORNERS, CODES)


def test_collect_run_without_data_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "noise" / "tt_trim_code_1.0" / "noise.dat").unlink()
    with pytest.raises(MeasureError, match="not found"):
        sweep.collect(tmp_path, CORNERS, CODES)


def test_collect_garbled_data_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "twotone" / "ss_hot_trim_code_2.0" / "twotone.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="not a number"):
        sweep.collect(tmp_path, CORNERS, CODES)


# PEAK
@pytest.mark.parametrize(
    "values, code, where",
    [
        ((1.0, 3.0, 2.0), 1, "code 1"),
        ((2.0, 3.0, 1.0), 1, "code 1"),
        ((3.0, 2.0, 1.0), 0, "at or below code 0"),
        ((1.0, 2.0, 3.0), 2, "at or above code 2"),
    ],
)
def test_stage_peak(values, code, where):
    points = fake_points({("tt", index): value for index, value in enumerate(values)})
    assert sweep.stage_peak(points, "tt", CODES) == (code, where)


def test_peak_table_says_below_code_0(tmp_path):
    falling = {(corner, code): 10e-6 * 2**code for corner in CORNERS for code in CODES}
    points = sweep.collect(write_sweep(tmp_path, stage_im3=falling), CORNERS, CODES)
    lines = sweep.peak_table(points, CORNERS, CODES)
    assert len(lines) == 2 + len(CORNERS)
    assert all("at or below code 0" in line for line in lines[2:])


# NOTES
def test_replace_block():
    text = f"head\n{sweep.TABLE_START}\nold\n{sweep.TABLE_END}\ntail\n"
    assert sweep.replace_block(text, ["new", "rows"]) == (
        f"head\n{sweep.TABLE_START}\nnew\nrows\n{sweep.TABLE_END}\ntail\n"
    )


@pytest.mark.parametrize(
    "text",
    ["no markers", f"{sweep.TABLE_START}\nonly the start", f"{sweep.TABLE_START}\n{sweep.TABLE_END}\n{sweep.TABLE_END}"],
)
def test_replace_block_without_markers_fails(text):
    with pytest.raises(MeasureError, match="need one line"):
        sweep.replace_block(text, ["new"])


# COMMAND LINE
def test_main_without_data_fails(tmp_path, capsys):
    assert sweep.main([str(tmp_path), str(tmp_path / "sweep.png")]) == 1
    assert "no twotone or noise run" in capsys.readouterr().err
    assert not (tmp_path / "sweep.png").exists()


def test_main_writes_picture_and_notes(tmp_path, capsys):
    notes = tmp_path / "notes.md"
    notes.write_text(f"# Notes\n{sweep.TABLE_START}\n{sweep.TABLE_END}\nend\n")
    write_sweep(tmp_path / "run")
    arguments = [str(tmp_path / "run"), str(tmp_path / "sweep.png"), str(notes)]
    assert sweep.main(arguments, CORNERS, CODES) == 0
    assert (tmp_path / "sweep.png").stat().st_size > 0
    text = notes.read_text()
    assert "| ss_hot | 2 | 1.020 |" in text
    assert text.endswith(f"{sweep.TABLE_END}\nend\n")
    assert "| tt | 2 |" in capsys.readouterr().out
