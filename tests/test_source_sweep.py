import numpy as np
import pytest

from plait import source_sweep
from plait.measure import MeasureError

G1, G2, G3 = 26e-3, 0.22, 0.78


# HELPERS
def write_sweep(path, current=None, names=("v-sweep", "v1", "i1", "v(xstage.d1)", "v(outs)")):
    path.parent.mkdir(parents=True, exist_ok=True)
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
    path.parent.mkdir(parents=True, exist_ok=True)
    frequency = np.arange(5e6, 1835e6 + 1, 5e6)
    capacitance = np.where(frequency < 1.5e9, capacitance_w, capacitance_2w)
    node = conductance + 2j * np.pi * frequency * capacitance
    port = 1 / (node + 1 / source_sweep.SWEEP_RESISTANCE)
    lines = [" frequency        v(rfin)          v(rfin)"]
    lines += [f"{f: .10e} {p.real: .10e} {p.imag: .10e}" for f, p in zip(frequency, port)]
    path.write_text("\n".join(lines) + "\n")
    return path


# SOURCE SWEEP
def test_fit_known_answer(tmp_path):
    v1, i1, _ = source_sweep.read_sweep(write_sweep(tmp_path / "sweep_m1.dat"))
    table = source_sweep.fit_coefficients(v1, i1)
    assert source_sweep.sweep_point(table, 1.3e-3, "g1") == pytest.approx(G1, rel=1e-4)
    assert source_sweep.sweep_point(table, 1.3e-3, "g2") == pytest.approx(G2, rel=1e-3)
    assert source_sweep.sweep_point(table, 1.3e-3, "g3") == pytest.approx(G3, rel=1e-3)


def test_point_outside_the_sweep_fails(tmp_path):
    v1, i1, _ = source_sweep.read_sweep(write_sweep(tmp_path / "sweep_m1.dat"))
    with pytest.raises(MeasureError, match="outside the fitted sweep"):
        source_sweep.sweep_point(source_sweep.fit_coefficients(v1, i1), 9e-3, "g1")


def test_sweep_missing_column_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep_m1.dat", names=("v-sweep", "v1", "i2", "v(xstage.d1)", "v(outs)"))
    with pytest.raises(MeasureError, match="missing column i1"):
        source_sweep.read_sweep(path)


def test_sweep_current_not_falling_fails(tmp_path):
    v1 = -np.arange(-0.1, 0.3 + 1e-9, 0.5e-3)
    current = 1.3e-3 + G1 * v1
    current[100] = current[98]
    with pytest.raises(MeasureError, match="line 102: current i1 does not fall"):
        source_sweep.read_sweep(write_sweep(tmp_path / "sweep_m1.dat", current))


def test_sweep_garbled_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep_m1.dat")
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(MeasureError, match="line 2, column .* is not a number"):
        source_sweep.read_sweep(path)


def test_node_figures_known_answer(tmp_path):
    figures = source_sweep.node_figures(write_ac(tmp_path / "sweep_m1_ac.dat"))
    assert figures["capacitance_w"] == pytest.approx(0.5e-12, rel=1e-6)
    assert figures["capacitance_2w"] == pytest.approx(0.45e-12, rel=1e-6)
    assert figures["conductance_w"] == pytest.approx(25e-3, rel=1e-6)


# HOOK
def test_post_prints_the_operating_point(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "sweep_m1.dat")
    write_ac(tmp_path / "sweep_m1_ac.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    source_sweep.post()
    out = capsys.readouterr().out
    assert "i1_fit_ma = 1.3\n" in out
    assert "node_capacitance_pf = 0.5\n" in out


def test_post_without_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not found"):
        source_sweep.post()
