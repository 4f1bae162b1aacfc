"""Tests of the phase-noise measurement on signals with known answers."""

import math

import numpy as np
import pytest

from measure import phase
from measure.waveform import MeasureError

SPACING = 20e-12
POINTS = 2_000_000


def walking_sine(step_sigma, seed=5, frequency=0.97e9):
    # Draw a sine whose phase walks by a seeded Gaussian step each sample
    rng = np.random.default_rng(seed)
    time = np.arange(POINTS) * SPACING
    walk = np.cumsum(rng.normal(0.0, step_sigma, POINTS))
    return time, 0.4 + 0.1 * np.sin(2 * math.pi * frequency * time + walk)


def known_dbc(step_sigma, offset=1e6):
    # A walk of variance s^2 per sample gives L(f) = s^2 / (dt (2 pi f)^2)
    return 10 * math.log10(step_sigma ** 2 / (SPACING * (2 * math.pi * offset) ** 2))


def test_walk_of_known_density():
    time, value = walking_sine(2e-5)
    carrier, measured = phase.phase_noise(time, value)
    print(f"measured {measured:.2f} dBc/Hz against {known_dbc(2e-5):.2f}")
    assert carrier == pytest.approx(0.97e9, rel=1e-5)
    assert measured == pytest.approx(known_dbc(2e-5), abs=0.6)


def test_doubled_density_reads_3_db_higher():
    _, single = phase.phase_noise(*walking_sine(2e-5))
    _, double = phase.phase_noise(*walking_sine(2e-5 * math.sqrt(2)))
    assert double - single == pytest.approx(3.01, abs=0.05)
    assert abs(double - known_dbc(2e-5)) > 2.0


def test_other_offset_follows_the_walk():
    # White frequency noise falls 6 dB for each doubling of the offset
    time, value = walking_sine(2e-5)
    _, near = phase.phase_noise(time, value, offset=1e6)
    _, far = phase.phase_noise(time, value, offset=2e6)
    assert near - far == pytest.approx(6.02, abs=0.01)


def test_flat_or_broken_waveform_fails():
    time = np.arange(100000) * SPACING
    with pytest.raises(MeasureError):
        phase.phase_noise(time, np.full_like(time, 0.4))
    _, value = walking_sine(2e-5)
    broken = value[:100000].copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        phase.phase_noise(time, broken)


def test_short_record_fails():
    # 3 us after the skipped microsecond holds too few bins between 0.2 and 5 MHz
    time, value = walking_sine(2e-5)
    short = time < 4e-6
    with pytest.raises(MeasureError):
        phase.phase_noise(time[short], value[short])


def write_raw(path, names, table, flags="real", points=None):
    # Write a binary raw file in the layout ngspice uses
    rows = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    rows += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(rows) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_round_trip(tmp_path):
    table = np.column_stack([np.arange(5) * 1e-12, np.arange(5) * 0.1, -np.arange(5) * 1e-3])
    write_raw(tmp_path / "case.raw", ["time", "v(coil_g)", "i(lcoil)"], table)
    time, data = phase.read_raw(tmp_path / "case.raw", ["i(lcoil)", "v(coil_g)"])
    assert np.allclose(time, table[:, 0])
    assert np.allclose(data["v(coil_g)"], table[:, 1])
    assert np.allclose(data["i(lcoil)"], table[:, 2])


@pytest.mark.parametrize("damage", ["missing", "text", "complex", "short", "name", "backwards", "nan"])
def test_missing_or_garbled_raw_fails(tmp_path, damage):
    table = np.column_stack([np.arange(5) * 1e-12, np.arange(5) * 0.1])
    names = ["time", "v(coil_g)"]
    path = tmp_path / "case.raw"
    if damage == "text":
        path.write_text("Title: test\nNo. Variables: 2\nNo. Points: 5\nValues:\n0 0 0\n")
    elif damage == "complex":
        write_raw(path, names, table, flags="complex")
    elif damage == "short":
        write_raw(path, names, table, points=6)
    elif damage == "name":
        write_raw(path, ["time", "v(coil_d)"], table)
    elif damage == "backwards":
        write_raw(path, names, table[::-1])
    elif damage == "nan":
        table[2, 1] = np.nan
        write_raw(path, names, table)
    with pytest.raises(MeasureError):
        phase.read_raw(path, ["v(coil_g)"])
