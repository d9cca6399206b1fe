import math

import numpy as np
import pytest

from plait import curves
from plait.measure import MeasureError

CORNERS = ("tt", "ss_hot")
BAND = np.linspace(863e6, 928e6, 66)
SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 50


# HELPERS
def write_columns(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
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
    np.savetxt(path, np.column_stack(values), fmt="% .10e", header=" ".join(names), comments=" ")


def write_ac(folder, impedance=60.0, gain=4.0, frequency=BAND):
    source = np.full(frequency.shape, 1.0 + 0j)
    port = source * impedance / (impedance + 50)
    output = gain * source / 2 * np.exp(0.4j)
    write_columns(folder / "ac.dat", [("frequency", frequency), ("v(src)", source), ("v(rfin)", port), ("v(rfout)", output)])


def write_noise(folder, frequency=BAND):
    # F rises from 2 at 863 MHz to 3 at 928 MHz
    factor = 2 + (frequency - 863e6) / 65e6
    write_columns(folder / "noise.dat", [("frequency", frequency), ("inoise_spectrum", np.sqrt((factor - 1) * SOURCE_NOISE))])


def write_runs(folder, corners=CORNERS):
    for index, corner in enumerate(corners):
        write_ac(folder / "spec" / "ac" / corner, gain=4.0 + index)
        write_noise(folder / "spec" / "noise" / corner)
    return folder


# KNOWN ANSWER
def test_corner_known_answer(tmp_path):
    write_runs(tmp_path)
    data = curves.collect(tmp_path, CORNERS)
    frequency, s11, gain = data["tt"]["ac"]
    assert frequency.size == 66
    assert s11 == pytest.approx(np.full(66, 20 * math.log10(10 / 110)), abs=1e-6)
    assert gain == pytest.approx(np.full(66, 20 * math.log10(4.0)), abs=1e-6)
    assert data["ss_hot"]["ac"][2][0] == pytest.approx(20 * math.log10(5.0), abs=1e-6)
    noise_frequency, nf = data["tt"]["noise"]
    assert nf[0] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert curves.value_at(noise_frequency, nf, 915e6) == pytest.approx(10 * math.log10(2 + 52 / 65), abs=1e-6)


def test_table_rows(tmp_path):
    lines = curves.table(curves.collect(write_runs(tmp_path), CORNERS), CORNERS)
    assert len(lines) == 2 + len(CORNERS)
    assert lines[2] == "| tt | -20.8 | -20.8 | -20.8 | 12.04 | 12.04 | 12.04 | 3.01 | 4.47 | 4.77 |"


def test_main_writes_section_and_picture(tmp_path, capsys):
    sheet = tmp_path / "doc" / "datasheet.md"
    sheet.parent.mkdir()
    sheet.write_text("# Sheet\n<!-- curves:begin -->\nold\n<!-- curves:end -->\nend\n")
    picture = tmp_path / "doc" / "response.png"
    arguments = [str(write_runs(tmp_path / "run")), str(picture), str(sheet), "From `make curves` on abc1234.", ",".join(CORNERS)]
    assert curves.main(arguments) == 0
    text = sheet.read_text()
    assert "`make curves` on abc1234" in text
    assert "](response.png)" in text
    assert "old" not in text and text.endswith("<!-- curves:end -->\nend\n")
    assert picture.stat().st_size > 0
    capsys.readouterr()


# GARBLED INPUT
def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path, ("tt",))
    with pytest.raises(MeasureError, match="2 runs missing \\(ac ss_hot, noise ss_hot\\)"):
        curves.collect(tmp_path, CORNERS)


def test_three_point_noise_fails(tmp_path):
    write_runs(tmp_path)
    write_noise(tmp_path / "spec" / "noise" / "tt", np.array([905e6, 915e6, 925e6]))
    with pytest.raises(MeasureError, match="noise: 3 points"):
        curves.collect(tmp_path, CORNERS)


def test_band_without_915_fails(tmp_path):
    write_runs(tmp_path)
    write_ac(tmp_path / "spec" / "ac" / "tt", frequency=np.linspace(863e6, 928e6, 14))
    with pytest.raises(MeasureError, match="ac: no point at 915 MHz"):
        curves.collect(tmp_path, CORNERS)


def test_garbled_number_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "spec" / "noise" / "ss_hot" / "noise.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="not a number"):
        curves.collect(tmp_path, CORNERS)


def test_main_without_markers_fails(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n")
    arguments = [str(write_runs(tmp_path / "run")), str(tmp_path / "response.png"), str(sheet), "From `make curves` on abc.", ",".join(CORNERS)]
    assert curves.main(arguments) == 1
    assert "<!-- curves:begin -->" in capsys.readouterr().err
    assert not (tmp_path / "response.png").exists()
