import math

import numpy as np
import pytest

from plait import mos_points, volterra
from plait.measure import MeasureError
from plait.source_sweep import SWEEP_RESISTANCE

ROOT = mos_points.Path(__file__).resolve().parent.parent
SLOPE_VOLTAGE = 33e-3
CURRENT_AT_ZERO = 1.3e-3


# HELPERS
def exponential_current(v1):
    return CURRENT_AT_ZERO * np.exp(v1 / SLOPE_VOLTAGE)


def write_sweep(path):
    sweep = np.arange(-0.1, 0.3 + 1e-9, 0.5e-3)
    v1 = -sweep
    current = exponential_current(v1)
    columns = [sweep, v1, current, np.full(sweep.size, 0.3), np.full(sweep.size, 1.08)]
    lines = [" v-sweep v1 i1 v(xstage.d1) v(outs)"]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in zip(*columns)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_node(path, capacitance=0.5e-12, conductance=25e-3):
    frequency = np.arange(5e6, 1835e6 + 1, 5e6)
    port = 1 / (conductance + 2j * np.pi * frequency * capacitance + 1 / SWEEP_RESISTANCE)
    lines = [" frequency v(rfin) v(rfin)"]
    lines += [f"{f: .10e} {p.real: .10e} {p.imag: .10e}" for f, p in zip(frequency, port)]
    path.write_text("\n".join(lines) + "\n")


def write_ac(path, impedance=60.0, frequency=None):
    frequency = np.linspace(863e6, 928e6, 66) if frequency is None else frequency
    source = np.ones(frequency.size, dtype=complex)
    port = source * impedance / (impedance + 50)
    output = 3 * source
    names = " frequency v(src) v(src) v(rfin) v(rfin) v(rfout) v(rfout)"
    rows = zip(frequency, source.real, source.imag, port.real, port.imag, output.real, output.imag)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(names + "\n" + "\n".join(" ".join(f"{value: .10e}" for value in row) for row in rows) + "\n")


def write_folder(folder):
    write_sweep(folder / "spec" / "sweep_m1" / "tt" / "sweep_m1.dat")
    write_node(folder / "spec" / "sweep_m1" / "tt" / "sweep_m1_ac.dat")
    write_ac(folder / "spec" / "ac" / "tt" / "ac.dat")
    return folder


# EXPONENTIAL DEVICE
@pytest.mark.parametrize("beta, expected_s11", [(5.0, 20 * math.log10(1 / 5)), (100.0, None), (math.inf, 20 * math.log10(1 / 3))])
def test_exponential_point(beta, expected_s11):
    point = mos_points.exponential_point(beta)
    assert point["current"] == pytest.approx(mos_points.THERMAL_VOLTAGE / (50 * (2 - 1 / beta)), rel=0.005)
    assert point["conductance"] == pytest.approx(point["g1"] * (1 + 1 / beta), rel=1e-9)
    if expected_s11 is not None:
        assert point["s11_db"] == pytest.approx(expected_s11, abs=0.02)


def test_reflection_both_sides_of_match():
    assert mos_points.reflection_db(10e-3) == pytest.approx(mos_points.reflection_db(40e-3), abs=1e-9)
    with pytest.raises(MeasureError, match="matches the port exactly"):
        mos_points.reflection_db(20e-3)


# SOURCE SWEEP
def test_exponential_sweep_known_answer(tmp_path):
    write_sweep(tmp_path / "sweep_m1.dat")
    v1, i1, _ = mos_points.read_sweep(tmp_path / "sweep_m1.dat")
    table = mos_points.local_coefficients(v1, i1)
    assert table["current"] / table["g1"] == pytest.approx(np.full(table["current"].size, SLOPE_VOLTAGE), rel=1e-4)
    assert table["ratio"] == pytest.approx(np.full(table["current"].size, 2 / 3), rel=1e-3)
    current = CURRENT_AT_ZERO
    for _ in range(50):
        current = float(exponential_current(-SWEEP_RESISTANCE * current))
    assert mos_points.operating_current(v1, i1) == pytest.approx(current, rel=1e-4)


def test_crossing_from_resistive_port(tmp_path):
    # From a resistive port the null needs 2 g1 / (G + g1), which is 2/3 at g1 = G/2 = 10 mS.
    write_sweep(tmp_path / "sweep_m1.dat")
    table = mos_points.local_coefficients(*mos_points.read_sweep(tmp_path / "sweep_m1.dat")[:2])
    resistive = np.full(3, 1 / 50, dtype=complex)
    needed = volterra.null_ratio(table["g1"], resistive)
    assert mos_points.first_crossing(table["current"], table["ratio"], needed) == pytest.approx(10e-3 * SLOPE_VOLTAGE, rel=2e-3)


@pytest.mark.parametrize("ratio", [[0.3, 0.3, 0.3], [0.2, 0.5, 0.6]])
def test_crossing_never_from_above_fails(ratio):
    with pytest.raises(MeasureError, match="never falls from above"):
        mos_points.first_crossing(np.array([1e-3, 2e-3, 3e-3]), np.array(ratio), np.array([0.4, 0.4, 0.4]))


def test_crossing_interpolates_in_both_orders():
    current = np.array([1e-3, 2e-3, 3e-3])
    assert mos_points.first_crossing(current, np.array([0.6, 0.3, 0.1]), np.full(3, 0.4)) == pytest.approx(1e-3 + 2e-3 / 3)
    assert mos_points.first_crossing(current, np.array([0.6, 0.5, 0.3]), np.full(3, 0.4)) == pytest.approx(2.5e-3)


def test_operating_point_outside_sweep_fails():
    v1 = np.linspace(0.1, 0.2, 50)
    with pytest.raises(MeasureError, match="does not hold the operating point"):
        mos_points.operating_current(v1, exponential_current(v1))


# INPUTS
def test_device_width_from_schematic(tmp_path):
    assert mos_points.device_width(ROOT / "xschem" / "cg_stage.sch") == pytest.approx(320e-6)
    garbled = tmp_path / "cg_stage.sch"
    garbled.write_text("C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 L=0.15 W=320 nf=64}\n")
    with pytest.raises(MeasureError, match="no width for M1"):
        mos_points.device_width(garbled)


@pytest.mark.parametrize("impedance", [60.0, 40.0])
def test_s11_known_answer(tmp_path, impedance):
    write_ac(tmp_path / "ac.dat", impedance)
    assert mos_points.s11_at_center(tmp_path / "ac.dat") == pytest.approx(20 * math.log10(abs(impedance - 50) / (impedance + 50)), abs=1e-6)


def test_s11_without_center_fails(tmp_path):
    write_ac(tmp_path / "ac.dat", frequency=np.linspace(863e6, 910e6, 48))
    with pytest.raises(MeasureError, match="no point at 915 MHz"):
        mos_points.s11_at_center(tmp_path / "ac.dat")


# COMMAND LINE
def test_main_writes_section(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n<!-- mos:begin -->\n<!-- mos:end -->\n")
    folder = write_folder(tmp_path / "run")
    arguments = [str(folder), str(ROOT / "xschem" / "cg_stage.sch"), str(tmp_path / "mos.png"), str(sheet), "From `make mos` on abc1234."]
    assert mos_points.main(arguments) == 0
    text = sheet.read_text()
    assert "`make mos` on abc1234" in text
    assert f"| I1/g1 (mV) | {SLOPE_VOLTAGE * 1e3:.1f} |" in text
    assert "| g1 g3 / g2^2 | 0.667 |" in text
    assert "| infinite | 0.2587 | 0.2586 | 10.00 | 10.00 | -9.5 |" in text
    assert "(mos.png)" in text and (tmp_path / "mos.png").stat().st_size > 0
    capsys.readouterr()


def test_main_missing_ac_fails(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("<!-- mos:begin -->\n<!-- mos:end -->\n")
    folder = write_folder(tmp_path / "run")
    (folder / "spec" / "ac" / "tt" / "ac.dat").unlink()
    arguments = [str(folder), str(ROOT / "xschem" / "cg_stage.sch"), str(tmp_path / "mos.png"), str(sheet), "From `make mos` on abc."]
    assert mos_points.main(arguments) == 1
    assert "ac.dat: file not found" in capsys.readouterr().err
    assert sheet.read_text() == "<!-- mos:begin -->\n<!-- mos:end -->\n"
    assert not (tmp_path / "mos.png").exists()
