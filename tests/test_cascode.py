import numpy as np
import pytest

from plait import cascode
from plait.measure import MeasureError

CORNERS = ("tt", "ss_hot")


# SURFACES
def test_fit_surface_known_answer():
    x, y = np.meshgrid(0.3 + np.arange(-20e-3, 20.5e-3, 1e-3), 1.1 + np.arange(-20e-3, 20.5e-3, 1e-3))
    u, v = x - 0.3, y - 1.1
    current = 1.3e-3 - 28e-3 * u + 2.5e-3 * v + 0.21 * u**2 - 0.06 * u * v + 0.4 * u**2 * v - 0.75 * u**3 + 0.01 * v**3 + 3.0 * u**4
    found = cascode.fit_surface(x.ravel(), y.ravel(), current.ravel())
    assert found[(1, 0)] == pytest.approx(-28e-3, rel=1e-6)
    assert found[(2, 0)] == pytest.approx(0.21, rel=1e-6)
    assert found[(1, 1)] == pytest.approx(-0.06, rel=1e-6)
    assert found[(2, 1)] == pytest.approx(0.4, rel=1e-6)
    assert found[(3, 0)] == pytest.approx(-0.75, rel=1e-6)
    assert found[(0, 3)] == pytest.approx(0.01, rel=1e-4)
    assert abs(found[(1, 2)]) < 1e-6
    assert (4, 0) not in found


def test_fit_surface_too_few_points_fails():
    with pytest.raises(MeasureError, match="points for a fit of 21 terms"):
        cascode.fit_surface(np.arange(5.0), np.arange(5.0), np.arange(5.0))


def test_hook_without_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        cascode.figures(tmp_path)


# ISOLATED PAIR
def write_pair_run(folder, vg, current, figures):
    run = folder / "spec" / "twotone_cascode" / f"tt_load_549.0_vg_{vg}"
    run.mkdir(parents=True)
    run.joinpath("post.log").write_text(f"i1_ma = {current}\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_pair_peaks_known_answer(tmp_path):
    for vg, current, calculator, m2 in ((0.70, 0.8, 3.0, 6.0), (0.71, 0.9, 4.0, 5.0), (0.72, 1.0, 5.0, 4.0), (0.73, 1.1, 4.0, 3.0)):
        write_pair_run(tmp_path, vg, current, {"calculator_iip3_dbm": calculator, "m2_iip3_dbm": m2})
    (line,) = cascode.pair_peaks(cascode.pair_groups(tmp_path, CORNERS))
    assert line.startswith("tt load 549: calculator_iip3_dbm peak at 1.000 mA, 5.00 dBm")
    assert "m2_iip3_dbm peak at or below 0.800 mA, 6.00 dBm" in line


def test_pair_peaks_garbled_fails(tmp_path):
    for vg, current in ((0.70, 0.8), (0.71, 0.9), (0.72, 1.0)):
        write_pair_run(tmp_path, vg, current, {"m2_iip3_dbm": 1.0})
    run = tmp_path / "spec" / "twotone_cascode" / "tt_load_549.0_vg_0.71" / "post.log"
    run.write_text(run.read_text().replace("1.0", "nan"))
    with pytest.raises(MeasureError, match="not finite"):
        cascode.pair_groups(tmp_path, CORNERS)


def test_pair_of_two_runs_fails(tmp_path):
    for vg, current in ((0.70, 0.8), (0.71, 0.9)):
        write_pair_run(tmp_path, vg, current, {"m2_iip3_dbm": 1.0})
    with pytest.raises(MeasureError, match="holds 2 runs, a peak needs 3"):
        cascode.pair_groups(tmp_path, CORNERS)


def test_pair_peaks_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="no runs"):
        cascode.pair_groups(tmp_path, CORNERS)


def test_main_writes_the_block(tmp_path):
    for vg, current, calculator, m2 in ((0.70, 0.8, 3.0, 6.0), (0.71, 0.9, 4.0, 5.0), (0.72, 1.0, 5.0, 4.0)):
        write_pair_run(tmp_path, vg, current, {name: calculator for name in cascode.PAIR_FIGURES[:-1]} | {"m2_iip3_dbm": m2})
    notes = tmp_path / "notes.md"
    notes.write_text("head\n<!-- cascode:begin -->\nold\n<!-- cascode:end -->\ntail\n")
    assert cascode.main([str(notes), "From a test.", ",".join(CORNERS), str(tmp_path)]) == 0
    text = notes.read_text()
    assert "\nold\n" not in text and text.startswith("head\n<!-- cascode:begin -->\nFrom a test.\n") and text.endswith("tail\n")
    assert "| 0.900 | 4.00 | 4.00 | 4.00 | 5.00 |" in text
    assert "m2_iip3_dbm peak at or below 0.800 mA" in text
