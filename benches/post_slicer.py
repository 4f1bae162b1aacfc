#!/usr/bin/env python3
"""Settling of the slicer's self-bias."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import waveform  # noqa: E402

RELEASE = 20e-9
PERIOD = 1e-9
TOLERANCE = 5e-3
FINAL_WINDOW = 50e-9
DUTY_WINDOW = 40e-9


def figures(path, clock_path, vdd):
    time, data = waveform.read_wrdata(path, ["input"])
    starts, means, _ = waveform.blocks(time, data["input"], PERIOD, time[0], time[-1])
    final = means[starts >= time[-1] - FINAL_WINDOW].mean()
    out = {
        "bias_mv": final * 1e3,
    }
    settle, settled = waveform.settle_or_end(starts, means, final, TOLERANCE, RELEASE)
    out["settle_ns"] = settle * 1e9
    out["settled"] = int(settled)

    # Count clk edges in the last 40 ns, and take the duty cycle where it toggles
    time, data = waveform.read_wrdata(clock_path, ["clk", "coil_g"])
    start, stop = time[-1] - DUTY_WINDOW, time[-1]
    out["clk_edges"] = waveform.rising_edges(time, data["clk"], start, stop, vdd / 2)
    if out["clk_edges"] >= 2:
        out["duty_pct"] = waveform.duty(time, data["clk"], start, stop, vdd / 2)
    return out


def main():
    parser = waveform.post_parser(__doc__)
    args = waveform.post_arguments(parser)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(args.data) if args.data else folder / "slicer_in.dat"
    clock_path = path.with_name("slicer_clk.dat")
    print(f"post: reading {path} and {clock_path.name} for the slicer figures", flush=True)
    waveform.print_figures("slicer", lambda: figures(path, clock_path, args.vdd))


if __name__ == "__main__":
    main()
