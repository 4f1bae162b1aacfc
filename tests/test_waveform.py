"""Tests of the waveform figures on signals with known answers."""

import math

import numpy as np
import pytest

from measure import waveform


def uneven_time(stop, points, seed=7):
    # Draw a sorted, uneven time base as a simulator gives
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_sine_frequency_and_amplitude():
    time = uneven_time(100e-9, 40000)
    value = 0.4 + 0.1 * np.sin(2 * math.pi * 1.02e9 * time)
    assert waveform.frequency(time, value, 50e-9, 100e-9) == pytest.approx(1.02e9, rel=1e-3)
    assert waveform.amplitude(time, value, 50e-9, 100e-9) == pytest.approx(0.1, rel=0.01)


def test_amplitude_is_half_peak_to_peak():
    time = uneven_time(50e-9, 30000)
    value = 0.1 + 0.05 * np.sin(2 * math.pi * 1e9 * time) + 0.02 * np.sin(4 * math.pi * 1e9 * time)
    peak_to_peak = value[(time > 10e-9)].max() - value[(time > 10e-9)].min()
    assert waveform.amplitude(time, value, 10e-9, 50e-9) == pytest.approx(peak_to_peak / 2, rel=0.01)


def test_cycle_mean_follows_drift():
    time = uneven_time(60e-9, 40000)
    value = 0.5 + 1e6 * time + 0.1 * np.cos(2 * math.pi * 1e9 * time)
    table = waveform.cycle_table(time, value, 10e-9, 60e-9, level=None)
    middle = table[:, 0] + 0.5e-9
    assert np.allclose(table[:, 1], 0.5 + 1e6 * middle, atol=2e-4)


def test_duty_of_known_clock():
    time = np.linspace(0, 40e-9, 80001)
    phase = (time * 1e9) % 1.0
    clock = np.where(phase < 0.3, 1.2, 0.0)
    assert waveform.duty(time, clock, 5e-9, 40e-9, 0.6) == pytest.approx(30, abs=0.5)
    assert waveform.duty(time, 1.2 - clock, 5e-9, 40e-9, 0.6) == pytest.approx(70, abs=0.5)


def test_rising_edges():
    time = np.linspace(0, 100e-9, 100001)
    clock = np.where((time * 0.5e9) % 1.0 < 0.5, 1.2, 0.0)
    assert waveform.rising_edges(time, clock, 0.5e-9, 100e-9, 0.6) == 50


def test_settle_of_exponential():
    times = np.linspace(20e-9, 400e-9, 3801)
    values = 0.1 * (1 - np.exp(-(times - 20e-9) / 30e-9))
    expected = 30e-9 * math.log(10)
    assert waveform.settle_time(times, values, 0.1, 0.01, 20e-9) == pytest.approx(expected, abs=0.2e-9)


def test_settle_counts_the_last_excursion():
    times = np.arange(0, 100) * 1e-9
    values = np.full(100, 1.0)
    values[10] = 0.5
    values[40] = 1.5
    assert waveform.settle_time(times, values, 1.0, 0.1, 0.0) == pytest.approx(41e-9)


def test_settle_or_end_reports_the_record_length():
    times = np.arange(10) * 1e-9
    assert waveform.settle_or_end(times, np.zeros(10), 1.0, 0.1, 2e-9) == (pytest.approx(7e-9), False)
    values = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 1.0])
    assert waveform.settle_or_end(times, values, 1.0, 0.1, 0.0) == (pytest.approx(3e-9), True)
    with pytest.raises(waveform.MeasureError):
        waveform.settle_or_end(times, values, 1.0, 0.1, 20e-9)


def test_restoring_time_of_known_exponential():
    times = np.linspace(0, 200e-9, 2001)
    for tau in (8e-9, 16e-9):
        values = 0.1 * (1 - 0.5 * np.exp(-times / tau))
        assert waveform.restoring_time(times, values, 0.1) == pytest.approx(tau, rel=0.02)
    falling = 0.1 * (1 + 0.5 * np.exp(-times / 8e-9))
    assert waveform.restoring_time(times, falling, 0.1) == pytest.approx(8e-9, rel=0.02)


def test_restoring_time_needs_a_decay():
    times = np.linspace(0, 200e-9, 2001)
    with pytest.raises(waveform.MeasureError):
        waveform.restoring_time(times, 0.1 * (1 - 0.5 * np.exp(-times / 1e-6)), 0.1)
    with pytest.raises(waveform.MeasureError):
        waveform.restoring_time(times, np.full(2001, 0.1), 0.1)


def test_settle_never():
    times = np.arange(0, 10) * 1e-9
    with pytest.raises(waveform.MeasureError):
        waveform.settle_time(times, np.zeros(10), 1.0, 0.1, 0.0)


def test_overshoot_seen_right_after_the_step():
    # Ring with peaks of 50, 25 and 12.5 percent at 50, 100 and 150 ns
    times = np.linspace(0, 480e-9, 4801)
    after = times - 250e-9
    decay = math.log(2) / 50e-9
    ring = np.where(after < 0, 1.0, np.exp(-decay * after) * np.cos(math.pi * after / 50e-9))
    envelope = 0.1 + 0.02 * ring
    dense = np.linspace(0, 200e-9, 200001)
    expected = 100 * np.max(-np.exp(-decay * dense) * np.cos(math.pi * dense / 50e-9))
    assert 45 < expected < 55
    assert waveform.overshoot(times, envelope, 250e-9, 0.1) == pytest.approx(expected, abs=0.5)


def test_overshoot_of_a_downward_step():
    times = np.linspace(0, 480e-9, 4801)
    after = np.clip(times - 250e-9, 0, None)
    envelope = 0.1 - 0.02 * np.where(times < 250e-9, 1.0, np.exp(-after / 30e-9) * np.cos(2 * math.pi * after / 100e-9))
    dense = np.linspace(0, 200e-9, 200001)
    expected = 100 * np.max(np.exp(-dense / 30e-9) * np.cos(2 * math.pi * dense / 100e-9) * -1)
    assert waveform.overshoot(times, envelope, 250e-9, 0.1) == pytest.approx(expected, abs=0.5)


def test_no_overshoot_when_monotonic():
    times = np.linspace(0, 480e-9, 4801)
    envelope = 0.1 + 0.02 * np.where(times < 250e-9, 1.0, np.exp(-np.clip(times - 250e-9, 0, None) / 20e-9))
    assert waveform.overshoot(times, envelope, 250e-9, 0.1) == pytest.approx(0, abs=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises(waveform.MeasureError):
        waveform.read_wrdata(tmp_path / "absent.dat", ["a"])


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(waveform.MeasureError):
        waveform.read_wrdata(path, ["a"])


def test_wrong_columns(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(waveform.MeasureError):
        waveform.read_wrdata(path, ["a", "b"])


def test_reads_columns(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    time, columns = waveform.read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [5, 6, 7]
    assert time[-1] == pytest.approx(2e-9)


def test_window_outside_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(waveform.MeasureError):
        waveform.amplitude(time, np.sin(time), 5e-9, 20e-9)


def test_overshoot_of_a_dip_and_recovery():
    # Dip by 20 mV after the step, then recover past the final value by 5 mV
    times = np.linspace(0, 480e-9, 4801)
    envelope = np.full_like(times, 0.1)
    envelope[(times > 260e-9) & (times < 280e-9)] = 0.08
    envelope[(times > 300e-9) & (times < 310e-9)] = 0.105
    assert waveform.overshoot(times, envelope, 250e-9, 0.1) == pytest.approx(25, abs=0.1)
    assert waveform.overshoot(times, 0.2 - envelope, 250e-9, 0.1) == pytest.approx(25, abs=0.1)


def test_block_envelope_of_growing_sine():
    time = uneven_time(200e-9, 200000)
    growth = np.clip((time - 20e-9) / 100e-9, 0, 1)
    value = 0.4 + 0.1 * growth * np.sin(2 * math.pi * 1e9 * time)
    starts, envelope = waveform.block_envelope(time, value, 1e-9, 0, 200e-9)
    assert envelope[-1] == pytest.approx(0.1, rel=0.01)
    assert envelope[70] == pytest.approx(0.1 * (starts[70] + 0.5e-9 - 20e-9) / 100e-9, rel=0.03)
    assert waveform.settle_time(starts, envelope, 0.1, 0.01, 20e-9) == pytest.approx(90e-9, abs=1.5e-9)


def test_block_mean_of_settling_bias():
    time = uneven_time(150e-9, 150000)
    bias = 0.5 - 0.1 * np.exp(-np.clip(time - 20e-9, 0, None) / 10e-9)
    value = bias + 0.1 * np.sin(2 * math.pi * 1e9 * time)
    starts, means, _ = waveform.blocks(time, value, 1e-9, 0, 150e-9)
    assert means[-1] == pytest.approx(0.5, abs=1e-4)
    expected = 10e-9 * math.log(0.1 / 0.005)
    assert waveform.settle_time(starts, means, 0.5, 0.005, 20e-9) == pytest.approx(expected, abs=1.2e-9)
