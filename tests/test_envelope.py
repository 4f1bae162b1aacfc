"""Tests of the envelope model's fits on data with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import envelope

ROOT = Path(__file__).resolve().parents[1]
UT = envelope.thermal_voltage(27.0)


def series_i(order, x, terms=60):
    # Modified Bessel function of the first kind by its power series
    return sum((x / 2) ** (2 * k + order) / (math.factorial(k) * math.factorial(k + order)) for k in range(terms))


def test_bias_ratio_at_three():
    exact = 3 * series_i(0, 3.0) / (2 * series_i(1, 3.0))
    assert exact == pytest.approx(1.852, abs=0.001)
    assert float(envelope.bias_ratio(3.0)) == pytest.approx(exact, rel=1e-6)
    # a swapped Bessel order gives 3 I1 / (2 I0), far from the answer
    assert abs(3 * series_i(1, 3.0) / (2 * series_i(0, 3.0)) - exact) > 0.5


@pytest.mark.parametrize("x", [0.0, 0.4, 2.0, 3.7, 3.8, 6.0, 12.0])
def test_describing_function_against_series(x):
    exact = 1.0 if x == 0 else 2 * series_i(1, x) / (x * series_i(0, x))
    assert float(envelope.describing(x)) == pytest.approx(exact, rel=2e-6)
    assert float(envelope.log_i0(x)) == pytest.approx(math.log(series_i(0, x)), abs=2e-6)


def test_detector_law_fits_back():
    amplitude = np.array([0.0, 0.03, 0.06, 0.08, 0.10, 0.12, 0.14, 0.18])
    difference = envelope.detector_law(amplitude, 1.35, 0.030, UT)
    fit = envelope.fit_detector(amplitude, difference, UT)
    assert fit["n_detector"] == pytest.approx(1.35, rel=0.02)
    assert fit["offset_detector"] == pytest.approx(0.030, rel=0.02)
    assert fit["rms"] < 1e-5


def test_detector_with_half_the_offset_does_not_fit_as_the_original():
    amplitude = np.array([0.0, 0.03, 0.06, 0.08, 0.10, 0.12, 0.14, 0.18])
    fit = envelope.fit_detector(amplitude, envelope.detector_law(amplitude, 1.35, 0.015, UT), UT)
    assert fit["offset_detector"] == pytest.approx(0.015, rel=0.02)
    assert abs(fit["offset_detector"] - 0.030) > 0.4 * 0.030


def test_weak_inversion_device_gives_its_describing_function():
    gate = np.arange(0.0, 0.9, 0.001)
    drains = np.array([0.2, 0.5, 0.8])
    n = 1.4
    currents = np.tile(1e-9 * np.exp(gate / (n * UT)), (3, 1))
    amplitudes, biases = np.array([0.02, 0.08, 0.14]), np.array([200e-6, 400e-6])
    table, levels = envelope.large_signal(gate, drains, currents, amplitudes, biases)
    expected = biases[None, :] / (n * UT) * envelope.describing(amplitudes[:, None] / (n * UT))
    assert np.allclose(table, expected, rtol=5e-3)
    # the gate DC falls by n U_T ln I0(x) as the amplitude grows at a fixed bias
    shift = levels[0, 0] - levels[2, 0]
    assert shift == pytest.approx(n * UT * (envelope.log_i0(0.14 / (n * UT)) - envelope.log_i0(0.02 / (n * UT))), rel=0.01)


def test_balance_fits_back():
    amplitude = np.linspace(0.05, 0.15, 6)
    ratios = envelope.bias_ratio(amplitude / (1.75 * UT))
    assert envelope.fit_balance(amplitude, ratios, UT)["n"] == pytest.approx(1.75, rel=0.01)
    with pytest.raises(envelope.FitError):
        envelope.fit_balance(amplitude, 2 * ratios, UT)


def test_balance_biases_in_both_orders():
    table = np.array([[1.0, 2.0, 3.0], [0.5, 1.0, 2.0]]) * 1e-3
    biases = np.array([100e-6, 200e-6, 300e-6])
    found = envelope.balance_biases([0.05, 0.1], biases, table, 1.5e-3)
    assert found == pytest.approx([150e-6, 250e-6])
    with pytest.raises(envelope.FitError):
        envelope.balance_biases([0.05], biases, table[:, ::-1][:1], 1.5e-3)


def synthetic_admittance(critical, f0=0.95e9, slope=1.2e-11, g0=1e-3):
    # Gate admittance near the mode: G falls through zero at the critical bias
    bias = np.arange(100e-6, 500e-6, 40e-6)
    frequency = np.linspace(0.8e9, 1.1e9, 121)
    conductance = [np.full_like(frequency, g0 * (1 - b / critical)) for b in bias]
    susceptance = [2 * math.pi * (frequency - f0) * slope for _ in bias]
    return bias, [frequency] * len(bias), conductance, susceptance


def test_critical_point_known_answer():
    point = envelope.critical_point(*synthetic_admittance(247e-6))
    assert point["ibcrit"] == pytest.approx(247e-6, rel=1e-3)
    assert point["f0"] == pytest.approx(0.95e9, rel=1e-3)
    assert point["tau"] == pytest.approx(1.2e-11 / 1e-3, rel=0.02)


def test_critical_point_needs_a_crossing():
    bias, frequency, conductance, susceptance = synthetic_admittance(900e-6)
    with pytest.raises(envelope.FitError):
        envelope.critical_point(bias, frequency, conductance, susceptance)


def test_critical_current_against_q():
    qs = np.array([6, 10, 15])
    fit = envelope.fit_critical(qs, 60e-6 + 120e-6 * 10 / qs + 70e-6 * (10 / qs) ** 2)
    assert fit["ibcrit_0"] == pytest.approx(60e-6, rel=1e-6)
    assert fit["ibcrit_1"] == pytest.approx(120e-6, rel=1e-6)
    assert fit["ibcrit_2"] == pytest.approx(70e-6, rel=1e-6)
    assert envelope.critical_law(8, fit) == pytest.approx(60e-6 + 150e-6 + 70e-6 * 1.5625, rel=1e-9)
    with pytest.raises(envelope.FitError):
        envelope.fit_critical(qs, 60e-6 * qs / 10)


def test_steering_fits_back():
    ut = UT
    control = np.arange(0.3, 1.2, 0.005)
    current = envelope.steering(control, 0.57, 11e-6, 1.3e-3, 1.6, 2.0, ut)
    tail = np.full_like(control, 40e-6)
    fit = envelope.fit_steering(control, 0.57, tail, current, ut)
    assert fit["n_control"] == pytest.approx(1.6, rel=0.02)
    assert fit["steer_ratio"] == pytest.approx(2.0, rel=0.03)
    assert fit["gain_mirror"] == pytest.approx(1.3e-3 / 40e-6, rel=0.01)
    with pytest.raises(envelope.FitError):
        envelope.fit_steering(control, 0.57, tail, current[::-1], ut)


def test_ota_known_answer():
    difference = np.arange(-0.3, 0.3001, 0.002)
    current_in = 5e-6 * np.tanh(40e-6 * difference / 5e-6)
    output = np.arange(0.1, 1.1, 0.005)
    current_out = -(output - 0.58) / 1.5e6
    fit = envelope.fit_ota(difference, current_in, output, current_out, 0.57)
    assert fit["gm_ota"] == pytest.approx(40e-6, rel=0.01)
    assert fit["r_ota"] == pytest.approx(1.5e6, rel=0.01)
    assert fit["v_ota"] == pytest.approx(0.58, abs=1e-4)
    assert fit["i_ota"] == pytest.approx(5e-6, rel=0.01)


def test_ota_in_triode_takes_its_swing():
    difference = np.arange(-0.3, 0.3001, 0.002)
    current_in = np.where(difference < 0, 20e-6 * difference - 60e-6 * difference ** 2,
                          5e-6 * np.tanh(20e-6 * difference / 5e-6))
    output = np.arange(0.1, 1.1, 0.005)
    current_out = -(output - 0.58) / 1.5e6
    fit = envelope.fit_ota(difference, current_in, output, current_out, 0.57)
    assert fit["gm_ota"] == pytest.approx(20e-6, rel=0.05)
    assert fit["i_ota"] == pytest.approx((11.4e-6 + 5e-6) / 2, rel=0.02)


def test_error_in_both_orders():
    assert envelope.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert envelope.error_pct(100.0, 110.0) == pytest.approx(9.0909, rel=1e-4)
    assert envelope.error_pct(90.0, 100.0) == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistor", [(100.0, 0.0), (100.0, -5.0), (float("nan"), 100.0), (100.0, float("inf"))])
def test_error_refuses_bad_figures(model, transistor):
    with pytest.raises(envelope.FitError):
        envelope.error_pct(model, transistor)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    envelope.write_parameters(path, "tt", {"n": 1.75, "offset_detector": 0.031})
    corner, values = envelope.read_parameters(path)
    assert corner == "tt"
    assert values == {"n": 1.75, "offset_detector": 0.031}


@pytest.mark.parametrize("text", ["corner = tt\nn = 1.7\noffset_detector = abc\n", "corner = tt\nn = nan\n",
                                  "corner = tt\nn 1.7\n", "n = 1.7\n", ""])
def test_parameter_file_garbled(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(envelope.FitError):
        envelope.read_parameters(path)


def test_parameter_file_missing(tmp_path):
    with pytest.raises(envelope.FitError):
        envelope.read_parameters(tmp_path / "parameters.txt")


def test_detector_refuses_nan():
    amplitude = np.array([0.0, 0.03, 0.06, 0.08, 0.10])
    difference = envelope.detector_law(amplitude, 1.3, 0.03, UT)
    difference[2] = float("nan")
    with pytest.raises(envelope.FitError):
        envelope.fit_detector(amplitude, difference, UT)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "unset" in done.stdout


def test_sweep_of_a_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--qsweep", str(tmp_path / "none"),
                           "--out", str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "missing" in done.stdout


def test_balance_law_across_coils():
    amplitude = np.linspace(0.05, 0.15, 6)
    groups = []
    for critical in (600e-6, 250e-6, 150e-6):
        n = 1.7 + 0.4 * math.log(critical / 250e-6)
        groups.append((amplitude, envelope.bias_ratio(amplitude / (n * UT)), critical))
    fit = envelope.fit_balance_law(groups, UT, 250e-6)
    assert fit["n_0"] == pytest.approx(1.7, rel=0.01)
    assert fit["n_slope"] == pytest.approx(0.4, rel=0.03)
    assert envelope.balance_slope(600e-6, fit, 250e-6) == pytest.approx(1.7 + 0.4 * math.log(2.4), rel=0.01)
