import math
from pathlib import Path

import numpy as np
import pytest

from plait import volterra

CASES = Path(__file__).resolve().parent / "cases"
THERMAL_VOLTAGE = 0.02585
RS = 50.0
TYPICAL = (26.2e-3, 0.2175, 0.786)


# HARMONIC BALANCE
def harmonic_balance(g1, g2, g3, amplitude, node_capacitance, gc=0.0, samples=2048, iterations=60):
    """Two tones of 910 and 915 MHz through the port, coil and node into the polynomial device."""
    base = 5e6
    bins = np.arange(samples // 2 + 1)
    omega = 2 * np.pi * base * bins
    with np.errstate(divide="ignore", invalid="ignore"):
        coil = np.where(bins > 0, 1 / (volterra.COIL_SERIES_RESISTANCE + 1j * omega * volterra.COIL_INDUCTANCE), 0)
    coil[0] = 1 / volterra.COIL_SERIES_RESISTANCE
    admittance = 1 / RS + coil + 1 / volterra.COIL_PARALLEL_RESISTANCE + 1j * omega * node_capacitance + g1 + gc
    port = np.zeros(bins.size, dtype=complex)
    port[[182, 183]] = amplitude * samples / 2
    # -v_port / Rs = Y v + g2 v^2 + g3 v^3, solved by fixed point since the nonlinear current is small
    control = np.zeros(samples)
    for _ in range(iterations):
        nonlinear = np.fft.rfft(g2 * control**2 + g3 * control**3)
        control = np.fft.irfft((-port / RS - nonlinear) / admittance, samples)
    drain = np.fft.rfft(g1 * control + g2 * control**2 + g3 * control**3) * 2 / samples
    return np.fft.rfft(control) * 2 / samples, np.abs(drain)


def harmonic_balance_iip3(drain, amplitude):
    fundamental = (drain[182] + drain[183]) / 2
    im3 = max(drain[181], drain[184])
    available_dbm = 10 * math.log10((amplitude / 2) ** 2 / (2 * RS) / 1e-3)
    return available_dbm + 10 * math.log10(fundamental / im3)


def exponential(current):
    return current / THERMAL_VOLTAGE, current / (2 * THERMAL_VOLTAGE**2), current / (6 * THERMAL_VOLTAGE**3)


# EXPONENTIAL DEVICE
@pytest.mark.parametrize("beta", [5.0, 100.0, math.inf])
def test_exponential_device_sweet_spot(beta):
    # VT / (Rs (2 - 1/beta)), the plan's section Bias and the sweet spot, after the thesis on SiGe distortion, chapter 3
    current = np.linspace(0.05e-3, 1.0e-3, 60)
    g1, g2, g3 = exponential(current)
    ys = np.full(3, 1 / RS, dtype=complex)
    found = volterra.sweet_spot(current, g1, g2, g3, ys, RS, gc=g1 / beta)
    assert found == pytest.approx(THERMAL_VOLTAGE / (RS * (2 - 1 / beta)), rel=0.005)


def test_exponential_iip3_rises_at_high_current():
    current = np.linspace(2e-3, 20e-3, 10)
    iip3 = volterra.iip3_dbm(*exponential(current), np.full(3, 1 / RS, dtype=complex), RS)
    assert np.all(np.diff(iip3) > 0)
    with pytest.raises(ValueError, match="no interior peak of IIP3"):
        volterra.sweet_spot(current, *exponential(current), np.full(3, 1 / RS, dtype=complex), RS)


def test_sweet_spot_takes_interior_peak_over_high_end():
    current = np.linspace(0.05e-3, 20e-3, 400)
    found = volterra.sweet_spot(current, *exponential(current), np.full(3, 1 / RS, dtype=complex), RS)
    assert found == pytest.approx(THERMAL_VOLTAGE / (2 * RS), rel=0.005)


# HARMONIC BALANCE AGAINST THE KERNELS
def test_kernels_match_harmonic_balance():
    amplitude = 2e-3
    node_capacitance = 0.5e-12
    _, drain = harmonic_balance(*TYPICAL, amplitude, node_capacitance)
    ys = volterra.source_admittances(node_capacitance)
    h1, _, _, _ = volterra.kernels(*TYPICAL, ys, RS)
    assert 20 * math.log10(drain[183] / amplitude) == pytest.approx(20 * math.log10(abs(h1)), abs=0.2)
    expected = harmonic_balance_iip3(drain, amplitude)
    assert float(volterra.iip3_dbm(*TYPICAL, ys, RS)) == pytest.approx(expected, abs=0.2)


def test_kernels_match_harmonic_balance_away_from_null():
    g1, g2, g3 = 20e-3, 0.2, 1.5
    amplitude = 2e-3
    _, drain = harmonic_balance(g1, g2, g3, amplitude, 0.5e-12)
    ys = volterra.source_admittances(0.5e-12)
    assert float(volterra.iip3_dbm(g1, g2, g3, ys, RS)) == pytest.approx(harmonic_balance_iip3(drain, amplitude), abs=0.2)


def test_null_ratio_typical():
    ratio = volterra.null_ratio(TYPICAL[0], volterra.source_admittances(0.5e-12))
    assert ratio.real == pytest.approx(0.4116, abs=0.002)
    assert ratio.imag == pytest.approx(0.0251, abs=0.002)


def test_ys_needs_three_frequencies():
    with pytest.raises(ValueError, match="length 3"):
        volterra.iip3_dbm(*TYPICAL, np.ones(2), RS)


def test_sweet_spot_needs_rising_current():
    current = np.array([1e-3, 0.9e-3, 1.1e-3])
    with pytest.raises(ValueError, match="must rise"):
        volterra.sweet_spot(current, *exponential(current), np.full(3, 1 / RS, dtype=complex), RS)


# INPUT FILES
def test_case_file_known_answer():
    result = volterra.predict(CASES / "volterra_typical.txt")
    ys = volterra.source_admittances(0.5e-12)
    index = int(np.argmin(np.abs(result["current"] - 1.3e-3)))
    assert result["iip3_dbm"][index] == pytest.approx(float(volterra.iip3_dbm(*TYPICAL, ys, RS)), abs=1e-9)
    assert 1.2e-3 < result["null_current"] < 1.4e-3


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing_column", r"line \d+: missing column g3"),
        ("not_a_number", r"line \d+, column g2: '0.2l75' is not a number"),
        ("current_falls", r"line \d+: current does not rise"),
        ("negative_resistance", r"line \d+: coil_series_resistance is -1 ohm, it must be positive"),
        ("no_unit", r"line \d+: column 'g1' needs its unit"),
        ("no_interior_peak", r"no interior peak of IIP3"),
    ],
)
def test_bad_case_file_fails(name, message):
    path = CASES / f"volterra_{name}.txt"
    with pytest.raises(volterra.VolterraError, match=message) as error:
        volterra.predict(path)
    assert str(path) in str(error.value)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(volterra.VolterraError, match="file not found"):
        volterra.predict(tmp_path / "none.txt")


def test_command_line_reports_error(capsys):
    assert volterra.main([str(CASES / "volterra_current_falls.txt")]) == 1
    assert "current does not rise" in capsys.readouterr().err
