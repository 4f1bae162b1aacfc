"""Waveform figures of the oscillator benches."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


_integrate = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(RuntimeError):
    """A waveform that cannot give the figure asked for."""


def load_table(path, names):
    # Load ngspice wrdata columns (scale, value pairs) and check their count and numbers
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    return data


def read_wrdata(path, names):
    # Read ngspice wrdata columns (time, value pairs) into one time base
    data = load_table(path, names)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], {name: data[keep, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    # Interpolate the times where the value passes the level
    above = value > level
    edges = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    share = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def window(time, value, start, stop):
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run {time[0]:.3e} to {time[-1]:.3e} s")
    keep = (time >= start) & (time <= stop)
    return time[keep], value[keep]


def periods(time, value, start, stop, level=None):
    # Find the rising crossings of the window's mean, the bounds of whole periods
    part_time, part_value = window(time, value, start, stop)
    if level is None:
        level = mean_over(part_time, part_value)
    edges = crossings(part_time, part_value, level)
    if len(edges) < 3:
        raise MeasureError(f"fewer than two whole periods between {start:.3e} and {stop:.3e} s")
    return edges


def mean_over(time, value):
    return float(_integrate(value, time) / (time[-1] - time[0]))


def frequency(time, value, start, stop):
    edges = periods(time, value, start, stop)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycle_table(time, value, start, stop, level=None):
    # Give each period's start, mean and half peak-to-peak swing
    edges = periods(time, value, start, stop, level)
    rows = []
    for first, last in zip(edges[:-1], edges[1:]):
        grid = np.linspace(first, last, 65)
        sample = np.interp(grid, time, value)
        inner = (time > first) & (time < last)
        extremes = np.concatenate([sample, value[inner]])
        rows.append((first, mean_over(grid, sample), (extremes.max() - extremes.min()) / 2))
    return np.array(rows)


def amplitude(time, value, start, stop):
    return float(cycle_table(time, value, start, stop)[:, 2].mean())


def duty(time, value, start, stop, threshold):
    # Share of whole periods spent above the threshold
    rises = crossings(*window(time, value, start, stop), threshold, rising=True)
    falls = crossings(*window(time, value, start, stop), threshold, rising=False)
    if len(rises) < 2:
        raise MeasureError("the clock has fewer than two rising edges in the window")
    high = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < last)]
        if len(fall) != 1:
            raise MeasureError(f"the period starting {first:.3e} s has {len(fall)} falling edges")
        high += fall[0] - first
    return 100 * high / (rises[-1] - rises[0])


def rising_edges(time, value, start, stop, threshold):
    return len(crossings(*window(time, value, start, stop), threshold, rising=True))


def settle_or_end(times, values, final, tolerance, since):
    # Time from since until the values stay within tolerance of final, and whether they do;
    # when they never settle, the time to the end of the record
    times, values = np.asarray(times), np.asarray(values)
    if len(times) == 0 or times[-1] <= since:
        raise MeasureError("no samples after the start of the settling window")
    outside = np.nonzero((np.abs(values - final) > tolerance) & (times >= since))[0]
    if len(outside) == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(times) - 1:
        return float(times[-1] - since), False
    return float(times[last + 1] - since), True


def settle_time(times, values, final, tolerance, since):
    # Time from since until the values stay within tolerance of final
    settle, settled = settle_or_end(times, values, final, tolerance, since)
    if not settled:
        raise MeasureError("the values never settle within the tolerance")
    return settle


def restoring_time(times, values, final, upper=0.1, lower=0.01):
    # Time constant of the last approach to final, from the error's fall between two shares of final
    times, values = np.asarray(times), np.asarray(values)
    error = np.abs(values - final) / abs(final)
    above_upper = np.nonzero(error > upper)[0]
    above_lower = np.nonzero(error > lower)[0]
    if len(above_upper) == 0 or len(above_lower) == 0:
        raise MeasureError("the values start inside the fitting band")
    first, last = above_upper[-1] + 1, above_lower[-1]
    if last >= len(times) - 1 or last <= first:
        raise MeasureError("the values do not fall through the fitting band")
    span = times[first:last + 1]
    logs = np.log(np.maximum(error[first:last + 1], 1e-12))
    slope = np.polyfit(span, logs, 1)[0]
    if not slope < 0:
        raise MeasureError("the error does not decay")
    return float(-1 / slope)


def overshoot(times, values, step, final):
    # Overshoot past the final value, as a share of the largest deviation after the step
    times, values = np.asarray(times), np.asarray(values)
    after = values[times >= step] - final
    if not np.any(times < step) or len(after) == 0:
        raise MeasureError("the envelope does not reach across the step")
    first = int(np.argmax(np.abs(after)))
    deviation = after[first]
    if abs(deviation) < 1e-12 or not math.isfinite(deviation):
        raise MeasureError("the step moved the amplitude by nothing")
    beyond = -after[first:] * np.sign(deviation)
    return float(max(0.0, beyond.max()) / abs(deviation) * 100)


def blocks(time, value, period, start, stop):
    # Take the mean and half the peak-to-peak swing in consecutive blocks of one period
    if not period > 0:
        raise MeasureError("the blocks need a positive period")
    count = int((stop - start) / period * (1 + 1e-9))
    if count < 2:
        raise MeasureError("the window holds fewer than two periods")
    starts = start + period * np.arange(count)
    means, swings = [], []
    for first in starts:
        grid = np.linspace(first, first + period, 65)
        sample = np.interp(grid, time, value)
        inner = value[(time > first) & (time < first + period)]
        swing = np.concatenate([sample, inner])
        means.append(mean_over(grid, sample))
        swings.append((swing.max() - swing.min()) / 2)
    return starts, np.array(means), np.array(swings)


def block_envelope(time, value, period, start, stop):
    starts, _, swings = blocks(time, value, period, start, stop)
    return starts, swings


def post_parser(description):
    # Arguments shared by the benches' post-processing: a record and the run's supply
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--data", default=None)
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply of the run, by default $SIGNOFF_VDD")
    return parser


def post_arguments(parser):
    # Parse the arguments; a run's figures need its supply
    args = parser.parse_args()
    if args.vdd is None:
        parser.error("the supply is unknown: give --vdd or set SIGNOFF_VDD")
    return args


def print_figures(label, compute):
    # Print each figure as "name = value", or name the failed measurement and exit 1
    try:
        values = compute()
    except MeasureError as error:
        print(f"Error: {label} figures: {error}", flush=True)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
