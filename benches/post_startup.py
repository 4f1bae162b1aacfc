#!/usr/bin/env python3
"""Figures of the start-up, restart, wake and loop-step runs."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import waveform  # noqa: E402

COLUMNS = ["coil_g", "coil_d", "clk", "divq", "supply", "vctl", "tail", "mirror"]
WINDOW = 100e-9

# Event times and idle windows, as the decks set them
EVENTS = {
    "startup": {"release": 20e-9, "idle": (10e-9, 19e-9)},
    "restart": {"release": 300e-9},
    "wake": {"release": 120e-9, "idle": (100e-9, 119e-9)},
    "step": {"release": 20e-9, "step": 250e-9},
}


def figures(path, mode, vdd, ready=False):
    # ready is recorded only by the benches that run osc_ctrl's RTL
    time, data = waveform.read_wrdata(path, COLUMNS + ["ready"] if ready else COLUMNS)
    stop = time[-1]
    start = stop - WINDOW
    events = EVENTS[mode]

    # Take the steady state from the last whole periods
    edges = waveform.periods(time, data["coil_g"], start, stop)
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    final = waveform.amplitude(time, data["coil_g"], start, stop)
    steady = (time >= edges[0]) & (time <= edges[-1])
    supply = -waveform.mean_over(time[steady], data["supply"][steady])
    control = waveform.mean_over(time[steady], data["vctl"][steady])
    tail = waveform.mean_over(time[steady], data["tail"][steady])
    mirror = waveform.mean_over(time[steady], data["mirror"][steady])
    out = {
        "f_ghz": frequency / 1e9,
        "amp_mv": final * 1e3,
        "idd_ma": supply * 1e3,
        "duty_pct": waveform.duty(time, data["clk"], start, stop, vdd / 2),
        "div_cycles": waveform.rising_edges(time, data["divq"], start, stop, vdd / 2),
        "vds_min_mv": waveform.window(time, data["coil_d"], start, stop)[1].min() * 1e3,
        "vctl_mv": control * 1e3,
        "ctl_margin_mv": min(control - tail, vdd - control) * 1e3,
        # The input pair's drain sits at vctl on one side and at the mirror node on the other.
        "ota_vds_mv": (min(control, mirror) - tail) * 1e3,
    }

    # Take the idle current before the release: standby in startup, power-down in wake
    idle = {"startup": "idd_standby_ua", "wake": "idd_off_ua"}.get(mode)
    if idle:
        part_time, part_supply = waveform.window(time, data["supply"], *events["idle"])
        out[idle] = abs(waveform.mean_over(part_time, part_supply)) * 1e6

    # Follow the envelope from the release
    starts, envelope = waveform.block_envelope(time, data["coil_g"], 1 / frequency, time[0], stop)
    if mode == "step":
        out["overshoot_pct"] = waveform.overshoot(starts, envelope, events["step"], final)
        out["step_dip_mv"] = (final - envelope[starts >= events["step"]].min()) * 1e3
    else:
        settle, settled = waveform.settle_or_end(starts, envelope, final, 0.1 * final, events["release"])
        out["settle_ns"] = settle * 1e9
        out["settled"] = int(settled)

        # Time ready from the release, and its lead over the settled amplitude
        # A ready that is high at the release, or never rises, gives no figure, so its rows fail.
        rise = ready_time(time, data["ready"], events["release"], vdd) if ready else None
        if rise is not None:
            out["ready_ns"] = rise * 1e9
            out["ready_lead_ns"] = (rise - settle) * 1e9
        elif ready:
            print(f"post: ready does not rise after the release at {events['release'] * 1e9:g} ns", flush=True)
    return out


def ready_time(time, ready, release, vdd):
    # Time from the release to the first rise of ready, or None if it is high then or never rises
    after = time >= release
    if not np.any(after):
        raise waveform.MeasureError("the record ends before the release")
    if ready[after][0] > vdd / 2:
        return None
    rises = waveform.crossings(time[after], ready[after], vdd / 2, rising=True)
    return float(rises[0] - release) if len(rises) else None


def main():
    parser = waveform.post_parser(__doc__)
    parser.add_argument("--restart", dest="mode", action="store_const", const="restart")
    parser.add_argument("--wake", dest="mode", action="store_const", const="wake")
    parser.add_argument("--step", dest="mode", action="store_const", const="step")
    parser.add_argument("--ready", action="store_true", help="the record holds ready, from osc_ctrl's RTL")
    args = waveform.post_arguments(parser)
    mode = args.mode or "startup"
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(args.data) if args.data else folder / "oscillator.dat"
    print(f"post: reading {path} for the {mode} figures", flush=True)
    waveform.print_figures(mode, lambda: figures(path, mode, args.vdd, args.ready))


if __name__ == "__main__":
    main()
