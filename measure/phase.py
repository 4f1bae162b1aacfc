"""Phase noise of a simulated oscillator waveform."""

import math
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, crossings


def read_raw(path, names):
    # Read a binary ngspice raw file of one real plot into its time base and named vectors
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    variables = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            variables = [row.split()[1] for row in header[index + 1:] if len(row.split()) >= 3]
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no readable variable or point count") from None
    if fields.get("Flags") != "real" or len(variables) != count or variables[0] != "time":
        raise MeasureError(f"{path} is not a real transient plot")
    missing = [name for name in names if name not in variables]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 3:
        raise MeasureError(f"{path} holds {len(body)} bytes, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} has time not running forwards")
    return time, {name: table[:, variables.index(name)] for name in names}


def phase_noise(time, value, offset=1e6, band=(0.2e6, 5e6), skip=1e-6):
    # Give the carrier frequency and L(offset) in dBc/Hz from the rising crossings of the mean
    time, value = np.asarray(time), np.asarray(value)
    if len(time) != len(value) or not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds values that are not numbers")
    keep = time >= skip
    time, value = time[keep], value[keep]
    if len(time) < 3:
        raise MeasureError(f"the waveform ends before {skip:.3e} s")
    edges = crossings(time, value, value.mean())
    if len(edges) < 3:
        raise MeasureError("the waveform has fewer than two whole periods")

    # Take the excess phase at each crossing against a straight line through them
    index = np.arange(len(edges))
    slope, intercept = np.polyfit(index, edges, 1)
    phase = 2 * math.pi * (edges - (slope * index + intercept)) / slope

    # Take the spectrum of the phase steps, which is flat where the phase walks, and undo the step
    steps = np.diff(phase)
    steps -= steps.mean()
    frequency = np.fft.rfftfreq(len(steps), slope)
    step_density = 2 * slope * np.abs(np.fft.rfft(steps)) ** 2 / len(steps)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 40:
        raise MeasureError(f"the record holds {np.count_nonzero(inside)} bins between {band[0]:.3g} and {band[1]:.3g} Hz")
    phase_density = step_density[inside] / (2 * np.sin(math.pi * frequency[inside] * slope)) ** 2

    # Refer each bin to the offset as white frequency noise and average them
    single_sideband = phase_density / 2 * (frequency[inside] / offset) ** 2
    return 1 / slope, 10 * math.log10(single_sideband.mean())
