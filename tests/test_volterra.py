import math

import numpy as np
import pytest

from plait import volterra
from plait.measure import MeasureError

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


# PREDICTION
def typical_table(g3_offset=0.0):
    """A typical corner near 1.3 mA, from the source sweep of M1."""
    return {
        "current": np.array([1.10, 1.20, 1.30, 1.40, 1.50]) * 1e-3,
        "g1": np.array([23.0, 24.6, 26.2, 27.7, 29.1]) * 1e-3,
        "g2": np.array([0.2050, 0.2110, 0.2175, 0.2235, 0.2290]),
        "g3": np.array([0.560, 0.670, 0.786, 0.905, 1.025]) + g3_offset,
    }


def test_prediction_known_answer():
    result = volterra.predict(typical_table(), {"capacitance_w": 0.5e-12, "capacitance_2w": 0.5e-12})
    ys = volterra.source_admittances(0.5e-12)
    index = int(np.argmin(np.abs(result["current"] - 1.3e-3)))
    assert result["iip3_dbm"][index] == pytest.approx(float(volterra.iip3_dbm(*TYPICAL, ys, RS)), abs=1e-9)
    assert 1.2e-3 < result["null_current"] < 1.4e-3


def test_prediction_without_interior_peak_fails():
    with pytest.raises(MeasureError, match="no interior peak of IIP3"):
        volterra.predict(typical_table(g3_offset=2.0), {"capacitance_w": 0.5e-12, "capacitance_2w": 0.5e-12})


# NETWORK OF SEVERAL NODES
# M1 from D1 to RFIN, controlled by RFIN and D1, and M2 from OUTS to D1, controlled by D1 and OUTS.
CASCODE = {
    "m1": {(1, 0): -28e-3, (0, 1): 2.5e-3, (2, 0): 0.21, (1, 1): -0.06, (0, 2): -0.012, (3, 0): -0.75, (2, 1): 0.4, (1, 2): 0.05, (0, 3): 0.01},
    "m2": {(1, 0): -31e-3, (0, 1): 3e-3, (2, 0): 0.24, (1, 1): -0.08, (0, 2): -0.02, (3, 0): -0.8, (2, 1): 0.5, (1, 2): 0.08, (0, 3): 0.02},
}
CASCODE_NODES = {"m1": ((0, 1), 1, 0), "m2": ((1, 2), 2, 1)}


def cascode_admittance(frequency, polynomials, node_capacitance=0.5e-12, d1_capacitance=1.4e-12, load=549.0, outs_capacitance=0.2e-12):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    ys = 1 / RS + 1 / volterra.COIL_PARALLEL_RESISTANCE + 1 / (volterra.COIL_SERIES_RESISTANCE + 1j * omega * volterra.COIL_INDUCTANCE)
    y = np.zeros(omega.shape + (3, 3), dtype=complex)
    y[..., 0, 0] = ys + 1j * omega * node_capacitance
    y[..., 1, 1] = 1j * omega * d1_capacitance
    y[..., 2, 2] = 1 / load + 1j * omega * outs_capacitance
    for name, (controls, leaves, enters) in CASCODE_NODES.items():
        for index, node in enumerate(controls):
            exponents = tuple(1 if k == index else 0 for k in range(2))
            slope = polynomials[name].get(exponents, 0.0)
            y[..., leaves, node] += slope
            y[..., enters, node] -= slope
    return y


def cascode_currents(polynomials):
    return [
        volterra.NonlinearCurrent(controls, leaves, enters, {key: value for key, value in polynomials[name].items() if sum(key) > 1})
        for name, (controls, leaves, enters) in CASCODE_NODES.items()
    ]


def cascode_impedances(polynomials, **options):
    frequency = np.array([volterra.TONE, 2 * volterra.TONE, volterra.SPACING])
    z = np.linalg.inv(cascode_admittance(frequency, polynomials, **options))
    return {"w": z[0], "2w": z[1], "difference": z[2]}


def cascode_harmonic_balance(polynomials, amplitude, samples=2048, iterations=80, **options):
    """Two tones of 910 and 915 MHz at the port, node voltages of the cascode by fixed point."""
    bins = np.arange(samples // 2 + 1)
    impedance = np.linalg.inv(cascode_admittance(5e6 * bins, polynomials, **options))
    drive = np.zeros((bins.size, 3), dtype=complex)
    drive[[182, 183], 0] = amplitude * samples / 2 / RS
    voltage = np.zeros((3, samples))
    for _ in range(iterations):
        injected = np.zeros((3, samples))
        for name, (controls, leaves, enters) in CASCODE_NODES.items():
            x, y = voltage[controls[0]], voltage[controls[1]]
            current = sum(value * x ** j * y ** k for (j, k), value in polynomials[name].items() if j + k > 1)
            injected[enters] += current
            injected[leaves] -= current
        total = drive + np.fft.rfft(injected, axis=1).T
        voltage = np.fft.irfft(np.einsum("fij,fj->fi", impedance, total).T, samples, axis=1)
    return np.abs(np.fft.rfft(voltage[2]) * 2 / samples)


def test_network_matches_cascode_harmonic_balance():
    amplitude = 2e-3
    outs = cascode_harmonic_balance(CASCODE, amplitude)
    expected = harmonic_balance_iip3(outs, amplitude)
    found = volterra.network_iip3_dbm(cascode_impedances(CASCODE), cascode_currents(CASCODE), 0, 2, RS)
    assert found == pytest.approx(expected, abs=0.2)


def test_network_cascode_terms_move_iip3():
    # drop M1's drain terms and M2's nonlinearity, and the intercept moves by decibels, so the test sees those terms
    plain = {"m1": {key: value for key, value in CASCODE["m1"].items() if key[1] == 0}, "m2": {(1, 0): CASCODE["m2"][(1, 0)], (0, 1): CASCODE["m2"][(0, 1)]}}
    full = volterra.network_iip3_dbm(cascode_impedances(CASCODE), cascode_currents(CASCODE), 0, 2, RS)
    reduced = volterra.network_iip3_dbm(cascode_impedances(plain), cascode_currents(plain), 0, 2, RS)
    assert abs(full - reduced) > 1.0


def test_network_of_one_device_matches_kernels():
    # M1 controlled by RFIN alone into a linear M2 with no D1 capacitance carries the one-node calculator's drain current to OUTS
    g1, g2, g3 = TYPICAL
    alone = {"m1": {(1, 0): -g1, (2, 0): g2, (3, 0): -g3}, "m2": {(1, 0): -30e-3}}
    impedances = cascode_impedances(alone, d1_capacitance=0.0, outs_capacitance=0.0)
    ys = volterra.source_admittances(0.5e-12)
    assert volterra.network_iip3_dbm(impedances, cascode_currents(alone), 0, 2, RS) == pytest.approx(float(volterra.iip3_dbm(g1, g2, g3, ys, RS)), abs=1e-6)


def test_network_rejects_linear_terms():
    with pytest.raises(ValueError, match="only orders 2 and 3"):
        volterra.NonlinearCurrent((0, 1), 1, 0, {(1, 0): 1e-3})
    with pytest.raises(ValueError, match="do not match"):
        volterra.NonlinearCurrent((0, 1), 1, 0, {(2,): 0.1})
