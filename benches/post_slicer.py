#!/usr/bin/env python3
"""Settling of the slicer's self-bias."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import waveform  # noqa: E402

RELEASE = 20e-9
PERIOD = 1e-9
TOLERANCE = 5e-3
FINAL_WINDOW = 50e-9


def figures(path):
    time, data = waveform.read_wrdata(path, ["input"])
    starts, means, _ = waveform.blocks(time, data["input"], PERIOD, time[0], time[-1])
    final = means[starts >= time[-1] - FINAL_WINDOW].mean()
    return {
        "bias_mv": final * 1e3,
        "settle_ns": waveform.settle_time(starts, means, final, TOLERANCE, RELEASE) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None)
    args = parser.parse_args()
    path = Path(args.data) if args.data else Path(os.environ.get("SIGNOFF_DIR", ".")) / "slicer_in.dat"
    print(f"post: reading {path} for the slicer figures", flush=True)
    try:
        values = figures(path)
    except waveform.MeasureError as error:
        print(f"Error: slicer figures: {error}", flush=True)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
