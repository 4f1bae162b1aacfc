#!/usr/bin/env python3
"""Figures of the power-on clear: the DC sweep of the supply and the supply ramp."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import waveform  # noqa: E402

MeasureError = waveform.MeasureError

# Records that the decks write, with their columns after the sweep or time column
DC_RECORDS = {
    "hold": ("powerup_hold.dat", ["q1", "q0"], -1),
    "up": ("powerup_up.dat", ["run", "clear"], 1),
    "down": ("powerup_down.dat", ["run", "clear"], -1),
}
RAMP_RECORD = ("powerup_ramp.dat", ["supply", "clear", "run", "ready", "clk"])

# Below this supply no logic level is defined, so no state is judged there. The kit's flops begin to
# hold a state at 0.12 to 0.16 V (the DC sweep prints it at each corner).
FLOOR = 0.1


def read_record(path, names, direction=1):
    # ngspice wrdata columns (scale, value pairs) on one scale that runs one way, up (1) or down (-1)
    data = waveform.load_table(path, names)
    scale = data[:, 0]
    steps = np.diff(scale) * direction
    if np.any(steps < 0) or not np.any(steps > 0):
        raise MeasureError(f"{path} does not run {'up' if direction > 0 else 'down'} its scale")
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], scale):
            raise MeasureError(f"{path} holds columns on different scales")
    return scale, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def level_crossing(x, y, index):
    # Interpolate where y crosses zero between points index and index + 1
    share = y[index] / (y[index] - y[index + 1])
    return float(x[index] + share * (x[index + 1] - x[index]))


def retention(supply, q1, q0):
    # Lowest supply, from the top of a downward sweep, down to which the two flops keep apart by half the supply
    apart = (q1 - q0) - supply / 2
    if apart[0] <= 0:
        raise MeasureError(f"the flops do not hold 1 and 0 at the top of the sweep ({supply[0]:.3f} V)")
    lost = np.nonzero(apart <= 0)[0]
    if not len(lost):
        raise MeasureError(f"the flops still hold their states at the end of the sweep ({supply[-1]:.3f} V)")
    return level_crossing(supply, apart, lost[0] - 1)


def release(supply, run):
    # Supply on an upward sweep where run last rises through half the supply
    # Below about 0.25 V at slow_cold the currents are under 1 pA, and some points of the sweep converge only
    # to a mid-rail solution, so the lowest supply from which the clear holds run low is taken from the ramp.
    high = run - supply / 2
    if high[-1] <= 0:
        raise MeasureError(f"the clear holds run low up to the top of the sweep ({supply[-1]:.3f} V)")
    low = np.nonzero((high <= 0) & (supply >= FLOOR))[0]
    if not len(low):
        raise MeasureError(f"run is never low above {FLOOR:g} V on the way up, so nothing clears")
    return level_crossing(supply, high, low[-1])


def reassert(supply, run):
    # Supply on a downward sweep where run first falls through half the supply
    high = run - supply / 2
    if high[0] <= 0:
        raise MeasureError(f"run is low at the top of the downward sweep ({supply[0]:.3f} V)")
    low = np.nonzero((high <= 0) & (supply >= FLOOR))[0]
    if not len(low):
        raise MeasureError(f"the clear does not assert again on the way down to {FLOOR:g} V")
    return level_crossing(supply, high, low[0] - 1)


def dc_figures(folder):
    hold_supply, hold = read_record(folder / DC_RECORDS["hold"][0], DC_RECORDS["hold"][1], DC_RECORDS["hold"][2])
    up_supply, up = read_record(folder / DC_RECORDS["up"][0], DC_RECORDS["up"][1], DC_RECORDS["up"][2])
    down_supply, down = read_record(folder / DC_RECORDS["down"][0], DC_RECORDS["down"][1], DC_RECORDS["down"][2])
    held = retention(hold_supply, hold["q1"], hold["q0"])
    released = release(up_supply, up["run"])
    asserted = reassert(down_supply, down["run"])
    return {
        "retention_v": held,
        "release_v": released,
        "reassert_v": asserted,
        "hysteresis_mv": (released - asserted) * 1e3,
        "release_margin_mv": (released - held) * 1e3,
        "reassert_margin_mv": (asserted - held) * 1e3,
    }


def high_time(time, value, supply, start, stop):
    # Time between two moments in which a node stands above half the supply, where the supply is past the floor
    judged = (time >= start) & (time < stop) & (supply >= FLOOR)
    high = judged & (value > supply / 2)
    widths = np.diff(time)
    return float(np.sum(widths[high[:-1]]))


def first_rise(time, value, supply, after):
    # First time after a moment where a node rises through half the supply, or None
    part = time >= after
    level = value[part] - supply[part] / 2
    if level[0] > 0:
        return None
    rises = np.nonzero((level[:-1] <= 0) & (level[1:] > 0))[0]
    return level_crossing(time[part], level, rises[0]) if len(rises) else None


def ramp_figures(path):
    time, data = waveform.read_wrdata(path, RAMP_RECORD[1])
    supply = data["supply"]
    if supply.max() < 2 * FLOOR:
        raise MeasureError(f"the supply never passes {2 * FLOOR:g} V")

    # The clear's release: its last fall through half the supply, after it was asserted past the floor
    # Below about 0.3 V on a 1 us ramp the devices pass too little current to move their nodes, which sit
    # near half the supply, so the clear counts as asserted from where it stands within 10 % of the supply.
    clear = data["clear"] - supply / 2
    firm = np.nonzero((data["clear"] > 0.9 * supply) & (supply >= FLOOR))[0]
    if not len(firm):
        raise MeasureError("the clear is never asserted")
    asserted = float(time[firm[0]])
    falls = np.nonzero((clear[:-1] > 0) & (clear[1:] <= 0) & (time[1:] > asserted))[0]
    if not len(falls) or clear[-1] > 0:
        raise MeasureError("the clear never releases")
    released = level_crossing(time, clear, falls[-1])
    at_release = float(np.interp(released, time, supply))

    # run and ready after the release
    run = first_rise(time, data["run"], supply, released)
    if run is None:
        raise MeasureError("run does not rise after the release")
    ready = first_rise(time, data["ready"], supply, released)
    if ready is None:
        raise MeasureError("ready does not rise after the release")
    if ready < run:
        raise MeasureError(f"ready rises at {ready * 1e9:.1f} ns, before run at {run * 1e9:.1f} ns")
    clk = data["clk"] - supply / 2
    edges = np.nonzero((clk[:-1] <= 0) & (clk[1:] > 0))[0]
    counted = [level_crossing(time, clk, index) for index in edges]
    counted = [edge for edge in counted if run < edge < ready]
    return {
        "clear_supply_v": float(supply[firm[0]]),
        "cleared_ns": (released - asserted) * 1e9,
        "release_ns": released * 1e9,
        "release_supply_v": at_release,
        "ready_high_before_release_ns": high_time(time, data["ready"], supply, time[0], released) * 1e9,
        "run_high_while_cleared_ns": high_time(time, data["run"], supply, asserted, released) * 1e9,
        "wake_ns": (run - released) * 1e9,
        "ready_delay_ns": (ready - released) * 1e9,
        "ready_edges": len(counted),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--dc", action="store_true", help="the DC sweeps of the supply and of the flops' supply")
    mode.add_argument("--ramp", action="store_true", help="the supply ramp with osc_ctrl's RTL")
    parser.add_argument("--folder", default=None, help="run folder, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
    label = "powerup_dc" if args.dc else "powerup_ramp"
    print(f"post: reading the {label} records in {folder}", flush=True)
    try:
        values = dc_figures(folder) if args.dc else ramp_figures(folder / RAMP_RECORD[0])
    except MeasureError as error:
        print(f"Error: {label} figures: {error}", flush=True)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
